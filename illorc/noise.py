"""Random period jitter and phase noise of the ring, by source.

These are estimates, since ngspice has no periodic noise analysis and its devices are
silent in transient. The ring's impulse sensitivity function (ISF) comes from charge
kicks (benches/noise_isf.sp) and each device's noise from .noise with the stage nodes
held at points of the cycle (benches/noise_frozen.sp). They are combined as in Hajimiri
and Lee, "A General Theory of Phase Noise in Electrical Oscillators".
"""

import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, spice

ROOT = spice.ROOT
KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
STAGES = 7
KICKS = 35
FROZEN_POINTS = 28
LOOP_BANDWIDTH_HZ = 500.0
LEVEL = 0.9
OFFSETS_HZ = {"pn_100khz_dbc": 100e3, "pn_1mhz_dbc": 1e6}
WHITE_REFERENCE_HZ = 1e6
FLICKER_REFERENCE_HZ = 1e3

GROUPS = {
    "inverter": "ring inverters",
    "stage_source": "stage current sources",
    "switch": "band switches",
    "mirror": "starving mirror",
    "bias": "bias",
    "dac": "fine DAC",
    "restore": "level restore",
}


# kicks and the impulse sensitivity function

def rising_edges(t, v, level=LEVEL, low=None, high=None):
    """Rising crossings of level, each taken only once v has gone from below low to above high.

    A kick on a falling node can lift it back over the level for a moment, so the
    hysteresis keeps such a bump from counting as an edge.
    """
    t, v = measure._waveform(t, v, "node voltage")
    low = level * 0.5 if low is None else low
    high = level * 1.5 if high is None else high
    up = measure.crossings(t, v, level, "rise")
    above_high = measure.crossings(t, v, high, "rise")
    below_low = measure.crossings(t, v, low, "fall")
    edges = []
    armed_after = -np.inf if v[0] < low else None
    for crossing in above_high:
        if armed_after is None:
            lows = below_low[below_low < crossing]
            if lows.size == 0:
                continue
            armed_after = lows[-1]
        candidates = up[(up > armed_after) & (up <= crossing)]
        if candidates.size:
            edges.append(candidates[-1])
        lows = below_low[below_low > crossing]
        if lows.size == 0:
            break
        armed_after = lows[0]
    edges = np.array(edges)
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level} V, at least 3 are needed")
    return edges


def kick_pulses(t, current, floor_fraction=0.01):
    """Centre time and charge of each current pulse, from its trace."""
    t, current = measure._waveform(t, current, "kick current")
    peak = np.max(np.abs(current))
    if peak == 0:
        return np.zeros(0), np.zeros(0)
    active = np.abs(current) > floor_fraction * peak
    padded = np.concatenate(([False], active, [False]))
    starts = np.flatnonzero(~padded[:-1] & padded[1:])
    stops = np.flatnonzero(padded[:-1] & ~padded[1:])
    centres, charges = [], []
    for start, stop in zip(starts, stops):
        first, last = max(start - 1, 0), min(stop, t.size - 1)
        tt, ii = t[first:last + 1], current[first:last + 1]
        charge = np.trapezoid(ii, tt)
        if charge == 0:
            raise ValueError(f"kick near {t[start]:.4g} s carries no charge")
        centres.append(np.trapezoid(ii * tt, tt) / charge)
        charges.append(charge)
    return np.array(centres), np.array(charges)


