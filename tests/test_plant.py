import math

import numpy as np
import pytest

from illorc.params import CornerParams
from illorc.plant import Plant, Table2, modulator_fit, nominal_params, wien_phase

G = 2.82


def simple_params(**changes):
    temps = [-40.0, 27.0, 85.0]
    bridge_temps = [-40.0, -10.0, 27.0, 55.0, 85.0]
    freqs = list(np.linspace(400e3, 600e3, 9))
    data = dict(
        corner="tt", vdd=1.8, temp=27.0,
        bands=[0, 1, 2], codes=[0, 1023],
        freq_hz=[[20e6, 24e6], [16e6, 19e6], [12e6, 15e6]], lock_band=1,
        drift_temps=temps, drift_vdds=[1.71, 1.8, 1.89],
        drift=[[0.95, 0.97, 0.99], [0.98, 1.0, 1.02], [1.00, 1.02, 1.04]],
        bridge_freqs_hz=freqs, bridge_temps=bridge_temps,
        bridge_phase_rad=[[wien_phase(f, t) for f in freqs] for t in bridge_temps],
        mod_gain_per_rad=G, mod_offset=0.0, mod_recovery_bits=40.0, mod_reset_recovery_bits=8.0,
        sensor_temps=temps, sensor_density=[0.1, 0.4, 0.6],
        skew_temps=temps, skew_vdds=[1.71, 1.8, 1.89], skew_s=[[0.0] * 3] * 3)
    data.update(changes)
    return CornerParams(**data)


# oscillator

def test_ck16_at_table_points_and_between():
    plant = Plant(simple_params())
    assert plant.ck16_hz(1, 0) == pytest.approx(16e6)
    assert plant.ck16_hz(2, 1023) == pytest.approx(15e6)
    # between its points a band takes the lock band's shape
    ratio = 20 / 16 + (24 / 19 - 20 / 16) * 512 / 1023
    assert plant.ck16_hz(0, 512) == pytest.approx(ratio * (16e6 + 3e6 * 512 / 1023))


def test_dither_mean_is_a_fraction_of_one_step():
    plant = Plant(simple_params())
    step = plant.ck16_hz(1, 101) - plant.ck16_hz(1, 100)
    assert step == pytest.approx(3e6 / 1023)
    assert plant.ck16_hz(1, 100, 0.25) == pytest.approx(plant.ck16_hz(1, 100) + 0.25 * step)


def test_fine_curve_shapes_every_band():
    codes = [400, 500, 600]
    params = simple_params(fine_codes=codes, fine_freq_hz=[17.0e6, 17.6e6, 17.8e6])
    plant = Plant(params)
    assert plant.ck16_hz(1, 500) == pytest.approx(17.6e6)
    # the curve runs on with its end steps, and band 0 keeps its tuning ratio to band 1
    assert plant.ck16_hz(1, 0) == pytest.approx(17.0e6 - 400 * 6e3)
    assert plant.ck16_hz(1, 1023) == pytest.approx(17.8e6 + 423 * 2e3)
    assert plant.ck16_hz(0, 0) / plant.ck16_hz(1, 0) == pytest.approx(20 / 16)
    ratio = plant.ck16_hz(0, 500) / plant.ck16_hz(1, 500)
    assert ratio == pytest.approx(20 / 16 + (24 / 19 - 20 / 16) * 500 / 1023)


def test_drift_against_the_corner():
    plant = Plant(simple_params())
    assert plant.ck16_hz(1, 0, temp_c=-40) == pytest.approx(16e6 * 0.97)
    assert plant.ck16_hz(1, 0, temp_c=85, vdd=1.71) == pytest.approx(16e6 * 1.00)
    assert plant.ck16_hz(1, 0, vdd=1.89) == pytest.approx(16e6 * 1.02)


@pytest.mark.parametrize("call", [lambda p: p.ck16_hz(3, 0), lambda p: p.ck16_hz(1, 1024),
                                  lambda p: p.ck16_hz(1, -1), lambda p: p.ck16_hz(1, 0, 1.5)])
