"""Block analyses at one corner: the parameters of the loop model."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure as waves
from . import spice
from .params import CornerParams, sources_digest

ROOT = spice.ROOT
KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
ALL_BANDS = list(range(32))
RANGE_CODES = [0, 1023]
MID_CODE = 512
F_OUT = 16e6
F_DRIVE = F_OUT / 32

DRIFT_TEMPS = [-40.0, 27.0, 85.0]
DRIFT_VDDS = [1.71, 1.8, 1.89]
# the bridge's curvature with temperature sets the frequency error, so its table is dense
BRIDGE_TEMPS = [-40.0 + 5.0 * step for step in range(26)]
SENSOR_TEMPS = (-40.0, 27.0, 85.0)
FINE_STEP = 128
# drive resistance for a mismatch sample, the mean of the phasegen's high and low drive at tt
DRIVE_OHM = 65.0


def say(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def number_list(values):
    """Numbers for ngspice's compose, which would read '27 -40' as one difference."""
    return " ".join(f"({float(v):.6g})" if float(v) < 0 else f"{float(v):.6g}" for v in values)


def replace_block(text, marker, lines):
    """Replace the lines after a '* <marker>' line, up to the next blank line."""
    rows = text.splitlines()
    for i, row in enumerate(rows):
        if row.strip().lower() == f"* {marker}":
            end = i + 1
            while end < len(rows) and rows[end].strip():
                end += 1
            if end == i + 1:
                raise spice.SimulationError(f"the '* {marker}' block is empty")
            return "\n".join(rows[:i + 1] + list(lines) + rows[end:]) + "\n"
    raise spice.SimulationError(f"the deck has no '* {marker}' marker")


def run_deck(deck, tag, text=None, includes=(), params=None, kit=KIT):
    """Assemble and run one deck; return its log and the CPU seconds of ngspice."""
    folder = spice.run_folder(tag)
    source = folder / Path(deck).name
    source.write_text(text if text is not None else (ROOT / deck).read_text())
    path = spice.assemble(source, folder, includes=includes, params=params, kit=kit)
    before = os.times()
    _, log, _ = spice.run(path, folder)
    after = os.times()
    # the runner reads the last analysis' time only, so count the child's own cpu
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    return log, cpu, folder


def lines_of(log, word, fields):
    """Numeric fields of the log lines that begin with word, each with the given count."""
    rows = []
    for number, line in enumerate(log.splitlines(), start=1):
        parts = line.split()
        if not parts or parts[0] != word:
            continue
        if len(parts) != fields + 1:
            raise spice.SimulationError(f"line {number}: {line.strip()!r} does not hold "
                                        f"{fields} numbers after '{word}'")
        try:
            values = [float(p) for p in parts[1:]]
        except ValueError:
            raise spice.SimulationError(f"line {number}: {line.strip()!r} is garbled") from None
        if not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"line {number}: {line.strip()!r} is not finite")
        rows.append(values)
    if not rows:
        raise spice.SimulationError(f"the log holds no '{word}' lines")
    return np.array(rows)


# tuning points

def set_list(text, marker, values):
    """Replace the list on the line below a '* band list' or '* code list' marker."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.strip().lower() == f"* {marker} list":
            target = lines[i + 1]
            m = re.match(r"^(.*?\(\s*)[-0-9\s]+(\s*\).*)$", target)
            if not m:
                raise spice.SimulationError(f"unexpected {marker} list line: {target}")
            lines[i + 1] = m.group(1) + " ".join(str(v) for v in values) + " " + m.group(2).lstrip()
            return "\n".join(lines) + "\n"
    raise spice.SimulationError(f"benches/ring.sp has no '* {marker} list' marker")


def point_lines(points, guess):
    """Control lines of the tuning deck's point list: (temp, vdd, band, code) rows."""
    if not points:
        raise spice.SimulationError("no tuning points")
    # a one-element compose is a scalar and cannot be indexed, so pad the lists
    columns = list(zip(*(points + points[-1:])))
    return [f"let tguess = {guess:.4g}", f"let count = {len(points)}",
            f"compose temps values {number_list(columns[0])}",
            f"compose vdds values {number_list(columns[1])}",
            f"compose bands values {' '.join(str(int(b)) for b in columns[2])}",
            f"compose codes values {' '.join(str(int(c)) for c in columns[3])}"]


