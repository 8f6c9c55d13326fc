"""Ten reference cycles on transistors, judged against their settling twin."""

import numpy as np

from . import measure, spice
from .fits import KIT, note, say
from .loop_decks import (BRIDGE_INNER, bridge_mean, compile_logic, first_after, read_decisions,
                         settle_deck, simulate, write_presets)
from .loop_fit import clock_path_params
from .loop_settings import DRIVE, KMU, ROOT

# ten transistor reference cycles, the last two after a code step that shows the sign;
# the cycles before the step are judged against a settling twin
REFERENCE_CYCLES = 10
STEP_CYCLES = 2
LOCK_CYCLES = REFERENCE_CYCLES - STEP_CYCLES
STEP_CODES = 320
CHARGE_TOLERANCE_PPM = 100
# Step limits from halving studies: halving the twin's 2.5 ns moved its charge by under
# 13 ppm a cycle at tt, slow and fast, where halving 5 ns moved it by about 30 ppm. With the
# ring started at its running level, halving the transistor deck's 0.625 ns moved the charge
# by -35 ppm at tt and halving 0.3125 ns by +4.6 and +10.9 ppm at tt and fast.
TWIN_T_MAX = "2.5n"
TRANSISTOR_T_MAX = "0.3125n"
# the power row is set at the typical corner, from its ten-cycle deck
POWER_CORNERS = ("tt",)

# ring stage levels with its edge at stage 7, as in the ring bench
RING_STAGES = [1, 0, 1, 0, 1, 0, 0]
PLATE_MARGIN = 0.15


# transistor deck

def ring_running(vdd, prefix):
    """The ring already running, its open band groups' bottom plates at their running level.

    From the operating point the plates sit at 0 V, are clamped by their switch junctions
    and are pumped up over tens of microseconds, so the ring's frequency was still moving
    by 300 ppm a drive period in the counted cycles at slow.
    """
    nodes = {}
    for stage, high in enumerate(RING_STAGES, start=1):
        nodes[f"{prefix}xring.n{stage}"] = vdd * high
        plate = vdd - PLATE_MARGIN if high else PLATE_MARGIN
        nodes.update({f"{prefix}xring.b{stage}{bit}": plate for bit in range(5)})
    return nodes


def transistor_deck(tag, presets, start, t_stop, vdd):
    """Every block on transistors from the operating point with the logic's preset levels.

    At ngspice's own operating point the logic's outputs are still low, so the bias
    would start disabled and the fine DAC's reference would take over 10 us to recover.
    The ring starts running (ring_running).
    """
    folder = spice.run_folder(tag)
    compile_logic(folder)
    write_presets(folder, **presets)
    preset = {node: value for node, value in start.items() if not node.startswith("xtop.xfe.")}
    preset.update(ring_running(vdd, "xtop."))
    lines = [f".ic v({node})={value:.6g}" for node, value in sorted(preset.items())]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(start.items())
              if node.startswith("xtop.xfe.") and node.split(".")[-1] not in BRIDGE_INNER]
    lines += bridge_mean(vdd, "xtop.")
    (folder / "ic.spice").write_text("\n".join(lines) + "\n")
    # At 1.25 ns with the default chgtol the divider's toggle stages passed extra edges, so a
    # drive period held 24 to 29 ck16 edges, because ngspice stepped across a clock edge
    # with both latches open.
    params = dict(t_stop=f"{t_stop:.6g}", t_step="0.5n", t_max=TRANSISTOR_T_MAX, t_reset="0.2u")
    return folder, spice.assemble(ROOT / "benches" / "loop.sp", folder, kit=KIT, params=params,
                                  includes=[ROOT / "blocks" / "illorc.sp"])


# cycles

def cycles(wave, vdd, after, count, int1=("v(int1p)", "v(int1n)")):
    """Reference cycles from the first cmp_ck rise after the time given.

    Each cycle runs from one rising cmp_ck edge to the next. Its window is the
    bit sampled at the falling cmp_ck edge inside it, which picks the pair of
    demodulation edges that follow.
    """
    t = wave["time"]
    level = vdd / 2
    diff = wave[int1[0]] - wave[int1[1]]
    rises, values = measure.values_at_edges(t, wave["v(cmp_ck)"], diff, level, "rise")
    first = np.searchsorted(rises, after)
    if first + count >= rises.size:
        raise spice.SimulationError(f"the run holds {rises.size - first - 1} whole cycles "
                                    f"after {after * 1e6:.3f} us, {count} are needed")
    rises, values = rises[first:first + count + 1], values[first:first + count + 1]
    falls = measure.crossings(t, wave["v(cmp_ck)"], level, "fall")
    bits = measure.sample_at_edges(t, wave["v(cmp_ck)"], wave["v(bit_wb)"], level, "fall")
    inside = [np.flatnonzero((falls > rises[k]) & (falls < rises[k + 1])) for k in range(count)]
    if any(i.size != 1 for i in inside):
        raise spice.SimulationError("a reference cycle does not hold exactly one cmp_ck fall")
    windows = np.array([bits[i[0]] for i in inside])
    return rises, np.diff(values), windows