def isf_from_kicks(t, nodes, kicks, level=LEVEL, settle_periods=1.0):
    """ISF samples (phase from the kicked node's own rising edge, s/C) from one kicked run.

    nodes and kicks are lists of the stage node voltages and the kick currents into
    them, in ring order. The shift of kick j is the time that the edges lost between
    the last rising edge before the kick and the last one before the next kick, against
    the unkicked period. The unkicked period drifts slowly while the bias settles, so
    it is interpolated from the period before the first kick and the last period of
    every window that starts at least settle_periods after its kick.
    """
    if len(nodes) != len(kicks) or not nodes:
        raise ValueError("one kick current is needed for every stage node")
    edges = [rising_edges(t, v, level) for v in nodes]
    pulses = []
    for node, current in enumerate(kicks):
        centres, charges = kick_pulses(t, current)
        pulses += [(c, q, node) for c, q in zip(centres, charges)]
    if len(pulses) < 2:
        raise ValueError(f"{len(pulses)} kicks found, at least 2 are needed")
    pulses.sort()
    times = np.array([p[0] for p in pulses])
    bounds = np.append(times, t[-1])

    # unkicked period
    clean_t, clean_p = [], []
    for e in edges:
        early = e[e < times[0]]
        if early.size >= 2:
            clean_t.append(0.5 * (early[-1] + early[-2]))
            clean_p.append(early[-1] - early[-2])
    for j in range(len(pulses)):
        for e in edges:
            inside = e[(e > times[j]) & (e < bounds[j + 1])]
            if inside.size >= 2:
                period = inside[-1] - inside[-2]
                if inside[-2] - times[j] >= settle_periods * period:
                    clean_t.append(0.5 * (inside[-1] + inside[-2]))
                    clean_p.append(period)
    if len(clean_t) < 2:
        raise ValueError("no settled period after the kicks: the windows are too short")
    order = np.argsort(clean_t)
    clean_t, clean_p = np.array(clean_t)[order], np.array(clean_p)[order]

    # step of each kick
    phases, gammas, periods = [], [], []
    for j, (centre, charge, node) in enumerate(pulses):
        shifts = []
        for e in edges:
            before = e[e < centre]
            after = e[e < bounds[j + 1]]
            if before.size == 0 or after[-1] - centre < settle_periods * clean_p[0]:
                continue
            a, b = before[-1], after[-1]
            local = np.interp(0.5 * (a + b), clean_t, clean_p)
            shifts.append((b - a) - round((b - a) / local) * local)
        if not shifts:
            raise ValueError(f"kick at {centre:.4g} s has no settled edge after it")
        own = edges[node][edges[node] < centre]
        if own.size == 0:
            raise ValueError(f"kick at {centre:.4g} s comes before the first edge of its node")
        local = np.interp(centre, clean_t, clean_p)
        phases.append(((centre - own[-1]) / local) % 1.0)
        gammas.append(np.mean(shifts) / charge)
        periods.append(local)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(gammas)[order], float(np.median(periods))


def periodic_interp(phases, values, x):
    """Linear interpolation of one period sampled at phases in [0, 1)."""
    phases = measure._array(phases, "phases")
    values = measure._array(values, "values")
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases but {values.size} values")
    if phases.size < 2:
        raise ValueError("at least two samples of the period are needed")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    p, v = phases[order], values[order]
    p = np.concatenate((p[-1:] - 1, p, p[:1] + 1))
    v = np.concatenate((v[-1:], v, v[:1]))
    return np.interp(np.mod(x, 1.0), p, v)


# frozen points of the cycle

def frozen_points(t, nodes, period, count=FROZEN_POINTS, t_end=None, level=LEVEL):
    """Times, held voltages and each node's own phase at count points over 1/7 of a cycle.

    The stage nodes' own phases are 4/7 of a cycle apart, so the seven nodes over one
    seventh of a cycle visit every phase once. The points sit just before t_end (the end
    of the run by default), which is past the settling of the last kick.
    """
    t = measure._array(t, "time")
    edges = [rising_edges(t, v, level) for v in nodes]
    t_end = t[-1] if t_end is None else t_end
    start = t_end - 0.5 * period
    times = start + np.arange(count) * period / (STAGES * count)
    held = np.array([[np.interp(tm, t, v) for v in nodes] for tm in times])
    phases = np.zeros((count, len(nodes)))
    for k, e in enumerate(edges):
        for m, tm in enumerate(times):
            before = e[e <= tm]
            if before.size == 0:
                raise ValueError(f"node {k + 1} has no rising edge before {tm:.4g} s")
            phases[m, k] = ((tm - before[-1]) / period) % 1.0
    return times, held, phases


