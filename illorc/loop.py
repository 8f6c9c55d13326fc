"""Bench loop: the settling run beside the transistor reference cycles, and the modulator sweep."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, spice
from .fits import (ALL_BANDS, KIT, MID_CODE, band_for, code_for, note, say, tuning)

ROOT = spice.ROOT
FIT_CODES = [0, 128, 256, 384, 448, 512, 576, 640, 768, 896, 1023]

F_OUT = 16e6
SINC_FULL = 32768
# density per unit of ln f, from the modulator bench at tt (schematic)
KMU = 1.88
LOOP_GAIN = 0.12
PRESET_OFFSET = -0.002
UPDATE = 64e-6


# closed loop

def compile_logic(folder):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "benches" / "cosim" / "loop_logic.sv"))
    with open(folder / "iverilog.log", "w") as log:
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "loop_logic.vvp")] + sources,
                       check=True, cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def write_presets(folder, band, code, phase_sel, target, k_i):
    """Register presets for the logic wrapper; it sets loop_en after writing them.

    An open-loop run passes k_i = 0, which holds the code where it was preset.
    """
    control = 0b1110
    (folder / "preset.txt").write_text(
        f"{band}\n{int(round(code))}\n{phase_sel}\n{target}\n{k_i}\n{control}\n")


def read_trace(folder):
    path = folder / "logic_trace.txt"
    if not path.exists():
        raise spice.SimulationError(f"the logic wrote no trace in {folder}")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 4:
            raise spice.SimulationError(f"unparsed trace line in {path}: {line!r}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise spice.SimulationError(f"unparsed trace line in {path}: {line!r}") from None
    if len(rows) < 4:
        raise spice.SimulationError(f"the logic trace in {folder} holds {len(rows)} updates")
    return np.array(rows)


def fit_include(folder, codes, freqs):
    points = ", ".join(f"{c:g}, {f / 1e6:.7f}" for c, f in zip(codes, freqs))
    (folder / "dco.spice").write_text(f"bctl ctl 0 v=pwl(v(code), {points})\n")


def initial_conditions(folder, pdsm, f_start):
    """PDSM integrators near their lock voltages, and the oscillator already running."""
    lines = [f".ic v(xpdsm.{node})={value:.6g}" for node, value in pdsm.items()]
    lines.append(f".ic v(ctl)={f_start / 1e6:.6f}")
    (folder / "ic.spice").write_text("\n".join(lines) + "\n")


def settle_deck(tag, band, codes, freqs, code, phase_sel, target, k_i, f_open, t_stop, pdsm):
    """Settling deck: behavioural oscillator fitted at the corner, or held at f_open."""
    folder = spice.run_folder(tag)
    compile_logic(folder)
    write_presets(folder, band, code, phase_sel, target, k_i)
    if f_open:
        (folder / "dco.spice").write_text(f"bctl ctl 0 v={f_open / 1e6:.9f}\n")
    else:
        fit_include(folder, codes, freqs)
    f_start = f_open or float(np.interp(code, codes, freqs))
    initial_conditions(folder, pdsm, f_start)
    params = dict(t_stop=f"{t_stop:.6g}", t_max="20n", t_reset="0.5u",
                  div_delay="0.3n", retime_delay="0.25n", edge="0.3n", r_drive="300")
    path = spice.assemble(ROOT / "benches" / "settle.sp", folder, kit=KIT, params=params)
    return folder, path


def settle_results(folder):
    return read_trace(folder), measure.read_wrdata(folder / "settle.dat")


PDSM_STATE = ["int1p", "int1n", "int2p", "int2n"]
BRIDGE_INNER = ["ns_p", "ns_n", "mid_p", "mid_n"]
# the bridge phase at 500 kHz is -0.5, -10.8 and +11.0 degrees at tt, slow and fast
# (benches/wien.sp), about one 11.25 degree step apart
PHASE_SEL = {"tt": 7, "slow": 8, "fast": 6}
OPEN_UPDATES = 24
OPEN_AVERAGED = 10
SETTLE_UPDATES = 30
REFERENCE_CYCLES = 10
DRIVE = 32 / F_OUT
FAST_STEP = 1.12


def pdsm_start(vdd):
    return {node: vdd / 2 for node in PDSM_STATE}


def open_loop(band, code, phase_sel, vdd):
    """Density at exactly 16 MHz, with the loop held (K_I = 0)."""
    t_stop = OPEN_UPDATES * UPDATE + 5e-6
    folder, path = settle_deck("loop_open", band, None, None, code, phase_sel, SINC_FULL // 2,
                               0, F_OUT, t_stop, pdsm_start(vdd))
    _, _, cpu = spice.run(path, folder)
    trace, wave = settle_results(folder)
    if trace.shape[0] < OPEN_UPDATES - 1:
        raise spice.SimulationError(f"the open-loop run gave {trace.shape[0]} counts")
    # the modulator starts from mid-supply presets and can take ten updates to settle
    counts = trace[-OPEN_AVERAGED:, 1]
    half = OPEN_AVERAGED // 2
    drift = (counts[half:].mean() - counts[:half].mean()) / SINC_FULL
    state = {node: float(wave[f"v(xpdsm.{node})"][-1]) for node in PDSM_STATE}
    return counts.mean() / SINC_FULL, drift, cpu, state


def settled(wave, trace, vdd):
    """Mean frequency over the last four updates, from the drive's period."""
    t = wave["time"]
    t_stop = trace[-1, 0] * 1e-9
    f_drive = measure.settled_frequency(t, wave["v(drive_p)"], vdd / 2, t_stop, 4 * UPDATE)
    return 32 * f_drive


