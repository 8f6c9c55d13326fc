import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# input checks

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, not {number}")
    return number


def _integer(value, name):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    number = _number(value, name)
    if number != int(number) or number < 0:
        raise ValueError(f"{name} must be a non-negative integer, not {value!r}")
    return int(number)


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a numeric array") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} is not finite at sample {bad[0]} ({array[bad[0]]})")
    return array


def _waveform(t, v, name="signal"):
    t = _array(t, "time")
    v = _array(v, name)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but {name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"{name} needs at least two samples")
    backwards = np.flatnonzero(np.diff(t) < 0)
    if backwards.size:
        raise ValueError(f"time runs backwards after sample {backwards[0]}")
    return t, v


def _window(times, t_start, t_stop):
    if t_start is not None:
        t_start = _number(t_start, "t_start")
    if t_stop is not None:
        t_stop = _number(t_stop, "t_stop")
    if t_start is not None and t_stop is not None and t_start >= t_stop:
        raise ValueError(f"t_start ({t_start}) must come before t_stop ({t_stop})")

    if t_start is not None:
        times = times[times >= t_start]
    if t_stop is not None:
        times = times[times <= t_stop]
    return times


# ngspice output

def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read wrdata file {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1)
                if line.strip()]
    if not numbered:
        raise ValueError(f"{path} is empty")
    names = numbered[0][1]
    if NUMBER.match(names[0]):
        raise ValueError(f"{path} has no vector names on its first line (set wr_vecnames)")
    if len(names) < 2:
        raise ValueError(f"{path} names {len(names)} column, a scale and a vector are needed")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} names a column twice: {' '.join(names)}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, "
                             f"the header names {len(names)}")
        garbled = [field for field in fields if not NUMBER.match(field)]
        if garbled:
            raise ValueError(f"{path}:{number}: {garbled[0]!r} is not a finite number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path} has a header but no data rows")

    data = np.array(rows)
    return {name: data[:, column].copy() for column, name in enumerate(names)}


# edges and frequency

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_start=None, t_stop=None):
    """Mean frequency in Hz from the rising crossings inside the window."""
    times = _window(crossings(t, v, level, "rise"), t_start, t_stop)
    if times.size < 3:
        raise ValueError(f"{times.size} rising crossings of {level} in the window, "
                         f"at least 3 are needed")
    span = times[-1] - times[0]
    if span <= 0:
        raise ValueError("the rising crossings do not span any time")
    return float((times.size - 1) / span)


def periods(t, v, level, edge="rise"):
    """Times between successive crossings of one edge, in seconds."""
    times = crossings(t, v, level, edge)
    if times.size < 3:
        raise ValueError(f"{times.size} crossings of {level}, at least 3 are needed")
    return np.diff(times)


def sample_at_edges(t, clock, data, level, edge="fall"):
    """Logic value (0 or 1) of data at each crossing of the clock, as a flop sees it."""
    t, clock = _waveform(t, clock, "clock")
    _, data = _waveform(t, data, "data")
    times = crossings(t, clock, level, edge)
    if times.size == 0:
        raise ValueError(f"the clock never crosses {level} on a {edge} edge")
    return (np.interp(times, t, data) >= level).astype(int)


def edges_per_period(t, fast, slow, level):
    """Rising edges of the fast clock in each whole period of the slow one."""
    fast_rises = crossings(t, fast, level, "rise")
    slow_rises = crossings(t, slow, level, "rise")
    if slow_rises.size < 2:
        raise ValueError(f"{slow_rises.size} rising edges of the slow clock, at least 2 are needed")
    counts = np.histogram(fast_rises, bins=slow_rises)[0]
    return counts.astype(int)