def point_block(held, weights):
    """The deck lines that set the held voltages and weights of every point."""
    held = np.asarray(held, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if held.shape != weights.shape or held.ndim != 2 or held.shape[0] < 2:
        raise ValueError("held voltages and weights must be equal tables of two points or more")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(weights))):
        raise ValueError("held voltages and weights must be finite")
    lines = []
    for name, table in (("hold", held), ("weight", weights)):
        for k in range(table.shape[1]):
            values = " ".join(f"({x:.9g})" for x in table[:, k])
            lines.append(f"compose {name}{k + 1} values {values}")
    return lines


def set_points(text, lines):
    """Replace the deck's block between '* frozen points' and '* end of frozen points'."""
    rows = text.splitlines()
    try:
        first = next(i for i, r in enumerate(rows) if r.strip().lower() == "* frozen points")
        last = next(i for i, r in enumerate(rows) if r.strip().lower() == "* end of frozen points")
    except StopIteration:
        raise ValueError("the frozen deck has no '* frozen points' block") from None
    if last <= first:
        raise ValueError("the frozen points block ends before it starts")
    return "\n".join(rows[:first + 1] + lines + rows[last:]) + "\n"


# .noise output

MOS_GENERATOR = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[a-z0-9_]+\.(?P<kind>[a-z0-9]+)$", re.I)
RES_GENERATOR = re.compile(r"^onoise_r\.?(?P<path>.+?)_(?P<kind>1overf|thermal)$", re.I)


def device_of(column):
    """(device, generator) of a .noise column, None for totals and the spectra."""
    m = MOS_GENERATOR.match(column)
    if m:
        return m.group("path"), m.group("kind").lower()
    m = RES_GENERATOR.match(column)
    if m:
        path = m.group("path")
        # a kit resistor is a subcircuit of head and body resistors
        if "." in path:
            path = path.rsplit(".", 1)[0]
        return path, m.group("kind").lower()
    return None


