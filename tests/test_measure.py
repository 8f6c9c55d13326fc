from pathlib import Path

import numpy as np
import pytest

from illorc import measure

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
EDGE = 100e-12
F_CK16 = 16e6


def clock(cycle_periods, duty=0.3, start=5e-9, seed=1):
    """Trapezoidal clock with 100 ps edges on a random time grid that also holds
    every corner, as ngspice places breakpoints there. Returns t, v and the ideal
    mid-level rising and falling crossings."""
    cycle_periods = np.asarray(cycle_periods, dtype=float)
    rises = start + np.concatenate(([0.0], np.cumsum(cycle_periods)[:-1]))
    highs = duty * cycle_periods
    end = rises[-1] + cycle_periods[-1]

    corner_t = np.column_stack((rises, rises + EDGE, rises + highs, rises + highs + EDGE))
    corner_t = np.concatenate(([0.0], corner_t.ravel(), [end]))
    corner_v = np.concatenate(([0.0], np.tile([0.0, VDD, VDD, 0.0], rises.size), [0.0]))

    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-12, 600e-12, size=int(end / 310e-12) + 100)
    samples = np.cumsum(steps)
    t = np.union1d(samples[samples < end], corner_t)
    v = np.interp(t, corner_t, corner_v)
    return t, v, rises + EDGE / 2, rises + highs + EDGE / 2


# wrdata reader

def test_read_wrdata_case():
    data = measure.read_wrdata(CASES / "ck16_wrdata.txt")
    assert list(data) == ["time", "v(ck16)", "i(vdd)"]
    assert all(vector.size == 146 for vector in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(135e-9, rel=1e-12)
    assert data["v(ck16)"].max() == pytest.approx(1.8)
    assert data["i(vdd)"].min() == pytest.approx(-2.3e-3)


def test_wrdata_case_figures():
    data = measure.read_wrdata(CASES / "ck16_wrdata.txt")
    t, v, i = data["time"], data["v(ck16)"], data["i(vdd)"]

    assert measure.frequency(t, v, 0.9) == pytest.approx(F_CK16, rel=1e-6)

    # ngspice kept no sample at the top of the second rising edge, so that
    # crossing lies midway between the samples at 67.50 and 67.77 ns
    np.testing.assert_allclose(measure.crossings(t, v, 0.9, "rise"),
                               [5.05e-9, 67.635e-9, 130.05e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(measure.crossings(t, v, 0.9, "fall"),
                               [23.80e-9, 86.30e-9], rtol=0, atol=1e-15)

    # two spikes of 2 mA for 1 ns on top of 300 uA
    assert measure.mean_power(t, i, 1.8, 0.0, 125e-9) == pytest.approx(
        1.8 * (300e-6 + 2 * 2e-3 * 1e-9 / 125e-9), rel=1e-6)


def _mutate(lines, name):
    if name == "garbled number":
        fields = lines[10].split()
        fields[1] = "1.2.3e-01"
        lines[10] = " ".join(fields)
    elif name == "short row":
        lines[20] = " ".join(lines[20].split()[:-1])
    elif name == "extra column":
        lines[30] = lines[30] + " 1.0e+00"
    elif name == "not a number":
        lines[40] = lines[40].replace(lines[40].split()[2], "nan")
    elif name == "header only":
        lines = lines[:1]
    elif name == "empty":
        lines = []
    elif name == "no header":
        lines = lines[1:]
    elif name == "single column":
        lines = ["time"] + [line.split()[0] for line in lines[1:]]
    elif name == "duplicate name":
        lines[0] = lines[0].replace("i(vdd)", "time")
    elif name == "second block":
        lines = lines + [""] + lines
    return lines


@pytest.mark.parametrize("name", ["garbled number", "short row", "extra column",
                                  "not a number", "header only", "empty", "no header",
                                  "single column", "duplicate name", "second block"])
def test_read_wrdata_rejects(tmp_path, name):
    lines = (CASES / "ck16_wrdata.txt").read_text().splitlines()
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(_mutate(lines, name)) + "\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_rise_and_fall():
    t, v, rises, falls = clock(np.full(10, 1 / F_CK16))
    rise = measure.crossings(t, v, VDD / 2, "rise")
    fall = measure.crossings(t, v, VDD / 2, "fall")
    np.testing.assert_allclose(rise, rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, falls, rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall - rise, 18.75e-9, rtol=0, atol=1e-15)


def test_crossings_low_level():
    t, v, rises, falls = clock(np.full(5, 1 / F_CK16))
    np.testing.assert_allclose(measure.crossings(t, v, VDD / 4, "rise"),
                               rises - EDGE / 4, rtol=0, atol=1e-15)
    np.testing.assert_allclose(measure.crossings(t, v, VDD / 4, "fall"),
                               falls + EDGE / 4, rtol=0, atol=1e-15)


def test_crossings_start_high():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.0, 0.0, 1.0, 0.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "fall"), [0.75, 2.75])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "rise"), [1.25])


