"""Loop model: the logic replica around the plant fitted at one corner."""

import argparse
import json
import math
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import logic_model as logic
from . import spectrum
from .plant import Plant

F_OUT = 16e6
DIVIDE = 32
SINC_FULL = logic.SINC_FULL
UPDATE_BITS = logic.DECIMATION

# trim and sweeps
REF_HZ = 1e6
TRIM_SEED = 1
TRIM_TEMPS = (-10.0, 75.0)
SPEC_VDD = (1.71, 1.89)
TEMP_RANGE = (-40.0, 85.0)
SWEEP_POINTS = 26
SPREAD_DEPTH = 0.01
SPREAD_PERIODS = 64
# K_DCO at the far ends of the fine range against the lock code's
KDCO_SPREAD = 1.25

# cold start
LOCK_PPM = 200.0
COLD_START_BITS = 6000
FINAL_UPDATES = 16

# the modulator's bit reflects the period before it, and a new code drives the
# next period (the RTL's lands 21 ck16 edges into it)
LOOP_DELAY_BITS = 1

ROOT = Path(__file__).resolve().parent.parent
BATCH_PATH = ROOT / "illorc" / "batch_poly.json"


class CalFail(ValueError):
    """The trim cannot reach 16 MHz or a legal density, as cal_fail flags it."""


# oscillator lookups

class Oscillator:
    """ck16 at one temperature and supply, cached by band, code and dither bit."""

    def __init__(self, plant, temp_c, vdd):
        self.plant, self.temp_c, self.vdd = plant, temp_c, vdd
        self.cache = {}

    def __call__(self, band, code, dither=0):
        key = (band, code, dither)
        if key not in self.cache:
            self.cache[key] = self.plant.ck16_hz(band, code, float(dither), self.temp_c, self.vdd)
        return self.cache[key]

    def mean(self, band, acc):
        """Mean ck16 with the integrator at acc, its fraction carried by the dither."""
        code, fraction = acc >> logic.ACC_FRAC, (acc & 63) / 64
        return self.plant.ck16_hz(band, code, fraction, self.temp_c, self.vdd)

    def code_for(self, band, f_hz):
        """Continuous fine code giving f_hz in a band, beyond 0..1023 by the end slopes."""
        codes = np.arange(1024)
        freqs = self.plant.fine_curve(band, self.temp_c, self.vdd)
        if f_hz < freqs[0]:
            return (f_hz - freqs[0]) / (freqs[1] - freqs[0])
        if f_hz > freqs[-1]:
            return 1023 + (f_hz - freqs[-1]) / (freqs[-1] - freqs[-2])
        return float(np.interp(f_hz, freqs, codes))


# trim

def ref_cycles(f_hz, window, phase=0.0):
    """ck16 cycles counted over window periods of ref_clk, phase being ck16's at the first edge."""
    return int(math.floor(f_hz * window / REF_HZ + phase))


class HeldOscillator:
    """ck16 held at one frequency whatever the band and code."""

    def __init__(self, f_hz):
        self.f_hz = f_hz

    def __call__(self, band, code, dither=0):
        return self.f_hz

    def mean(self, band, acc):
        return self.f_hz


def trim_densities(plant, osc, band, acc, temp_c, vdd, freq_offset):
    """Density at every phase_sel, as the trim engine's WINDOW state takes it.

    A window pair whose plant density lies outside 0.02 to 0.98 is read from
    the plant directly, since the trim can never choose it.  So is every pair
    where the modulator's recovery was not measured (a mismatch sample runs no
    recovery), and report() says so.
    """
    densities = []
    modulator = plant.modulator() if recovery_known(plant) else None
    loop = logic.LoopFilter(acc)
    for phase_sel in range(32):
        expected = plant.density(osc.mean(band, acc), phase_sel, temp_c, vdd)
        if modulator is None or not 0.02 < expected < 0.98:
            densities.append(int(expected * SINC_FULL))
            continue
        decimator = logic.Decimator()
        modulator.reset()
        counts, dither, needed = [], loop.dither, 3
        while len(counts) < needed:
            f = osc(band, acc >> logic.ACC_FRAC, dither)
            cnt = decimator.push(modulator.bit(f, phase_sel, temp_c, vdd))
            dither = loop.strobe()
            if cnt is not None and decimator.full:
                counts.append(cnt)
                if len(counts) == 3:
                    two = (counts[1] + counts[2]) >> 1
                    if abs(two - logic.DENSITY_HALF) <= logic.DENSITY_SPAN:
                        needed = logic.WINDOW_COUNTS + 1
        densities.append(logic.trim_window_density(counts, freq_offset)[0])
    return densities