def parse_points(log, points):
    """Frequencies of the tuning deck's 'point' lines, in the order of points."""
    if "point unsettled" in log:
        line = next(l for l in log.splitlines() if "point unsettled" in l)
        raise spice.SimulationError(f"tuning deck: {line.strip()}")
    rows = lines_of(log, "point", 6)
    if len(rows) != len(points):
        raise spice.SimulationError(f"tuning deck gave {len(rows)} points, "
                                    f"{len(points)} were asked for")
    freqs = []
    for row, (temp, vdd, band, code) in zip(rows, points):
        if (abs(row[0] - temp) > 1e-3 or abs(row[1] - vdd) > 1e-4
                or row[2] != band or row[3] != code):
            raise spice.SimulationError(f"tuning deck point {row[:4]} does not match "
                                        f"{(temp, vdd, band, code)}")
        if row[4] <= 0:
            raise spice.SimulationError(f"tuning deck point {row[:4]} has frequency {row[4]}")
        freqs.append(row[4])
    return np.array(freqs)


def run_points(points, tag, guess=40e-9):
    text = replace_block((ROOT / "benches" / "fit_tuning.sp").read_text(), "point list",
                         point_lines(points, guess))
    log, cpu, _ = run_deck("benches/fit_tuning.sp", tag, text)
    return parse_points(log, points), cpu


def snake(bands, codes):
    """Band and code pairs ordered so that each point is one band step from the last."""
    order = []
    for k, code in enumerate(codes):
        row = list(bands) if k % 2 == 0 else list(reversed(bands))
        order += [(band, code) for band in row]
    return order


def tuning(bands, codes, tag):
    """Table {(band, code): ck16 in Hz} at the corner's supply and temperature, and its cpu."""
    _, vdd, temp = spice.corner_settings()
    pairs = snake(bands, codes)
    freqs, cpu = run_points([(temp, vdd, b, c) for b, c in pairs], tag)
    return {pair: f for pair, f in zip(pairs, freqs)}, cpu


def band_for(table, f_target):
    """Band whose mid-code frequency lies nearest f_target."""
    bands = sorted(b for b, c in table if c == MID_CODE)
    if not bands:
        raise spice.SimulationError("the tuning sweep has no mid-code points")
    return min(bands, key=lambda b: abs(np.log(table[(b, MID_CODE)] / f_target)))


def lock_band(table, f_target):
    """Band whose range of codes holds f_target nearest its middle, in ln f."""
    grid = waves._bands(table)
    best, distance = None, np.inf
    for band, row in grid.items():
        codes = sorted(row)
        low, high = np.log(row[codes[0]]), np.log(row[codes[-1]])
        if high <= low:
            raise spice.SimulationError(f"band {band} does not rise from code {codes[0]} "
                                        f"to code {codes[-1]}")
        place = (np.log(f_target) - low) / (high - low)
        if 0 <= place <= 1 and abs(place - 0.5) < distance:
            best, distance = band, abs(place - 0.5)
    if best is None:
        raise spice.SimulationError(f"no band reaches {f_target / 1e6:.4g} MHz")
    return best


def code_for(codes, freqs, f_target):
    if not (freqs[0] < f_target < freqs[-1]) or np.any(np.diff(freqs) <= 0):
        raise spice.SimulationError("fine sweep is not monotonic around the target")
    return float(np.interp(f_target, freqs, codes))


def fine_codes(code_lock):
    """Codes of the lock band's curve: a grid over the range and the lock code.

    The lock code is left out within 16 codes of the grid, where the step would be
    smaller than the scatter of a point (about 0.04%).
    """
    grid = sorted(set(range(0, 1024, FINE_STEP)) | {1023})
    code = int(round(code_lock))
    if min(abs(code - c) for c in grid) >= 16:
        grid.append(code)
    return sorted(grid)