def test_crossings_no_edge():
    t = np.linspace(0, 1e-6, 50)
    assert measure.crossings(t, np.zeros(50), 0.9).size == 0


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0], [1], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.inf, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "both"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
    (["a", "b"], [0, 1], 0.5, "rise"),
])
def test_crossings_rejects(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# frequency and periods

@pytest.mark.parametrize("level", [0.3, 0.9, 1.5])
def test_frequency_16mhz(level):
    t, v, _, _ = clock(np.full(100, 1 / F_CK16))
    assert measure.frequency(t, v, level) == pytest.approx(F_CK16, rel=1e-6)


def test_frequency_window():
    t, v, rises, _ = clock(np.concatenate((np.full(40, 1 / 15e6), np.full(40, 1 / 17e6))))
    assert measure.frequency(t, v, 0.9, t_stop=rises[40] + 1e-9) == pytest.approx(15e6, rel=1e-6)
    assert measure.frequency(t, v, 0.9, t_start=rises[40] - 1e-9) == pytest.approx(17e6, rel=1e-6)
    assert measure.frequency(t, v, 0.9, rises[10] - 1e-9, rises[20] + 1e-9) == pytest.approx(
        15e6, rel=1e-6)


def test_frequency_rejects():
    t, v, rises, _ = clock(np.full(2, 1 / F_CK16))
    with pytest.raises(ValueError, match="at least 3"):
        measure.frequency(t, v, 0.9)

    t, v, rises, _ = clock(np.full(10, 1 / F_CK16))
    with pytest.raises(ValueError, match="at least 3"):
        measure.frequency(t, v, 0.9, t_start=rises[8] - 1e-9)
    with pytest.raises(ValueError, match="before"):
        measure.frequency(t, v, 0.9, t_start=rises[5], t_stop=rises[1])
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(v), 0.9)


def test_periods_series():
    cycle_periods = np.tile([60e-9, 65e-9, 62.5e-9, 61e-9], 5)
    t, v, rises, falls = clock(cycle_periods)
    np.testing.assert_allclose(measure.periods(t, v, 0.9), cycle_periods[:-1],
                               rtol=0, atol=1e-15)
    np.testing.assert_allclose(measure.periods(t, v, 0.9, edge="fall"), np.diff(falls),
                               rtol=0, atol=1e-15)


def test_periods_rejects():
    t, v, _, _ = clock(np.full(2, 1 / F_CK16))
    with pytest.raises(ValueError, match="at least 3"):
        measure.periods(t, v, 0.9)


# lock

def test_settled_frequency():
    t, v, _, _ = clock(np.concatenate((np.full(200, 1 / 16.2e6), np.full(200, 1 / F_CK16))))
    settled = measure.settled_frequency(t, v, 0.9, t[-1], 100 / F_CK16)
    assert settled == pytest.approx(F_CK16, rel=1e-6)
    assert abs(measure.lock_error_ppm(settled, F_CK16)) < 1
    whole = measure.settled_frequency(t, v, 0.9, t[-1], t[-1] - t[0])
    assert F_CK16 * 1.001 < whole < 16.2e6 * 0.999


