from fractions import Fraction

import numpy as np
import pytest

from illorc import loop_deadband
from illorc.loop_deadband import OFFSETS_PPM, SLOPE, dead_bands, widest_hold

RNG = np.random.default_rng(11)


def on_slope(offsets, base=14000.0, noise=0):
    """Nine counts a point on the modulator's slope, with fixed-seed noise of up to noise."""
    rows = []
    for offset in offsets:
        mean = base + SLOPE * np.log1p(offset * 1e-6)
        rows.append(np.round(mean + RNG.integers(-noise, noise + 1, 9)).astype(int))
    return rows


def test_the_slope_alone_names_no_band_wider_than_the_rule_allows():
    # at 1.54 counts a step, four steps move the count 6.2, so a 100 ppm run can hold on
    # the rounding alone and no wider one can
    bands = dead_bands(OFFSETS_PPM, on_slope(OFFSETS_PPM))
    assert max(b["width"] for b in bands) == 100
    assert widest_hold(OFFSETS_PPM, on_slope(OFFSETS_PPM)) == 100


def test_a_steeper_slope_names_no_band():
    rows = [np.full(9, 14000 + 5 * k) for k in range(13)]
    assert dead_bands(OFFSETS_PPM, rows) == []
    assert widest_hold(OFFSETS_PPM, rows) == 25


def test_scattered_counts_off_a_cycle_name_no_band():
    assert dead_bands(OFFSETS_PPM, on_slope(OFFSETS_PPM, noise=12)) == []


def test_a_short_plateau_is_named_once_the_slope_passes_the_tolerance():
    rows = [np.full(9, 12000 + 40 * k) for k in range(13)]
    rows[4:6] = [np.full(9, 12684)] * 2
    assert dead_bands(OFFSETS_PPM, rows) == []
    rows[6] = np.full(9, 12685)
    assert [(b["first"], b["last"]) for b in dead_bands(OFFSETS_PPM, rows)] == [(-50, 0)]


def test_a_plateau_on_the_15_in_32_cycle():
    rows = on_slope(OFFSETS_PPM, base=15300.0)
    for index in range(5, 10):
        rows[index] = np.array([15360, 15360, 15361, 15359, 15360, 15360, 15360, 15361, 15360])
    band = dead_bands(OFFSETS_PPM, rows)[0]
    assert band["width"] >= 100
    assert band["first"] <= -25 and band["last"] >= 75
    assert abs(band["value"] - 15360) <= 3
    assert band["cycle"] == Fraction(15, 32)


def test_the_widest_of_two_plateaus_comes_first():
    rows = [np.full(9, 12000 + 40 * k) for k in range(13)]
    rows[1:4] = [np.full(9, 12684)] * 3
    rows[6:12] = [np.array([12683, 12684, 12685] * 3)] * 6
    bands = dead_bands(OFFSETS_PPM, rows)
    assert [(b["first"], b["last"]) for b in bands] == [(0, 125), (-125, -75)]
    assert bands[0]["cycle"] == Fraction(12, 31)


def test_one_count_out_of_the_window_splits_the_band():
    rows = [np.full(9, 12000 + 40 * k) for k in range(13)]
    rows[1:12] = [np.full(9, 12873)] * 11
    rows[6] = np.array([12873] * 8 + [12880])
    bands = dead_bands(OFFSETS_PPM, rows)
    assert [(b["first"], b["last"]) for b in bands] == [(-125, -25), (25, 125)]
    rows[6] = np.array([12873] * 8 + [12879])
    band = dead_bands(OFFSETS_PPM, rows)[0]
    assert (band["first"], band["last"], band["width"]) == (-125, 125, 250)
    assert band["cycle"] == Fraction(11, 28)


def test_rows_must_match_the_offsets():
    with pytest.raises(ValueError):
        dead_bands(OFFSETS_PPM[:-1], on_slope(OFFSETS_PPM))
    with pytest.raises(ValueError):
        dead_bands(OFFSETS_PPM[::-1], on_slope(OFFSETS_PPM))


def test_offset_list():
    assert loop_deadband.offset_list("-150,0,25") == [-150, 0, 25]