def read_noise_blocks(path):
    """Every block of an appended wrdata file of .noise spectra.

    Returns the frequency vector and, for each block, a dict device -> (white, flicker)
    power densities in 1/Hz (the output is a weighted current in s/C times A).
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    blocks, header, rows = [], None, []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if not measure.NUMBER.match(fields[0]):
            if header is not None:
                blocks.append((header, rows))
            header, rows = fields, []
            continue
        if header is None:
            raise ValueError(f"{path}:{number}: data before the first header")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, "
                             f"the header names {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number") from None
    if header is not None:
        blocks.append((header, rows))
    if not blocks:
        raise ValueError(f"{path} holds no .noise block")

    frequency, out = None, []
    for header, rows in blocks:
        if not rows:
            raise ValueError(f"{path}: a block has a header but no rows")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise ValueError(f"{path}: a block holds a value that is not finite")
        if header[0] != "frequency":
            raise ValueError(f"{path}: a block does not start with frequency")
        f = data[:, 0]
        if frequency is None:
            frequency = f
        elif f.shape != frequency.shape or not np.allclose(f, frequency):
            raise ValueError(f"{path}: the blocks' frequencies differ")
        devices = {}
        for column, name in enumerate(header):
            owner = device_of(name)
            if owner is None:
                continue
            device, kind = owner
            white, flicker = devices.get(device, (np.zeros_like(f), np.zeros_like(f)))
            power = data[:, column] ** 2
            if kind == "1overf":
                flicker = flicker + power
            else:
                white = white + power
            devices[device] = (white, flicker)
        if not devices:
            raise ValueError(f"{path}: a block names no device generator (pts_per_summary unset?)")
        if out and set(devices) != set(out[0]):
            raise ValueError(f"{path}: the blocks name different devices")
        out.append(devices)
    return frequency, out


# sources

SUPPLIES = {"vdd", "vss", "0"}
STAGE_NODE = re.compile(r"^n(\d+)$")


def subckt_lines(text, name):
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise ValueError(f"no subcircuit {name} in the netlist")
    ports = m.group(1).split()
    body = []
    for line in m.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        else:
            body.append(line)
    return ports, body


def ring_roles(text, subckt="ring"):
    """Stage and role of every noisy device of the ring, from its netlist.

    A device belongs to stage k when its drain or source reaches node nk through
    nodes other than supplies, ports and the starving gates (through capacitors too).
    Its role follows its gate: a stage node (inverter), a starving gate, which is a
    diode-connected node or a gate fed from one through resistors (stage current source), or anything else (band switch, which
    also takes a stage's resistors). Devices that reach no stage node share the
    starving gates (mirror) or only drive the level restore (restore).
    """
    ports, lines = subckt_lines(text, subckt)
    devices = []
    for line in lines:
        tokens = line.split()
        plain = [x for x in tokens[1:] if "=" not in x]
        if len(plain) < 3:
            continue
        name, nodes, model = tokens[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower()
        devices.append((name, nodes, model))

    fets = [(n, nodes) for n, nodes, model in devices if "fet" in model and len(nodes) == 4]
    stage_nodes = {node for _, nodes in fets for node in nodes if STAGE_NODE.match(node)}
    if not stage_nodes:
        raise ValueError(f"subcircuit {subckt} has no stage node n1, n2, ...")
    gates = {nodes[1] for _, nodes in fets}
    diodes = {nodes[0] for _, nodes in fets if nodes[0] == nodes[1]}
    starving = {g for g in gates if g in diodes and g not in stage_nodes and g not in SUPPLIES}

    # gates fed from a starving diode through resistors are starving gates too
    links = [nodes[:2] for _, nodes, model in devices if "res" in model]
    grown = True
    while grown:
        grown = False
        for a, b in links:
            for x, y in ((a, b), (b, a)):
                if x in starving and y in gates and y not in starving and y not in SUPPLIES:
                    starving.add(y)
                    grown = True
    cut = SUPPLIES | set(p.lower() for p in ports) | starving

    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def join(a, b):
        if a not in cut and b not in cut:
            parent[find(a)] = find(b)

    for name, nodes, model in devices:
        if "fet" in model and len(nodes) == 4:
            join(nodes[0], nodes[2])
            find(nodes[0])
            find(nodes[2])
        else:
            join(nodes[0], nodes[1])
    owner = {}
    for node in stage_nodes:
        root = find(node)
        if root in owner:
            raise ValueError(f"stage nodes {owner[root]} and {node} are joined inside the ring")
        owner[root] = node

    roles = {}
    for name, nodes, model in devices:
        fet = "fet" in model and len(nodes) == 4
        ends = (nodes[0], nodes[2]) if fet else (nodes[0], nodes[1])
        reached = {owner.get(find(n)) for n in ends if n not in cut}
        reached.discard(None)
        if len(reached) > 1:
            raise ValueError(f"{name} joins two stage nodes")
        if reached:
            stage = int(STAGE_NODE.match(reached.pop()).group(1))
            if not fet:
                role = "switch"
            elif nodes[1] in stage_nodes:
                role = "inverter"
            elif nodes[1] in starving:
                role = "stage_source"
            else:
                role = "switch"
            roles[name] = (role, stage)
        elif set(ends) & starving:
            roles[name] = ("mirror", None)
        else:
            roles[name] = ("restore", None)
    return roles


def classify(devices, roles):
    """Group, stage and the name shared by a device's copies in the other stages."""
    out = {}
    for device in devices:
        block, _, name = device.partition(".")
        if block == "xring":
            if name not in roles:
                raise ValueError(f"ring device {name} is not in the ring's netlist")
            role, stage = roles[name]
            key = name.replace(str(stage), "", 1) if stage else name
            out[device] = (role, stage, key)
        elif block == "xbias":
            out[device] = ("bias", None, device)
        elif block == "xdac":
            out[device] = ("dac", None, device)
        else:
            out[device] = ("bench", None, device)
    return out


# impulse sensitivity to jitter and phase noise

def harmonics(samples):
    """Complex Fourier coefficients c_n (n >= 0) of one period sampled uniformly."""
    samples = measure._array(samples, "ISF samples")
    if samples.size < 4:
        raise ValueError("at least four samples of the period are needed")
    return np.fft.rfft(samples) / samples.size


def loop_highpass(f, bandwidth=LOOP_BANDWIDTH_HZ):
    """Power transfer of the loop to oscillator noise at offset f (first order)."""
    f = np.abs(np.asarray(f, dtype=float))
    if bandwidth <= 0:
        return np.ones_like(f)
    return f ** 2 / (f ** 2 + bandwidth ** 2)


def _two_sided(c):
    c = np.asarray(c, dtype=complex)
    power = np.abs(c) ** 2
    n = np.arange(-(c.size - 1), c.size)
    return n, np.concatenate((power[:0:-1], power))


def frequency_grid(period, f_low, f_high, per_harmonic=50):
    """Integration grid: logarithmic up to f0/20, then linear in steps of f0/per_harmonic."""
    f0 = 1.0 / period
    if not (0 < f_low < f0 / 20 < f_high):
        raise ValueError(f"the noise range {f_low:g} to {f_high:g} Hz "
                         f"must span f0/20 = {f0 / 20:g} Hz")
    low = np.geomspace(f_low, f0 / 20, 400)
    high = np.arange(f0 / 20, f_high, f0 / per_harmonic)
    return np.unique(np.concatenate((low, high, [f_high])))


def jitter_basis(grid, harmonic_count, period, bandwidth=LOOP_BANDWIDTH_HZ):
    """B[n, f] = T^2 sinc^2((f + n f0) T) |H(f + n f0)|^2 for n = -N..N, trapezoid-weighted."""
    f0 = 1.0 / period
    n = np.arange(-(harmonic_count - 1), harmonic_count)
    offset = grid[None, :] + n[:, None] * f0
    basis = period ** 2 * np.sinc(offset * period) ** 2 * loop_highpass(offset, bandwidth)
    weights = np.zeros_like(grid)
    steps = np.diff(grid)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return basis * weights[None, :]


def spectrum_on(grid, frequency, density):
    """Log-log interpolation of a density onto the grid, zero outside its range."""
    frequency = measure._array(frequency, "frequency")
    density = measure._array(density, "density")
    if frequency.size != density.size:
        raise ValueError(f"{frequency.size} frequencies but {density.size} densities")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    floor = np.max(density) * 1e-30 + 1e-300
    out = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density + floor)))
    out[(grid < frequency[0]) | (grid > frequency[-1])] = 0.0
    return out