def recovery_known(plant):
    p = plant.params
    return all(math.isfinite(float(v)) for v in (p.mod_recovery_bits, p.mod_reset_recovery_bits))


def sensor_reading(plant, temp_c):
    """First long reading of the sensor decimator, bit by bit."""
    plant.reset_sensor()
    decimator = logic.TsenseDecim()
    while True:
        long_mode = decimator.long_mode
        reading = decimator.push(plant.sensor_bit(temp_c))
        if reading is not None and long_mode:
            return reading


def sensor_reading_fast(plant, temp_c):
    """The reading that a long sinc2 window converges to, in 16 bits."""
    return min(int(plant.sensor_density(temp_c) * 65536), logic.MASK16)


def trim_point(plant, temp_c, vdd, counted=True):
    """One trim point; counted=False takes the count lock at the corner's own temperature
    and the densities at exactly 16 MHz, for parameters without a drift table."""
    osc = Oscillator(plant, temp_c if counted else plant.temp_c, vdd)
    # ref_clk is asynchronous to ck16, so each count starts at a fresh phase from a fixed seed
    phases = np.random.default_rng(TRIM_SEED)
    cycles_at = lambda band, acc, window: ref_cycles(osc.mean(band, acc), window, phases.random())
    try:
        band, acc, freq_offset = logic.trim_band_and_code(cycles_at)
        kdco_delta = logic.trim_kdco(cycles_at, band, acc)
        step_count = logic.trim_band_step(cycles_at, band, acc, freq_offset)
    except ValueError as exc:
        raise CalFail(f"{exc} at {temp_c:g} C") from None
    if not counted:
        osc, freq_offset = HeldOscillator(F_OUT), 0
    return dict(temp=temp_c, band=band, acc=acc, f=osc.mean(band, acc), freq_offset=freq_offset,
                kdco_delta=kdco_delta, step_count=step_count, mu_t=sensor_reading(plant, temp_c),
                densities=trim_densities(plant, osc, band, acc, temp_c, vdd, freq_offset))


def trim(plant, temps=TRIM_TEMPS, vdd=None, batch=None):
    """Two-point trim as the trim engine runs it, carrying the batch polynomial where given.

    Without a drift table the count lock cannot be replayed at the trim
    temperatures, and trim_point takes the densities at exactly 16 MHz.
    """
    vdd = plant.vdd if vdd is None else vdd
    counted = bool(plant.params.drift)
    points = [trim_point(plant, temp_c, vdd, counted) for temp_c in temps]
    try:
        registers = logic.trim_result(*points)
    except ValueError as exc:
        raise CalFail(str(exc)) from None
    return dict(registers, batch=batch, points=points, counted=counted,
                mu_t1=points[1]["mu_t"])


def batch_counts(trimmed, mu_t):
    """Batch term in sinc3 counts: x (x - 1) p(x), x running from 0 to 1 between the trim readings.

    The term vanishes at both trim points, so the trim needs no change, and x
    takes the sensor's offset and gain out of the polynomial.  The logic has no
    batch term yet; this is the model's own.
    """
    batch = trimmed["batch"]
    if batch is None:
        return 0
    x = (mu_t - trimmed["mu_t0"]) / (trimmed["mu_t1"] - trimmed["mu_t0"])
    return int(round(x * (x - 1) * np.polyval(batch["coefficients"], x) * SINC_FULL))


def target_for(trimmed, mu_t):
    base = logic.tcomp(trimmed["a0"], trimmed["a1"], trimmed["mu_t0"], mu_t)
    return min(max(base + batch_counts(trimmed, mu_t), 0), logic.TARGET_FULL)


# steady state

def lock_frequency(plant, phase_sel, target, temp_c, vdd):
    """Frequency at which the modulator's density equals the target; the integrator holds it there."""
    goal = target / SINC_FULL
    g = lambda f: plant.density(f, phase_sel, temp_c, vdd) - goal
    low, high = 0.7 * F_OUT, 1.4 * F_OUT
    if g(low) >= 0 or g(high) <= 0:
        raise ValueError(f"model: target {goal:.4f} is outside the window at {temp_c} C")
    return brentq(g, low, high, xtol=1e-3)


