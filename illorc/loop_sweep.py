"""The modulator sweep: open-loop density against frequency in the settling arrangement."""

import numpy as np

from . import measure, spice
from .fits import note, say
from .loop_decks import (operating_point, read_decisions, read_events, read_trace, settle_deck,
                         simulate)
from .loop_fit import clock_path, clock_path_params
from .loop_open import OPEN_AVERAGED, OPEN_UPDATES
from .loop_settings import PHASE_SEL, SINC_FULL, UPDATE

MODULATOR_MHZ = [14.0, 15.0, 16.0, 17.0, 18.0]


def modulator():
    """Open-loop density against frequency, ending near densities 0.25 and 0.75."""
    name, vdd, temp = spice.corner_settings()
    div, phase, _ = clock_path()
    clock = clock_path_params(div, phase)
    start, _ = operating_point(16, 512, "modulator_op")
    phase_sel = PHASE_SEL[name]
    t_stop = OPEN_UPDATES * UPDATE + 5e-6
    density = {}
    late_total, margin_least = 0, np.inf
    for f in MODULATOR_MHZ:
        presets = dict(band=16, code=512, phase_sel=phase_sel, target=SINC_FULL // 2, k_i=0)
        folder, path = settle_deck(f"modulator_{f:g}", clock, ([0, 1023], [f * 1e6, f * 1e6]),
                                   start, presets, t_stop, vdd)
        _, _, seconds = simulate(path, folder)
        counts = read_trace(folder)[-OPEN_AVERAGED:, 1] / SINC_FULL
        density[f] = counts.mean()
        late, margin = decision_timing(folder, vdd)
        late_total, margin_least = late_total + late, min(margin_least, margin)
        note(f"{f:g} MHz: density {counts.mean():.4f}, spread {counts.std():.4f}, "
             f"{counts.size} counts, cpu {seconds:.0f} s")
        tag = f"{f:g}".replace(".", "p")
        say(f"modulator_density_{tag}", counts.mean())
        say(f"modulator_late_decisions_{tag}", late)
        say(f"modulator_decision_margin_ns_{tag}", margin * 1e9)
    lnf = np.log(MODULATOR_MHZ)
    d = np.array([density[f] for f in MODULATOR_MHZ])
    mid = MODULATOR_MHZ.index(16.0)
    say("modulator_kmu", (d[mid + 1] - d[mid - 1]) / (lnf[mid + 1] - lnf[mid - 1]))
    say("modulator_kmu_wide", np.polyfit(lnf, d, 1)[0])
    say("modulator_monotonic", int(np.all(np.diff(d) > 0)))
    say("modulator_late_decisions", late_total)
    say("modulator_decision_margin_ns", margin_least * 1e9)


def decision_timing(folder, vdd):
    """Late decisions and the least margin in s to the register edge, over the frames
    after the loop's enable."""
    wave = measure.read_wrdata(folder / "settle.dat")
    registers, _ = read_decisions(folder)
    events = read_events(folder)
    if "enable" not in events:
        raise spice.SimulationError(f"the logic recorded no enable in {folder}")
    try:
        return measure.late_decisions(wave["time"], wave["v(cmp_ck)"], wave["v(bit_wb)"],
                                      registers, vdd / 2, events["enable"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"decision timing in {folder}: {error}") from None