def period_jitter_variance(c, period, frequency, density, bandwidth=LOOP_BANDWIDTH_HZ,
                           basis=None, grid=None):
    """Variance (s^2) of the period of an oscillator driven by a noise source.

    The source is a current of one-sided density S(f) (A^2/Hz) injected with a
    periodic ISF of Fourier coefficients c (s/C), or equally a density S(f) of unit
    power (1/Hz) with c the effective ISF. var = int S(f) T^2 sum_n |c_n|^2
    sinc^2((f + n f0) T) |H(f + n f0)|^2 df, with H the loop's high-pass. For white
    noise and no loop this is (S/2) times the integral of the ISF squared over a cycle.
    """
    c = np.asarray(c, dtype=complex)
    if grid is None:
        grid = frequency_grid(period, frequency[0], frequency[-1])
    if basis is None:
        basis = jitter_basis(grid, c.size, period, bandwidth)
    n, power = _two_sided(c)
    if basis.shape[0] != power.size:
        raise ValueError("the basis was built for another number of harmonics")
    # plain sums rather than a matrix product keep numpy's BLAS threads off a shared machine
    weighted = (basis * spectrum_on(grid, frequency, density)[None, :]).sum(axis=1)
    return float(np.sum(power * weighted))


def phase_noise(c, period, frequency, density, offsets, bandwidth=LOOP_BANDWIDTH_HZ):
    """Single-sideband phase noise L(offset) as a power ratio (not dB).

    S_phi(df) = (f0/df)^2 sum_n |c_n|^2 S(|df - n f0|) |H(df)|^2, L = S_phi / 2.
    """
    f0 = 1.0 / period
    offsets = measure._array(offsets, "offsets")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    n, power = _two_sided(c)
    out = []
    for df in offsets:
        s = spectrum_on(np.abs(df - n * f0) + 1e-30, frequency, density)
        out.append((f0 / df) ** 2 * float(np.sum(power * s)) * loop_highpass(df, bandwidth) / 2)
    return np.array(out)