def settled_frequency(t, v, level, t_stop, window):
    """Mean frequency over the last window seconds before t_stop."""
    t, v = _waveform(t, v)
    t_stop = _number(t_stop, "t_stop")
    window = _number(window, "window")
    if window <= 0:
        raise ValueError(f"window must be positive, not {window}")

    # wrdata prints nine digits, so allow the last time point to round
    slack = 1e-9 * (t[-1] - t[0])
    if t_stop > t[-1] + slack or t_stop - window < t[0] - slack:
        raise ValueError(f"window {t_stop - window:.6g} to {t_stop:.6g} s lies outside "
                         f"the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    return frequency(t, v, level, t_stop - window, t_stop)


def lock_error_ppm(f_measured, f_target):
    """Signed frequency error in ppm of the target."""
    f_measured = _number(f_measured, "measured frequency")
    f_target = _number(f_target, "target frequency")
    if f_measured <= 0 or f_target <= 0:
        raise ValueError(f"frequencies must be positive ({f_measured}, {f_target})")
    return 1e6 * (f_measured - f_target) / f_target


# bitstream density

def sinc3_weights(n):
    """Integer weights of a sinc3 decimator of ratio n (3n - 2 taps, sum n**3)."""
    if isinstance(n, (bool, np.bool_)) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"decimation ratio must be a positive integer, not {n!r}")
    box = np.ones(int(n), dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def density(bits, weights="rect", n=32):
    """Density of ones: the plain mean of every bit ("rect"), or the last full
    window of a sinc3 decimator of ratio n ("sinc3")."""
    array = np.asarray(bits)
    if array.dtype.kind not in "biuf":
        raise ValueError(f"bits must be numeric, not of type {array.dtype}")
    array = _array(array.astype(float), "bits")
    if not np.all((array == 0) | (array == 1)):
        odd = array[(array != 0) & (array != 1)][0]
        raise ValueError(f"bits must be 0 or 1, found {odd}")

    if weights == "rect":
        return float(array.mean())
    if weights == "sinc3":
        kernel = sinc3_weights(n)
        if array.size < kernel.size:
            raise ValueError(f"a sinc3 window of ratio {n} needs {kernel.size} bits, "
                             f"got {array.size}")
        return float(np.dot(kernel, array[-kernel.size:]) / n**3)
    raise ValueError(f"weights must be 'rect' or 'sinc3', not {weights!r}")


# supply power

def mean_power(t, i_supply, vdd, t_start, t_stop):
    """Mean power in W delivered by a supply source over the window."""
    t, current = _waveform(t, i_supply, "supply current")
    vdd = _number(vdd, "vdd")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    if t_start >= t_stop:
        raise ValueError(f"t_start ({t_start}) must come before t_stop ({t_stop})")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s lies outside "
                         f"the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, current)], current[inside],
                             [np.interp(t_stop, t, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))

    # ngspice gives a source's current into its positive terminal
    power = -vdd * charge / (t_stop - t_start)
    if power <= 0:
        raise ValueError(f"mean supply power is {power:.4g} W; the source must deliver "
                         f"power, so its current must be negative")
    return float(power)


# oscillator tuning tables

def _bands(table):
    if not isinstance(table, Mapping) or not table:
        raise ValueError("the tuning table must be a non-empty mapping "
                         "{(band, code): freq_hz}")
    bands = {}
    for key, value in table.items():
        try:
            band, code = key
        except (TypeError, ValueError):
            raise ValueError(f"table key {key!r} is not a (band, code) pair") from None
        band = _integer(band, "band")
        code = _integer(code, "code")
        freq = _number(value, f"frequency of band {band} code {code}")
        if freq <= 0:
            raise ValueError(f"frequency of band {band} code {code} must be positive, "
                             f"not {freq}")
        bands.setdefault(band, {})[code] = freq
    return bands


def _grid(table):
    bands = _bands(table)
    numbers = sorted(bands)
    if len(numbers) < 2:
        raise ValueError("the tuning table needs at least two bands")
    missing = sorted(set(range(numbers[0], numbers[-1] + 1)) - set(numbers))
    if missing:
        raise ValueError(f"the tuning table lacks band {missing[0]}")

    codes = sorted(set().union(*(bands[band] for band in numbers)))
    if len(codes) < 2:
        raise ValueError("the tuning table needs at least two codes in every band")
    for band in numbers:
        absent = [code for code in codes if code not in bands[band]]
        if absent:
            raise ValueError(f"band {band} lacks code {absent[0]}")

    freqs = np.array([[bands[band][code] for code in codes] for band in numbers])
    falling = np.flatnonzero(freqs[:, -1] <= freqs[:, 0])
    if falling.size:
        raise ValueError(f"band {numbers[falling[0]]} does not rise in frequency "
                         f"from code {codes[0]} to code {codes[-1]}")
    return numbers, np.array(codes, dtype=float), freqs


def dco_table_figures(table):
    """Range, least band overlap and largest band step of a {(band, code): freq_hz} table."""
    numbers, codes, freqs = _grid(table)
    bottom = freqs[:, 0]
    top = freqs[:, -1]
    middle = np.array([np.interp(0.5 * (codes[0] + codes[-1]), codes, row)
                       for row in freqs])

    overlaps = []
    steps = []
    for k in range(len(numbers) - 1):
        if middle[k] == middle[k + 1]:
            raise ValueError(f"bands {numbers[k]} and {numbers[k + 1]} run at the same "
                             f"frequency at mid code")
        slow, fast = (k, k + 1) if middle[k] < middle[k + 1] else (k + 1, k)
        overlaps.append(100 * (top[slow] - bottom[fast]) / bottom[fast])
        steps.append(100 * (middle[fast] - middle[slow]) / middle[slow])

    return {"dco_fmin_mhz": float(bottom.min() / 1e6),
            "dco_fmax_mhz": float(top.max() / 1e6),
            "dco_overlap_pct": float(min(overlaps)),
            "dco_step_max_pct": float(max(steps))}


def kdco_ppm(table, band):
    """Mean relative frequency step per fine-code LSB of one band, in ppm."""
    bands = _bands(table)
    band = _integer(band, "band")
    if band not in bands:
        raise ValueError(f"the tuning table lacks band {band}")
    codes = np.array(sorted(bands[band]), dtype=float)
    if codes.size < 2:
        raise ValueError(f"band {band} needs at least two codes")
    freqs = np.array([bands[band][int(code)] for code in codes])

    # each step is taken relative to the mean of its two codes to avoid a bias
    # toward the slower end on a coarse sweep
    relative = np.diff(freqs) / (0.5 * (freqs[1:] + freqs[:-1]))
    return float(1e6 * relative.sum() / (codes[-1] - codes[0]))


def parse_tune_lines(text):
    """Table {(band, code): freq_hz} from the lines 'tune <band> <code> <freq_hz>' of a log."""
    if not isinstance(text, str):
        raise ValueError(f"the log must be text, not {type(text).__name__}")
    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].lower() != "tune":
            continue
        if len(fields) != 4 or not all(NUMBER.match(field) for field in fields[1:]):
            raise ValueError(f"line {number}: {line.strip()!r} does not read "
                             f"'tune <band> <code> <freq_hz>'")
        try:
            band = _integer(fields[1], "band")
            code = _integer(fields[2], "code")
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        freq = float(fields[3])
        if freq <= 0:
            raise ValueError(f"line {number}: frequency must be positive, not {freq}")
        if (band, code) in table:
            raise ValueError(f"line {number}: band {band} code {code} appears twice")
        table[(band, code)] = freq
    if not table:
        raise ValueError("the log holds no tune lines")
    return table


