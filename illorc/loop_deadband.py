"""Dead bands of the modulator: the open-loop count over a sweep of drive frequency."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction

import numpy as np

from . import measure, spice
from .fits import note, say
from .loop_decks import read_trace, settle_deck, simulate
from .loop_open import OPEN_AVERAGED, OPEN_UPDATES
from .loop_repeat import CYCLE_BITS, CYCLE_CHECKED, corner_plant, label, seconds
from .loop_settings import F_OUT, KMU, PHASE_SEL, SETTLE_T_MAX, SINC_FULL, UPDATE

STEP_PPM = 25
OFFSETS_PPM = list(range(-150, 151, STEP_PPM))
# A band holds while every count of its points lies within TOLERANCE of one value.
TOLERANCE = 3
# counts per unit of ln f that the modulator's gain gives
SLOPE = KMU * SINC_FULL


# band finding

def holds(rows, tolerance=TOLERANCE):
    """True when every count of the rows lies within tolerance of one value."""
    counts = np.concatenate([np.asarray(r, float) for r in rows])
    return counts.max() - counts.min() <= 2 * tolerance


def slope_move(first_ppm, last_ppm, slope=SLOPE):
    """Counts by which the modulator's gain alone moves the count between two drive offsets."""
    return slope * np.log((1 + last_ppm * 1e-6) / (1 + first_ppm * 1e-6))


def dead_bands(offsets_ppm, counts, tolerance=TOLERANCE, slope=SLOPE):
    """Maximal runs of adjacent points that hold, over which the slope would move the count
    by more than tolerance, widest first.

    A run of points i to j holds when all their counts lie within tolerance of a common value,
    that is when the largest and the smallest differ by 2 tolerance at most. It is a dead band
    when slope_move over its span also exceeds tolerance. The band's width is the span of its
    points, so the frequencies at which the cycle truly holds reach past it by less than a
    step at either end. A noise-free slope rounded to whole counts holds over four steps of
    25 ppm at Kµ = 1.88, so a band of 100 ppm or less is told from the slope only by the
    scatter of the counts off a cycle.
    """
    offsets = list(offsets_ppm)
    if len(offsets) != len(counts) or any(np.diff(offsets) <= 0):
        raise ValueError("the offsets must rise and match the count rows")
    runs = []
    for first in range(len(offsets)):
        last = first
        while last + 1 < len(offsets) and holds(counts[first:last + 2], tolerance):
            last += 1
        if runs and runs[-1][1] >= last:
            continue
        runs.append((first, last))
    bands = []
    for first, last in runs:
        if slope_move(offsets[first], offsets[last], slope) <= tolerance:
            continue
        pooled = np.concatenate([np.asarray(r, float) for r in counts[first:last + 1]])
        value = (pooled.max() + pooled.min()) / 2
        bands.append(dict(first=offsets[first], last=offsets[last],
                          width=offsets[last] - offsets[first], value=value,
                          spread=pooled.max() - pooled.min(),
                          cycle=Fraction(value / SINC_FULL).limit_denominator(CYCLE_BITS)))
    return sorted(bands, key=lambda b: (-b["width"], b["spread"], b["first"]))


def widest_hold(offsets_ppm, counts, tolerance=TOLERANCE):
    """Span in ppm of the widest run of adjacent points that holds, slope or not."""
    widest = 0
    for first in range(len(counts)):
        for last in range(first + 1, len(counts)):
            if not holds(counts[first:last + 1], tolerance):
                break
            widest = max(widest, offsets_ppm[last] - offsets_ppm[first])
    return widest


# runs