def to_dbc(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(ratio <= 0):
        raise ValueError("phase noise must be positive to be given in dBc/Hz")
    return 10 * np.log10(ratio)


def rank(figures):
    """Names of figures from the largest to the smallest."""
    if not figures:
        raise ValueError("nothing to rank")
    for name, value in figures.items():
        measure._number(value, name)
    return sorted(figures, key=lambda name: (-figures[name], name))


# bench runs

def _children_cpu():
    t = os.times()
    return t.children_user + t.children_system


def preset(text, band, code):
    """The kicked deck with its band search replaced by a given band and fine code."""
    band, code = measure._integer(band, "band"), measure._integer(code, "code")
    if band > 31 or code > 1023:
        raise ValueError(f"band {band} or code {code} is out of range")
    lines = {"let preset = 0": "let preset = 1", "let preset_band = 0": f"let preset_band = {band}",
             "let preset_code = 512": f"let preset_code = {code}"}
    rows = text.splitlines()
    for old, new in lines.items():
        found = [i for i, r in enumerate(rows) if r.strip() == old]
        if len(found) != 1:
            raise ValueError(f"the kicked deck has {len(found)} lines '{old}', not one")
        rows[found[0]] = new
    return "\n".join(rows) + "\n"


def run_isf(band=None, code=None):
    """Kicked run at the given band and code, or those nearest 16 MHz: figures, waveform, CPU."""
    folder = spice.run_folder("noise_isf")
    wave = folder / "isf_wave.txt"
    wave.unlink(missing_ok=True)
    source = ROOT / "benches" / "noise_isf.sp"
    if band is not None or code is not None:
        source = folder / "noise_isf_preset.sp"
        source.write_text(preset((ROOT / "benches" / "noise_isf.sp").read_text(), band, code))
    deck = spice.assemble(source, folder, kit=KIT)
    start = _children_cpu()
    figures, _, _ = spice.run(deck, folder)
    cpu = _children_cpu() - start
    for key in ("noise_band", "noise_code", "noise_f_mhz"):
        if key not in figures:
            raise spice.SimulationError(f"benches/noise_isf.sp printed no {key}")
    data = measure.read_wrdata(wave)
    names = [f"v(xring.n{k})" for k in range(1, STAGES + 1)]
    kicks = [f"i(vk{k})" for k in range(1, STAGES + 1)]
    missing = [n for n in names + kicks if n not in data]
    if missing:
        raise spice.SimulationError(f"{wave} has no {missing[0]}")
    t = data["time"]
    return figures, t, [data[n] for n in names], [data[n] for n in kicks], cpu, folder


def run_frozen(band, code, held, weights):
    folder = spice.run_folder("noise_frozen")
    out = folder / "frozen_noise.txt"
    out.unlink(missing_ok=True)
    text = (ROOT / "benches" / "noise_frozen.sp").read_text()
    text = set_points(text, point_block(held, weights))
    source = folder / "noise_frozen_points.sp"
    source.write_text(text)
    deck = spice.assemble(source, folder, params={"band": int(band), "code": int(code)}, kit=KIT)
    start = _children_cpu()
    spice.run(deck, folder)
    cpu = _children_cpu() - start
    frequency, blocks = read_noise_blocks(out)
    if len(blocks) != len(held):
        raise spice.SimulationError(f"{out} holds {len(blocks)} points, {len(held)} were run")
    _, netlist = spice.setup_folder(folder)
    return frequency, blocks, Path(netlist).read_text(), cpu


# the estimate

def effective_isfs(blocks, frozen_phases, gamma_phases, gammas, classes, reference):
    """Effective ISF (uniform samples over a cycle) of every source, for one reference frequency.

    blocks[m][device] holds (white, flicker) densities at point m. A stage device's
    output at point m is its own node's ISF times its noise current, so its sign is that
    of its node's ISF, and its seven copies sample one cycle between them. A shared
    device drives every stage the same way, so its sign is taken as constant and its
    effective ISF repeats every seventh of a cycle.
    """
    count = len(blocks)
    result = {}
    stage_samples = {}
    for device, (group, stage, key) in classes.items():
        if group == "bench":
            continue
        for kind in (0, 1):
            values = np.array([blocks[m][device][kind][reference[kind]] for m in range(count)])
            magnitude = np.sqrt(np.maximum(values, 0.0))
            if stage is None:
                samples = np.tile(magnitude, STAGES)
                result[(device, kind)] = (group, samples, 1)
            else:
                own = frozen_phases[:, stage - 1]
                sign = np.sign(periodic_interp(gamma_phases, gammas, own))
                entry = stage_samples.setdefault((key, kind), (group, [], []))
                entry[1].extend(own)
                entry[2].extend(sign * magnitude)
    for (key, kind), (group, phases, values) in stage_samples.items():
        phases, values = np.array(phases), np.array(values)
        if phases.size != STAGES * count:
            raise ValueError(f"stage device {key} has {phases.size // count} copies, not {STAGES}")
        grid = np.arange(STAGES * count) / (STAGES * count)
        result[(key, kind)] = (group, periodic_interp(phases, values, grid), STAGES)
    return result


def spectral_shapes(frequency, blocks, classes, reference):
    """Each source's density over frequency, averaged over the points, normalised at reference."""
    shapes = {}
    for device, (group, stage, key) in classes.items():
        if group == "bench":
            continue
        for kind in (0, 1):
            total = np.sum([blocks[m][device][kind] for m in range(len(blocks))], axis=0)
            name = (key, kind) if stage is not None else (device, kind)
            shapes[name] = shapes.get(name, 0) + total
    out = {}
    for name, total in shapes.items():
        level = total[reference[name[1]]]
        out[name] = total / level if level > 0 else np.zeros_like(total)
    return out


def estimate(period, frequency, blocks, frozen_phases, gamma_phases, gammas, classes,
             bandwidth=LOOP_BANDWIDTH_HZ, offsets=tuple(OFFSETS_HZ.values())):
    reference = (int(np.argmin(np.abs(frequency - WHITE_REFERENCE_HZ))),
                 int(np.argmin(np.abs(frequency - FLICKER_REFERENCE_HZ))))
    isfs = effective_isfs(blocks, frozen_phases, gamma_phases, gammas, classes, reference)
    shapes = spectral_shapes(frequency, blocks, classes, reference)
    grid = frequency_grid(period, frequency[0], frequency[-1])
    harmonic_count = len(harmonics(next(iter(isfs.values()))[1]))
    basis = jitter_basis(grid, harmonic_count, period, bandwidth)
    curve_offsets = np.geomspace(1e3, 1e7, 41)
    sources = {}
    for name, (group, samples, copies) in isfs.items():
        c = harmonics(samples)
        variance = copies * period_jitter_variance(c, period, frequency, shapes[name], bandwidth,
                                                   basis, grid)
        curve = copies * phase_noise(c, period, frequency, shapes[name], curve_offsets, bandwidth)
        points = copies * phase_noise(c, period, frequency, shapes[name], offsets, bandwidth)
        sources[name] = {"group": group, "variance": variance, "curve": curve, "points": points,
                         "isf_rms": float(np.sqrt(np.mean(samples ** 2))),
                         "isf_dc": float(np.mean(samples))}
    return sources, curve_offsets


def report(band=None, code=None):
    """Print the jitter estimate at the corner; band and code default to those nearest 16 MHz."""
    name, vdd, temp = spice.corner_settings()
    began = time.process_time() + _children_cpu()

    isf_figures, t, nodes, kicks, isf_cpu, isf_folder = run_isf(band, code)
    gamma_phases, gammas, period = isf_from_kicks(t, nodes, kicks)
    if gamma_phases.size != KICKS:
        raise spice.SimulationError(f"{gamma_phases.size} kicks found in the kicked run, "
                                    f"not {KICKS}")
    times, held, frozen_phases = frozen_points(t, nodes, period)
    weights = periodic_interp(gamma_phases, gammas, frozen_phases)

    band, code = isf_figures["noise_band"], isf_figures["noise_code"]
    frequency, blocks, netlist, frozen_cpu = run_frozen(band, code, held, weights)
    roles = ring_roles(netlist)
    devices = sorted(set().union(*[b.keys() for b in blocks]))
    classes = classify(devices, roles)
    sources, curve_offsets = estimate(period, frequency, blocks, frozen_phases, gamma_phases,
                                      gammas, classes)

    groups = {}
    for source in sources.values():
        entry = groups.setdefault(source["group"], {"variance": 0.0, "points": 0.0, "curve": 0.0})
        entry["variance"] += source["variance"]
        entry["points"] = entry["points"] + source["points"]
        entry["curve"] = entry["curve"] + source["curve"]
    total_variance = sum(g["variance"] for g in groups.values())
    total_points = sum(g["points"] for g in groups.values())
    white = sum(s["variance"] for (n, kind), s in sources.items() if kind == 0)
    flicker = sum(s["variance"] for (n, kind), s in sources.items() if kind == 1)

    def say(key, value, fmt="{:.4g}"):
        print(f"{key} = {fmt.format(value)}", flush=True)

    print(f"# random period jitter at {name} ({vdd} V, {temp} C): an estimate from the ring's "
          f"impulse sensitivity (charge kicks) and .noise at {len(blocks)} frozen points "
          f"(schematic), loop high-pass at {LOOP_BANDWIDTH_HZ:g} Hz", flush=True)
    say("noise_band", band, "{:.0f}")
    say("noise_code", code, "{:.0f}")
    say("noise_f_mhz", 1e-6 / period)
    say("isf_rms_ps_per_fc", np.sqrt(np.mean(gammas ** 2)) * 1e-3)
    say("isf_dc_ps_per_fc", np.mean(gammas) * 1e-3)
    say("jitter_ps", np.sqrt(total_variance) * 1e12)
    say("jitter_white_ps", np.sqrt(white) * 1e12)
    say("jitter_flicker_ps", np.sqrt(flicker) * 1e12)
    ranked = rank({g: groups[g]["variance"] for g in groups})
    for g in ranked:
        say(f"jitter_{g}_ps", np.sqrt(groups[g]["variance"]) * 1e12)
    for key, value in zip(OFFSETS_HZ, total_points):
        say(key, to_dbc(value))
    top = rank({f"{n}{' flicker' if kind else ' white'}": s["variance"]
                for (n, kind), s in sources.items()})[:8]
    lookup = {f"{n}{' flicker' if kind else ' white'}": s for (n, kind), s in sources.items()}
    for label in top:
        s = lookup[label]
        print(f"# {label:<28} {s['group']:<13} {np.sqrt(s['variance']) * 1e12:7.2f} ps "
              f"({s['variance'] / total_variance * 100:4.1f}%)", flush=True)
    say("noise_isf_cpu_s", isf_cpu, "{:.1f}")
    say("noise_frozen_cpu_s", frozen_cpu, "{:.1f}")
    say("noise_cpu_s", time.process_time() + _children_cpu() - began, "{:.1f}")

    results = {
        "generated_by": "illorc/noise.py report()",
        "corner": name, "vdd": vdd, "temp": temp, "band": band, "code": code,
        "period_s": period, "jitter_ps": float(np.sqrt(total_variance) * 1e12),
        "gamma_phases": gamma_phases.tolist(), "gammas_s_per_c": gammas.tolist(),
        "offsets_hz": curve_offsets.tolist(),
        "phase_noise_dbc": {key: float(to_dbc(value))
                            for key, value in zip(OFFSETS_HZ, total_points)},
        "groups": {g: {"jitter_ps": float(np.sqrt(groups[g]["variance"]) * 1e12),
                       "phase_noise": np.asarray(groups[g]["curve"]).tolist()} for g in groups},
    }
    (isf_folder / f"noise_results_{name}.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


def main(argv=None):
    import argparse

    ap = argparse.ArgumentParser(description="random period jitter estimate at one corner")
    ap.add_argument("--band", type=int, help="lock band (default: the band nearest 16 MHz)")
    ap.add_argument("--code", type=int, help="lock fine code (default: the code for 16 MHz)")
    args = ap.parse_args(argv)
    if (args.band is None) != (args.code is None):
        ap.error("--band and --code go together")
    try:
        report(args.band, args.code)
    except (spice.SimulationError, ValueError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