def test_settled_frequency_rejects():
    t, v, _, _ = clock(np.full(50, 1 / F_CK16))
    with pytest.raises(ValueError, match="outside"):
        measure.settled_frequency(t, v, 0.9, t[-1] + 10e-9, 20 / F_CK16)
    with pytest.raises(ValueError, match="outside"):
        measure.settled_frequency(t, v, 0.9, t[-1], 2 * t[-1])
    with pytest.raises(ValueError, match="positive"):
        measure.settled_frequency(t, v, 0.9, t[-1], 0.0)
    with pytest.raises(ValueError, match="at least 3"):
        measure.settled_frequency(t, v, 0.9, t[-1], 1.5 / F_CK16)


@pytest.mark.parametrize("measured, expected", [(16.0032e6, 200.0), (15.9968e6, -200.0),
                                                (16e6, 0.0), (17.6e6, 1e5)])
def test_lock_error_ppm(measured, expected):
    assert measure.lock_error_ppm(measured, F_CK16) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("measured, target", [(16e6, 0.0), (16e6, -16e6), (np.nan, 16e6),
                                              (-16e6, 16e6), (16e6, None)])
def test_lock_error_ppm_rejects(measured, target):
    with pytest.raises(ValueError):
        measure.lock_error_ppm(measured, target)


# sinc3 and density

def test_sinc3_weights_32():
    weights = measure.sinc3_weights(32)
    a, b, c = np.indices((32, 32, 32))
    assert weights.dtype.kind == "i"
    assert weights.size == 94
    assert weights.sum() == 32**3
    np.testing.assert_array_equal(weights, np.bincount((a + b + c).ravel()))
    np.testing.assert_array_equal(weights[:4], [1, 3, 6, 10])
    assert weights[46] == 768


@pytest.mark.parametrize("n, expected", [(1, [1]), (2, [1, 3, 3, 1]),
                                         (3, [1, 3, 6, 7, 6, 3, 1])])
def test_sinc3_weights_small(n, expected):
    np.testing.assert_array_equal(measure.sinc3_weights(n), expected)


@pytest.mark.parametrize("n", [0, -4, 2.5, True, "32", None])
def test_sinc3_weights_rejects(n):
    with pytest.raises(ValueError):
        measure.sinc3_weights(n)


def test_density_rect():
    assert measure.density([1, 0, 0, 1, 1, 1, 0, 1]) == 0.625
    assert measure.density(np.array([True, False, False, False])) == 0.25


def test_density_sinc3_last_window():
    bits = np.concatenate((np.ones(100), np.zeros(94)))
    assert measure.density(bits, "sinc3") == 0.0
    assert measure.density(bits, "rect") == pytest.approx(100 / 194)
    assert measure.density(bits[::-1], "sinc3") == 1.0


@pytest.mark.parametrize("ones, expected", [([93], 1), ([91, 92, 93], 10), ([46], 768),
                                            ([0, 93], 2), (range(47, 94), 16384)])
def test_density_sinc3_weighting(ones, expected):
    bits = np.zeros(94, dtype=int)
    bits[list(ones)] = 1
    assert measure.density(bits, "sinc3") == expected / 32**3


@pytest.mark.parametrize("pattern, expected", [([1, 0, 0, 0], 0.25), ([1, 1, 0, 1], 0.75),
                                               ([1, 0], 0.5)])
def test_density_sinc3_periodic(pattern, expected):
    bits = np.resize(pattern, 157)
    assert measure.density(bits, "sinc3") == pytest.approx(expected, abs=1e-12)


def test_density_sinc3_ratio():
    bits = np.zeros(22)
    bits[-1] = 1
    assert measure.density(bits, "sinc3", n=8) == 1 / 512
    with pytest.raises(ValueError, match="94 bits"):
        measure.density(bits, "sinc3")


@pytest.mark.parametrize("bits, weights", [([0, 1, 2], "rect"), ([0, 0.5, 1], "rect"),
                                           ([0, np.nan], "rect"), ([], "rect"),
                                           (np.ones(93), "sinc3"), ([0, 1], "sinc2"),
                                           (["0", "1"], "rect"), ([[0, 1], [1, 0]], "rect"),
                                           ([0, -1, 1], "rect")])
def test_density_rejects(bits, weights):
    with pytest.raises(ValueError):
        measure.density(bits, weights)


# supply power