def temperature_sweep(plant, trimmed, vdd=None, temps=None):
    vdd = plant.vdd if vdd is None else vdd
    temps = np.linspace(*TEMP_RANGE, SWEEP_POINTS) if temps is None else temps
    rows = []
    for temp_c in temps:
        mu = sensor_reading_fast(plant, temp_c)
        target = target_for(trimmed, mu)
        f = lock_frequency(plant, trimmed["phase_sel"], target, temp_c, vdd)
        rows.append((temp_c, mu, target, f))
    return np.array(rows)


def ferr_ppm(sweep):
    """Largest frequency error of a temperature sweep against 16 MHz."""
    f = np.asarray(sweep, float)[:, 3]
    if f.size == 0 or not np.all(np.isfinite(f)):
        raise ValueError("model: empty or broken temperature sweep")
    return float(np.max(np.abs(f / F_OUT - 1)) * 1e6)


# cold start

def cold_start(plant, trimmed, temp_c=None, vdd=None, bits=COLD_START_BITS, until_loop=False,
               spread=False):
    """Bit by bit from reset; returns time, frequency, band, code, loop_en, the spread in the
    code and the dither bit of every bit period.

    until_loop stops the run where the search hands over to the loop.  spread
    sets the control register's spread bit.
    """
    temp_c = plant.temp_c if temp_c is None else temp_c
    vdd = plant.vdd if vdd is None else vdd
    osc = Oscillator(plant, temp_c, vdd)
    modulator = plant.modulator()
    batch = None
    if trimmed["batch"] is not None:
        batch = lambda mu_t: batch_counts(trimmed, mu_t)
    chip = logic.Logic(trimmed["phase_sel"], trimmed["k_i"], trimmed["a0"], trimmed["a1"],
                       trimmed["mu_t0"], batch, spread, trimmed.get("band_step", 0))
    plant.reset_sensor()
    phase_sel = trimmed["phase_sel"]
    code, dither, band, offset = chip.fine, 0, chip.band, 0
    trace = np.zeros((bits, 7))
    t = 0.0
    for k in range(bits):
        f = osc(band, code, dither)
        bit = modulator.bit(f, phase_sel, temp_c, vdd)
        t += DIVIDE / f
        trace[k, 5:] = (offset, dither)
        dither = chip.step(bit, plant.sensor_bit(temp_c))
        if chip.int_rst:
            modulator.reset()
        trace[k, :5] = (t, f, band, code, chip.loop_en)
        band, code = chip.band, chip.fine
        offset = chip.spread.value() if chip.spreading else 0
        if until_loop and chip.loop_en:
            return trace[:k + 1]
    if until_loop:
        raise ValueError("model: the search did not end within the run")
    return trace


def band_steps(trace):
    """Band steps of the closed loop in a cold start's trace: time, bands and the jump in %."""
    steps = []
    # the search's last change lands in the bit that enables the loop, so the bit before that
    # must be in the loop too
    for k in np.nonzero(np.diff(trace[:, 2]))[0] + 1:
        if k >= 2 and trace[k - 2, 4] and trace[k - 1, 4]:
            steps.append((trace[k, 0], int(trace[k - 1, 2]), int(trace[k, 2]),
                          (trace[k, 1] / trace[k - 1, 1] - 1) * 100))
    return steps


def say_steps(out, name, trace):
    steps = band_steps(trace)
    if not steps:
        out(f"# {name}: no band step")
    for time_s, before, after, jump in steps:
        out(f"# {name}: band step {before} to {after} at {time_s * 1e3:.2f} ms, "
            f"frequency {jump:+.3f}%")


def rail_step(plant, trimmed, band, temp_c, vdd, up, spread=False):
    """The replica's band step from a rail: the new band and the frequency jump in %."""
    osc = Oscillator(plant, temp_c, vdd)
    depth = logic.Spread(trimmed["k_i"]).depth if spread else None
    loop = logic.LoopFilter(logic.ACC_MAX if up else logic.LoopFilter.floor(depth))
    before = osc.mean(band, loop.acc)
    loop.jump(trimmed.get("band_step", 0), up, depth)
    after_band = band - 1 if up else band + 1
    return after_band, (osc.mean(after_band, loop.acc) / before - 1) * 100


def update_means(trace):
    """Mean frequency over each whole window of 32 bit periods: cycles over time."""
    n = trace.shape[0] // UPDATE_BITS * UPDATE_BITS
    periods = (DIVIDE / trace[:n, 1]).reshape(-1, UPDATE_BITS)
    ends = trace[UPDATE_BITS - 1:n:UPDATE_BITS, 0]
    return ends, DIVIDE * UPDATE_BITS / periods.sum(axis=1)


