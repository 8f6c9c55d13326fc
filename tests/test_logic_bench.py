import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import logic_checks as checks  # noqa: E402
from illorc import logic_model as logic  # noqa: E402
from illorc.plant import Plant, nominal_params  # noqa: E402


def records(times, holdover=None, fine=None, freq=None):
    count = len(times)
    holdover = holdover or [0] * count
    fine = fine or [500] * count
    freq = freq or [16e6] * count
    return [{"time_us": t, "holdover": h, "fine": c, "freq_hz": f}
            for t, h, c, f in zip(times, holdover, fine, freq)]


def test_flag_latency_counts_from_the_onset():
    trace = records([0, 2, 4, 6, 8], holdover=[0, 0, 0, 1, 1])
    assert checks.flag_latency_us(trace, 2.0) == pytest.approx(4.0)
    assert checks.flag_latency_us(trace, 0.0) == pytest.approx(6.0)


def test_flag_latency_ignores_a_flag_before_the_onset():
    trace = records([0, 2, 4, 6], holdover=[1, 0, 0, 1])
    assert checks.flag_latency_us(trace, 1.0) == pytest.approx(5.0)
    assert math.isinf(checks.flag_latency_us(records([0, 2], holdover=[1, 0]), 1.0))


def test_flag_latency_rejects_bad_input():
    with pytest.raises(ValueError):
        checks.flag_latency_us([{"time_us": 1.0}], 0.0)
    with pytest.raises(ValueError):
        checks.flag_latency_us(records([0, 1]), math.nan)


def test_code_steps_count_only_inside_holdover():
    trace = records(range(6), holdover=[0, 1, 1, 1, 0, 0], fine=[500, 501, 503, 503, 510, 520])
    assert checks.code_steps(trace) == 1
    trace = records(range(4), holdover=[1, 1, 0, 1], fine=[400, 400, 401, 402])
    assert checks.code_steps(trace) == 0


def test_code_steps_reject_a_garbled_record():
    with pytest.raises(ValueError):
        checks.code_steps([{"fine": 3}])


def test_mean_error_has_sign_and_scale():
    assert checks.mean_error_ppm(records([0, 1], freq=[16.0016e6, 16.0016e6]), 16e6) == pytest.approx(100.0)
    assert checks.mean_error_ppm(records([0, 1], freq=[15.9968e6, 16e6]), 16e6) == pytest.approx(-100.0)
    with pytest.raises(ValueError):
        checks.mean_error_ppm([], 16e6)
    with pytest.raises(ValueError):
        checks.mean_error_ppm(records([0]), 0.0)


def test_frequency_for_inverts_a_known_line():
    line = lambda f: (f - 12e6) / 8e6  # noqa: E731
    assert checks.frequency_for(line, 0.5) == pytest.approx(16e6, abs=2.0)
    assert checks.frequency_for(line, 0.25) == pytest.approx(14e6, abs=2.0)
    with pytest.raises(ValueError):
        checks.frequency_for(line, 1.5)
    with pytest.raises(ValueError):
        checks.frequency_for(lambda f: 0.9, 0.5)


def test_best_window_takes_the_worse_point_in_both_orders():
    first = [0.0] * 32
    second = [0.0] * 32
    first[5], second[5] = 0.5, 0.80
    first[6], second[6] = 0.70, 0.72
    assert checks.best_window(first, second) == 6
    assert checks.best_window(second, first) == 6
    with pytest.raises(ValueError):
        checks.best_window(first[:31], second)


def test_trim_words_follow_the_plant():
    plant = Plant(nominal_params())
    words = checks.trim_words(plant, (25.0, 85.0))
    assert words["phase_sel"] == 7
    assert words["a0"] == round(plant.density(16e6, 7, 25.0) * 32768)
    assert words["mu_t0"] == round(plant.sensor_density(25.0) * 65536)
    # density and sensor both rise with temperature here, so the slope is positive
    assert 0 < words["a1"] < 0x8000
    # tcomp's line in the shaped reading passes through the second point as well
    mu2 = round(plant.sensor_density(85.0) * 65536)
    second = logic.tcomp(words["a0"], words["a1"], words["mu_t0"], mu2)
    assert abs(second - plant.density(16e6, 7, 85.0) * 32768) < 8
    assert 530 < words["k_i"] < 1070
    with pytest.raises(ValueError):
        checks.trim_words(plant, (25.0, 25.0))


def test_within_one_band():
    assert checks.within_one_band(12, 13)
    assert checks.within_one_band(13, 12)
    assert not checks.within_one_band(10, 12)
    with pytest.raises(ValueError):
        checks.within_one_band(32, 31)