def supply_spikes(count, period=62.5e-9, base=300e-6, peak=2e-3, width=1e-9):
    """Base current plus one triangular spike a cycle, sampled every 10 ps across
    the spikes and every 5 ns between them."""
    starts = 10e-9 + period * np.arange(count)
    fine = (starts[:, None] + np.arange(0, width + 1e-15, 10e-12)).ravel()
    coarse = np.arange(0, period * count + 1e-15, 5e-9)
    t = np.union1d(fine, coarse)
    phase = (t - 10e-9) % period
    spike = np.where(phase < width, peak * (1 - np.abs(2 * phase / width - 1)), 0.0)
    return t, -(base + spike)


def test_mean_power_nonuniform():
    t, i = supply_spikes(40)
    t_stop = 40 * 62.5e-9
    expected = 1.8 * (300e-6 + 0.5 * 2e-3 * 1e-9 / 62.5e-9)
    assert measure.mean_power(t, i, 1.8, 0.0, t_stop) == pytest.approx(expected, rel=1e-9)
    assert -1.8 * np.mean(i) > 1.5 * expected


def test_mean_power_window_edges():
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.sort(rng.uniform(0, 1e-6, 300)), [1e-6]))
    i = -1e-3 * t / 1e-6
    t_start, t_stop = 0.1003e-6, 0.7e-6
    expected = 1.8 * 1e-3 * (t_start + t_stop) / 2 / 1e-6
    assert measure.mean_power(t, i, 1.8, t_start, t_stop) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sign, vdd, t_start, t_stop, message", [
    (-1, 1.8, 0.0, 1e-6, "negative"),
    (0, 1.8, 0.0, 1e-6, "negative"),
    (1, 1.8, 0.0, 3e-6, "outside"),
    (1, 1.8, -1e-9, 1e-6, "outside"),
    (1, 1.8, 1e-6, 0.5e-6, "before"),
    (1, 0.0, 0.0, 1e-6, "positive"),
    (1, np.nan, 0.0, 1e-6, "finite"),
])
def test_mean_power_rejects(sign, vdd, t_start, t_stop, message):
    t, i = supply_spikes(20)
    with pytest.raises(ValueError, match=message):
        measure.mean_power(t, sign * i, vdd, t_start, t_stop)


def test_mean_power_rejects_non_finite():
    t, i = supply_spikes(20)
    i[5] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        measure.mean_power(t, i, 1.8, 0.0, 1e-6)


# oscillator tuning

def test_parse_tune_lines_case():
    table = measure.parse_tune_lines((CASES / "dco_sweep.log").read_text())
    assert len(table) == 12
    assert table[(0, 1)] == 17.6e6
    assert table[(0, 1023)] == 20.72e6
    assert table[(3, 512)] == 15.6e6
    assert all(isinstance(band, int) and isinstance(code, int) for band, code in table)


def test_dco_figures_case():
    table = measure.parse_tune_lines((CASES / "dco_sweep.log").read_text())
    figures = measure.dco_table_figures(table)
    assert figures["dco_fmin_mhz"] == pytest.approx(14.30)
    assert figures["dco_fmax_mhz"] == pytest.approx(20.72)
    assert figures["dco_overlap_pct"] == pytest.approx(100 * (17.00 - 16.85) / 16.85)
    assert figures["dco_step_max_pct"] == pytest.approx(100 * (18.35 / 16.20 - 1))

    # steps are taken against the mean of each pair of codes
    expected = 1e6 * ((18.35 - 16.85) / 17.60 + (19.85 - 18.35) / 19.10) / 1022
    assert measure.kdco_ppm(table, 1) == pytest.approx(expected, rel=1e-9)
    assert 150 < expected < 170


def band_table(ratios, half_span=0.05, base=14.5e6, fastest_first=False,
               codes=(0, 341, 682, 1023)):
    """Bands whose mid-code frequencies step by the given ratios, each tuning
    linearly over +-half_span around its mid code."""
    middles = base * np.concatenate(([1.0], np.cumprod(ratios)))
    if fastest_first:
        middles = middles[::-1]
    middle_code = 0.5 * (codes[0] + codes[-1])
    return {(band, code): middle * (1 + 2 * half_span * (code - middle_code) / (codes[-1] - codes[0]))
            for band, middle in enumerate(middles) for code in codes}