def drift_grid(freqs, temps, vdds, temp, vdd):
    """Frequency over (temperature, supply) relative to the point at the corner's own."""
    grid = np.asarray(freqs, dtype=float).reshape(len(temps), len(vdds))
    i = int(np.argmin(np.abs(np.asarray(temps) - temp)))
    j = int(np.argmin(np.abs(np.asarray(vdds) - vdd)))
    if abs(temps[i] - temp) > 1e-6 or abs(vdds[j] - vdd) > 1e-6:
        raise spice.SimulationError(f"the drift grid lacks the corner's own point "
                                    f"({temp} C, {vdd} V)")
    return grid / grid[i, j]


# front end

def bridge_lines(temps, drives):
    return [f"compose temps values {number_list(list(temps) + [temps[-1]])}",
            f"compose drives values {number_list(list(drives) + [drives[-1]])}",
            f"let count = {len(temps)}"]


def bridge_table(rows, temps):
    """Frequencies and unwrapped phase[temp][freq] from the deck's (temp, f, phase, mag) rows."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise spice.SimulationError("bridge rows must hold temperature, frequency, phase "
                                    "and magnitude")
    phases, freqs = [], None
    for temp in temps:
        mine = rows[np.abs(rows[:, 0] - temp) < 1e-6]
        if mine.shape[0] < 2:
            raise spice.SimulationError(f"the bridge sweep has no points at {temp} C")
        if freqs is None:
            freqs = mine[:, 1]
        elif mine.shape[0] != freqs.size or np.any(np.abs(mine[:, 1] / freqs - 1) > 1e-9):
            raise spice.SimulationError(f"the bridge sweep at {temp} C has other frequencies")
        if np.any(np.diff(mine[:, 1]) <= 0) or np.any(mine[:, 3] <= 0):
            raise spice.SimulationError(f"the bridge sweep at {temp} C is garbled")
        phases.append(np.unwrap(mine[:, 2]))
    return freqs, np.array(phases)


def bridge(temps, drives, tag):
    text = replace_block((ROOT / "benches" / "fit_bridge.sp").read_text(), "point list",
                         bridge_lines(temps, drives))
    log, cpu, _ = run_deck("benches/fit_bridge.sp", tag, text)
    freqs, phases = bridge_table(lines_of(log, "bridge", 4), temps)
    return freqs, phases, cpu


def phase_at(freqs, phases, f):
    """Phase of one temperature's row at f, linear in ln f."""
    return float(np.interp(np.log(f), np.log(freqs), phases))


# phasegen

