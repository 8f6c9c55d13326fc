"""The analog blocks around the logic, fitted at one corner."""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline, make_interp_spline

from .params import CornerParams

DIVIDE = 32
EDGE_RAD = math.pi / 16
DENSITY_FULL = 1.0


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ValueError(f"plant: {name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"plant: {name} holds a value that is not a finite number")
    return array


def _axis(values, name):
    axis = _finite(values, name)
    if axis.ndim != 1 or np.any(np.diff(axis) <= 0):
        raise ValueError(f"plant: {name} must be a rising list")
    return axis


class Table2:
    """Smooth interpolation over two axes, linear beyond the ends.

    A spline of the highest order that the points allow (up to cubic) is used so
    that the quadratic temperature terms of the kit's resistors survive.
    """

    def __init__(self, x, y, z, name):
        self.name = name
        self.x = _axis(x, f"{name} first axis")
        self.y = _axis(y, f"{name} second axis")
        z = _finite(z, name)
        if z.ndim == 1 and self.x.size == 1:
            z = z[None, :]
        elif z.ndim == 1 and self.y.size == 1:
            z = z[:, None]
        if z.shape != (self.x.size, self.y.size):
            raise ValueError(f"plant: {name} has shape {z.shape}, "
                             f"expected {(self.x.size, self.y.size)}")
        self.z = z
        self.spline = None
        if self.x.size > 1 and self.y.size > 1:
            self.spline = RectBivariateSpline(self.x, self.y, z, kx=min(3, self.x.size - 1),
                                              ky=min(3, self.y.size - 1), s=0)
        elif self.x.size > 1 or self.y.size > 1:
            axis = self.x if self.x.size > 1 else self.y
            self.line = make_interp_spline(axis, z.ravel(), k=min(3, axis.size - 1))
            self.line_axis = 0 if self.x.size > 1 else 1

    def _inside(self, x, y):
        value = float(self.z[0, 0])
        if self.spline is not None:
            value = float(self.spline(x, y)[0, 0])
        elif self.x.size > 1 or self.y.size > 1:
            value = float(self.line((x, y)[self.line_axis]))
        return value

    def __call__(self, x, y):
        # linear extrapolation from the edge: a cubic run far out can turn over
        xc = min(max(x, self.x[0]), self.x[-1])
        yc = min(max(y, self.y[0]), self.y[-1])
        value = self._inside(xc, yc)
        if (x != xc and self.x.size == 1) or (y != yc and self.y.size == 1):
            raise ValueError(f"plant: {self.name} has one point on an axis and cannot be "
                             f"taken elsewhere")
        if x != xc:
            h = math.copysign(1e-3 * (self.x[-1] - self.x[0]), x - xc)
            value += (x - xc) * (self._inside(xc, yc) - self._inside(xc - h, yc)) / h
        if y != yc:
            h = math.copysign(1e-3 * (self.y[-1] - self.y[0]), y - yc)
            value += (y - yc) * (self._inside(xc, yc) - self._inside(xc, yc - h)) / h
        return value


class Plant:
    """Oscillator, bridge, modulator and sensor from the CornerParams of one corner.

    Units are Hz, seconds, volts, degrees C and radians.  Every table comes from
    CornerParams, and a table that a call needs but the parameters lack raises
    ValueError.  Table orientation:

    ==================  ==========================================================
    bands, codes,       either a grid, freq_hz[i][j] at bands[i] and codes[j], or
    freq_hz             three equal-length lists of (band, code, frequency) points
    fine_codes,         the lock band's curve at the codes that the loop visits
    fine_freq_hz
    drift               drift[i][j] at drift_temps[i] and drift_vdds[j], relative
                        frequency at a fixed band and code (any reference)
    bridge_phase_rad    bridge_phase_rad[i][j] at bridge_temps[i] and
                        bridge_freqs_hz[j] (drive frequency), phase of the
                        bridge's output current against the drive
    skew_s              skew_s[i][j] at skew_temps[i] and skew_vdds[j], demod
                        delay minus drive delay
    sensor_density      bit_t density at sensor_temps
    ==================  ==========================================================

    The modulator's density follows the phase-domain law

        density = 0.5 + mod_gain_per_rad * error + mod_offset, clipped to 0..1
        error = -bridge_phase - ((phase_sel + 1) * pi/16 - pi/2) - 2 pi f_drive (skew - skew_corner)

    so a window pair (k, k + 2) centred (k + 1) ck16 edges after the drive edge is
    balanced by a current lagging the drive by that much less a quarter period.
    The density rises with frequency and falls with phase_sel.  mod_offset is taken
    with the corner's own skew, so only the skew's drift enters.
    """

    def __init__(self, params: CornerParams, oscillator=True):
        self.params = params
        self.temp_c = float(params.temp)
        self.vdd = float(params.vdd)
        self.rows = None
        if oscillator:
            self._build_oscillator()
        self._drift = None
        self._drift_memo = {}
        self._sensor_memo = {}
        self._bridge = None
        self._skew = None
        self._sensor = None
        self._sensor_state = 0.5

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.exists():
            raise ValueError(f"plant: no parameter file {path}")
        try:
            return cls(CornerParams.from_json(path))
        except (json.JSONDecodeError, TypeError) as exc:
            raise ValueError(f"plant: cannot read {path}: {exc}") from None

    # oscillator

    def _build_oscillator(self):
        p = self.params
        bands = _finite(p.bands, "bands")
        codes = _finite(p.codes, "codes")
        freqs = _finite(p.freq_hz, "freq_hz")
        if freqs.ndim == 2:
            if freqs.shape != (bands.size, codes.size):
                raise ValueError(f"plant: freq_hz has shape {freqs.shape}, "
                                 f"expected {(bands.size, codes.size)}")
            points = [(b, c, freqs[i, j]) for i, b in enumerate(bands) for j, c in enumerate(codes)]
        elif freqs.size == bands.size == codes.size:
            points = list(zip(bands, codes, freqs))
        else:
            raise ValueError("plant: bands, codes and freq_hz do not form a grid or a point list")
        rows = {}
        for b, c, f in points:
            if b != int(b) or c != int(c) or f <= 0:
                raise ValueError(f"plant: bad oscillator point ({b}, {c}, {f})")
            rows.setdefault(int(b), {})[int(c)] = float(f)
        self.bands = sorted(rows)
        self.rows = {b: (np.array(sorted(r)), np.array([r[c] for c in sorted(r)]))
                     for b, r in rows.items()}
        for b, (c, f) in self.rows.items():
            if c.size < 2 or np.any(np.diff(f) <= 0):
                raise ValueError(f"plant: band {b} is not rising over at least two codes")

        # the fine curve sets the shape in code, and each band's tuning row its ratio to the lock band
        self.lock_band = p.lock_band
        if p.fine_codes:
            if self.lock_band is None or int(self.lock_band) not in rows:
                raise ValueError("plant: a fine curve needs a lock band from the tuning table")
            self.lock_band = int(self.lock_band)
            fine_c = _axis(p.fine_codes, "fine_codes")
            fine_f = _finite(p.fine_freq_hz, "fine_freq_hz")
            if fine_f.shape != fine_c.shape or np.any(np.diff(fine_f) <= 0):
                raise ValueError("plant: the fine curve must rise at every listed code")
            self.shape = (fine_c, fine_f)
        else:
            if self.lock_band is None:
                self.lock_band = min(self.bands, key=lambda b: abs(math.log(
                    np.interp(512, *self.rows[b]) / 16e6)))
            self.lock_band = int(self.lock_band)
            self.shape = self.rows[self.lock_band]

    def _static(self, band, code):
        if self.rows is None:
            raise ValueError("plant: built without the oscillator")
        if band not in self.rows:
            raise ValueError(f"plant: band {band} is not in the tuning table")
        shape_c, shape_f = self.shape
        c, f = self.rows[band]
        lock_c, lock_f = self.rows[self.lock_band]
        code = np.asarray(code, dtype=float)
        ratio = np.interp(code, c, f / np.interp(c, lock_c, lock_f))
        # beyond the curve's ends, continue with its end steps
        low = (shape_f[1] - shape_f[0]) / (shape_c[1] - shape_c[0])
        high = (shape_f[-1] - shape_f[-2]) / (shape_c[-1] - shape_c[-2])
        shape = np.interp(code, shape_c, shape_f)
        shape = np.where(code < shape_c[0], shape_f[0] + low * (code - shape_c[0]), shape)
        shape = np.where(code > shape_c[-1], shape_f[-1] + high * (code - shape_c[-1]), shape)
        return ratio * shape

    def fine_curve(self, band, temp_c=None, vdd=None):
        """ck16 at every fine code 0 to 1023 of a band, without dither."""
        temp_c = self.temp_c if temp_c is None else float(temp_c)
        vdd = self.vdd if vdd is None else float(vdd)
        return self._static(int(band), np.arange(1024)) * self.drift(temp_c, vdd)

    def drift(self, temp_c, vdd):
        """Relative frequency at a fixed band and code, 1 at the corner's own temperature and supply."""
        if temp_c == self.temp_c and vdd == self.vdd:
            return 1.0
        key = (temp_c, vdd)
        if key in self._drift_memo:
            return self._drift_memo[key]
        if self._drift is None:
            p = self.params
            if not p.drift:
                raise ValueError("plant: no drift table, so the oscillator is known only at the "
                                 "corner's temperature and supply")
            self._drift = Table2(p.drift_temps, p.drift_vdds, p.drift, "drift")
        value = self._drift(temp_c, vdd) / self._drift(self.temp_c, self.vdd)
        self._drift_memo[key] = value
        return value

    def ck16_hz(self, band, code, dither_mean=0.0, temp_c=None, vdd=None):
        """ck16 at an integer code plus the dither cell's mean (0 to 1 LSB)."""
        if not 0.0 <= dither_mean <= 1.0:
            raise ValueError(f"plant: dither mean {dither_mean} outside 0 to 1")
        code = int(code)
        if not 0 <= code <= 1023:
            raise ValueError(f"plant: fine code {code} outside 0 to 1023")
        f = float(self._static(int(band), code))
        if dither_mean:
            f += dither_mean * (float(self._static(int(band), code + 1)) - f)
        temp_c = self.temp_c if temp_c is None else float(temp_c)
        vdd = self.vdd if vdd is None else float(vdd)
        return f * self.drift(temp_c, vdd)

    def kdco(self, band=None, code=512):
        """Relative frequency step per LSB at a band and code, from the tables."""
        band = self.lock_band if band is None else band
        lo, hi = max(code - 32, 0), min(code + 32, 1023)
        return math.log(self._static(band, hi) / self._static(band, lo)) / (hi - lo)

    # bridge and modulator

    def bridge_phase(self, f_drive_hz, temp_c=None):
        if self._bridge is None:
            p = self.params
            if not p.bridge_phase_rad:
                raise ValueError("plant: no bridge phase table")
            freqs = _axis(p.bridge_freqs_hz, "bridge_freqs_hz")
            if np.any(freqs <= 0):
                raise ValueError("plant: bridge frequencies must be positive")
            self._bridge = Table2(p.bridge_temps, np.log(freqs), p.bridge_phase_rad,
                                  "bridge_phase_rad")
        temp_c = self.temp_c if temp_c is None else float(temp_c)
        return self._bridge(temp_c, math.log(f_drive_hz))

    def skew(self, temp_c, vdd):
        p = self.params
        if not p.skew_s:
            if temp_c == self.temp_c and vdd == self.vdd:
                return 0.0
            raise ValueError("plant: no skew table, so the skew is known only at the corner")
        if self._skew is None:
            self._skew = Table2(p.skew_temps, p.skew_vdds, p.skew_s, "skew_s")
        return self._skew(temp_c, vdd) - self._skew(self.temp_c, self.vdd)

    def phase_error(self, f_ck16_hz, phase_sel, temp_c=None, vdd=None):
        if not 0 <= int(phase_sel) <= 31:
            raise ValueError(f"plant: phase_sel {phase_sel} outside 0 to 31")
        temp_c = self.temp_c if temp_c is None else float(temp_c)
        vdd = self.vdd if vdd is None else float(vdd)
        f_drive = f_ck16_hz / DIVIDE
        centre = (int(phase_sel) + 1) * EDGE_RAD - math.pi / 2
        return (-self.bridge_phase(f_drive, temp_c) - centre
                - 2 * math.pi * f_drive * self.skew(temp_c, vdd))

    def density(self, f_ck16_hz, phase_sel, temp_c=None, vdd=None):
        """Target density of bit_wb, clipped to 0..1."""
        p = self.params
        gain, offset = float(p.mod_gain_per_rad), float(p.mod_offset)
        if not (math.isfinite(gain) and math.isfinite(offset)) or gain <= 0:
            raise ValueError("plant: the modulator's gain and offset are not measured")
        value = 0.5 + gain * self.phase_error(f_ck16_hz, phase_sel, temp_c, vdd) + offset
        return min(max(value, 0.0), DENSITY_FULL)

    def modulator(self):
        return Modulator(self)

    # temperature sensor

    def sensor_density(self, temp_c):
        temp_c = float(temp_c)
        if temp_c in self._sensor_memo:
            return self._sensor_memo[temp_c]
        if self._sensor is None:
            p = self.params
            temps = _axis(p.sensor_temps, "sensor_temps")
            dens = _finite(p.sensor_density, "sensor_density")
            if dens.shape != temps.shape or temps.size < 2:
                raise ValueError("plant: the sensor needs a density at two or more temperatures")
            if np.any(np.diff(dens) == 0) or np.any(np.diff(dens) > 0) != np.all(np.diff(dens) > 0):
                raise ValueError("plant: the sensor's density is not monotonic")
            self._sensor = Table2([0.0], temps, dens[None, :], "sensor_density")
        value = min(max(self._sensor(0.0, temp_c), 0.0), 1.0)
        self._sensor_memo[temp_c] = value
        return value

    def reset_sensor(self):
        self._sensor_state = 0.5

    def sensor_bit(self, temp_c):
        """One bit of bit_t from a first-order converter."""
        self._sensor_state += self.sensor_density(temp_c)
        if self._sensor_state >= 1.0:
            self._sensor_state -= 1.0
            return 1
        return 0


def modulator_fit(params, f_ck16_hz, density, phase_sel, temp_c=None, vdd=None):
    """Gain and offset of the density law from open-loop densities at one phase_sel.

    Points whose density lies outside 0.05 to 0.95 are left out, because the
    law is linear only inside the window.  Uses the bridge and skew tables of
    params, so the gain is per radian of the same phase error that density()
    evaluates.
    """
    plant = Plant(params, oscillator=False)
    f = _finite(f_ck16_hz, "modulator frequencies")
    d = _finite(density, "modulator densities")
    if f.shape != d.shape or f.ndim != 1:
        raise ValueError("plant: one density a frequency is needed")
    inside = (d > 0.05) & (d < 0.95)
    if np.count_nonzero(inside) < 2:
        raise ValueError("plant: fewer than two densities inside the window")
    error = np.array([plant.phase_error(x, phase_sel, temp_c, vdd) for x in f[inside]])
    if np.ptp(error) == 0:
        raise ValueError("plant: the points do not move the phase error")
    gain, offset = np.polyfit(error, d[inside] - 0.5, 1)
    if gain <= 0:
        raise ValueError(f"plant: the density falls with frequency (gain {gain:.3g} per rad)")
    return float(gain), float(offset)


class Modulator:
    """Second-order phase-domain modulator, one bit per drive period.

    Two integrators of the density error with a comparator on v1 + 0.5 v2, as
    the modulator's comparator weights them.  A drive far from the window
    saturates it, and after the input comes back it keeps giving the saturated
    bit for mod_recovery_bits before it follows again.  reset() models int_rst:
    both integrators clear and the bit latched before the reset is held for
    mod_reset_recovery_bits, which is the more pessimistic reading of a
    recovery figure for a search that decides on the next count.
    """

    LIMIT = 4.0

    def __init__(self, plant):
        p = plant.params
        self.plant = plant
        self.recovery = float(p.mod_recovery_bits)
        self.reset_recovery = float(p.mod_reset_recovery_bits)
        for name, value in [("mod_recovery_bits", self.recovery),
                            ("mod_reset_recovery_bits", self.reset_recovery)]:
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"plant: {name} is not measured")
        self.last = 0
        self.reset()
        self.hold = 0

    def reset(self):
        self.v1 = 0.0
        self.v2 = 0.0
        self.saturated = 0
        self.hold = int(round(self.reset_recovery))

    def step(self, density):
        """One bit for a target density that may lie outside 0..1 (then saturating)."""
        if density <= 0.0 or density >= 1.0:
            self.saturated = 1 if density >= 1.0 else -1
            self.hold = 0
            self.v1, self.v2 = 0.0, 0.0
            self.last = 1 if density >= 1.0 else 0
            return self.last
        if self.saturated:
            self.hold = int(round(self.recovery))
            self.saturated = 0
        if self.hold > 0:
            self.hold -= 1
            return self.last
        bit = 1 if self.v1 + 0.5 * self.v2 > 0 else 0
        self.v1 = min(max(self.v1 + density - bit, -self.LIMIT), self.LIMIT)
        self.v2 = min(max(self.v2 + self.v1, -self.LIMIT), self.LIMIT)
        self.last = bit
        return bit

    def bit(self, f_ck16_hz, phase_sel, temp_c=None, vdd=None):
        p = self.plant.params
        raw = 0.5 + float(p.mod_gain_per_rad) * self.plant.phase_error(
            f_ck16_hz, phase_sel, temp_c, vdd) + float(p.mod_offset)
        if not math.isfinite(raw):
            raise ValueError("plant: the modulator's gain and offset are not measured")
        return self.step(raw)


