"""The loop in lock with the spread on."""

import numpy as np

from . import measure
from .fits import note, say
from .loop_decks import CONTROL, read_trace, settle_deck, simulate
from .loop_settings import DRIVE, UPDATE

# the preset target carries the offset that the logic adds outside manual mode
SPREAD_EN = 0b100000
SPREAD_OFFSET = 279
SPREAD_UPDATES = 12
SPREAD_MEASURED = 8
SPREAD_PERIOD = 16 * DRIVE


def spread_top(t, f, t_end, periods, half_step):
    """Mean and top frequency of a downspread over whole periods before t_end.

    The top of each SPREAD_PERIOD is the time within half_step (relative) of its
    highest frequency. Returns the mean, the top and the share of time at the top.
    """
    t, f = np.asarray(t, float), np.asarray(f, float)
    if t.size < 2 or t.shape != f.shape or not np.all(np.isfinite(f)):
        raise ValueError("the spread trace must hold finite frequencies against time")
    start = t_end - periods * SPREAD_PERIOD
    if periods < 1 or start < t[0] or t_end > t[-1]:
        raise ValueError("the spread trace does not span the periods asked for")
    per_period = 16 * 512
    sampled = np.interp(np.linspace(start, t_end, periods * per_period + 1), t, f)[:-1]
    blocks = sampled.reshape(periods, per_period)
    tops = blocks[blocks > blocks.max(axis=1, keepdims=True) * (1 - half_step)]
    return float(sampled.mean()), float(tops.mean()), tops.size / sampled.size


def spread_run(osc, clock, start, phase_sel, target, k_i, vdd, f_target, cpu):
    """The loop in lock with the spread on: mean and top of the spread against f_target.

    The top is the frequency while the triangle's level is 0, taken in every period
    of 16 drive periods as the time above the period's highest frequency less half a
    level step.
    """
    code = int(round(osc["code_lock"]))
    presets = dict(band=osc["band"], code=code, phase_sel=phase_sel,
                   target=target - SPREAD_OFFSET, k_i=k_i, control=CONTROL | SPREAD_EN)
    folder, path = settle_deck("loop_spread", clock, (osc["codes"], osc["freqs"]), start,
                               presets, SPREAD_UPDATES * UPDATE + 5e-6, vdd)
    _, _, cpu["spread"] = simulate(path, folder)
    trace = read_trace(folder)
    wave = measure.read_wrdata(folder / "settle.dat")
    t, f = wave["time"], wave["v(ctl)"] * 1e6

    periods = int(round(SPREAD_MEASURED * UPDATE / SPREAD_PERIOD))
    depth_lsb = 0.05625 * k_i
    mean_hz, top_hz, top_share = spread_top(t, f, trace[-1, 0] * 1e-9, periods,
                                            0.5 * depth_lsb / 8 * osc["kdco"])

    codes = trace[:, 3].astype(int)
    note(f"spread run: {len(trace)} updates, codes {' '.join(str(c) for c in codes)}, "
         f"depth {depth_lsb:.1f} LSB from K_I {k_i / 64:.2f}")
    note(f"over the last {periods} periods: mean {mean_hz / 1e6:.6f} MHz, top "
         f"{top_hz / 1e6:.6f} MHz ({100 * top_share:.1f}% of the time), target "
         f"{f_target / 1e6:.6f} MHz")
    say("spread_loop_mean_ppm", (mean_hz / f_target - 1) * 1e6)
    say("spread_loop_top_ppm", (top_hz / f_target - 1) * 1e6)
    say("spread_loop_depth_pct", 2 * (1 - mean_hz / top_hz) * 100)
