import math

import pytest

from illorc import crossings, spice


RING = [("ring_band0_code1023_mhz", "min", 17.3), ("ring_band31_code0_mhz", "max", 14.7)]


# verdict

def test_verdict_pass():
    figures = {"ring_band0_code1023_mhz": 18.42, "ring_band31_code0_mhz": 14.45}
    assert crossings.verdict(figures, RING) == []


def test_verdict_miss_names_the_figure():
    figures = {"ring_band0_code1023_mhz": 17.29, "ring_band31_code0_mhz": 14.45}
    misses = crossings.verdict(figures, RING)
    assert len(misses) == 1 and misses[0].startswith("ring_band0_code1023_mhz = 17.29")


def test_verdict_min_and_max_not_swapped():
    # each end on the wrong side of the other's bound
    figures = {"ring_band0_code1023_mhz": 14.0, "ring_band31_code0_mhz": 17.5}
    assert len(crossings.verdict(figures, RING)) == 2


def test_verdict_between_both_ends():
    bounds = [("pdsm_density", "between", (0.3, 0.7))]
    assert crossings.verdict({"pdsm_density": 0.45}, bounds) == []
    assert crossings.verdict({"pdsm_density": 0.29}, bounds)
    assert crossings.verdict({"pdsm_density": 0.71}, bounds)


def test_verdict_near_is_symmetric():
    bounds = [("phasegen_skew_ps", "near", (30.0, 50.0))]
    assert crossings.verdict({"phasegen_skew_ps": -19.0}, bounds) == []
    assert crossings.verdict({"phasegen_skew_ps": 79.0}, bounds) == []
    assert crossings.verdict({"phasegen_skew_ps": -21.0}, bounds)
    assert crossings.verdict({"phasegen_skew_ps": 81.0}, bounds)


def test_verdict_equal_flag():
    bounds = [("div32_ok", "equal", 1.0)]
    assert crossings.verdict({"div32_ok": 1.0}, bounds) == []
    assert crossings.verdict({"div32_ok": 0.0}, bounds)


def test_verdict_missing_figure_raises():
    with pytest.raises(KeyError):
        crossings.verdict({"ring_band0_code1023_mhz": 18.0}, RING)


@pytest.mark.parametrize("value", [math.nan, math.inf, "18.0", None])
def test_verdict_garbled_figure_raises(value):
    figures = {"ring_band0_code1023_mhz": value, "ring_band31_code0_mhz": 14.0}
    with pytest.raises(ValueError):
        crossings.verdict(figures, RING)


def test_verdict_without_bounds_raises():
    with pytest.raises(ValueError):
        crossings.verdict({"div32_ok": 1.0}, [])


def test_every_block_has_bounds_and_a_bench():
    assert set(crossings.BOUNDS) == set(crossings.BENCHES)
    assert all(crossings.BOUNDS[block] for block in crossings.BOUNDS)


# deck edits and parsing

def test_ring_points():
    log = "tune 0 1023 1.842e+07\nnoise\ntune 31 0 1.445e+07\n"
    points = crossings.ring_points(log)
    assert points == {(0, 1023): 1.842e7, (31, 0): 1.445e7}


def test_ring_points_garbled_line_raises():
    with pytest.raises(spice.SimulationError):
        crossings.ring_points("tune 0 1023\n")


def test_tsense_loop_cut_to_the_crossing():
    deck = "foreach celsius -40 27 85\nlet gain_per_k = 1\necho tsense_gain_per_k = $&gain_per_k\n"
    text = crossings.edit_tsense(deck, crossings.CROSSINGS["cold_slow"])
    assert "foreach celsius -40\n" in text and "gain_per_k" not in text


def test_edit_of_a_missing_line_raises():
    with pytest.raises(spice.SimulationError):
        crossings.edit_bias("set temps = ( 27 )\n", crossings.CROSSINGS["cold_slow"])


def test_fixed_temperature_in_a_deck_raises():
    crossing = crossings.CROSSINGS["hot_fast_low"]
    crossings.check_settings("option temp=85\n", crossing)
    with pytest.raises(spice.SimulationError):
        crossings.check_settings("option temp=27\n", crossing)
    with pytest.raises(spice.SimulationError):
        crossings.check_settings("alterparam vdd=1.8\n", crossing)


def test_temperature_tag():
    assert [crossings.temperature_tag(t) for t in (-40, 27, 85)] == ["m40", "27", "85"]


def test_skew_shift_takes_the_larger_edge_either_way():
    assert crossings.skew_shift((-5.9, -3.0), (-3.1, -5.0)) == pytest.approx(2.8)
    assert crossings.skew_shift((-3.0, -5.9), (-5.0, -3.1)) == pytest.approx(2.8)
    assert crossings.skew_shift((40.0, 0.0), (-10.0, 0.0)) == pytest.approx(50.0)


def test_skew_shift_garbled_input_raises():
    with pytest.raises(ValueError):
        crossings.skew_shift((1.0,), (0.0, 0.0))
    with pytest.raises(ValueError):
        crossings.skew_shift((math.nan, 0.0), (0.0, 0.0))
