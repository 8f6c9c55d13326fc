"""The settling run from the preset, and the loop model's step response against it."""

import numpy as np

from . import measure, spice
from .fits import note, say
from .loop_decks import read_trace, settle_deck, simulate
from .loop_settings import F_OUT, KMU, SETTLE_T_MAX, UPDATE

# At G = 0.16 a 44-code step settles within 0.1 code in 18 updates, and at G = 0.14
# (K_DCO 12% under its fit) in 27. The run lasts 30 update periods, and the update that
# would end the 30th falls after the run stops, so 29 updates are judged by their last four.
SETTLE_UPDATES = 30
LOCK_UPDATES = 4


def settle_run(clock, dco, start, vdd, dither, presets):
    """The settling run from the preset, SETTLE_UPDATES long."""
    folder, path = settle_deck("loop_settle", clock, dco, start, presets,
                               SETTLE_UPDATES * UPDATE + 5e-6, vdd, dither=dither,
                               t_max=SETTLE_T_MAX)
    figures, _, seconds = simulate(path, folder)
    return dict(presets=presets, figures=figures, trace=read_trace(folder), cpu=seconds,
                wave=measure.read_wrdata(folder / "settle.dat"))


def settled(wave, trace, vdd):
    """Mean frequency over the last four updates, from the drive's period."""
    t_stop = trace[-1, 0] * 1e-9
    f_drive = measure.settled_frequency(wave["time"], wave["v(drive_p)"], vdd / 2, t_stop,
                                        LOCK_UPDATES * UPDATE)
    return 32 * f_drive


# model agreement

def model_params(name, vdd, temp, osc, dens, phase_sel, r_drive):
    """The loop model's plant from this bench's own measurements at the corner.

    The oscillator is the fitted lock band and the bridge comes from its .ac fit.
    The modulator's gain is KMU over the bridge's slope at 500 kHz, and its offset
    puts the model's density at 16 MHz on the open-loop run's.
    """
    from . import fits
    from .params import CornerParams
    from .plant import Plant

    freqs, phases, cpu = fits.bridge([temp], [r_drive], "loop_bridge")
    codes, fitted = osc["codes"], osc["freqs"]
    params = CornerParams(corner=name, vdd=vdd, temp=temp)
    params.bands = [osc["band"]] * codes.size
    params.codes = [int(c) for c in codes]
    params.freq_hz = [float(f) for f in fitted]
    params.lock_band = osc["band"]
    params.fine_codes = list(params.codes)
    params.fine_freq_hz = list(params.freq_hz)
    params.bridge_freqs_hz = [float(f) for f in freqs]
    params.bridge_temps = [temp]
    params.bridge_phase_rad = np.asarray(phases, float).tolist()
    slope = np.gradient(np.asarray(phases, float)[0], np.log(freqs))
    slope = float(np.interp(np.log(F_OUT / 32), np.log(freqs), slope))
    params.mod_gain_per_rad = KMU / abs(slope)
    params.mod_offset = 0.0
    params.mod_offset = dens - Plant(params).density(F_OUT, phase_sel)

    # The step keeps the modulator inside its window and the model starts it without
    # a reset, so its recovery figures never enter; zero stands for "not used".
    params.mod_recovery_bits = 0.0
    params.mod_reset_recovery_bits = 0.0
    plant = Plant(params)
    for code in (osc["code_preset"], osc["code_lock"]):
        f = float(np.interp(code, codes, fitted))
        if not 0.05 < plant.density(f, phase_sel) < 0.95:
            raise spice.SimulationError(f"the model's modulator leaves its window at "
                                        f"{f / 1e6:.4f} MHz, so its recovery would enter")
    return params, cpu


def step_mismatch(params, k_i, target, code_start, band, phase_sel, codes):
    """Largest difference, update by update, of the normalised code responses (in %).

    Each response is normalised as (code - final) / (initial - final), with final
    the mean of its last LOCK_UPDATES codes.
    """
    from . import model

    codes = np.asarray(codes, float)
    response = model.step_response(params, k_i, target, code_start, codes.size, band=band,
                                   phase_sel=phase_sel, output="code")
    curves = []
    for values in (codes, np.asarray(response, float)):
        final = values[-LOCK_UPDATES:].mean()
        if abs(code_start - final) < 40:
            raise spice.SimulationError(f"the step from {code_start} to {final:.1f} is "
                                        f"under 40 codes")
        curves.append((values - final) / (code_start - final))
    return float(100 * np.max(np.abs(curves[0] - curves[1]))), response


def model_agreement(state, cpu):
    """The model's step response against the settling run's, from the same preset."""
    osc = state["osc"]
    params, cpu["model_bridge"] = model_params(state["name"], state["vdd"], state["temp"], osc,
                                               state["dens"], state["phase_sel"],
                                               state["r_drive"])
    mismatch, response = step_mismatch(params, state["k_i"], state["target"],
                                       osc["code_preset"], osc["band"], state["phase_sel"],
                                       state["codes"])
    note("model codes " + " ".join(str(int(c)) for c in response))
    say("loop_cpu_model_bridge_s", cpu["model_bridge"])
    say("step_mismatch_pct", mismatch)