# nominal plant

def nominal_params(corner="tt"):
    """Parameters at tt built from the documented figures, for use before a fitted plant exists.

    Oscillator: band 0 at code 1023 26.17 MHz, band 31 at code 0 9.49 MHz and
    band 12 at code 512 16.14 MHz, bands spaced as 1/(C0 + band) with C0 from
    those three figures, K_DCO 211 ppm per LSB (benches/ring.sp at tt,
    schematic), and the drift table of benches/ring_drift.sp at band 12 and
    code 512.  Bridge: the ideal differential Wien bridge, R = 64 kOhm of
    res_high_po with the kit's TC1 and TC2 about 30 C, C = 5 pF with no TC.
    Modulator: Kmu = 1.88 (the modulator sweep at tt), so 2.82 per rad against
    the bridge's 2/3 rad.  Recovery: 64 bits without the reset (the open-loop
    runs at tt), and 16 bits with it, which is an assumption until the reset is
    simulated.  Sensor: densities 0.109, 0.383 and 0.574 at -40, 27 and 85 C
    (benches/tsense.sp at tt).  Skew: none.
    """
    if corner != "tt":
        raise ValueError("plant: nominal parameters exist for tt alone")
    bands = list(range(32))
    codes = [0, 512, 1023]
    half_span = 511.5 * 211e-6
    low, high = 9.49e6 * math.exp(half_span), 26.17e6 / math.exp(half_span)
    c0 = 31 / (high / low - 1)
    scale = 16.14e6 * (c0 + 12)
    freq = [[scale / (c0 + b) * math.exp(211e-6 * (c - 512)) for c in codes] for b in bands]
    temps = [-40.0, 27.0, 85.0]
    drift = [[15.38, 15.85, 16.20], [15.81, 16.14, 16.38], [16.07, 16.32, 16.46]]
    bridge_freqs = list(np.linspace(350e3, 700e3, 15))
    bridge_temps = [-40.0, 0.0, 27.0, 55.0, 85.0]
    phase = [[wien_phase(f, t) for f in bridge_freqs] for t in bridge_temps]
    return CornerParams(
        corner="tt", vdd=1.8, temp=27.0, bands=bands, codes=codes, freq_hz=freq,
        lock_band=12, drift_temps=temps, drift_vdds=[1.71, 1.8, 1.89], drift=drift,
        bridge_freqs_hz=bridge_freqs, bridge_temps=bridge_temps, bridge_phase_rad=phase,
        mod_gain_per_rad=1.88 * 1.5, mod_offset=0.0, mod_recovery_bits=64.0,
        mod_reset_recovery_bits=16.0,
        sensor_temps=temps, sensor_density=[0.109, 0.383, 0.574],
        skew_temps=temps, skew_vdds=[1.71, 1.8, 1.89], skew_s=[[0.0] * 3] * 3)


RES_TC1 = 0.514e-3
RES_TC2 = 1.22e-6
RES_TNOM = 30.0


def wien_phase(f_drive_hz, temp_c, r_ohm=64e3, c_farad=5e-12):
    """Phase of the ideal bridge's output current, v(mid)/R, against the drive."""
    dt = temp_c - RES_TNOM
    r = r_ohm * (1 + RES_TC1 * dt + RES_TC2 * dt * dt)
    x = 2 * math.pi * f_drive_hz * r * c_farad
    return -math.atan2(x - 1 / x, 3.0)