def test_ck16_rejects_out_of_range(call):
    with pytest.raises(ValueError):
        call(Plant(simple_params()))


def test_missing_drift_raises_off_corner():
    plant = Plant(simple_params(drift=[], drift_temps=[], drift_vdds=[]))
    assert plant.ck16_hz(1, 0) == pytest.approx(16e6)
    with pytest.raises(ValueError):
        plant.ck16_hz(1, 0, temp_c=85)


@pytest.mark.parametrize("changes", [dict(freq_hz=[[20e6, 24e6], [16e6, 19e6]]),
                                     dict(freq_hz=[[20e6, 24e6], [16e6, 15e6], [12e6, 15e6]]),
                                     dict(freq_hz=[[20e6, 24e6], [16e6, float("nan")], [12e6, 15e6]]),
                                     dict(bands=[])])
def test_garbled_tuning_table_raises(changes):
    with pytest.raises(ValueError):
        Plant(simple_params(**changes))


def test_kdco_of_a_straight_curve():
    plant = Plant(simple_params())
    expected = math.log(plant.ck16_hz(1, 544) / plant.ck16_hz(1, 480)) / 64
    assert plant.kdco(1, 512) == pytest.approx(expected)
    assert 1e-4 < plant.kdco(1, 512) < 2.5e-4


# bridge and modulator

def test_bridge_phase_follows_the_table_between_points():
    plant = Plant(simple_params())
    for f, t in [(437e3, -13.0), (512e3, 60.0)]:
        assert plant.bridge_phase(f, t) == pytest.approx(wien_phase(f, t), abs=2e-5)


def test_density_known_answer_and_signs():
    plant = Plant(simple_params())
    f0 = 32 * 1 / (2 * math.pi * 64e3 * 5e-12)
    # at f0 and 30 C the bridge phase is zero and phase_sel 7 centres the window on quadrature
    assert plant.density(f0, 7, temp_c=30.0) == pytest.approx(0.5, abs=1e-4)
    up = plant.density(f0 * math.exp(0.01), 7, temp_c=30.0)
    assert up - 0.5 == pytest.approx(G * 0.01 * 2 / 3, rel=0.02)
    # one phase_sel step is 11.25 degrees
    f = f0 * math.exp(0.15)
    step = plant.density(f, 7, temp_c=30.0) - plant.density(f, 8, temp_c=30.0)
    assert step == pytest.approx(G * math.pi / 16, rel=1e-6)
    # a warmer bridge resistor lags more, so the density rises
    assert plant.density(f0, 7, temp_c=85.0) > 0.5 > plant.density(f0, 7, temp_c=-40.0)


def test_skew_drift_lowers_density():
    skew = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [1e-9, 1e-9, 1e-9]]
    plant = Plant(simple_params(skew_s=skew))
    f = 16e6
    shift = plant.density(f, 7, temp_c=85.0) - Plant(simple_params()).density(f, 7, temp_c=85.0)
    assert shift == pytest.approx(-G * 2 * math.pi * f / 32 * 1e-9, rel=1e-6)


def test_density_clips_and_needs_the_modulator():
    plant = Plant(simple_params())
    assert plant.density(30e6, 7) == 1.0 and plant.density(8e6, 7) == 0.0
    with pytest.raises(ValueError):
        Plant(simple_params(mod_gain_per_rad=float("nan"))).density(16e6, 7)
    with pytest.raises(ValueError):
        plant.density(16e6, 32)


def test_modulator_mean_follows_density_in_both_directions():
    plant = Plant(simple_params())
    for f in [15.2e6, 16.9e6]:
        target = plant.density(f, 7)
        modulator = plant.modulator()
        bits = np.array([modulator.bit(f, 7) for _ in range(2000)])
        assert abs(bits[8:].mean() - target) < 2 / 1992


def test_modulator_is_second_order():
    modulator = Plant(simple_params()).modulator()
    bits = np.array([modulator.step(0.3) for _ in range(4096)])
    # a first-order loop would leave a count error of up to one bit in a 32-bit window
    counts = np.convolve(bits, np.ones(32), "valid")[::32]
    assert np.all(np.abs(counts - 0.3 * 32) <= 1.5)