@pytest.mark.parametrize("fastest_first", [False, True])
@pytest.mark.parametrize("ratios", [[1.06, 1.03, 1.035, 1.03], [1.03, 1.035, 1.03, 1.06]])
def test_dco_figures_worst_pair(ratios, fastest_first):
    figures = measure.dco_table_figures(band_table(ratios, fastest_first=fastest_first))
    assert figures["dco_overlap_pct"] == pytest.approx(100 * (1.05 / (0.95 * 1.06) - 1))
    assert figures["dco_step_max_pct"] == pytest.approx(6.0)
    assert figures["dco_fmin_mhz"] == pytest.approx(14.5 * 0.95)
    assert figures["dco_fmax_mhz"] == pytest.approx(14.5 * np.prod(ratios) * 1.05)


def test_dco_figures_gap():
    figures = measure.dco_table_figures(band_table([1.03, 1.12, 1.03]))
    assert figures["dco_overlap_pct"] == pytest.approx(100 * (1.05 / (0.95 * 1.12) - 1))
    assert figures["dco_overlap_pct"] < -1


def test_dco_figures_mid_code_interpolated():
    table = band_table([1.04, 1.04], codes=(0, 100, 1023))
    assert measure.dco_table_figures(table)["dco_step_max_pct"] == pytest.approx(4.0)


def _drop(table, key):
    return {k: f for k, f in table.items() if k != key}


@pytest.mark.parametrize("table, message", [
    (_drop(band_table([1.04, 1.04]), (1, 682)), "band 1 lacks code 682"),
    ({k: f for k, f in band_table([1.04, 1.04, 1.04]).items() if k[0] != 2}
     | {(4, c): 1e6 for c in (0, 341, 682, 1023)}, "lacks band 2"),
    ({k: f for k, f in band_table([1.04]).items() if k[0] == 0}, "two bands"),
    ({k: f for k, f in band_table([1.04]).items() if k[1] == 0}, "two codes"),
    ({k: -f for k, f in band_table([1.04]).items()}, "positive"),
    ({(0, 0): 16e6, (0, 1): 15e6, (1, 0): 17e6, (1, 1): 18e6}, "does not rise"),
    ({(0, 0): 16e6, (0, 1): 17e6, (1, 0): 16e6, (1, 1): 17e6}, "same frequency"),
    ({(0, 0, 1): 16e6}, "pair"),
    ({(0, 0.5): 16e6}, "integer"),
    ({(0, 0): np.nan}, "finite"),
    ({}, "non-empty"),
    ([((0, 0), 16e6)], "mapping"),
])
def test_dco_figures_rejects(table, message):
    with pytest.raises(ValueError, match=message):
        measure.dco_table_figures(table)


def test_kdco_ppm():
    table = {(0, 0): 16.0000e6, (0, 1): 16.0032e6, (0, 3): 16.0096e6,
             (1, 0): 16.0096e6, (1, 2): 16.0000e6}
    expected = 1e6 * (0.0032 / 16.0016 + 0.0064 / 16.0064) / 3
    assert measure.kdco_ppm(table, 0) == pytest.approx(expected, rel=1e-9)
    assert measure.kdco_ppm(table, 0) == pytest.approx(200, rel=1e-3)
    assert measure.kdco_ppm(table, 1) == pytest.approx(-1e6 * 0.0096 / 16.0048 / 2, rel=1e-9)


@pytest.mark.parametrize("band, message", [(2, "lacks band 2"), (3, "two codes"),
                                           (-1, "non-negative"), (None, "number")])
def test_kdco_ppm_rejects(band, message):
    table = {(0, 0): 16e6, (0, 1): 16.003e6, (3, 0): 15e6}
    with pytest.raises(ValueError, match=message):
        measure.kdco_ppm(table, band)


@pytest.mark.parametrize("line", ["tune 1 512", "tune 1 512 1.6e7 hz", "tune one 512 1.6e7",
                                  "tune 1 5.5 1.6e7", "tune 1 512 -1.6e7", "tune 1 512 nan",
                                  "tune -1 512 1.6e7", "tune 1 512 1.6e7.1", "tune"])