def lock_time(ends, means, final_updates=FINAL_UPDATES, ppm=LOCK_PPM):
    """End of the last update outside ppm of the final frequency (the mean of the last updates)."""
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    if means.size <= final_updates or ends.shape != means.shape:
        raise ValueError("model: the run is too short to judge lock")
    final = DIVIDE * UPDATE_BITS * final_updates / np.sum(DIVIDE * UPDATE_BITS / means[-final_updates:])
    outside = np.nonzero(np.abs(means / final - 1) > ppm * 1e-6)[0]
    if outside.size and outside[-1] >= means.size - final_updates:
        raise ValueError("model: the run had not settled at its end")
    return float(ends[outside[-1]]) if outside.size else 0.0


# spread

def cycle_mean(freqs_hz):
    """Mean frequency of periods of DIVIDE cycles each: cycles over time."""
    freqs = np.asarray(freqs_hz, float)
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("model: a frequency trace must hold positive numbers")
    return freqs.size / float(np.sum(1 / freqs))


def whole_periods(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or values.size % logic.SPREAD_PERIOD_BITS:
        raise ValueError(f"model: {name} must span whole triangle periods of "
                         f"{logic.SPREAD_PERIOD_BITS} bits")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"model: {name} holds a value that is not a finite number")
    return values


def spread_levels(on_hz, top_hz, off_hz):
    """Top and depth of a downspread from bit-period frequencies over whole triangle periods.

    on_hz is the clock with the spread, top_hz the same bits' codes without
    their spread, and off_hz the clock with the spread off.  Returns top_ppm
    (mean top against the mean without spread) and depth_pct (twice the mean's
    distance below the top).
    """
    on, top = whole_periods(on_hz, "the spread trace"), whole_periods(top_hz, "the top trace")
    if on.shape != top.shape:
        raise ValueError("model: the spread and top traces differ in length")
    mean_on, mean_top, mean_off = cycle_mean(on), cycle_mean(top), cycle_mean(off_hz)
    return dict(top_ppm=(mean_top / mean_off - 1) * 1e6,
                depth_pct=2 * (1 - mean_on / mean_top) * 100)


def code_shift_lsb(codes_on, spreads_on, codes_off):
    """Mean code with the spread, less its mean spread, against the mean code without.

    Codes carry the dither bit.  Zero when the target offset matches the
    profile's mean, so the integrator stays where it was.
    """
    on = whole_periods(codes_on, "the codes with spread")
    spreads = whole_periods(spreads_on, "the spreads")
    if on.shape != spreads.shape:
        raise ValueError("model: codes and spreads differ in length")
    off = np.asarray(codes_off, float)
    if off.size == 0 or not np.all(np.isfinite(off)):
        raise ValueError("model: no codes without spread")
    return float(np.mean(on) - np.mean(spreads) - np.mean(off))


def spread_tail(trace, periods=SPREAD_PERIODS):
    """The last whole triangle periods of a cold-start trace, all of them in the loop."""
    bits = periods * logic.SPREAD_PERIOD_BITS
    if trace.ndim != 2 or trace.shape[0] < bits or trace.shape[1] < 7:
        raise ValueError("model: the run is too short for the spread's figures")
    tail = trace[-bits:]
    if not np.all(tail[:, 4]):
        raise ValueError("model: the loop was not running through the spread's periods")
    return tail


def spread_figures(plant, trace_on, trace_off, temp_c=None, vdd=None):
    """Spread figures from cold-start traces with the spread on and off.

    The top of the spread is the frequency of each bit's code without its
    spread, dither included.  top_ppm is its mean against the frequency held
    with the spread off, and top_abs_ppm against 16 MHz, which also carries
    the trim's error at this temperature.  depth_pct is twice the distance
    of the mean below the top.
    """
    osc = Oscillator(plant, plant.temp_c if temp_c is None else temp_c,
                     plant.vdd if vdd is None else vdd)
    on, off = spread_tail(trace_on), spread_tail(trace_off)
    if np.any(off[:, 5]):
        raise ValueError("model: the run without spread carries a spread")
    top = [osc(int(band), int(code - offset), int(dither))
           for band, code, offset, dither in on[:, [2, 3, 5, 6]]]
    return dict(spread_levels(on[:, 1], top, off[:, 1]),
                h7_drop_db=spectrum.h7_drop_db(on[:, 1], off[:, 1], DIVIDE),
                top_abs_ppm=(cycle_mean(top) / F_OUT - 1) * 1e6,
                off_abs_ppm=(cycle_mean(off[:, 1]) / F_OUT - 1) * 1e6,
                code_shift_lsb=code_shift_lsb(on[:, 3] + on[:, 6], on[:, 5], off[:, 3] + off[:, 6]))


