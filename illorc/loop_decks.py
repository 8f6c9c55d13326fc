"""Settling and operating-point decks of the loop bench, and the logic wrapper's files."""

import re
import subprocess

import numpy as np

from . import measure, spice
from .fits import KIT
from .loop_settings import ROOT

BRIDGE_INNER = ["ns_p", "ns_n", "mid_p", "mid_n"]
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


# logic wrapper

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


def first_after(t, signal, level, after, edge="fall"):
    times = measure.crossings(t, signal, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise spice.SimulationError(f"no {edge} after {after * 1e6:.3f} us")
    return float(times[0])


# decks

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