def skew_table(rows, temps, vdds):
    """Skew and drive resistance over (temperature, supply) from the deck's skew rows.

    The skew is the demodulation edge less the drive edge, the mean of the rising and the
    falling event, and the resistance the mean of the high and the low drive.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6:
        raise spice.SimulationError("skew rows must hold temperature, supply, two skews "
                                    "and two resistances")
    skew = np.full((len(temps), len(vdds)), np.nan)
    resistance = np.full_like(skew, np.nan)
    for row in rows:
        i = int(np.argmin(np.abs(np.asarray(temps) - row[0])))
        j = int(np.argmin(np.abs(np.asarray(vdds) - row[1])))
        if abs(temps[i] - row[0]) > 1e-6 or abs(vdds[j] - row[1]) > 1e-6:
            raise spice.SimulationError(f"skew row at {row[0]} C, {row[1]} V is off the grid")
        if min(row[4], row[5]) <= 0 or max(abs(row[2]), abs(row[3])) > 5e-9:
            raise spice.SimulationError(f"skew row at {row[0]} C, {row[1]} V is implausible: "
                                        f"{row[2:]}")
        skew[i, j] = 0.5 * (row[2] + row[3])
        resistance[i, j] = 0.5 * (row[4] + row[5])
    if np.isnan(skew).any():
        raise spice.SimulationError("the skew sweep lacks a point of its grid")
    return skew, resistance


def phasegen(temps, vdds, tag):
    points = [(t, v) for t in temps for v in vdds]
    text = replace_block((ROOT / "benches" / "fit_phasegen.sp").read_text(), "point list",
                         [f"compose temps values {number_list([p[0] for p in points + points[-1:]])}",
                          f"compose vdds values {number_list([p[1] for p in points + points[-1:]])}",
                          f"let count = {len(points)}"])
    log, cpu, _ = run_deck("benches/fit_phasegen.sp", tag, text)
    rows = lines_of(log, "skew", 6)
    if len(rows) != len(points):
        raise spice.SimulationError(f"the skew sweep gave {len(rows)} of {len(points)} points")
    skew, resistance = skew_table(rows, temps, vdds)
    return skew, resistance, cpu


# temperature sensor

def sensor_arms(netlist_text):
    """Subcircuit tsense_arms holding the sensor's resistors, copied from its block."""
    block = re.search(r"^\.subckt\s+tsense\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not block:
        raise spice.SimulationError("the netlist has no tsense subcircuit")
    resistors = [line for line in block.group(0).splitlines()
                 if re.match(r"^x\S*\s", line, re.I) and "sky130_fd_pr__res_" in line]
    if not resistors:
        raise spice.SimulationError("the tsense subcircuit holds no kit resistors")
    allowed = {"vdd", "vss", "sum", "reference", "dac"}
    for line in resistors:
        fields = line.split()
        nodes = fields[1:next(i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__"))]
        if not set(n.lower() for n in nodes) <= allowed:
            raise spice.SimulationError(f"tsense resistor {line.split()[0]} reaches a node "
                                        f"outside the bridge: {nodes}")
    return "\n".join([".subckt tsense_arms vdd sum reference dac vss"] + resistors
                     + [".ends tsense_arms"]) + "\n"


def balance_curve(rows):
    """Temperatures and ideal densities from the deck's (temp, density, ratio) rows."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 3:
        raise spice.SimulationError("the balance sweep needs three or more rows of "
                                    "temperature, density and ratio")
    temps, density = rows[:, 0], rows[:, 1]
    if np.any(np.diff(temps) <= 0):
        raise spice.SimulationError("the balance sweep's temperatures do not rise")
    if np.any((density <= 0) | (density >= 1)):
        raise spice.SimulationError("the sensor's balance density leaves 0 to 1")
    steps = np.diff(density)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise spice.SimulationError("the sensor's balance density is not monotonic")
    return temps, density


def converter_density(rows):
    """Density of a first-order converter from its integrator at each clock edge.

    rows hold (edge, integrator voltage, fed-back bit) at consecutive edges.  The
    integrator steps by alpha - kappa * bit a period, so alpha / kappa is the
    density, read to a small part of one bit in a few tens of periods.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 8:
        raise spice.SimulationError("the converter needs eight or more rows of edge, "
                                    "integrator and bit")
    if np.any(np.diff(rows[:, 0]) != 1):
        raise spice.SimulationError("the converter's edges are not consecutive")
    bits = np.round(rows[:-1, 2])
    if np.any(np.abs(rows[:, 2] - np.round(rows[:, 2])) > 0.1) or bits.min() == bits.max():
        raise spice.SimulationError("the converter's bits are not clean ones and zeros "
                                    "of both values")
    steps = np.diff(rows[:, 1])
    design = np.column_stack([np.ones_like(bits), -bits])
    (alpha, kappa), *_ = np.linalg.lstsq(design, steps, rcond=None)
    if kappa <= 0:
        raise spice.SimulationError("the converter's feedback step has the wrong sign")
    return float(alpha / kappa)


def sensor_temps(temp):
    return sorted(set(SENSOR_TEMPS) | {float(temp)})


def sensor(temp, tag):
    """Sensor density over temperature: the balance by .dc, and the converter's own
    offset from it by transients at the ends and the corner's temperature."""
    folder = spice.run_folder(tag + "_ratio")
    _, netlist = spice.setup_folder(folder)
    arms = folder / "tsense_arms.spice"
    arms.write_text(sensor_arms(Path(netlist).read_text()))
    log, cpu_dc, _ = run_deck("benches/fit_tsense_ratio.sp", tag + "_ratio", includes=[arms])
    temps, ideal = balance_curve(lines_of(log, "balance", 3))

    points = sensor_temps(temp)
    text = replace_block((ROOT / "benches" / "fit_tsense.sp").read_text(), "point list",
                         ["foreach celsius " + " ".join(f"{t:g}" for t in points)])
    log, cpu_tran, _ = run_deck("benches/fit_tsense.sp", tag + "_tran", text)
    samples = lines_of(log, "sample", 4)
    offsets = []
    for point in points:
        measured = converter_density(samples[np.abs(samples[:, 0] - point) < 1e-6, 1:])
        if not 0 < measured < 1:
            raise spice.SimulationError(f"the sensor's density is {measured} at {point:g} C")
        offsets.append(measured - float(np.interp(point, temps, ideal)))
        note(f"sensor at {point:g} C: converter {measured:.5f}, balance "
             f"{measured - offsets[-1]:.5f}")
    # the converter's offset from the balance, smooth in temperature
    offset = np.polyval(np.polyfit(points, offsets, min(2, len(points) - 1)), temps)
    return temps, ideal + offset, offsets, cpu_dc + cpu_tran


# modulator

WINDOW_RAD = np.pi / 16
PHASE_STEP = 1 / 128
SATURATED_FRAMES = 6
SETTLE_FRAMES = 4
ENVELOPE_FRAMES = 8


def phase_sel_for(bridge_phase):
    """Window pair whose centre lies nearest the bridge current's balance point."""
    return int(round((np.pi / 2 - bridge_phase) / WINDOW_RAD - 1))


def window_error(bridge_phase, phase_sel):
    """Phase error of the plant's density law, without the skew's drift."""
    return -bridge_phase - ((phase_sel + 1) * WINDOW_RAD - np.pi / 2)


def frame_samples(t, cmp_ck, bit, int1, int2, vdd, delay):
    """Decision, int1 and int2 of every frame, from the cmp_ck rises.

    The bit is read half a ck16 cycle after cmp_ck rises, and the states just before the
    earliest window edge, delay seconds after cmp_ck, so a frame's state change follows
    from that frame's decision alone.
    """
    t, cmp_ck = waves._waveform(t, cmp_ck, "cmp_ck")
    for name, wave in [("bit_wb", bit), ("int1", int1), ("int2", int2)]:
        waves._waveform(t, wave, name)
    rises = waves.crossings(t, cmp_ck, 0.5 * vdd, "rise")
    if rises.size < 4:
        raise spice.SimulationError(f"{rises.size} cmp_ck rises, at least 4 are needed")
    cycle = float(np.median(np.diff(rises))) / 32
    state_at = rises + delay - 2e-9
    keep = state_at <= t[-1]
    bits = (np.interp(rises[keep] + 0.5 * cycle, t, bit) >= 0.5 * vdd).astype(int)
    return (rises[keep], bits, np.interp(state_at[keep], t, int1),
            np.interp(state_at[keep], t, int2))


def balance_density(bits, state):
    """Density at which int1's mean change a frame is zero, from the mean step of each window.

    Each frame's step is assigned to a window by its own value, split at the widest gap
    between the sorted steps, rather than by the sampled bit: at tt with the drawn front
    end a bit sampled next to its decision paired one frame in ten with the wrong step.
    """
    bits = np.asarray(bits, dtype=float)
    state = np.asarray(state, dtype=float)
    if bits.size != state.size or bits.size < 4:
        raise spice.SimulationError(f"{bits.size} bits and {state.size} states, "
                                    f"four or more of each are needed")
    if not np.all((bits == 0) | (bits == 1)) or not np.all(np.isfinite(state)):
        raise spice.SimulationError("the bits or the int1 states are garbled")
    used = bits[:-1]
    if used.min() == used.max():
        raise spice.SimulationError("the bits never toggle, so the modulator is saturated")
    steps = np.diff(state)
    ordered = np.sort(steps)
    split = int(np.argmax(np.diff(ordered)))
    low, high = ordered[:split + 1], ordered[split + 1:]
    if high.size == 0 or not (low.mean() < 0 < high.mean()):
        raise spice.SimulationError("int1's steps do not fall into a falling and a rising window")
    density = -low.mean() / (high.mean() - low.mean())
    if not 0 < density < 1:
        raise spice.SimulationError(f"balance density {density:.4f} lies outside 0 to 1")
    return float(density)


def recovery_frames(state, settled=ENVELOPE_FRAMES):
    """Frames until the state enters, for good, the envelope of its last frames.

    The envelope is the range of the last settled frames, widened by a quarter of that
    range on each side.
    """
    state = np.asarray(state, dtype=float)
    if state.ndim != 1 or state.size < 2 * settled or not np.all(np.isfinite(state)):
        raise spice.SimulationError(f"recovery needs {2 * settled} or more finite states")
    tail = state[-settled:]
    margin = 0.25 * np.ptp(tail)
    outside = np.flatnonzero((state < tail.min() - margin) | (state > tail.max() + margin))
    return int(outside[-1] + 1) if outside.size else 0


def saturation_hold(bits, saturated):
    """Frames after the input returns until the first bit that differs from the saturated one."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)) or saturated not in (0, 1):
        raise spice.SimulationError("the bits after the saturation are garbled")
    differ = np.flatnonzero(bits != saturated)
    if differ.size == 0:
        raise spice.SimulationError(f"the modulator never left saturation in {bits.size} frames")
    return int(differ[0])


def modulator_fit(frames, n_a, n_s, step_rad, error_mid, n_pre=1):
    """Gain, offset and recoveries from the frames of the reset, saturation and step run.

    frames is (bits, int1, int2) a frame. The first n_a frames have the drive step_rad / 2
    early, with int_rst pulsed before frame n_pre - 1's decision, then n_s frames saturate,
    then the drive is step_rad / 2 late.
    """
    bits, int1, int2 = (np.asarray(x, dtype=float) for x in frames)
    if bits.size < n_a + n_s + 2 * ENVELOPE_FRAMES:
        raise spice.SimulationError(f"the modulator run gave {bits.size} frames")
    saturated = bits[n_a + 2:n_a + n_s]
    if saturated.size == 0 or saturated.min() != saturated.max():
        raise spice.SimulationError(f"the modulator did not saturate: {saturated}")
    reset_recovery = recovery_frames(int2[n_pre - 1:n_a])
    recovery = saturation_hold(bits[n_a + n_s:], int(saturated[-1]))
    start_a = n_pre - 1 + max(reset_recovery, SETTLE_FRAMES)
    start_b = n_a + n_s + max(recovery, SETTLE_FRAMES)
    early = balance_density(bits[start_a:n_a], int1[start_a:n_a])
    late = balance_density(bits[start_b:], int1[start_b:])

    # a later drive makes the current lag less behind the windows, which raises the error
    gain = (late - early) / step_rad
    if gain <= 0:
        raise spice.SimulationError(f"the density falls as the phase error rises "
                                    f"({early:.4f} early, {late:.4f} late)")
    offset = 0.5 * (early + late) - 0.5 - gain * error_mid
    return {"gain": gain, "offset": offset, "early": early, "late": late,
            "reset_recovery": reset_recovery, "recovery": recovery}


def modulator(bridge_phase, tag, n_pre=3, n_a=19, n_s=SATURATED_FRAMES, n_b=18):
    """Modulator fit at the corner, driven at exactly 500 kHz from kit buffers.

    The drive is delayed so that the bridge current sits at the centre of the window
    pair, then stepped a 128th of a period either side of it.
    """
    psel = phase_sel_for(bridge_phase)
    error = window_error(bridge_phase, psel)
    omega = 2 * np.pi * F_DRIVE
    tau0 = -error / omega
    dtau = PHASE_STEP / F_DRIVE
    params = {"psel": psel, "tau0": f"{tau0:.6g}", "dtau": f"{dtau:.6g}",
              "n_pre": n_pre, "n_a": n_a, "n_s": n_s, "n_b": n_b}
    _, cpu, folder = run_deck("benches/fit_pdsm.sp", tag, params=params)
    _, vdd, _ = spice.corner_settings()
    wave = waves.read_wrdata(folder / "fit_pdsm.dat")
    try:
        _, bits, int1, int2 = frame_samples(
            wave["time"], wave["v(cmp_ck)"], wave["v(bit_wb)"],
            wave["v(int1p)"] - wave["v(int1n)"],
            wave["v(xpdsm.int2p)"] - wave["v(xpdsm.int2n)"], vdd, 4 / F_OUT)
    except (KeyError, ValueError) as error_text:
        raise spice.SimulationError(f"modulator run in {folder}: {error_text}") from None
    fit = modulator_fit((bits, int1, int2), n_a, n_s, 2 * omega * dtau, error + omega * tau0,
                        n_pre)
    fit["phase_sel"] = psel
    return fit, cpu


# all analyses at one corner

def measure(settings, seed=None):
    """CornerParams from block simulations at the corner (name, vdd, temp).

    At a mismatch sample only the analyses of the sampled rows run: the range of the
    oscillator for the band overlap, and the front end, modulator and sensor for the
    trim accuracy.
    """
    name, vdd, temp = settings
    params = CornerParams(corner=name, vdd=vdd, temp=temp, seed=seed)
    cpu = params.cpu_s
    tag = name if seed is None else f"{name}_seed{seed}"

    # the range sweep, the longest analysis, runs in its own ngspice process beside the
    # clock path, bridge, modulator and sensor
    range_job = spice.beside(tuning, ALL_BANDS, RANGE_CODES, f"{tag}_range")

    if seed is None:
        skew, resistance, cpu["phasegen"] = phasegen(DRIFT_TEMPS, DRIFT_VDDS, f"{tag}_phasegen")
        params.skew_temps, params.skew_vdds = list(DRIFT_TEMPS), list(DRIFT_VDDS)
        params.skew_s = skew.tolist()
        column = int(np.argmin(np.abs(np.asarray(DRIFT_VDDS) - vdd)))
        drives = np.interp(BRIDGE_TEMPS, DRIFT_TEMPS, resistance[:, column])
        params.drive_ohm = resistance.tolist()
    else:
        # the drive resistance hardly depends on mismatch, so its nominal figure serves
        drives = np.full(len(BRIDGE_TEMPS), DRIVE_OHM)

    freqs, phases, cpu["bridge"] = bridge(BRIDGE_TEMPS, drives, f"{tag}_bridge")
    params.bridge_temps, params.bridge_freqs_hz = list(BRIDGE_TEMPS), freqs.tolist()
    params.bridge_phase_rad = phases.tolist()
    phase_here = float(np.interp(temp, BRIDGE_TEMPS, [phase_at(freqs, row, F_DRIVE)
                                                      for row in phases]))

    fit, cpu["modulator"] = modulator(phase_here, f"{tag}_pdsm")
    skew_here = 0.0
    if seed is None:
        skew_here = float(skew[int(np.argmin(np.abs(np.asarray(DRIFT_TEMPS) - temp))), column])
    # the fit run has no phasegen, so its skew at the corner goes into the offset
    params.mod_gain_per_rad = fit["gain"]
    params.mod_offset = fit["offset"] - fit["gain"] * 2 * np.pi * F_DRIVE * skew_here
    params.mod_recovery_bits = float(fit["recovery"])
    params.mod_reset_recovery_bits = float(fit["reset_recovery"])
    params.mod_phase_sel = fit["phase_sel"]

    temps, density, _, cpu["sensor"] = sensor(temp, f"{tag}_sensor")
    params.sensor_temps, params.sensor_density = temps.tolist(), density.tolist()

    table, cpu["tuning_range"] = range_job.result()
    params.bands = list(ALL_BANDS)
    params.codes = list(RANGE_CODES)
    params.freq_hz = [[table[(b, c)] for c in RANGE_CODES] for b in ALL_BANDS]

    if seed is None:
        band = lock_band(table, F_OUT)
        span = [table[(band, c)] for c in RANGE_CODES]
        code_lock = code_for(np.array(RANGE_CODES, float), np.array(span), F_OUT)
        # the ends are run again so that the whole curve comes from one ngspice run
        codes = fine_codes(code_lock)
        code = min(codes, key=lambda c: abs(c - code_lock))
        points = [(temp, vdd, band, c) for c in codes]
        # the drift grid's own corner point is the lock code's point of the fine curve
        grid = [(t, v) for t in DRIFT_TEMPS for v in DRIFT_VDDS]
        others = [(t, v, band, code) for t, v in grid if (t, v) != (temp, vdd)]
        freqs_all, cpu["tuning_fine"] = run_points(points + others, f"{tag}_fine",
                                                   guess=1 / F_OUT)
        fine = dict(zip(codes, freqs_all[:len(codes)]))
        if np.any(np.diff(freqs_all[:len(codes)]) <= 0):
            raise spice.SimulationError(f"the fine curve of band {band} does not rise at "
                                        f"every code: {np.round(freqs_all[:len(codes)])}")
        drift = iter(freqs_all[len(codes):])
        drift_freqs = [fine[code] if (t, v) == (temp, vdd) else next(drift) for t, v in grid]
        params.lock_band = band
        params.fine_codes = sorted(fine)
        params.fine_freq_hz = [fine[c] for c in params.fine_codes]
        params.drift_temps, params.drift_vdds = list(DRIFT_TEMPS), list(DRIFT_VDDS)
        params.drift = drift_grid(drift_freqs, DRIFT_TEMPS, DRIFT_VDDS, temp, vdd).tolist()
    return params


def range_figures(params):
    """Range rows of the oscillator from the parameters' band and code table."""
    table = {(b, c): f for b, row in zip(params.bands, params.freq_hz)
             for c, f in zip(params.codes, row)}
    return waves.dco_table_figures(table)


def seed_of_run():
    seed = os.environ.get("SIGNOFF_SEED") or os.environ.get("ILLORC_SEED") or ""
    return int(seed) if seed.strip() else None


def model():
    """The block analyses of bench model: parameters, oscillator rows and each part's cpu."""
    settings = spice.corner_settings()
    params = measure(settings, seed_of_run())
    figures = range_figures(params)
    note(f"block analyses at {settings[0]}, {settings[1]} V, {settings[2]} C"
         + (f", mismatch seed {params.seed}" if params.seed is not None else ""))
    # a mismatch sample judges the overlap alone, so the other range rows stay at the corners
    keys = ["dco_overlap_pct"] if params.seed is not None else [
        "dco_fmin_mhz", "dco_fmax_mhz", "dco_overlap_pct", "dco_step_max_pct"]
    for key in keys:
        say(key, figures[key])
    for part, seconds in params.cpu_s.items():
        say(f"fit_{part}_cpu_s", seconds, "{:.1f}")
    return params


def write_plant(corner):
    os.environ["ILLORC_CORNER"] = corner
    os.environ.pop("SIGNOFF_SEED", None)
    os.environ.pop("ILLORC_SEED", None)
    digest = sources_digest()
    params = measure(spice.corner_settings(), None)
    if sources_digest() != digest:
        raise spice.SimulationError("the blocks or fit benches changed during the plant run")
    params.sources_digest = digest
    figures = range_figures(params)
    path = ROOT / "tests" / "cases" / f"plant_{corner}.json"
    params.to_json(path, f"python3 -m illorc.fits --write-plant {corner} "
                         f"(block simulations at the {corner} corner, schematic)")
    for key, value in figures.items():
        say(key, value)
    for part, seconds in params.cpu_s.items():
        say(f"fit_{part}_cpu_s", seconds, "{:.1f}")
    note(f"wrote {path}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="block analyses at one corner")
    ap.add_argument("--write-plant", metavar="CORNER",
                    help="write tests/cases/plant_CORNER.json")
    args = ap.parse_args(argv)
    try:
        if args.write_plant:
            write_plant(args.write_plant)
        else:
            model()
    except (spice.SimulationError, ValueError) as error:
        print(f"fits failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