def logged_windows(rises, stamps, bits):
    """Window of each cycle between successive rises, from the logic's decision inside it."""
    windows = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = np.flatnonzero((stamps > start) & (stamps < end))
        if inside.size != 1:
            raise spice.SimulationError(f"the cycle from {start * 1e6:.3f} us holds "
                                        f"{inside.size} logged decisions")
        windows.append(int(bits[inside[0]]))
    return np.array(windows, dtype=int)


def step_shift(steps, windows, window, before):
    """Mean step of the cycles after the first `before` less that of those, with the window part removed."""
    steps = np.asarray(steps, float)
    if not 0 < before < steps.size:
        raise spice.SimulationError(f"{steps.size} cycles cannot be split after {before}")
    plain = steps - window * np.asarray(windows, float)
    return float(plain[before:].mean() - plain[:before].mean())


def period_counts(wave, first, last, vdd):
    """ck16 edges in each d32 period of a transistor deck, for the periods within a drive
    period of the span from first to last."""
    t = wave["time"]
    counts = measure.edges_per_period(t, wave["v(ck16)"], wave["v(d32)"], vdd / 2)
    d32_rises = measure.crossings(t, wave["v(d32)"], vdd / 2, "rise")
    inside = (d32_rises[:-1] >= first - DRIVE) & (d32_rises[1:] <= last + DRIVE)
    return counts[inside]


# check