def operating_point(band, code, tag):
    """Node voltages of the analog top with the logic's outputs held at their preset levels."""
    folder = spice.run_folder(tag)
    path = spice.assemble(ROOT / "benches" / "loop_op.sp", folder, kit=KIT,
                          params=dict(band=band, code=int(round(code))),
                          includes=[ROOT / "blocks" / "illorc.sp"])
    _, log, _ = spice.run(path, folder)
    nodes = {}
    for line in log.splitlines():
        m = re.match(r"^(xtop\.[\w.#]+)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if m and "#" not in m.group(1):
            nodes[m.group(1)] = float(m.group(2))
    if len(nodes) < 50:
        raise spice.SimulationError(f"the operating point in {folder} gave {len(nodes)} nodes")
    return nodes


def transistor_deck(tag, band, code, phase_sel, target, k_i, pdsm, start, vdd):
    """Every block on transistors, started in lock, for ten reference cycles.

    At ngspice's operating point the logic's outputs are still low, so the bias
    would start disabled and the fine DAC's reference (about 1 uA into its unit
    gates) would take over 10 us to recover.  Every analog node therefore starts
    from the operating point with the logic's preset levels, but for the modulator's
    integrators, which start from the lock state of the open-loop run.
    """
    folder = spice.run_folder(tag)
    compile_logic(folder)
    write_presets(folder, band, code, phase_sel, target, k_i)
    # The modulator's other nodes are left to the operating point, which then puts on
    # the integrating capacitors the charge of the preset outputs.  The bridge's
    # capacitors start at their running mean (no dc across the series arm), because
    # the static drive of the operating point would charge them to half the supply
    # and that charge would drain into the modulator over the first microseconds.
    preset = {node: value for node, value in start.items()
              if not node.startswith(("xtop.xpdsm.", "xtop.xwien."))}
    preset.update({f"xtop.xpdsm.{node}": value for node, value in pdsm.items()})
    preset.update({f"xtop.xwien.{node}": vdd / 2 for node in BRIDGE_INNER})
    lines = [f".ic v({node})={value:.6g}" for node, value in sorted(preset.items())]
    (folder / "ic.spice").write_text("\n".join(lines) + "\n")
    t_start = 5e-6
    params = dict(t_stop=f"{t_start + (REFERENCE_CYCLES + 1) * DRIVE:.6g}", t_step="0.5n",
                  t_max="1.25n", t_reset="0.2u")
    path = spice.assemble(ROOT / "benches" / "loop.sp", folder, kit=KIT, params=params,
                          includes=[ROOT / "blocks" / "illorc.sp"])
    return folder, path


def run_parallel(decks):
    """Run prepared decks side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {tag: pool.submit(spice.run, path, folder) for tag, (folder, path) in decks.items()}
        return {tag: future.result() for tag, future in futures.items()}


def reference_cycles(wave, vdd):
    """Counts, bits and frequency over the last ten whole drive periods."""
    t = wave["time"]
    level = vdd / 2
    counts = measure.edges_per_period(t, wave["v(ck16)"], wave["v(d32)"], level)
    counts = counts[-REFERENCE_CYCLES:]
    bits = measure.sample_at_edges(t, wave["v(cmp_ck)"], wave["v(bit_wb)"], level, "fall")
    bits = bits[-REFERENCE_CYCLES:]
    d32_rises = measure.crossings(t, wave["v(d32)"], level, "rise")
    t0, t1 = d32_rises[-REFERENCE_CYCLES - 1], d32_rises[-1]
    f_ck16 = measure.frequency(t, wave["v(ck16)"], level, t0, t1)
    power = measure.mean_power(t, wave["i(vdd)"], vdd, t0, t1)
    return counts, bits, f_ck16, power


def fast_point(coarse, band, codes, freqs, code_lock):
    """Band and code about FAST_STEP above the lock frequency, from the sweep and the fit.

    Every band is taken to share the fitted band's shape in code.
    """
    shape = lambda code: np.interp(code, codes, freqs) / np.interp(MID_CODE, codes, freqs)
    f_lock = np.interp(code_lock, codes, freqs)
    choices = [(b, c) for b in range(band + 1) for c in (round(code_lock), max(FIT_CODES))]
    ratio = lambda bc: coarse[(bc[0], MID_CODE)] * shape(bc[1]) / f_lock
    return min(choices, key=lambda bc: abs(ratio(bc) - FAST_STEP))


def loop(settle_only=False):
    name, vdd, temp = spice.corner_settings()

    # tuning and the oscillator fit
    coarse, _ = tuning(ALL_BANDS, [MID_CODE], "loop_tuning")
    band = band_for(coarse, F_OUT)
    fine_table, _ = tuning([band], FIT_CODES, "loop_fit")
    codes = np.array(FIT_CODES, float)
    freqs = np.array([fine_table[(band, c)] for c in FIT_CODES])
    code_lock = code_for(codes, freqs, F_OUT)
    code_preset = code_for(codes, freqs, F_OUT * (1 + PRESET_OFFSET))
    kdco = measure.kdco_ppm(fine_table, band) * 1e-6
    k_i = int(round(64 * LOOP_GAIN / (kdco * 32 * KMU)))
    note(f"{name}: band {band}, code {code_lock:.1f} gives 16 MHz, preset {code_preset:.1f}, "
         f"K_DCO {kdco * 1e6:.1f} ppm/LSB, K_I {k_i / 64:.2f}")
    say("loop_band", band)
    say("loop_kdco_ppm", kdco * 1e6)

    # target density at 16 MHz, the open-loop end state being the lock state
    phase_sel = PHASE_SEL[name]
    for _ in range(4):
        dens, drift, cpu_o, state = open_loop(band, round(code_lock), phase_sel, vdd)
        note(f"open loop at 16 MHz, phase_sel {phase_sel}: density {dens:.4f}, "
             f"drift over the last {OPEN_AVERAGED} counts {drift:+.5f}, cpu {cpu_o:.0f} s")
        if 0.3 <= dens <= 0.7:
            break
        # a later window pair lowers the density
        phase_sel += 1 if dens > 0.7 else -1
    else:
        raise spice.SimulationError("no phase_sel puts the 16 MHz density inside 0.3 to 0.7")
    target = int(round(dens * SINC_FULL))
    f_target = F_OUT * (1 + (target / SINC_FULL - dens) / KMU)
    say("loop_phase_sel", phase_sel)
    say("loop_target_density", target / SINC_FULL)
    say("loop_open_drift_ppm", 1e6 * drift / KMU)

    # settling run beside ten reference cycles on transistors, in lock and about 12% fast
    fast_band, fast_code = fast_point(coarse, band, codes, freqs, code_lock)
    t_stop = SETTLE_UPDATES * UPDATE + 5e-6
    decks = {"loop_settle": settle_deck("loop_settle", band, codes, freqs, code_preset,
                                        phase_sel, target, k_i, None, t_stop, state)}
    if not settle_only:
        start = operating_point(band, code_lock, "loop_op")
        start_fast = operating_point(fast_band, fast_code, "loop_op_fast")
        decks["loop_transistor"] = transistor_deck(
            "loop_transistor", band, round(code_lock), phase_sel, target, k_i, state, start, vdd)
        decks["loop_transistor_fast"] = transistor_deck(
            "loop_transistor_fast", fast_band, fast_code, phase_sel, target, k_i, state,
            start_fast, vdd)
    results = run_parallel(decks)
    for tag, (figures, _, cpu) in results.items():
        steps = figures.get("steps", float("nan"))
        note(f"{tag}: cpu {cpu:.0f} s, {steps:.0f} steps, {1e3 * cpu / steps:.2f} ms a step")
        say(f"{tag}_cpu_s", cpu)
        say(f"{tag}_ms_per_step", 1e3 * cpu / steps)

    trace, wave = settle_results(decks["loop_settle"][0])
    f_settled = settled(wave, trace, vdd)
    lock_ppm = measure.lock_error_ppm(f_settled, f_target)
    codes_seen = trace[:, 3].astype(int)
    note(f"settling run: {len(trace)} updates, code {codes_seen[0]} to {codes_seen[-1]}, "
         f"{f_settled / 1e6:.6f} MHz against {f_target / 1e6:.6f} MHz ({lock_ppm:+.0f} ppm)")
    say("loop_settle_ppm", lock_ppm)
    if settle_only:
        return

    counts, bits, f_lock_tr, power = reference_cycles(
        measure.read_wrdata(decks["loop_transistor"][0] / "loop.dat"), vdd)
    _, bits_fast, f_fast_tr, _ = reference_cycles(
        measure.read_wrdata(decks["loop_transistor_fast"][0] / "loop.dat"), vdd)
    count_errors = int(np.sum(counts != 32))
    f_fit = float(np.interp(round(code_lock), codes, freqs))
    ones, ones_fast = int(bits.sum()), int(bits_fast.sum())
    note(f"transistors in lock: counts {[int(c) for c in counts]}, bits {''.join(map(str, bits))}, "
         f"{f_lock_tr / 1e6:.5f} MHz against the fit's {f_fit / 1e6:.5f} MHz")
    note(f"transistors {100 * (f_fast_tr / f_lock_tr - 1):.1f}% fast: "
         f"bits {''.join(map(str, bits_fast))}")
    say("loop_count_errors", count_errors)
    say("loop_fit_error_ppm", measure.lock_error_ppm(f_lock_tr, f_fit))
    say("loop_ones_lock", ones)
    say("loop_ones_fast", ones_fast)
    say("power_mw", power * 1e3)

    # lock stands only where the transistor runs agree with the settling run
    expected = target / SINC_FULL * REFERENCE_CYCLES
    if count_errors or abs(ones - expected) > 2 or ones_fast <= ones:
        note("the transistor runs disagree with the settling run, so lock_ppm is withheld")
        return
    say("lock_ppm", abs(lock_ppm))


MODULATOR_MHZ = [14.0, 15.0, 16.0, 17.0, 18.0]


def modulator():
    """Open-loop density against frequency, ending near densities 0.25 and 0.75."""
    name, vdd, temp = spice.corner_settings()
    phase_sel = PHASE_SEL[name]
    t_stop = OPEN_UPDATES * UPDATE + 5e-6
    decks = {f"modulator_{f:g}": settle_deck(f"modulator_{f:g}", 0, None, None, 512, phase_sel,
                                             SINC_FULL // 2, 0, f * 1e6, t_stop, pdsm_start(vdd))
             for f in MODULATOR_MHZ}
    run_parallel(decks)
    density = {}
    for f in MODULATOR_MHZ:
        trace, _ = settle_results(decks[f"modulator_{f:g}"][0])
        counts = trace[-OPEN_AVERAGED:, 1] / SINC_FULL
        density[f] = counts.mean()
        note(f"{f:g} MHz: density {counts.mean():.4f}, spread {counts.std():.4f}, "
             f"{counts.size} counts")
        say(f"modulator_density_{f:g}".replace(".", "p"), counts.mean())
    lnf = np.log(MODULATOR_MHZ)
    d = np.array([density[f] for f in MODULATOR_MHZ])
    mid = MODULATOR_MHZ.index(16.0)
    say("modulator_kmu", (d[mid + 1] - d[mid - 1]) / (lnf[mid + 1] - lnf[mid - 1]))
    say("modulator_kmu_wide", np.polyfit(lnf, d, 1)[0])
    monotonic = int(np.all(np.diff(d) > 0))
    say("modulator_monotonic", monotonic)
