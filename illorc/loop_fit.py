"""Clock path and oscillator fits that the loop bench's decks are built from."""

import numpy as np

from . import measure, spice
from .fits import KIT, code_for, note, tuning
from .loop_decks import figures_of, simulate
from .loop_settings import F_OUT, ROOT

DIV_FIGURES = ["fit_d32_rise_ps", "fit_d32_fall_ps"]
PHASE_FIGURES = ["fit_drive_p_rise_ps", "fit_drive_p_fall_ps", "fit_drive_n_rise_ps",
                 "fit_drive_n_fall_ps", "fit_demod_rise_ps", "fit_demod_fall_ps",
                 "fit_demod_n_rise_ps", "fit_demod_n_fall_ps", "fit_drive_rise_ps",
                 "fit_drive_fall_ps", "fit_demod_edge_rise_ps", "fit_demod_edge_fall_ps",
                 "fit_rout_high_ohm", "fit_rout_low_ohm"]

# oscillator fit
COARSE_BANDS = [0, 8, 16, 24, 31]
# ln f within which an end band's fine range is taken to hold the target
END_BAND_REACH = 0.05
FINE_GRID = [0, 256, 512, 768, 1023]
# four codes over the 40 LSB that the step response needs, because the settled code
# can land a code or two off the fitted lock code
PRESET_STEP = 44
NEAR_LOCK = 6
PATH_STRIDE = 8


# clock path fit

def clock_path_params(div, phase):
    """Settling-run parameters from the div32 and phasegen bench figures (ps and ohm).

    The retiming delays are set so that each output crosses mid-supply when the
    bench's did: a dac_bridge ramp crosses half-way through its full-swing time,
    which is the bench's 10-90% time over 0.8.
    """
    ramp = {key: phase[f"fit_{key}_ps"] / 0.8
            for key in ["drive_rise", "drive_fall", "demod_edge_rise", "demod_edge_fall"]}
    delays = {
        "dp_rise": phase["fit_drive_p_rise_ps"] - ramp["drive_rise"] / 2,
        "dp_fall": phase["fit_drive_p_fall_ps"] - ramp["drive_fall"] / 2,
        "dn_rise": phase["fit_drive_n_rise_ps"] - ramp["drive_rise"] / 2,
        "dn_fall": phase["fit_drive_n_fall_ps"] - ramp["drive_fall"] / 2,
        "dm_rise": phase["fit_demod_rise_ps"] - ramp["demod_edge_rise"] / 2,
        "dm_fall": phase["fit_demod_fall_ps"] - ramp["demod_edge_fall"] / 2,
        "dmn_rise": phase["fit_demod_n_rise_ps"] - ramp["demod_edge_rise"] / 2,
        "dmn_fall": phase["fit_demod_n_fall_ps"] - ramp["demod_edge_fall"] / 2,
        "div_delay": (div["fit_d32_rise_ps"] + div["fit_d32_fall_ps"]) / 2 / 5,
    }
    bad = {k: v for k, v in delays.items() if not v > 0}
    if bad:
        raise spice.SimulationError(f"the clock path fit gave delays that are not positive: {bad}")
    if not (phase["fit_rout_high_ohm"] > 0 and phase["fit_rout_low_ohm"] > 0):
        raise spice.SimulationError("the phasegen bench gave a drive resistance that is not positive")
    params = {k: f"{v:.2f}p" for k, v in delays.items()}
    params.update(drive_rise=f"{ramp['drive_rise']:.2f}p", drive_fall=f"{ramp['drive_fall']:.2f}p",
                  demod_rise=f"{ramp['demod_edge_rise']:.2f}p",
                  demod_fall=f"{ramp['demod_edge_fall']:.2f}p",
                  r_high=f"{phase['fit_rout_high_ohm']:.2f}", r_low=f"{phase['fit_rout_low_ohm']:.2f}")
    return params


def clock_path():
    results = {}
    cpu = 0.0
    for deck, names in (("div32", DIV_FIGURES), ("phasegen", PHASE_FIGURES)):
        folder = spice.run_folder(f"loop_{deck}")
        path = spice.assemble(ROOT / "benches" / f"{deck}.sp", folder, kit=KIT,
                              params=dict(fit=1))
        figures, _, seconds = simulate(path, folder)
        results[deck] = figures_of(figures, names, f"benches/{deck}.sp")
        cpu += seconds
    return results["div32"], results["phasegen"], cpu