# loop response

def sinc3_weights():
    return np.convolve(np.convolve(np.ones(32), np.ones(32)), np.ones(32))


def update_weights(delay_bits=LOOP_DELAY_BITS):
    """Share of each earlier code in a count, code n - i at index i, summing to 1.

    A code lands after the last bit of its window and counts delay_bits later.
    """
    h = sinc3_weights()
    ages = np.ceil((np.arange(h.size) + 1 + delay_bits) / UPDATE_BITS).astype(int)
    weights = np.bincount(ages, weights=h)
    return weights / weights.sum()


def closed_loop_response(gain, weights, omega):
    """Code over target for code[n] = code[n-1] - gain (sum w_i code[n-i] - target)."""
    z = np.exp(1j * np.asarray(omega, float))
    w = sum(wi * z ** -i for i, wi in enumerate(weights))
    return gain / (1 - z ** -1 + gain * w) * np.sum(weights)


def stable_response(gain, weights):
    """Closed-loop magnitude from near DC to half the update rate; raises on an unstable loop."""
    if gain <= 0:
        raise ValueError("model: the loop gain must be positive")
    w = np.asarray(weights, float)
    characteristic = np.zeros(max(w.size, 2))
    characteristic[:2] = [1.0, -1.0]
    characteristic[:w.size] += gain * w
    poles = np.roots(characteristic)
    if np.any(np.abs(poles) >= 1):
        raise ValueError(f"model: the loop is unstable at gain {gain:.3f}")
    omega = np.linspace(1e-5, math.pi, 20001)
    return omega, np.abs(closed_loop_response(gain, weights, omega))