# first integrator charge over reference cycles

def values_at_edges(t, clock, signal, level, edge="rise"):
    """Signal at each crossing of the clock, interpolated between samples."""
    t, clock = _waveform(t, clock, "clock")
    _, signal = _waveform(t, signal, "signal")
    times = crossings(t, clock, level, edge)
    if times.size == 0:
        raise ValueError(f"the clock never crosses {level} on a {edge} edge")
    return times, np.interp(times, t, signal)


def window_step(steps, windows):
    """Mean change of a per-cycle step between the two demodulation windows (1 less 0)."""
    steps = _array(steps, "steps")
    windows = _array(windows, "windows")
    if steps.size != windows.size:
        raise ValueError(f"{steps.size} steps but {windows.size} windows")
    if not np.all((windows == 0) | (windows == 1)):
        raise ValueError("windows must be 0 or 1")
    if windows.min() == windows.max():
        raise ValueError("every cycle used the same window, so the window step is unknown")
    return float(steps[windows == 1].mean() - steps[windows == 0].mean())


def charge_difference(steps, windows, twin_steps, twin_windows, step=None):
    """Net integrator change of a run less that of its twin over the same cycles.

    Cycles in which the two runs chose different windows are corrected by the
    window step, taken from the twin unless given.
    """
    steps = _array(steps, "steps")
    twin_steps = _array(twin_steps, "twin steps")
    windows = _array(windows, "windows")
    twin_windows = _array(twin_windows, "twin windows")
    sizes = {steps.size, twin_steps.size, windows.size, twin_windows.size}
    if len(sizes) != 1:
        raise ValueError(f"the runs cover unequal cycles ({sorted(sizes)})")
    for name, w in (("windows", windows), ("twin windows", twin_windows)):
        if not np.all((w == 0) | (w == 1)):
            raise ValueError(f"{name} must be 0 or 1")
    extra = windows.sum() - twin_windows.sum()
    if extra and step is None:
        step = window_step(twin_steps, twin_windows)
    correction = extra * step if extra else 0.0
    return float(steps.sum() - twin_steps.sum() - correction)