# oscillator fit

def lock_band(coarse, f_target):
    """Band whose mid-code frequency, interpolated in ln f over the coarse bands, lies at f_target."""
    bands = sorted(coarse)
    lnf = np.log([coarse[b] for b in bands])
    if np.any(np.diff(lnf) >= 0):
        raise spice.SimulationError("the coarse bands do not fall in frequency from band 0 up")
    # an end band can still hold the target below its mid code, as band 31 does at fast
    target = np.log(f_target)
    if lnf[-1] - END_BAND_REACH <= target <= lnf[-1]:
        return bands[-1]
    if lnf[0] <= target <= lnf[0] + END_BAND_REACH:
        return bands[0]
    if not lnf[-1] < target < lnf[0]:
        raise spice.SimulationError(f"no band reaches {f_target / 1e6:g} MHz at mid code")
    return int(round(np.interp(-np.log(f_target), -lnf, bands)))


def path_codes(code_lock, code_preset):
    """Codes a settling run from code_preset visits: every code near lock, a stride elsewhere."""
    low = int(np.floor(min(code_lock, code_preset))) - 2
    high = int(np.ceil(max(code_lock, code_preset))) + NEAR_LOCK
    near = set(range(int(round(code_lock)) - NEAR_LOCK, int(round(code_lock)) + NEAR_LOCK + 2))
    codes = set(range(low, high + 1, PATH_STRIDE)) | near | {high}
    return sorted(c for c in codes if 0 <= c <= 1023)


def oscillator_fit():
    cpu = {}
    coarse_table, cpu["coarse"] = tuning(COARSE_BANDS, [512], "loop_coarse")
    coarse = {b: coarse_table[(b, 512)] for b in COARSE_BANDS}
    band = lock_band(coarse, F_OUT)
    for _ in range(3):
        grid, seconds = tuning([band], FINE_GRID, f"loop_grid_{band}")
        cpu["grid"] = cpu.get("grid", 0.0) + seconds
        freqs = np.array([grid[(band, c)] for c in FINE_GRID])
        if freqs[0] < F_OUT < freqs[-1]:
            break
        band += 1 if freqs[0] > F_OUT else -1
        if not 0 <= band <= 31:
            raise spice.SimulationError("no band holds 16 MHz inside its fine range")
    else:
        raise spice.SimulationError("no band holds 16 MHz inside its fine range")
    codes = np.array(FINE_GRID, float)
    code_lock = code_for(codes, freqs, F_OUT)
    kdco = measure.kdco_ppm(grid, band) * 1e-6
    code_preset = int(round(code_lock)) - PRESET_STEP
    if code_preset < 0:
        raise spice.SimulationError(f"the preset {PRESET_STEP} codes below lock leaves the range")

    visited = [c for c in path_codes(code_lock, code_preset) if c not in FINE_GRID]
    dense, cpu["path"] = tuning([band], visited, "loop_path")
    table = {c: grid[(band, c)] for c in FINE_GRID}
    table.update({c: dense[(band, c)] for c in visited})
    fit_codes = np.array(sorted(table), float)
    measured = np.array([table[int(c)] for c in fit_codes])

    # The tuning points scatter by about 0.1%, several times the DAC's step, so the
    # oscillator is a cubic through them rather than the points themselves.
    fit_freqs = smooth_curve(fit_codes, measured)
    scatter = 1e6 * np.std(measured / fit_freqs - 1)
    note(f"fine curve: {fit_codes.size} codes, rms scatter about the cubic {scatter:.0f} ppm")
    code_lock = code_for(fit_codes, fit_freqs, F_OUT)
    code_preset = int(round(code_lock)) - PRESET_STEP
    return dict(band=band, code_lock=code_lock, code_preset=code_preset, kdco=kdco,
                codes=fit_codes, freqs=fit_freqs, scatter_ppm=scatter), cpu


def smooth_curve(codes, freqs):
    """Least-squares cubic of ln f in code, which must rise over the codes given."""
    codes = np.asarray(codes, float)
    lnf = np.log(np.asarray(freqs, float))
    scale = codes.max() if codes.max() > 0 else 1.0
    fitted = np.exp(np.polyval(np.polyfit(codes / scale, lnf, 3), codes / scale))
    if np.any(np.diff(fitted) <= 0):
        raise spice.SimulationError("the cubic through the fine curve does not rise with code")
    return fitted