def bit_cycle(wave, vdd):
    """Shortest period of the last CYCLE_CHECKED decisions and its ones, (0, 0) if none
    up to CYCLE_BITS."""
    bits = measure.sample_at_edges(wave["time"], wave["v(cmp_ck)"], wave["v(bit_wb)"],
                                   vdd / 2, "fall")[-CYCLE_CHECKED:]
    if bits.size < CYCLE_CHECKED:
        raise spice.SimulationError(f"the open-loop run gave {bits.size} decisions")
    for period in range(1, CYCLE_BITS + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            return period, int(bits[:period].sum())
    return 0, 0


def point_tag(name, offset_ppm, t_max):
    tag = f"deadband_{name}_{'m' if offset_ppm < 0 else 'p'}{abs(offset_ppm):03d}"
    if t_max != seconds(SETTLE_T_MAX):
        tag += f"_{label(t_max).replace('.', 'p')}"
    return tag


def point_result(tag, folder, offset_ppm, vdd, cpu):
    trace = read_trace(folder)
    if trace.shape[0] < OPEN_UPDATES - 1:
        raise spice.SimulationError(f"{tag} gave {trace.shape[0]} counts")
    counts = trace[-OPEN_AVERAGED:, 1].astype(int)
    period, ones = bit_cycle(measure.read_wrdata(folder / "settle.dat"), vdd)
    return dict(tag=tag, offset=offset_ppm, counts=counts, period=period, ones=ones, cpu=cpu)


def point(name, offset_ppm, clock, osc, start, vdd, t_max):
    """Open-loop run with the oscillator flat at offset_ppm from 16 MHz."""
    f_drive = F_OUT * (1 + offset_ppm * 1e-6)
    tag = point_tag(name, offset_ppm, t_max)
    presets = dict(band=osc["band"], code=round(osc["code_lock"]), phase_sel=PHASE_SEL[name],
                   target=SINC_FULL // 2, k_i=0)
    folder, path = settle_deck(tag, clock, ([0, 1023], [f_drive, f_drive]), start, presets,
                               OPEN_UPDATES * UPDATE + 5e-6, vdd, t_max=label(t_max))
    _, _, cpu = simulate(path, folder)
    return point_result(tag, folder, offset_ppm, vdd, cpu)


def sweep(offsets, t_max, jobs):
    name = spice.corner_settings()[0]
    _, vdd, clock, osc, start, cpu = corner_plant(f"deadband_op_{name}")
    note(f"{name}: band {osc['band']}, code {round(osc['code_lock'])}, phase_sel "
         f"{PHASE_SEL[name]}, limit {label(t_max)}, {len(offsets)} points from 16 MHz")

    # one ngspice process a point
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        jobs_run = [pool.submit(point, name, p, clock, osc, start, vdd, t_max) for p in offsets]
        points = [job.result() for job in jobs_run]
    report(points, cpu)


def read_back(offsets, t_max):
    """The sweep's figures from the point folders of an earlier run, with no simulation.
    The runs' CPU is not stored in their folders, so none is printed."""
    name, vdd, _ = spice.corner_settings()
    points = []
    for offset in offsets:
        tag = point_tag(name, offset, t_max)
        points.append(point_result(tag, spice.run_folder(tag), offset, vdd, float("nan")))
    report(points, None)


def report(points, cpu):
    for p in points:
        cycle = f"{p['ones']}/{p['period']}" if p["period"] else "none"
        spent = f", cpu {p['cpu']:.0f} s" if cpu is not None else ""
        note(f"{p['offset']:+4d} ppm ({p['tag']}): counts {' '.join(str(c) for c in p['counts'])}"
             f", mean {p['counts'].mean():.1f}, bit cycle {cycle}{spent}")
        key = f"{'m' if p['offset'] < 0 else 'p'}{abs(p['offset']):03d}"
        say(f"deadband_count_{key}", p["counts"].mean())
        say(f"deadband_period_{key}", p["period"])
        if cpu is not None:
            say(f"deadband_cpu_{key}_s", p["cpu"])

    offsets_run = [p["offset"] for p in points]
    table = [p["counts"] for p in points]
    means = np.array([c.mean() for c in table])
    lnf = np.log1p(np.array(offsets_run) * 1e-6)
    if len(points) > 1:
        say("deadband_kmu", np.polyfit(lnf, means, 1)[0] / SINC_FULL)
    say("deadband_widest_hold_ppm", widest_hold(offsets_run, table))
    bands = dead_bands(offsets_run, table)
    if bands:
        band = bands[0]
        inside = [p for p in points if band["first"] <= p["offset"] <= band["last"]]
        periods = sorted({(p["ones"], p["period"]) for p in inside if p["period"]})
        seen = ", ".join(f"{o}/{n}" for o, n in periods) or "none"
        note(f"widest band {band['first']:+d} to {band['last']:+d} ppm ({band['width']} ppm), "
             f"count {band['value']:.1f} ± {TOLERANCE}, cycle {band['cycle']}, "
             f"bit cycles {seen}")
        for other in bands[1:]:
            note(f"band {other['first']:+d} to {other['last']:+d} ppm, count "
                 f"{other['value']:.1f}, cycle {other['cycle']}")
        say("deadband_width_ppm", band["width"])
        say("deadband_first_ppm", band["first"])
        say("deadband_count", band["value"])
        say("deadband_cycle_ones", band["cycle"].numerator)
        say("deadband_cycle_frames", band["cycle"].denominator)
    else:
        note(f"no band: every run that holds within ±{TOLERANCE} is one the slope allows")
        say("deadband_width_ppm", 0)
    if cpu is None:
        return
    for part, value in cpu.items():
        say(f"deadband_cpu_{part}_s", value)
    say("deadband_cpu_points_s", sum(p["cpu"] for p in points))
    say("deadband_cpu_total_s", sum(cpu.values()) + sum(p["cpu"] for p in points))


def offset_list(text):
    try:
        return [int(v) for v in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of ppm: {text!r}") from None


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="open-loop count over drive frequency "
                                                 "around 16 MHz, and its dead bands")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--t-max", type=seconds, default=seconds(SETTLE_T_MAX))
    parser.add_argument("--ppm", type=offset_list, default=OFFSETS_PPM,
                        help="drive offsets from 16 MHz, comma separated")
    parser.add_argument("--jobs", type=int, default=1, help="points run at once")
    parser.add_argument("--read-back", action="store_true",
                        help="figures from the point folders of an earlier run, no simulation")
    args = parser.parse_args()
    os.environ["ILLORC_CORNER"] = args.corner
    try:
        if args.read_back:
            read_back(sorted(args.ppm), args.t_max)
        else:
            sweep(sorted(args.ppm), args.t_max, max(1, args.jobs))
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop_deadband failed: {error}", file=sys.stderr)
        sys.exit(2)
