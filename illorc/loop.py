"""Bench loop: the settling run beside the transistor reference cycles, and the modulator sweep."""

import os
import re
import subprocess

import numpy as np

from . import measure, spice
from .spice import beside
from .fits import KIT, code_for, note, say, tuning

ROOT = spice.ROOT

F_OUT = 16e6
SINC_FULL = 32768
# density per unit of ln f, from the modulator bench at tt (schematic)
KMU = 1.88
LOOP_GAIN = 0.16
UPDATE = 64e-6
DRIVE = 32 / F_OUT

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

# the bridge phase at 500 kHz is about -0.5, -10.8 and +11.0 degrees at tt, slow and fast,
# about one 11.25 degree step apart
PHASE_SEL = {"tt": 7, "slow": 8, "fast": 6}
OPEN_UPDATES = 12
OPEN_AVERAGED = 9
# At G = 0.16 a 44-code step settles within 0.1 code in 18 updates, and at G = 0.14
# (K_DCO 12% under its fit) in 27, so the last four of 30 updates are settled.
SETTLE_UPDATES = 30
LOCK_UPDATES = 4
# The settling run starts beside the open-loop run from the density that the open-loop run
# gave last (make loop-open, extracted front end), and is run again from the
# new density if the two differ by more than DENSITY_SLACK (about 170 ppm, where a 10% error
# in KMU costs 17 ppm).
EXPECTED_DENSITY = {"tt": 0.4692, "slow": 0.4853, "fast": 0.3878}
DENSITY_SLACK = 0.0003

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

# spread run: the preset target carries the offset that the logic adds outside manual mode
SPREAD_EN = 0b100000
SPREAD_OFFSET = 279
SPREAD_UPDATES = 12
SPREAD_MEASURED = 8
SPREAD_PERIOD = 16 * DRIVE
BRIDGE_INNER = ["ns_p", "ns_n", "mid_p", "mid_n"]
# ring stage levels with its edge at stage 7, as in the ring bench
RING_STAGES = [1, 0, 1, 0, 1, 0, 0]
PLATE_MARGIN = 0.15
SETTLE_NETS = ["drive_p", "drive_n", "demod", "demod_n", "vg_p", "vg_n", "ota_p", "ota_n",
               "int1p", "int1n", "istarve", "idac", "ipdsm", "itsense", "bias_en", "cmp_ck",
               "int_rst", "bit_wb"]
SETTLE_BLOCKS = ["xbias", "xfe", "xpdsm"]

# logic presets: manual mode, divider, output and bias on
CONTROL = 0b01110


# runs

def simulate(path, folder):
    """Figures, log and the run's own CPU seconds, from its rusage."""
    return spice.run(path, folder)


def figures_of(figures, names, deck):
    missing = [n for n in names if n not in figures]
    if missing:
        raise spice.SimulationError(f"{deck} printed no {', '.join(missing)}")
    return {n: figures[n] for n in names}


# clock path fit

DIV_FIGURES = ["fit_d32_rise_ps", "fit_d32_fall_ps"]
PHASE_FIGURES = ["fit_drive_p_rise_ps", "fit_drive_p_fall_ps", "fit_drive_n_rise_ps",
                 "fit_drive_n_fall_ps", "fit_demod_rise_ps", "fit_demod_fall_ps",
                 "fit_demod_n_rise_ps", "fit_demod_n_fall_ps", "fit_drive_rise_ps",
                 "fit_drive_fall_ps", "fit_demod_edge_rise_ps", "fit_demod_edge_fall_ps",
                 "fit_rout_high_ohm", "fit_rout_low_ohm"]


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


# decks

def compile_logic(folder):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "benches" / "cosim" / "loop_logic.sv"))
    with open(folder / "iverilog.log", "w") as log:
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "loop_logic.vvp")] + sources,
                       check=True, cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def write_presets(folder, band, code, phase_sel, target, k_i, step_after=0, step_code=0,
                  step_band=None, control=CONTROL):
    """Register presets for the logic wrapper, and an optional step.

    An open-loop run passes k_i = 0, which holds the code where it was preset.
    The step writes a new code (or a new band) step_after drive periods after the
    loop is enabled, and disables the loop; step_after = 0 means no step.
    """
    value, address = (step_code, 2) if step_band is None else (step_band, 1)
    (folder / "preset.txt").write_text(
        f"{band}\n{int(round(code))}\n{phase_sel}\n{target}\n{k_i}\n{control}\n"
        f"{step_after}\n{int(value)}\n{address}\n")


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