def bandwidth(gain, weights, f_update):
    """Closed-loop -3 dB frequency in Hz; raises if the loop is unstable or never falls 3 dB."""
    omega, h = stable_response(gain, weights)
    below = np.nonzero(h < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("model: the response never falls 3 dB")
    i = below[0]
    x = np.interp(1 / math.sqrt(2), [h[i], h[i - 1]], [omega[i], omega[i - 1]])
    return float(x / (2 * math.pi) * f_update)


def kmu(plant, f_hz, phase_sel, temp_c=None, vdd=None):
    """Density per unit of ln f at f_hz."""
    step = 1e-3
    return (plant.density(f_hz * math.exp(step), phase_sel, temp_c, vdd)
            - plant.density(f_hz * math.exp(-step), phase_sel, temp_c, vdd)) / (2 * step)


def peaking_db(gain, weights):
    """Highest closed-loop gain above its value at DC, in dB."""
    _, h = stable_response(gain, weights)
    return float(20 * math.log10(np.max(h) / h[0]))


def loop_gain(plant, trimmed, band, code):
    kdco = plant.kdco(band, int(round(code)))
    return trimmed["k_i"] / 2 * kmu(plant, F_OUT, trimmed["phase_sel"]) * kdco, kdco


def highest_gain(plant, trimmed, rows):
    """Highest loop gain over the codes of the headroom sweep, with its K_DCO, band and code.

    Each row gives a band and a code range at one temperature and supply, as
    fine_headroom returns them, and the modulator gain is taken there too.
    """
    best = (0.0, 0.0, 0, 0)
    for _, band, vdd, temp_c, bottom, top in rows:
        slope = kmu(plant, F_OUT, trimmed["phase_sel"], temp_c, vdd)
        low, high = max(math.floor(bottom), 0), min(math.ceil(top), 1023)
        for code in range(low, high + 1):
            kdco = plant.kdco(int(band), code)
            gain = trimmed["k_i"] / 2 * slope * kdco
            if gain > best[0]:
                best = (gain, kdco, int(band), code)
    return best


# step response for the settling run

def step_response(params, k_i, target, code_start, updates, band=None, phase_sel=None,
                  dither=True, output="code"):
    """Fine code, integrator value or mean ck16 after each update, as the settling run starts.

    The logic comes out of reset with an empty decimator, the integrator at
    code_start and the loop enabled, so the integrator acts from the third
    count.  The modulator starts at its lock state (integrators at zero).
    output is "code" (the fine code that the logic trace prints), "acc" (the
    integrator in LSB with its fraction) or "frequency" (mean ck16 over the
    update's window).
    """
    if output not in ("code", "acc", "frequency"):
        raise ValueError(f"model: unknown step response output {output!r}")
    plant = params if isinstance(params, Plant) else Plant(params)
    band = plant.lock_band if band is None else band
    if phase_sel is None:
        phase_sel = min(range(32), key=lambda ps: abs(plant.density(F_OUT, ps) - 0.5))
    osc = Oscillator(plant, plant.temp_c, plant.vdd)
    modulator = plant.modulator()
    modulator.reset()
    modulator.hold = 0
    decimator = logic.Decimator()
    loop = logic.LoopFilter(int(round(code_start * 64)))
    rows, periods = [], 0.0
    code, bit_dither = loop.code(), 0
    while len(rows) < updates:
        f = osc(band, code, bit_dither if dither else 0)
        periods += DIVIDE / f
        cnt = decimator.push(modulator.bit(f, phase_sel))
        bit_dither = loop.strobe()
        if cnt is not None:
            code = loop.update(cnt, target, k_i, decimator.full)
            rows.append({"code": code, "acc": loop.acc / 64,
                         "frequency": DIVIDE * UPDATE_BITS / periods}[output])
            periods = 0.0
    return np.array(rows)


def normalise(values, start, final):
    """Step response scaled to run from 0 at start to 1 at final."""
    values = np.asarray(values, float)
    if final == start:
        raise ValueError("model: a step needs different start and final values")
    return (values - start) / (final - start)


# rows

def headroom_pct(bottom, top):
    """Least distance of a code range to either end of 0..1023, in % of the range."""
    bottom, top = np.asarray(bottom, float), np.asarray(top, float)
    if bottom.size == 0 or bottom.shape != top.shape or np.any(bottom > top):
        raise ValueError("model: code ranges must be given as bottom <= top")
    return float(np.min(np.minimum(bottom, 1023 - top)) / 1023 * 100)


def fine_headroom(plant, trimmed, temps=6):
    """Least headroom over temperature and the supply range, after a cold start at either end.

    The code range at each point runs from the lock frequency down by the
    spread's depth, since the downspread is added after the integrator.
    """
    rows = []
    for start_temp in TEMP_RANGE:
        band = int(cold_start(plant, trimmed, start_temp, plant.vdd, until_loop=True)[-1, 2])
        for vdd in sorted({*SPEC_VDD, plant.vdd}):
            for temp_c in np.linspace(*TEMP_RANGE, temps):
                osc = Oscillator(plant, temp_c, vdd)
                target = target_for(trimmed, sensor_reading_fast(plant, temp_c))
                f = lock_frequency(plant, trimmed["phase_sel"], target, temp_c, vdd)
                rows.append((start_temp, band, vdd, temp_c,
                             osc.code_for(band, f * (1 - SPREAD_DEPTH)), osc.code_for(band, f)))
    rows = np.array(rows)
    return headroom_pct(rows[:, 4], rows[:, 5]), rows


def headroom_steps(plant, trimmed, rows):
    """Points of the headroom sweep where the code leaves the fine range, so that the band step
    fires, with the replica's step from that rail: start temperature, temperature, supply,
    bands and jump in %."""
    steps = []
    for start_temp, band, vdd, temp_c, bottom, top in rows:
        if bottom >= 0 and top <= 1023 or not 0 <= band <= 31:
            continue
        up = top > 1023
        if (up and band == 0) or (not up and band == 31):
            steps.append((start_temp, temp_c, vdd, int(band), int(band), math.nan))
            continue
        after, jump = rail_step(plant, trimmed, int(band), temp_c, vdd, up, spread=not up)
        steps.append((start_temp, temp_c, vdd, int(band), after, jump))
    return steps


def load_batch(path=BATCH_PATH):
    path = Path(path)
    if not path.exists():
        raise ValueError(f"model: no batch polynomial at {path}")
    data = json.loads(path.read_text())
    if "coefficients" not in data or not data["coefficients"]:
        raise ValueError(f"model: {path} holds no coefficients")
    if list(data.get("trim_temps_c", TRIM_TEMPS)) != list(TRIM_TEMPS):
        raise ValueError(f"model: {path} was fitted for trim temperatures {data['trim_temps_c']}")
    return data


def fit_batch(plant, degree=2):
    """Coefficients of p in the batch term x (x - 1) p(x), from the density that 16 MHz needs."""
    trimmed = trim(plant)
    temps = np.linspace(*TEMP_RANGE, 51)
    mu = np.array([sensor_reading_fast(plant, t) for t in temps], float)
    x = (mu - trimmed["mu_t0"]) / (trimmed["mu_t1"] - trimmed["mu_t0"])
    need = np.array([plant.density(F_OUT, trimmed["phase_sel"], t) for t in temps])
    ends = [plant.density(F_OUT, trimmed["phase_sel"], t) for t in TRIM_TEMPS]
    # the trim's own curve through the two points, on the shaped reading
    shaped = np.array([logic.shape(int(m) - trimmed["mu_t0"]) for m in mu], float)
    shaped /= logic.shape(trimmed["mu_t1"] - trimmed["mu_t0"])
    residual = need - (ends[0] + (ends[1] - ends[0]) * shaped)
    columns = np.column_stack([x * (x - 1) * x ** k for k in reversed(range(degree + 1))])
    coefficients, *_ = np.linalg.lstsq(columns, residual, rcond=None)
    return coefficients


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def report(params, batch_path=BATCH_PATH, out=print):
    """Print the model's rows for one corner or mismatch sample."""
    started = time.process_time()
    p = params.params if isinstance(params, Plant) else params
    if p.seed is not None and not p.skew_s:
        # a mismatch sample runs no phasegen analysis, so the skew's drift stays out
        out("# no skew table at this sample: ferr leaves out the phasegen skew's drift")
        p = replace(p, skew_temps=list(TEMP_RANGE), skew_vdds=list(SPEC_VDD),
                    skew_s=[[0.0, 0.0], [0.0, 0.0]])
        params = p
    plant = params if isinstance(params, Plant) else Plant(params)
    if not recovery_known(plant):
        out("# no modulator recovery in the parameters: trim densities taken from the plant's law")
    if not p.drift:
        out("# no drift table in the parameters: trim densities taken at exactly 16 MHz")
    trimmed = trim(plant)
    sweep = temperature_sweep(plant, trimmed)
    out(f"# trim at {TRIM_TEMPS[0]:g} and {TRIM_TEMPS[1]:g} C: phase_sel {trimmed['phase_sel']}, "
        f"a0 {trimmed['a0']}, a1 {logic.signed16(trimmed['a1'])}, mu_t0 {trimmed['mu_t0']}, "
        f"k_i {trimmed['k_i']}")
    say("ferr_ppm", ferr_ppm(sweep))
    shaped = sweep[:, 1] - trimmed["mu_t0"]
    out(f"# sensor reading shaped as (exp(b x) - 1) / b, x the reading less the "
        f"{TRIM_TEMPS[0]:g} C trim point's, over full scale")
    say("sensor_shape_b", logic.SHAPE_B)
    say("sensor_x_min", float(shaped.min()) / 65536)
    say("sensor_x_max", float(shaped.max()) / 65536)
    batch = load_batch(batch_path)
    batch_trim = trim(plant, batch=batch)
    say("ferr_batch_ppm", ferr_ppm(temperature_sweep(plant, batch_trim)))
    if p.seed is not None:
        say("model_cpu_s", time.process_time() - started)
        return

    densities = sweep[:, 2] / SINC_FULL
    say("target_density_min", float(densities.min()))
    say("target_density_max", float(densities.max()))

    out(f"# band step from the trim: {trimmed['band_step']} codes")
    trace = cold_start(plant, trimmed)
    ends, means = update_means(trace)
    say("lock_ms", lock_time(ends, means) * 1e3)
    say_steps(out, f"cold start at {plant.temp_c:g} C", trace)
    band, code = int(trace[-1, 2]), float(np.mean(trace[-UPDATE_BITS * 4:, 3]))
    out(f"# cold start at {plant.temp_c:g} C: band {band}, code {code:.1f}, "
        f"final {means[-1] / 1e6:.6f} MHz")
    traces_cold = [cold_start(plant, trimmed, t) for t in TEMP_RANGE]
    ends_cold = [lock_time(*update_means(trace_cold)) * 1e3 for trace_cold in traces_cold]
    for t, trace_cold in zip(TEMP_RANGE, traces_cold):
        say_steps(out, f"cold start at {t:g} C", trace_cold)
    out(f"# cold start at {TEMP_RANGE[0]:g} and {TEMP_RANGE[1]:g} C: lock after "
        f"{ends_cold[0]:.2f} and {ends_cold[1]:.2f} ms")

    spread = spread_figures(plant, cold_start(plant, trimmed, spread=True), trace)
    say("h7_drop_db", spread["h7_drop_db"])
    say("spread_top_ppm", spread["top_ppm"])
    say("spread_depth_pct", spread["depth_pct"])
    out(f"# spread top {spread['top_abs_ppm']:+.0f} ppm from 16 MHz, spread off "
        f"{spread['off_abs_ppm']:+.0f} ppm (the trim's error at {plant.temp_c:g} C)")
    ends = [spread_figures(plant, cold_start(plant, trimmed, t, spread=True), trace_cold, t)
            for t, trace_cold in zip(TEMP_RANGE, traces_cold)]
    out(f"# spread at {TEMP_RANGE[0]:g} and {TEMP_RANGE[1]:g} C: depth {ends[0]['depth_pct']:.3f} "
        f"and {ends[1]['depth_pct']:.3f} %, top {ends[0]['top_ppm']:+.0f} and "
        f"{ends[1]['top_ppm']:+.0f} ppm, h7 drop {ends[0]['h7_drop_db']:.2f} and "
        f"{ends[1]['h7_drop_db']:.2f} dB")

    gain, kdco = loop_gain(plant, trimmed, band, code)
    weights, f_update = update_weights(), F_OUT / DIVIDE / UPDATE_BITS
    say("kmu", kmu(plant, F_OUT, trimmed["phase_sel"]))
    say("kdco_ppm", kdco * 1e6)
    say("loop_gain", gain)
    say("bw_hz", bandwidth(gain, weights, f_update))

    headroom, rows = fine_headroom(plant, trimmed)
    steps = headroom_steps(plant, trimmed, rows)
    if not steps:
        out("# headroom sweep: the code stays in the fine range, so no band step fires")
    for start_temp, temp_c, vdd, before, after, jump in steps:
        out(f"# headroom sweep from a start at {start_temp:g} C: at {temp_c:g} C and {vdd:g} V the "
            f"code leaves the range, band step {before} to {after}, frequency {jump:+.3f}%")
    for up in (False, True):
        if band == (0 if up else 31):
            out(f"# band {band} is the last one {'up' if up else 'down'}: the code stays at its rail")
            continue
        after, jump = rail_step(plant, trimmed, band, plant.temp_c, plant.vdd, up)
        out(f"# band step from the {'top' if up else 'bottom'} of band {band} at {plant.temp_c:g} C "
            f"to band {after}: frequency {jump:+.3f}%")
    top_gain, top_kdco, top_band, top_code = highest_gain(plant, trimmed, rows)
    say("bw_peaking_db", peaking_db(top_gain, weights))
    out(f"# highest K_DCO over the swept codes {top_kdco * 1e6:.1f} ppm (band {top_band}, "
        f"code {top_code}): loop gain {top_gain:.4f}, "
        f"bandwidth {bandwidth(top_gain, weights, f_update):.0f} Hz")
    wide = gain * KDCO_SPREAD
    out(f"# K_DCO {KDCO_SPREAD:g} times the lock's: loop gain {wide:.4f}, bandwidth "
        f"{bandwidth(wide, weights, f_update):.0f} Hz, peaking {peaking_db(wide, weights):.3f} dB")
    say("fine_headroom_pct", headroom)
    say("model_cpu_s", time.process_time() - started)


def main(argv=None):
    ap = argparse.ArgumentParser(description="loop model")
    sub = ap.add_subparsers(dest="command", required=True)
    rep = sub.add_parser("report", help="print the model's rows for a plant file")
    rep.add_argument("params")
    rep.add_argument("--batch", default=str(BATCH_PATH))
    fit = sub.add_parser("batch", help="fit the batch polynomial to a plant file at tt")
    fit.add_argument("params")
    fit.add_argument("out", nargs="?", default=str(BATCH_PATH))
    args = ap.parse_args(argv)
    try:
        if args.command == "report":
            report(Plant.from_json(args.params).params, args.batch)
        else:
            plant = Plant.from_json(args.params)
            coefficients = fit_batch(plant)
            data = {"generated_by": f"python3 -m illorc.model batch {args.params}",
                    "corner": plant.params.corner,
                    "form": "density x (x - 1) p(x), x = (mu_t - mu_t0) / (mu_t1 - mu_t0) "
                            "between the trim readings, p highest power first",
                    "trim_temps_c": list(TRIM_TEMPS),
                    "coefficients": [float(c) for c in coefficients]}
            Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    except (ValueError, OSError) as exc:
        print(f"model failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
