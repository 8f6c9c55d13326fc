"""Figures and firmware values of the logic bench, kept apart from the simulator so that pytest reaches them."""

import math

from scipy.optimize import brentq

from illorc import logic_model as logic

F_OUT = 16e6
TARGET_SCALE = 32768
SENSOR_SCALE = 65536
SLOPE_ONE = 4096
REF_HZ = 1e6

# k_i = KI_SCALE / delta, delta the ck16 count difference over 64 codes in 1024 us (rtl/trim.sv)
KI_SCALE = 186414


def _fields(record, names):
    try:
        return [record[name] for name in names]
    except (KeyError, TypeError):
        raise ValueError(f"logic bench: a record lacks one of {names}") from None


def flag_latency_us(records, onset_us, flags=("holdover",)):
    """Time from the fault's onset to the first record with one of the flags set, in us."""
    if not math.isfinite(onset_us):
        raise ValueError("logic bench: the fault has no onset time")
    for record in records:
        time_us, *raised = _fields(record, ["time_us", *flags])
        if time_us >= onset_us and any(raised):
            return time_us - onset_us
    return math.inf


def code_steps(records):
    """Changes of the fine code between consecutive records that both have holdover set."""
    steps = 0
    last = None
    for record in records:
        fine, holdover = _fields(record, ["fine", "holdover"])
        if holdover and last is not None and fine != last:
            steps += 1
        last = fine if holdover else None
    return steps


def mean_error_ppm(records, f_target_hz):
    """Mean ck16 frequency of the records against a target, in ppm."""
    if not records:
        raise ValueError("logic bench: no records to average")
    if not f_target_hz > 0:
        raise ValueError(f"logic bench: target frequency {f_target_hz} is not positive")
    freqs = [_fields(record, ["freq_hz"])[0] for record in records]
    return (sum(freqs) / len(freqs) / f_target_hz - 1) * 1e6


def frequency_for(density_of, density, low_hz=5e6, high_hz=60e6):
    """Frequency at which a rising density curve reaches a density."""
    if not 0 < density < 1:
        raise ValueError(f"logic bench: density {density} outside 0 to 1")
    low, high = density_of(low_hz) - density, density_of(high_hz) - density
    if low * high > 0:
        raise ValueError(f"logic bench: density {density} not reached between {low_hz} and {high_hz} Hz")
    return brentq(lambda f: density_of(f) - density, low_hz, high_hz, xtol=1.0)


def best_window(densities_first, densities_second):
    """Window whose density at the two trim points lies nearest 0.5, as rtl/trim.sv chooses it.

    The trim scores only the first two windows legal at the first point.  Where
    none is legal there it sets cal_fail, and all windows are scored here.
    """
    if len(densities_first) != 32 or len(densities_second) != 32:
        raise ValueError("logic bench: a window list needs 32 densities")
    span = logic.DENSITY_SPAN / TARGET_SCALE
    kept = [k for k in range(32) if abs(densities_first[k] - 0.5) <= span][:logic.KEPT_WINDOWS]
    scores = [max(abs(a - 0.5), abs(b - 0.5)) for a, b in zip(densities_first, densities_second)]
    return min(kept or range(32), key=lambda k: (scores[k], k))


def trim_words(plant, temps_c, phase_sel=None):
    """Register values of a two-point trim computed from the plant, as firmware would restore them."""
    first, second = temps_c
    if first == second:
        raise ValueError("logic bench: the two trim temperatures are equal")
    windows = [[plant.density(F_OUT, k, t) for k in range(32)] for t in temps_c]
    if phase_sel is None:
        phase_sel = best_window(*windows)
    d1, d2 = windows[0][phase_sel], windows[1][phase_sel]
    mu1, mu2 = (int(round(plant.sensor_density(t) * SENSOR_SCALE)) for t in temps_c)
    # tcomp fits the shaped reading, so the slope is taken over the shaped step
    slope = (d2 - d1) * TARGET_SCALE / logic.shape(mu2 - mu1) * SLOPE_ONE
    # K_DCO and the band step as the trim measures them: in the band and near the code it found
    counts = [trim_counts(plant, t) for t in temps_c]
    delta = (counts[0][0] + counts[1][0]) // 2
    return {
        "phase_sel": phase_sel,
        "k_i": min(int(round(KI_SCALE / delta)), 0xffff),
        "a0": int(round(d1 * TARGET_SCALE)),
        "a1": int(round(slope)) & 0xffff,
        "mu_t0": mu1,
        "band_step": min((counts[1][1] << logic.ACC_FRAC) // delta, logic.BAND_STEP_MAX),
    }


def trim_counts(plant, temp_c):
    """K_DCO count and band step count of rtl/trim.sv at a temperature: the band, the code,
    the two counts 64 codes apart and the count in the neighbour band, replayed by the logic
    model on the plant with ref_clk's phase at zero."""
    def cycles_at(band, acc, window):
        code, fraction = acc >> logic.ACC_FRAC, (acc & 63) / 64
        return math.floor(plant.ck16_hz(band, code, fraction, temp_c) * window / REF_HZ)

    band, acc, offset = logic.trim_band_and_code(cycles_at)
    return logic.trim_kdco(cycles_at, band, acc), logic.trim_band_step(cycles_at, band, acc, offset)


def toggling(period_bits):
    """A bitstream that changes level every period_bits bits."""
    if period_bits < 1:
        raise ValueError(f"logic bench: toggle period {period_bits} is not positive")
    count = 0

    def bit():
        nonlocal count
        level = (count // period_bits) % 2
        count += 1
        return level

    return bit


def within_one_band(found, expected):
    if not (0 <= found <= 31 and 0 <= expected <= 31):
        raise ValueError(f"logic bench: band {found} or {expected} outside 0 to 31")
    return abs(found - expected) <= 1