def reference_cycles(osc, clock_job, start, phase_sel, target, k_i, vdd):
    """Ten reference cycles on transistors, the last two after a code step.

    The cycles before the step are judged against a settling twin, and the step
    gives the sign of the correction. Both decks start from the same operating point,
    start their dividers on the same ck16 edge and reset the modulator at the same point
    of the drive period. The twin's logic takes the transistor deck's decisions, and its
    oscillator runs at the frequencies that the transistor ring gave before and after the
    step, so the two differ only in the divider, retiming and ring. The twin's own
    comparator still decides, and its ones are held against the transistors'. The twin
    waits for the clock path fit (clock_job), which the transistor deck does not need.
    Returns the figures, the CPU seconds of each deck and whether the two agree.
    """
    cpu = {}
    band, dco = osc["band"], (osc["codes"], osc["freqs"])
    code = int(round(osc["code_lock"]))
    step = STEP_CODES if code + STEP_CODES <= 1023 else -STEP_CODES
    presets = dict(band=band, code=code, phase_sel=phase_sel, target=target, k_i=k_i,
                   step_after=LOCK_CYCLES + 1, step_code=code + step)
    cycles_all = REFERENCE_CYCLES
    # the counted cycles start at the first cmp_ck rise after the reset ends, near 4.7 us
    t_stop = 2.5e-6 + (cycles_all + 1) * DRIVE + DRIVE / 4
    folder, path = transistor_deck("loop_transistor", presets, start, t_stop, vdd)
    figures, _, cpu["transistor"] = simulate(path, folder)
    steps_tr = figures.get("steps", float("nan"))
    note(f"transistor deck: {steps_tr:.0f} steps, {1e3 * cpu['transistor'] / steps_tr:.1f} ms a step")
    wave_tr = measure.read_wrdata(folder / "loop.dat")
    t = wave_tr["time"]
    reset_end = first_after(t, wave_tr["v(int_rst)"], vdd / 2, 0.0)
    rises_tr, steps_int, compared_tr = cycles(wave_tr, vdd, reset_end, cycles_all,
                                              ("v(xtop.int1p)", "v(xtop.int1n)"))
    stamps_tr, bits_tr = read_decisions(folder)
    windows_tr = logged_windows(rises_tr, stamps_tr, bits_tr)
    late = int(np.sum(windows_tr != compared_tr))
    lock_span = (rises_tr[0], rises_tr[LOCK_CYCLES])
    step_span = (rises_tr[LOCK_CYCLES] + DRIVE / 4, rises_tr[-1])
    counts = period_counts(wave_tr, rises_tr[0], rises_tr[-1], vdd)
    f_lock_tr = measure.frequency(t, wave_tr["v(ck16)"], vdd / 2, *lock_span)
    f_step_tr = measure.frequency(t, wave_tr["v(ck16)"], vdd / 2, *step_span)
    power = measure.mean_power(t, wave_tr["i(vdd)"], vdd, *lock_span)

    clock = clock_path_params(*clock_job.result()[:2])
    twin_dco = ([code, code + step], [f_lock_tr, f_step_tr]) if step > 0 else \
        ([code + step, code], [f_step_tr, f_lock_tr])
    folder, path = settle_deck("loop_twin", clock, twin_dco, start, presets,
                               t_stop + 2 * DRIVE, vdd, t_reset="0.2u", t_max=TWIN_T_MAX,
                               replay=bits_tr)
    _, _, cpu["twin"] = simulate(path, folder)
    wave_tw = measure.read_wrdata(folder / "settle.dat")
    reset_tw = first_after(wave_tw["time"], wave_tw["v(int_rst)"], vdd / 2, 0.0)
    rises_tw, steps_tw, own_tw = cycles(wave_tw, vdd, reset_tw, cycles_all)
    stamps_tw, bits_tw = read_decisions(folder)
    windows_tw = logged_windows(rises_tw, stamps_tw, bits_tw)
    taken = np.flatnonzero(stamps_tr < rises_tr[-1]).size
    if (stamps_tw.size < taken or np.any(bits_tw[:taken] != bits_tr[:taken])
            or np.any(np.abs(stamps_tw[:taken] - stamps_tr[:taken]) > DRIVE / 4)):
        raise spice.SimulationError("the twin did not take the transistor deck's decisions "
                                    "in the same drive periods")

    lock = slice(0, LOCK_CYCLES)
    window = measure.window_step(steps_tw[lock], windows_tw[lock])
    difference = measure.charge_difference(steps_int[lock], windows_tr[lock], steps_tw[lock],
                                           windows_tw[lock], window)
    charge_ppm = measure.charge_ppm(difference, LOCK_CYCLES, window, KMU)
    shift_tr = step_shift(steps_int, windows_tr, window, LOCK_CYCLES)
    shift_tw = step_shift(steps_tw, windows_tw, window, LOCK_CYCLES)
    ones_tr, ones_tw = int(windows_tr[lock].sum()), int(own_tw[lock].sum())
    count_errors = int(np.sum(counts != 32)) + max(0, REFERENCE_CYCLES - counts.size)
    f_fit = float(np.interp(code, *dco))
    note(f"transistors: counts {[int(c) for c in counts]}, bits "
         f"{''.join(map(str, windows_tr))} ({late} unlike bit_wb at cmp_ck's fall), taken "
         f"by the twin, whose own comparator gave {''.join(map(str, own_tw))}")
    note(f"transistors at code {code}: {f_lock_tr / 1e6:.5f} MHz against the fit's "
         f"{f_fit / 1e6:.5f} MHz, {f_step_tr / f_lock_tr - 1:+.4%} after the step to {code + step}")
    note(f"int1 over the {LOCK_CYCLES} cycles before the step: "
         f"{1e3 * steps_int[lock].sum():+.3f} mV on transistors, "
         f"{1e3 * steps_tw[lock].sum():+.3f} mV in the twin, window step {1e3 * window:+.2f} mV, "
         f"difference {1e3 * difference:+.3f} mV ({charge_ppm:+.0f} ppm)")
    note("int1 steps on transistors " + " ".join(f"{1e3 * v:+.1f}" for v in steps_int))
    note("int1 steps in the twin     " + " ".join(f"{1e3 * v:+.1f}" for v in steps_tw))
    note(f"int1 shift a cycle after the step: {1e3 * shift_tr:+.3f} mV on transistors, "
         f"{1e3 * shift_tw:+.3f} mV in the twin")
    # A faster ring must move int1 against the window step, so that the comparator
    # picks the later window more often.
    right_sign = shift_tr * window * step < 0 and shift_tw * window * step < 0
    agree = (count_errors == 0 and abs(ones_tr - ones_tw) <= 2
             and abs(charge_ppm) <= CHARGE_TOLERANCE_PPM and right_sign
             and 0.5 <= shift_tr / shift_tw <= 2)
    return dict(agree=agree, phase_sel=phase_sel, cpu=cpu, power=power,
                count_errors=count_errors,
                fit_error_ppm=measure.lock_error_ppm(f_lock_tr, f_fit), ones=ones_tr,
                twin_ones=ones_tw, charge_ppm=charge_ppm,
                charge_tolerance_ppm=CHARGE_TOLERANCE_PPM, step_shift_mv=1e3 * shift_tr,
                twin_step_shift_mv=1e3 * shift_tw)


def report_check(check, name):
    """Figures of the reference cycles; power at the corners that the power row names."""
    for key in ("count_errors", "fit_error_ppm", "ones", "twin_ones", "charge_ppm",
                "charge_tolerance_ppm", "step_shift_mv", "twin_step_shift_mv"):
        say(f"loop_{key}", check[key])
    say("loop_check_agrees", int(check["agree"]))
    if name in POWER_CORNERS:
        say("power_mw", check["power"] * 1e3)
    else:
        note(f"power in the reference cycles {check['power'] * 1e3:.3f} mW (no row here)")