def charge_ppm(difference, cycles, step, kmu):
    """Integrator charge difference as the relative frequency error, in ppm, that
    would move it as much over the cycles.

    A relative frequency error x shifts the mean step of a cycle by step * kmu * x,
    because the modulator must change its density by kmu * x to null it.
    """
    difference = _number(difference, "difference")
    cycles = _integer(cycles, "cycles")
    step = _number(step, "window step")
    kmu = _number(kmu, "modulator gain")
    if cycles == 0 or step == 0 or kmu <= 0:
        raise ValueError(f"cycles ({cycles}), window step ({step}) and modulator gain "
                         f"({kmu}) must be non-zero and the gain positive")
    return float(1e6 * difference / (cycles * abs(step) * kmu))


# comparator decisions against the logic's register edge

def late_decisions(t, clock, data, registers, level, t_start=None):
    """Late decisions and the least margin in s from a decision to its register edge.

    A frame runs from one rising crossing of the comparator clock to the next and must hold
    exactly one of the register edges given. Its decision is the last crossing of the data
    in it, and a frame in which the data never crosses repeats its bit and has no decision
    time. A decision is late when it crosses after the frame's register edge. The margin is
    the register edge less the decision, negative for a late one. Only frames that start at
    or after t_start count.
    """
    t, clock = _waveform(t, clock, "clock")
    _, data = _waveform(t, data, "data")
    registers = np.sort(_array(registers, "register edges"))
    rises = crossings(t, clock, level, "rise")
    if t_start is not None:
        rises = rises[rises >= _number(t_start, "t_start")]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising clock edges, a whole frame needs 2")
    flips = np.sort(np.concatenate((crossings(t, data, level, "rise"),
                                    crossings(t, data, level, "fall"))))

    margins = []
    for start, end in zip(rises[:-1], rises[1:]):
        edges = registers[(registers > start) & (registers < end)]
        if edges.size != 1:
            raise ValueError(f"the frame from {start * 1e6:.4f} us holds {edges.size} "
                             f"register edges")
        inside = flips[(flips > start) & (flips < end)]
        if inside.size:
            margins.append(edges[0] - inside[-1])
    if not margins:
        raise ValueError("the data never crosses inside a frame, so no decision time is known")
    margins = np.array(margins)
    return int(np.count_nonzero(margins < 0)), float(margins.min())