def test_parse_tune_lines_rejects(line):
    text = "tune 0 0 1.5e7\n" + line + "\ntune 2 0 1.4e7\n"
    with pytest.raises(ValueError, match="line 2"):
        measure.parse_tune_lines(text)


def test_parse_tune_lines_rejects_log():
    with pytest.raises(ValueError, match="appears twice"):
        measure.parse_tune_lines("tune 0 0 1.5e7\ntune 0 0 1.51e7\n")
    with pytest.raises(ValueError, match="no tune lines"):
        measure.parse_tune_lines("No. of Data Rows : 12\nbands = 4\n")
    with pytest.raises(ValueError, match="text"):
        measure.parse_tune_lines(None)


def test_parse_tune_lines_formats():
    table = measure.parse_tune_lines("  tune 3 1023 16900000\r\nTUNE 3 0.0e0 1.43e+07\n"
                                     "tuned band 3\n")
    assert table == {(3, 1023): 16.9e6, (3, 0): 14.3e6}


# bits and edge counts

def test_sample_at_edges_reads_data_at_falling_clock():
    t = np.linspace(0, 10e-6, 20001)
    clock_wave = np.where((t % 2e-6) < 0.5e-6, VDD, 0.0)
    pattern = [1, 0, 0, 1, 1]
    data = np.repeat(np.array(pattern, float) * VDD, t.size // 5 + 1)[: t.size]
    bits = measure.sample_at_edges(t, clock_wave, data, VDD / 2, "fall")
    assert list(bits) == pattern


def test_sample_at_edges_rising_edge_differs():
    t = np.linspace(0, 4e-6, 4001)
    clock_wave = np.where((t % 1e-6) < 0.5e-6, VDD, 0.0)
    phase = t % 1e-6
    data = np.where((phase > 0.2e-6) & (phase < 0.6e-6), VDD, 0.0)
    assert set(measure.sample_at_edges(t, clock_wave, data, VDD / 2, "fall")) == {1}
    assert set(measure.sample_at_edges(t, clock_wave, data, VDD / 2, "rise")) == {0}


def test_sample_at_edges_needs_clock():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        measure.sample_at_edges(t, np.zeros_like(t), np.zeros_like(t), VDD / 2)


def test_edges_per_period_counts_divider():
    t, fast, _, _ = clock(np.full(200, 1 / F_CK16), duty=0.5)
    slow_period = 32 / F_CK16
    slow = np.where(((t - 7e-9) % slow_period) < slow_period / 2, VDD, 0.0)
    counts = measure.edges_per_period(t, fast, slow, VDD / 2)
    assert counts.size >= 4
    assert set(counts) == {32}


def test_edges_per_period_sees_a_missing_edge():
    periods_in = np.full(200, 1 / F_CK16)
    periods_in[40] *= 2
    t, fast, _, _ = clock(periods_in, duty=0.5)
    slow_period = 32 / F_CK16
    slow = np.where(((t - 7e-9) % slow_period) < slow_period / 2, VDD, 0.0)
    counts = measure.edges_per_period(t, fast, slow, VDD / 2)
    assert 31 in set(counts)


def test_edges_per_period_needs_two_slow_edges():
    t, fast, _, _ = clock(np.full(20, 1 / F_CK16), duty=0.5)
    with pytest.raises(ValueError):
        measure.edges_per_period(t, fast, np.zeros_like(t), VDD / 2)


# first integrator charge

def test_values_at_edges_reads_ramp_at_rising_clock():
    t = np.linspace(0, 1e-6, 10001)
    clock = np.where((t % 200e-9) < 100e-9, 0.0, VDD)
    ramp = 1e3 * t
    times, values = measure.values_at_edges(t, clock, ramp, 0.9, "rise")
    np.testing.assert_allclose(times, [100e-9, 300e-9, 500e-9, 700e-9, 900e-9], atol=1e-10)
    np.testing.assert_allclose(values, 1e3 * times, rtol=1e-9)
    falls, _ = measure.values_at_edges(t, clock, ramp, 0.9, "fall")
    assert falls[0] == pytest.approx(200e-9, abs=1e-10)


def test_values_at_edges_rejects():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.values_at_edges(t, np.zeros(11), t, 0.9)
    with pytest.raises(ValueError):
        measure.values_at_edges(t, np.zeros(11), t[:5], 0.9)


def test_window_step_sign_and_size():
    windows = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    steps = np.where(windows == 1, 0.13, -0.12)
    assert measure.window_step(steps, windows) == pytest.approx(0.25)
    assert measure.window_step(-steps, windows) == pytest.approx(-0.25)


@pytest.mark.parametrize("steps, windows", [([0.1, 0.2], [1, 1]), ([0.1, 0.2], [0, 2]),
                                            ([0.1], [0, 1]), ([0.1, np.nan], [0, 1])])
def test_window_step_rejects(steps, windows):
    with pytest.raises(ValueError):
        measure.window_step(steps, windows)


def test_charge_difference_same_windows():
    windows = np.array([1, 0, 1, 0, 1])
    twin = np.where(windows == 1, 0.13, -0.12)
    run = twin + 0.001
    assert measure.charge_difference(run, windows, twin, windows) == pytest.approx(0.005)
    assert measure.charge_difference(twin, windows, run, windows) == pytest.approx(-0.005)


def test_charge_difference_corrects_a_changed_window():
    twin_windows = np.array([1, 0, 1, 0, 1, 0])
    run_windows = np.array([1, 1, 1, 0, 1, 0])
    twin = np.where(twin_windows == 1, 0.13, -0.12)
    run = np.where(run_windows == 1, 0.13, -0.12) + 0.002
    assert measure.charge_difference(run, run_windows, twin, twin_windows) == pytest.approx(0.012)
    assert measure.charge_difference(run, run_windows, twin, twin_windows, step=0.5) == \
        pytest.approx(run.sum() - twin.sum() - 0.5)


@pytest.mark.parametrize("run, run_windows, twin, twin_windows", [
    ([0.1, 0.2, 0.3], [1, 0, 1], [0.1, 0.2], [1, 0]),
    ([0.1, 0.2], [1, 3], [0.1, 0.2], [1, 0]),
    ([0.1, 0.2], [1, 1], [0.1, 0.2], [0, 0]),
    ([], [], [], []),
])
def test_charge_difference_rejects(run, run_windows, twin, twin_windows):
    with pytest.raises(ValueError):
        measure.charge_difference(run, run_windows, twin, twin_windows)


def test_charge_ppm_known_answer():
    # 0.25 V a window on 10 cycles at a gain of 2: 100 ppm moves the sum by 0.5 mV
    assert measure.charge_ppm(0.5e-3, 10, 0.25, 2.0) == pytest.approx(100.0)
    assert measure.charge_ppm(-0.5e-3, 10, -0.25, 2.0) == pytest.approx(-100.0)
    assert measure.charge_ppm(0.5e-3, 5, 0.25, 2.0) == pytest.approx(200.0)


@pytest.mark.parametrize("args", [(1e-3, 0, 0.25, 2.0), (1e-3, 10, 0.0, 2.0), (1e-3, 10, 0.25, -1.0),
                                  ("x", 10, 0.25, 2.0), (1e-3, 2.5, 0.25, 2.0)])
def test_charge_ppm_rejects(args):
    with pytest.raises(ValueError):
        measure.charge_ppm(*args)


# late comparator decisions

FRAME = 2e-6
EVALUATE = 125e-9
REGISTER = EVALUATE + 1 / F_CK16


def decision_frames(flips, frames=5, start=100e-9):
    """cmp_ck and bit_wb as piecewise-linear waves with 100 ps edges on one grid, and the
    register edges one ck16 period after each cmp_ck fall. flips maps a frame to the times,
    from its cmp_ck rise, at which bit_wb toggles, all taken at mid level."""
    rises = start + FRAME * np.arange(frames + 1)
    clock_t = np.concatenate([[r, r + EDGE, r + EVALUATE, r + EVALUATE + EDGE] for r in rises])
    clock_v = np.tile([0.0, VDD, VDD, 0.0], rises.size)

    level, data_t, data_v = 0.0, [], []
    for frame, times in sorted(flips.items()):
        for offset in times:
            edge = rises[frame] + offset
            data_t += [edge, edge + EDGE]
            data_v += [level, VDD - level]
            level = VDD - level

    end = rises[-1] + FRAME
    t = np.union1d(np.linspace(0.0, end, 20001), np.concatenate((clock_t, data_t)))
    clock_wave = np.interp(t, np.concatenate(([0.0], clock_t, [end])),
                           np.concatenate(([0.0], clock_v, [0.0])))
    data_wave = np.interp(t, np.concatenate(([0.0], data_t, [end])),
                          np.concatenate(([0.0], data_v, [level])))
    return t, clock_wave, data_wave, rises[:-1] + EDGE / 2 + REGISTER


def test_late_decisions_known_answer():
    # frame 1 repeats its bit, frame 2 decides 2.5 ns after its register edge
    flips = {0: [0.5e-9], 2: [REGISTER + 2.5e-9], 3: [150e-9], 4: [1e-9]}
    t, cmp_ck, bit_wb, registers = decision_frames(flips)
    late, margin = measure.late_decisions(t, cmp_ck, bit_wb, registers, VDD / 2)
    assert late == 1
    assert margin == pytest.approx(-2.5e-9, abs=1e-12)


def test_late_decisions_margin_on_time():
    flips = {0: [0.5e-9], 1: [40e-9], 2: [REGISTER - 12e-9], 4: [1e-9]}
    t, cmp_ck, bit_wb, registers = decision_frames(flips)
    late, margin = measure.late_decisions(t, cmp_ck, bit_wb, registers, VDD / 2)
    assert late == 0
    assert margin == pytest.approx(12e-9, abs=1e-12)


def test_late_decisions_takes_the_last_crossing():
    # a glitch that settles back after the register edge is as late as a decision
    flips = {0: [0.5e-9], 1: [3e-9, REGISTER + 4e-9, REGISTER + 6e-9], 3: [1e-9]}
    t, cmp_ck, bit_wb, registers = decision_frames(flips)
    late, margin = measure.late_decisions(t, cmp_ck, bit_wb, registers, VDD / 2)
    assert late == 1
    assert margin == pytest.approx(-6e-9, abs=1e-12)


def test_late_decisions_from_t_start():
    flips = {0: [REGISTER + 3e-9], 1: [1e-9], 2: [0.6e-9], 3: [20e-9]}
    t, cmp_ck, bit_wb, registers = decision_frames(flips)
    assert measure.late_decisions(t, cmp_ck, bit_wb, registers, VDD / 2)[0] == 1
    late, margin = measure.late_decisions(t, cmp_ck, bit_wb, registers, VDD / 2,
                                          t_start=registers[0])
    assert late == 0
    assert margin == pytest.approx(REGISTER - 20e-9, abs=1e-12)


def _decision_input(name):
    t, cmp_ck, bit_wb, registers = decision_frames({0: [1e-9], 2: [1e-9], 3: [30e-9]})
    if name == "register edge missing":
        registers = np.delete(registers, 2)
    elif name == "register edge twice":
        registers = np.append(registers, registers[1] + 10e-9)
    elif name == "no register edges":
        registers = []
    elif name == "register edge not a number":
        registers = list(registers[:-1]) + ["x"]
    elif name == "data short":
        bit_wb = bit_wb[:-10]
    elif name == "data not finite":
        bit_wb = bit_wb.copy()
        bit_wb[500] = np.nan
    elif name == "data never crosses":
        bit_wb = np.zeros_like(bit_wb)
    elif name == "clock flat":
        cmp_ck = np.zeros_like(cmp_ck)
    elif name == "time backwards":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    return t, cmp_ck, bit_wb, registers


@pytest.mark.parametrize("name", ["register edge missing", "register edge twice",
                                  "no register edges", "register edge not a number",
                                  "data short", "data not finite", "data never crosses",
                                  "clock flat", "time backwards"])
def test_late_decisions_rejects(name):
    t, cmp_ck, bit_wb, registers = _decision_input(name)
    with pytest.raises(ValueError):
        measure.late_decisions(t, cmp_ck, bit_wb, registers, VDD / 2)