def read_decisions(folder):
    """Times in s of the edges on which the logic registered its decisions, and the bits,
    from the wrapper's record."""
    path = folder / "logic_bits.txt"
    if not path.exists():
        raise spice.SimulationError(f"the logic wrote no decisions in {folder}")
    stamps, bits = [], []
    for line in path.read_text().splitlines():
        parts = line.split()
        try:
            stamp, bit = float(parts[0]), int(parts[1])
        except (IndexError, ValueError):
            raise spice.SimulationError(f"unparsed decision line in {path}: {line!r}") from None
        if len(parts) != 2 or bit not in (0, 1):
            raise spice.SimulationError(f"unparsed decision line in {path}: {line!r}")
        stamps.append(stamp * 1e-9)
        bits.append(bit)
    return np.array(stamps), np.array(bits, dtype=int)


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


def read_events(folder):
    """Times in s of the wrapper's named events (enable, step)."""
    path = folder / "logic_events.txt"
    if not path.exists():
        raise spice.SimulationError(f"the logic wrote no events in {folder}")
    events = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        try:
            name, stamp = parts[0], float(parts[1])
        except (IndexError, ValueError):
            raise spice.SimulationError(f"unparsed event line in {path}: {line!r}") from None
        if len(parts) != 2:
            raise spice.SimulationError(f"unparsed event line in {path}: {line!r}")
        events[name] = stamp * 1e-9
    return events


def dco_include(folder, codes, freqs):
    points = ", ".join(f"{c:g}, {f / 1e6:.7f}" for c, f in zip(codes, freqs))
    (folder / "dco.spice").write_text(f"bctl ctl 0 v=pwl(v(code), {points})\n")


def settle_ic(start, f_start):
    """Initial conditions of a settling deck from the analog top's operating point."""
    lines = [f".ic v(ctl)={f_start / 1e6:.7f}"]
    for node, value in sorted(start.items()):
        parts = node.split(".")
        if len(parts) == 2 and parts[1] in SETTLE_NETS:
            lines.append(f".ic v({parts[1]})={value:.6g}")
        elif len(parts) == 3 and parts[1] in SETTLE_BLOCKS and not (
                parts[1] == "xfe" and parts[2] in BRIDGE_INNER):
            lines.append(f".ic v({parts[1]}.{parts[2]})={value:.6g}")
    return lines


def bridge_mean(vdd, prefix):
    """The bridge's capacitors at their running mean, with no dc across the series arm.

    The static drive of the operating point would charge them to one rail, and that
    charge would drain into the modulator over the first microseconds.
    """
    return [f".ic v({prefix}xfe.{node})={vdd / 2:.6g}" for node in BRIDGE_INNER]


def settle_deck(tag, clock, dco, start, presets, t_stop, vdd, t_reset="0.5u", dither=True,
                t_max="20n", replay=None):
    """Settling deck with the oscillator given as (codes, freqs) and the logic's presets.

    replay, where given, holds the bits that the logic takes in place of its first
    decisions.
    """
    folder = spice.run_folder(tag)
    compile_logic(folder)
    write_presets(folder, **presets)
    if replay is not None:
        (folder / "replay.txt").write_text("".join(f"{int(b)}\n" for b in replay))
    codes, freqs = dco
    dco_include(folder, codes, freqs)
    f_start = float(np.interp(presets["code"], codes, freqs))
    lines = settle_ic(start, f_start) + bridge_mean(vdd, "")
    (folder / "ic.spice").write_text("\n".join(lines) + "\n")
    params = dict(clock, t_stop=f"{t_stop:.6g}", t_max=t_max, t_reset=t_reset,
                  dither_on=int(dither))
    return folder, spice.assemble(ROOT / "benches" / "settle.sp", folder, kit=KIT, params=params)