def test_recovery_after_saturation_and_after_reset():
    modulator = Plant(simple_params()).modulator()
    for _ in range(50):
        assert modulator.step(1.3) == 1
    held = [modulator.step(0.2) for _ in range(40)]
    assert held == [1] * 40
    later = np.array([modulator.step(0.2) for _ in range(200)])
    assert abs(later.mean() - 0.2) < 0.02
    last = modulator.last
    modulator.reset()
    assert [modulator.step(0.7) for _ in range(8)] == [last] * 8


def test_modulator_needs_its_recovery():
    with pytest.raises(ValueError):
        Plant(simple_params(mod_reset_recovery_bits=float("nan"))).modulator()


@pytest.mark.parametrize("order", [1, -1])
def test_modulator_fit_recovers_gain_and_offset(order):
    params = simple_params(mod_gain_per_rad=2.4, mod_offset=-0.03)
    plant = Plant(params)
    freqs = [14e6, 15e6, 16e6, 17e6, 18e6, 30e6][::order]
    dens = [plant.density(f, 7) for f in freqs]
    assert dens[::order][-1] == 1.0
    gain, offset = modulator_fit(simple_params(mod_gain_per_rad=float("nan")), freqs, dens, 7)
    assert gain == pytest.approx(2.4, rel=1e-6) and offset == pytest.approx(-0.03, abs=1e-6)


@pytest.mark.parametrize("freqs, dens", [([16e6], [0.5]), ([15e6, 16e6], [0.6, 0.4]),
                                         ([15e6, 16e6], [0.4, float("nan")]),
                                         ([15e6, 16e6, 17e6], [0.4, 0.5])])
def test_modulator_fit_rejects_bad_sweeps(freqs, dens):
    with pytest.raises(ValueError):
        modulator_fit(simple_params(), freqs, dens, 7)


# sensor

def test_sensor_bits_and_curve():
    plant = Plant(simple_params())
    bits = [plant.sensor_bit(27.0) for _ in range(1000)]
    assert sum(bits) == pytest.approx(400, abs=1)
    # three points give the parabola through them
    a, b, c = np.polyfit([-40, 27, 85], [0.1, 0.4, 0.6], 2)
    assert plant.sensor_density(0.0) == pytest.approx(c)


@pytest.mark.parametrize("density", [[0.1, 0.5, 0.4], [0.1, 0.1, 0.6], [0.1, 0.4]])
def test_sensor_rejects_non_monotonic_or_short(density):
    with pytest.raises(ValueError):
        Plant(simple_params(sensor_density=density)).sensor_density(0.0)


# files and tables

def test_from_json_round_trip_and_failures(tmp_path):
    path = tmp_path / "plant.json"
    simple_params().to_json(path, "tests/test_plant.py")
    assert Plant.from_json(path).ck16_hz(1, 0) == pytest.approx(16e6)
    with pytest.raises(ValueError):
        Plant.from_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"corner\": ")
    with pytest.raises(ValueError):
        Plant.from_json(tmp_path / "bad.json")


def test_table_extrapolates_linearly_and_checks_shape():
    table = Table2([0.0, 1.0, 2.0], [0.0, 1.0], [[0.0, 1.0], [1.0, 2.0], [2.0, 3.0]], "t")
    assert table(4.0, 0.5) == pytest.approx(4.5)
    assert table(-1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        Table2([0.0, 1.0], [0.0, 1.0], [[0.0, 1.0]], "t")


def test_nominal_plant_matches_documented_figures():
    plant = Plant(nominal_params())
    assert plant.ck16_hz(12, 512) == pytest.approx(16.14e6)
    assert plant.ck16_hz(12, 512, temp_c=-40) == pytest.approx(15.85e6)
    assert plant.density(16e6, 7) == pytest.approx(0.51, abs=0.01)
    with pytest.raises(ValueError):
        nominal_params("slow")