def operating_point(band, code, tag):
    """Node voltages of the analog top with the logic's outputs held at their preset levels."""
    folder = spice.run_folder(tag)
    path = spice.assemble(ROOT / "benches" / "loop_op.sp", folder, kit=KIT,
                          params=dict(band=band, code=int(round(code))),
                          includes=[ROOT / "blocks" / "illorc.sp"])
    _, log, cpu = simulate(path, folder)
    nodes = {}
    for line in log.splitlines():
        m = re.match(r"^(xtop\.[\w.#]+)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if m and "#" not in m.group(1):
            nodes[m.group(1)] = float(m.group(2))
    if len(nodes) < 50:
        raise spice.SimulationError(f"the operating point in {folder} gave {len(nodes)} nodes")
    return nodes, cpu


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


# analysis

def target_frequency(target, dens):
    """Frequency at which the loop's target count is met, from the open-loop density at 16 MHz."""
    return F_OUT * (1 + (target / SINC_FULL - dens) / KMU)


def open_density(trace):
    """Mean density of the last counts of an open-loop run, and the drift between their halves."""
    if trace.shape[0] < OPEN_UPDATES - 1:
        raise spice.SimulationError(f"the open-loop run gave {trace.shape[0]} counts")
    counts = trace[-OPEN_AVERAGED:, 1] / SINC_FULL
    half = OPEN_AVERAGED // 2
    return float(counts.mean()), float(counts[-half:].mean() - counts[:half].mean())


def settled(wave, trace, vdd):
    """Mean frequency over the last four updates, from the drive's period."""
    t_stop = trace[-1, 0] * 1e-9
    f_drive = measure.settled_frequency(wave["time"], wave["v(drive_p)"], vdd / 2, t_stop,
                                        LOCK_UPDATES * UPDATE)
    return 32 * f_drive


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


def first_after(t, signal, level, after, edge="fall"):
    times = measure.crossings(t, signal, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise spice.SimulationError(f"no {edge} after {after * 1e6:.3f} us")
    return float(times[0])


def step_shift(steps, windows, window, before):
    """Mean step of the cycles after the first `before` less that of those, with the window part removed."""
    steps = np.asarray(steps, float)
    if not 0 < before < steps.size:
        raise spice.SimulationError(f"{steps.size} cycles cannot be split after {before}")
    plain = steps - window * np.asarray(windows, float)
    return float(plain[before:].mean() - plain[:before].mean())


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


# bench loop

def loop(settle_only=False, dither=True, mid_step=False, check_only=False, spread=False,
         open_only=False):
    """Bench loop at the corner; the options serve runs kept out of CI.

    dither=False runs the settling run with the oscillator deaf to the dither cell,
    mid_step=True scales the oscillator fit so that 16 MHz falls in the middle of a
    code step, check_only=True runs the transistor check without the settling run,
    spread=True runs the loop in lock with the spread on instead of the settling run, and
    open_only=True stops after the open-loop run, whose density EXPECTED_DENSITY records.
    """
    name, vdd, temp = spice.corner_settings()
    cpu = {}

    # the transistor deck needs no clock path fit, so it starts while the fit runs
    clock_job = beside(clock_path)
    osc, tuning_cpu = oscillator_fit()
    for part, seconds in tuning_cpu.items():
        cpu[f"tuning_{part}"] = seconds
    if mid_step:
        middle = np.floor(osc["code_lock"]) + 0.5
        osc["freqs"] = osc["freqs"] * F_OUT / np.interp(middle, osc["codes"], osc["freqs"])
        osc["code_lock"] = middle
        note(f"oscillator fit scaled so that 16 MHz falls at code {middle}")
    band, code_lock, kdco = osc["band"], osc["code_lock"], osc["kdco"]
    dco = (osc["codes"], osc["freqs"])
    k_i = int(round(64 * LOOP_GAIN / (kdco * 32 * KMU)))
    note(f"{name}: band {band}, code {code_lock:.1f} gives 16 MHz, preset {osc['code_preset']}, "
         f"K_DCO {kdco * 1e6:.1f} ppm/LSB, K_I {k_i / 64:.2f}, {osc['codes'].size} fitted codes")
    say("loop_band", band)
    say("loop_kdco_ppm", kdco * 1e6)

    start, cpu["operating_point"] = operating_point(band, code_lock, "loop_op")

    # Ten cycles never reach an update, so the reference cycles take the recorded target
    # and run beside the settling and open-loop runs.
    phase_sel = PHASE_SEL[name]
    recorded = int(round(EXPECTED_DENSITY[name] * SINC_FULL))
    check_job = None
    if not (settle_only or spread or open_only):
        check_job = beside(reference_cycles, osc, clock_job, start, phase_sel, recorded, k_i,
                           vdd)

    div, phase, cpu["clock_path"] = clock_job.result()
    clock = clock_path_params(div, phase)
    note(f"{name}: d32 {div['fit_d32_rise_ps']:.0f}/{div['fit_d32_fall_ps']:.0f} ps, drive_p "
         f"{phase['fit_drive_p_rise_ps']:.0f}/{phase['fit_drive_p_fall_ps']:.0f} ps, demod "
         f"{phase['fit_demod_rise_ps']:.0f}/{phase['fit_demod_fall_ps']:.0f} ps after ck16, "
         f"drive {phase['fit_rout_high_ohm']:.0f}/{phase['fit_rout_low_ohm']:.0f} ohm")
    say("loop_skew_ps", phase["fit_drive_p_rise_ps"] - phase["fit_demod_rise_ps"])
    preset_step = dict(band=band, code=osc["code_preset"], k_i=k_i)
    settle_job = None
    if not (check_only or spread or open_only):
        settle_job = beside(settle_run, clock, dco, start, vdd, dither,
                            dict(preset_step, phase_sel=phase_sel, target=recorded))

    # target density at exactly 16 MHz, loop held
    dens, drift, phase_sel, cpu["open_loop"] = open_loop(name, clock, band, code_lock, start, vdd)
    target = int(round(dens * SINC_FULL))
    f_target = target_frequency(target, dens)
    say("loop_phase_sel", phase_sel)
    say("loop_open_density", dens)
    say("loop_open_drift_ppm", 1e6 * drift / KMU)

    if open_only:
        report_cpu(cpu)
        return
    if spread:
        spread_run(osc, clock, start, phase_sel, target, k_i, vdd, f_target, cpu)
        report_cpu(cpu)
        return

    check = None
    if check_job is not None:
        check = check_job.result()
        if check["phase_sel"] != phase_sel:
            note(f"the reference cycles ran at phase_sel {check['phase_sel']}, the open loop "
                 f"chose {phase_sel}, so they run again")
            cpu["check_first"] = sum(check["cpu"].values())
            check = reference_cycles(osc, clock_job, start, phase_sel, target, k_i, vdd)
        cpu.update(check["cpu"])
        report_check(check, name)
    if check_only:
        report_cpu(cpu)
        return

    # settling run from the preset, PRESET_STEP codes slow
    settle = settle_job.result()
    ran = settle["presets"]
    if ran["phase_sel"] != phase_sel or abs(ran["target"] / SINC_FULL - dens) > DENSITY_SLACK:
        note(f"the settling run's target density {ran['target'] / SINC_FULL:.4f} at phase_sel "
             f"{ran['phase_sel']} is off the open loop's, so it runs again")
        cpu["settle_first"] = settle["cpu"]
        settle = settle_run(clock, dco, start, vdd, dither,
                            dict(preset_step, phase_sel=phase_sel, target=target))
    target = settle["presets"]["target"]
    f_target = target_frequency(target, dens)
    say("loop_target_density", target / SINC_FULL)
    figures, trace, wave, cpu["settle"] = (settle[k] for k in ("figures", "trace", "wave", "cpu"))
    f_settled = settled(wave, trace, vdd)
    lock_ppm = measure.lock_error_ppm(f_settled, f_target)
    codes_seen = trace[:, 3].astype(int)
    note(f"settling run: {len(trace)} updates, code {codes_seen[0]} to {codes_seen[-1]}, "
         f"{f_settled / 1e6:.6f} MHz against {f_target / 1e6:.6f} MHz ({lock_ppm:+.0f} ppm), "
         f"{figures.get('steps', 0):.0f} steps")
    say("loop_settle_ppm", lock_ppm)
    note("settling codes " + " ".join(str(c) for c in codes_seen))
    settle_state = dict(name=name, vdd=vdd, temp=temp, osc=osc, dens=dens, phase_sel=phase_sel,
                        k_i=k_i, target=target, codes=codes_seen,
                        r_drive=(phase["fit_rout_high_ohm"] + phase["fit_rout_low_ohm"]) / 2)
    model_agreement(settle_state, cpu)
    report_cpu(cpu)
    if settle_only:
        return
    if check["agree"]:
        say("lock_ppm", abs(lock_ppm))
    else:
        note("the transistor cycles disagree with the settling twin, so lock_ppm is withheld")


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


def period_counts(wave, first, last, vdd):
    """ck16 edges in each d32 period of a transistor deck, for the periods within a drive
    period of the span from first to last."""
    t = wave["time"]
    counts = measure.edges_per_period(t, wave["v(ck16)"], wave["v(d32)"], vdd / 2)
    d32_rises = measure.crossings(t, wave["v(d32)"], vdd / 2, "rise")
    inside = (d32_rises[:-1] >= first - DRIVE) & (d32_rises[1:] <= last + DRIVE)
    return counts[inside]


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


def open_loop(name, clock, band, code_lock, start, vdd):
    """Density at exactly 16 MHz with the loop held, and the phase_sel that puts it
    inside 0.3 to 0.7. Returns the density, its drift, phase_sel and the CPU seconds."""
    phase_sel = PHASE_SEL[name]
    t_open = OPEN_UPDATES * UPDATE + 5e-6
    cpu = 0.0
    for _ in range(4):
        presets = dict(band=band, code=round(code_lock), phase_sel=phase_sel,
                       target=SINC_FULL // 2, k_i=0)
        folder, path = settle_deck("loop_open", clock, ([0, 1023], [F_OUT, F_OUT]), start,
                                   presets, t_open, vdd)
        _, _, seconds = simulate(path, folder)
        cpu += seconds
        dens, drift = open_density(read_trace(folder))
        note(f"open loop at 16 MHz, phase_sel {phase_sel}: density {dens:.4f}, "
             f"drift over the last {OPEN_AVERAGED} counts {drift:+.5f}, cpu {seconds:.0f} s")
        if 0.3 <= dens <= 0.7:
            return dens, drift, phase_sel, cpu
        # a later window pair lowers the density
        phase_sel += 1 if dens > 0.7 else -1
    raise spice.SimulationError("no phase_sel puts the 16 MHz density inside 0.3 to 0.7")


def settle_run(clock, dco, start, vdd, dither, presets):
    """The settling run from the preset, SETTLE_UPDATES long."""
    folder, path = settle_deck("loop_settle", clock, dco, start, presets,
                               SETTLE_UPDATES * UPDATE + 5e-6, vdd, dither=dither)
    figures, _, seconds = simulate(path, folder)
    return dict(presets=presets, figures=figures, trace=read_trace(folder), cpu=seconds,
                wave=measure.read_wrdata(folder / "settle.dat"))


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


def report_cpu(cpu):
    for part, seconds in cpu.items():
        say(f"loop_cpu_{part}_s", seconds)
    say("loop_cpu_total_s", sum(cpu.values()))


SATURATE_UPDATES = 5
SEARCH_SETTLE_BITS = 32
SEARCH_COUNT_BITS = 32
AFTER_WINDOWS = 6


def plain_counts(bits, start, settle=SEARCH_SETTLE_BITS, length=SEARCH_COUNT_BITS):
    """Ones in successive windows of length bits, the first after settle bits from start."""
    bits = np.asarray(bits)
    first = start + settle
    windows = (bits.size - first) // length
    if windows < 2:
        raise spice.SimulationError(f"{bits.size - first} bits after the settling, "
                                    f"two windows of {length} are needed")
    return bits[first:first + windows * length].reshape(windows, length).sum(axis=1)


def band_change():
    """A band change in the settling arrangement, with the logic pulsing int_rst.

    The modulator is first saturated in the fastest band, then the band steps to
    the lock band. The band search's plain count, taken after its settling, must
    lie within 2 of the count that the modulator settles to.
    """
    name, vdd, temp = spice.corner_settings()
    div, phase, _ = clock_path()
    clock = clock_path_params(div, phase)
    coarse_table, _ = tuning(COARSE_BANDS, [512], "band_coarse")
    coarse = {b: coarse_table[(b, 512)] for b in COARSE_BANDS}
    band = lock_band(coarse, F_OUT)
    lock_table, _ = tuning([band], [512], "band_lock")
    start, _ = operating_point(0, 512, "band_op")
    phase_sel = PHASE_SEL[name]
    f_fast, f_lock = coarse[0], lock_table[(band, 512)]
    presets = dict(band=0, code=512, phase_sel=phase_sel, target=SINC_FULL // 2, k_i=0,
                   step_after=SATURATE_UPDATES * 32, step_band=band)
    t_stop = (SATURATE_UPDATES * 32 + SEARCH_SETTLE_BITS
              + (AFTER_WINDOWS + 1) * SEARCH_COUNT_BITS) * DRIVE * F_OUT / f_lock + 5e-6
    folder, path = settle_deck("band_change", clock, ([0, 1023], [f_fast, f_fast]), start,
                               presets, t_stop, vdd)
    (folder / "dco.spice").write_text(
        f"bctl ctl 0 v=pwl(v(band), 0, {f_fast / 1e6:.7f}, {band}, {f_lock / 1e6:.7f})\n")
    _, _, cpu = simulate(path, folder)
    wave = measure.read_wrdata(folder / "settle.dat")
    t = wave["time"]
    reset_end = first_after(t, wave["v(int_rst)"], vdd / 2, read_events(folder)["step"])
    falls = measure.crossings(t, wave["v(cmp_ck)"], vdd / 2, "fall")
    bits = measure.sample_at_edges(t, wave["v(cmp_ck)"], wave["v(bit_wb)"], vdd / 2, "fall")
    before = bits[falls < reset_end]
    counts = plain_counts(bits, int(np.searchsorted(falls, reset_end)))
    settled_count = counts[1:].mean()
    note(f"{name}: band 0 at {f_fast / 1e6:.3f} MHz, then band {band} at {f_lock / 1e6:.3f} MHz; "
         f"{before[-32:].sum()} ones in the last 32 bits before the change, counts after it "
         f"{' '.join(str(int(c)) for c in counts)}, cpu {cpu:.0f} s")
    say("band_change_count_error", counts[0] - settled_count)
    say("band_change_cpu_s", cpu)
    return 0 if abs(counts[0] - settled_count) <= 2 else 1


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


# planted bugs

def planted(patch, corner="tt"):
    """The loop bench's transistor check on a copy of the tree with a deliberate test bug.

    The check runs without the settling run, which the bug does not reach. Returns 0
    when the check catches the bug: the charge figure lies outside its tolerance and
    the transistor cycles disagree with their twin.
    """
    patch = (ROOT / patch).resolve()
    if not patch.is_file():
        raise spice.SimulationError(f"no patch {patch}")
    copy = ROOT / "build" / "planted" / patch.stem
    if copy.exists():
        subprocess.run(["rm", "-rf", str(copy)], check=True)
    (copy / "build").mkdir(parents=True)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                           check=True, capture_output=True).stdout.split(b"\0")
    for name in filter(None, (f.decode() for f in files)):
        source = ROOT / name
        if source.is_file() and not name.startswith("build/"):
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(source.read_bytes())
    extracted = ROOT / "build" / "extracted"
    if extracted.is_dir():
        subprocess.run(["cp", "-r", str(extracted), str(copy / "build")], check=True)
    with open(patch) as text:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=text, check=True)

    env = dict(os.environ, ILLORC_CORNER=corner, ILLORC_RUN_DIR=str(copy / "build" / "run"))
    env.pop("SIGNOFF_DIR", None)
    with open(copy / "bench.log", "w") as log:
        proc = subprocess.run(["python3", "-m", "illorc.loop", "check", "--corner", corner],
                              cwd=copy, env=env, stdout=log, stderr=subprocess.STDOUT)
    figures = spice.parse_figures((copy / "bench.log").read_text())
    if proc.returncode or "loop_check_agrees" not in figures:
        raise spice.SimulationError(f"the check on the planted copy did not finish (exit "
                                    f"{proc.returncode}), see {copy / 'bench.log'}")
    charge = figures["loop_charge_ppm"]
    caught = figures["loop_check_agrees"] == 0 and abs(charge) > CHARGE_TOLERANCE_PPM
    note(f"{patch.name} at {corner}: charge {charge:+.0f} ppm against {CHARGE_TOLERANCE_PPM} ppm, "
         f"the check {'fails' if not figures['loop_check_agrees'] else 'passes'}")
    say("planted_caught", int(caught))
    return 0 if caught else 1


if __name__ == "__main__":
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="loop runs kept out of CI")
    parser.add_argument("action", choices=["planted", "band-change", "no-dither", "mid-step", "check",
                                           "spread", "open"])
    parser.add_argument("patch", nargs="?")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        if args.action != "planted":
            os.environ["ILLORC_CORNER"] = args.corner
        if args.action == "band-change":
            sys.exit(band_change())
        if args.action == "no-dither":
            loop(settle_only=True, dither=False)
            sys.exit(0)
        if args.action == "mid-step":
            loop(settle_only=True, mid_step=True)
            sys.exit(0)
        if args.action == "check":
            loop(check_only=True)
            sys.exit(0)
        if args.action == "spread":
            loop(spread=True)
            sys.exit(0)
        if args.action == "open":
            loop(open_only=True)
            sys.exit(0)
        if not args.patch:
            parser.error("planted needs a patch")
        sys.exit(planted(args.patch, args.corner))
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"{args.action} failed: {error}", file=sys.stderr)
        sys.exit(2)
