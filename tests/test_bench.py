import numpy as np
import pytest

from illorc import loop as bench, spice, fits

VDD = 1.8
DRIVE = 2e-6


def test_read_trace(tmp_path):
    (tmp_path / "logic_trace.txt").write_text(
        "".join(f"{64000.0 * k:.3f} {16000 + k} {384 - k} {500 + k}\n" for k in range(1, 6)))
    trace = bench.read_trace(tmp_path)
    assert trace.shape == (5, 4)
    assert trace[2, 1] == 16003 and trace[4, 3] == 505


@pytest.mark.parametrize("text", ["", "1 2 3 4\n2 3 4 5\n", "1 2 3 4\n2 3 x 5\n3 4 5 6\n4 5 6 7\n",
                                  "1 2 3\n2 3 4\n3 4 5\n4 5 6\n"])
def test_read_trace_rejects_short_or_garbled(tmp_path, text):
    (tmp_path / "logic_trace.txt").write_text(text)
    with pytest.raises(spice.SimulationError):
        bench.read_trace(tmp_path)


def test_read_trace_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.read_trace(tmp_path)


def test_read_events(tmp_path):
    (tmp_path / "logic_events.txt").write_text("enable 1593.749\nstep 17906.250\n")
    events = bench.read_events(tmp_path)
    assert events["enable"] == pytest.approx(1.593749e-6)
    assert events["step"] == pytest.approx(17.90625e-6)


@pytest.mark.parametrize("text", ["enable\n", "enable 1.0 2.0\n", "step x\n"])
def test_read_events_rejects(tmp_path, text):
    (tmp_path / "logic_events.txt").write_text(text)
    with pytest.raises(spice.SimulationError):
        bench.read_events(tmp_path)
    (tmp_path / "logic_events.txt").unlink()
    with pytest.raises(spice.SimulationError):
        bench.read_events(tmp_path)


def test_code_for_interpolates():
    codes = np.array([0, 512, 1023.0])
    freqs = np.array([14e6, 16e6, 18e6])
    assert fits.code_for(codes, freqs, 15e6) == pytest.approx(256)
    assert fits.code_for(codes, freqs, 17e6) == pytest.approx(767.5)


@pytest.mark.parametrize("freqs", [[14e6, 16e6, 15e6], [14e6, 15e6, 15.5e6]])
def test_code_for_rejects_falling_or_out_of_range(freqs):
    with pytest.raises(spice.SimulationError):
        fits.code_for(np.array([0, 512, 1023.0]), np.array(freqs), 16e6)


def coarse_bands(f_band0=26e6, step=0.045):
    return {b: f_band0 / (1 + step) ** b for b in bench.COARSE_BANDS}


def test_lock_band_interpolates_between_coarse_bands():
    coarse = coarse_bands()
    exact = np.log(26e6 / 16e6) / np.log(1.045)
    assert bench.lock_band(coarse, 16e6) == int(round(exact))
    assert bench.lock_band(coarse, 26e6 / 1.045 ** 5) == 5
    assert bench.lock_band(coarse, 26e6 / 1.045 ** 29.4) == 29


@pytest.mark.parametrize("ratio, band", [(0.999, 31), (1.001, 0)])
def test_lock_band_takes_an_end_band_just_past_its_mid_code(ratio, band):
    coarse = coarse_bands()
    edge = coarse[31] if band == 31 else coarse[0]
    assert bench.lock_band(coarse, edge * ratio) == band


@pytest.mark.parametrize("coarse", [
    {b: 14e6 + 0.1e6 * b for b in bench.COARSE_BANDS},
    {b: 26e6 / 1.01 ** b for b in bench.COARSE_BANDS},
    {b: 15e6 / 1.045 ** b for b in bench.COARSE_BANDS},
])
def test_lock_band_rejects_rising_or_out_of_reach(coarse):
    with pytest.raises(spice.SimulationError):
        bench.lock_band(coarse, 16e6)


@pytest.mark.parametrize("lock, preset", [(500.4, 452), (452.0, 500)])
def test_path_codes_cover_the_run(lock, preset):
    codes = bench.path_codes(lock, preset)
    assert codes == sorted(set(codes))
    assert set(range(int(round(lock)) - bench.NEAR_LOCK, int(round(lock)) + bench.NEAR_LOCK + 2)) \
        <= set(codes)
    assert min(codes) <= min(lock, preset) - 2 + bench.PATH_STRIDE
    assert max(codes) >= max(lock, preset) + bench.NEAR_LOCK
    assert max(np.diff(codes)) <= bench.PATH_STRIDE


def test_path_codes_stay_in_range():
    codes = bench.path_codes(1020.0, 972)
    assert max(codes) == 1023 and min(codes) >= 0


PHASE = {"fit_drive_p_rise_ps": 342.3, "fit_drive_p_fall_ps": 415.0, "fit_drive_n_rise_ps": 429.0,
         "fit_drive_n_fall_ps": 367.0, "fit_demod_rise_ps": 312.3, "fit_demod_fall_ps": 388.0,
         "fit_demod_n_rise_ps": 400.0, "fit_demod_n_fall_ps": 338.6, "fit_drive_rise_ps": 100.0,
         "fit_drive_fall_ps": 80.0, "fit_demod_edge_rise_ps": 70.0, "fit_demod_edge_fall_ps": 60.0,
         "fit_rout_high_ohm": 81.1, "fit_rout_low_ohm": 47.2}
DIV = {"fit_d32_rise_ps": 1050.0, "fit_d32_fall_ps": 950.0}


def test_clock_path_params_known_answer():
    params = bench.clock_path_params(DIV, PHASE)
    # ramps of 125 and 100 ps for the drive, each crossing mid-supply half-way
    assert params["drive_rise"] == "125.00p" and params["drive_fall"] == "100.00p"
    assert params["dp_rise"] == "279.80p" and params["dp_fall"] == "365.00p"
    assert params["dn_rise"] == "366.50p" and params["dn_fall"] == "317.00p"
    assert params["dm_rise"] == "268.55p" and params["dm_fall"] == "350.50p"
    assert params["div_delay"] == "200.00p"
    assert params["r_high"] == "81.10" and params["r_low"] == "47.20"


@pytest.mark.parametrize("change", [{"fit_demod_rise_ps": 20.0}, {"fit_rout_low_ohm": -5.0}])
def test_clock_path_params_rejects(change):
    with pytest.raises(spice.SimulationError):
        bench.clock_path_params(DIV, dict(PHASE, **change))


def test_open_density_and_drift():
    counts = [10000, 12000, 16000, 16100, 16300, 16400, 16500, 16600, 16650, 16700, 16750, 16800]
    trace = np.array([[64000.0 * (k + 1), c, 0, 500] for k, c in enumerate(counts)])
    density, drift = bench.open_density(trace)
    last = counts[-bench.OPEN_AVERAGED:]
    half = bench.OPEN_AVERAGED // 2
    assert density == pytest.approx(np.mean(last) / 32768)
    assert drift == pytest.approx((np.mean(last[-half:]) - np.mean(last[:half])) / 32768)
    assert drift > 0
    assert bench.open_density(trace[:, ::1][::-1])[1] < 0
    with pytest.raises(spice.SimulationError):
        bench.open_density(trace[:4])


def test_settle_ic_maps_top_nodes():
    start = {"xtop.int1p": 0.8, "xtop.xpdsm.int2p": 0.7, "xtop.xfe.top_p": 0.9,
             "xtop.xring.n1": 0.0, "xtop.ck16": 1.8, "xtop.xpdsm.xm1a.x": 0.1}
    lines = bench.settle_ic(start, 16e6)
    assert lines[0] == ".ic v(ctl)=16.0000000"
    assert ".ic v(int1p)=0.8" in lines and ".ic v(xpdsm.int2p)=0.7" in lines
    assert ".ic v(xfe.top_p)=0.9" in lines
    assert len(lines) == 4


def modulator_wave(windows, steps, count_start=0.5e-6, offset=0.0):
    """cmp_ck high for 125 ns from count_start every drive period, bit_wb settled before its
    falling edge, and int1p moving by the cycle's step just after each cmp_ck fall."""
    n = len(windows)
    t = np.arange(0, count_start + (n + 1.5) * DRIVE, 5e-9)
    phase = t - count_start
    cmp_ck = np.where((phase >= 0) & (phase % DRIVE < 125e-9), VDD, 0.0)
    index = np.clip(np.floor((phase - 60e-9) / DRIVE).astype(int), 0, n - 1)
    bit_wb = np.where(phase >= 60e-9, np.asarray(windows)[index] * VDD, 0.0)
    moved = np.floor((phase - 500e-9) / DRIVE).astype(int)
    level = np.concatenate(([0.0], np.cumsum(steps)))
    int1p = 0.9 + offset + np.where(moved >= 0, level[np.clip(moved + 1, 0, n)], 0.0)
    return {"time": t, "v(cmp_ck)": cmp_ck, "v(bit_wb)": bit_wb, "v(int1p)": int1p,
            "v(int1n)": np.full_like(t, 0.9)}


def test_cycles_pairs_steps_with_windows():
    windows = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]
    steps = [0.13 if w else -0.12 for w in windows]
    wave = modulator_wave(windows, steps)
    rises, found_steps, found_windows = bench.cycles(wave, VDD, 0.0, 10)
    assert rises.size == 11
    assert rises[0] == pytest.approx(0.5e-6, abs=5e-9)
    assert list(found_windows) == windows[:10]
    np.testing.assert_allclose(found_steps, steps[:10], atol=1e-12)
    later, _, later_windows = bench.cycles(wave, VDD, 0.5e-6 + 1.5 * DRIVE, 10 - 2)
    assert list(later_windows) == windows[2:10]


def test_cycles_needs_enough_cycles():
    windows = [1, 0, 1, 0]
    wave = modulator_wave(windows, [0.1, -0.1, 0.1, -0.1])
    with pytest.raises(spice.SimulationError):
        bench.cycles(wave, VDD, 0.0, 10)


def test_step_shift_known_answer():
    windows = np.array([1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1])
    steps = np.where(windows == 1, 0.13, -0.12)
    steps[10:] -= 0.004
    assert bench.step_shift(steps, windows, 0.25, 10) == pytest.approx(-0.004)
    assert bench.step_shift(-steps, windows, -0.25, 10) == pytest.approx(0.004)
    assert bench.step_shift(steps, windows, 0.25, 11) == pytest.approx(-0.004 + 0.0004, abs=1e-4)
    for before in (0, 12):
        with pytest.raises(spice.SimulationError):
            bench.step_shift(steps, windows, 0.25, before)


def test_plain_counts_windows_after_settling():
    bits = np.array([1] * 40 + [0, 1, 1, 0] * 8 + [1, 0] * 16 + [1, 1, 1, 0] * 8 + [0] * 5)
    counts = bench.plain_counts(bits, 8)
    assert list(counts) == [16, 16, 24]
    assert list(bench.plain_counts(bits, 8, settle=0)) == [32, 16, 16, 24]
    with pytest.raises(spice.SimulationError):
        bench.plain_counts(bits, 80)


def fake_response(codes):
    def step_response(params, k_i, target, code_start, updates, **kwargs):
        assert updates == len(codes)
        return np.array(codes, float)
    return step_response


@pytest.mark.parametrize("sign", [1, -1])
def test_step_mismatch_known_answer(monkeypatch, sign):
    from illorc import model
    start, final = 500, 500 + sign * 48
    settle = [start] * 3 + [final - sign * 24, final - sign * 12] + [final] * 6
    modelled = [start] * 3 + [final - sign * 30, final - sign * 12] + [final] * 6
    monkeypatch.setattr(model, "step_response", fake_response(modelled))
    pct, _ = bench.step_mismatch(None, 600, 16384, start, 10, 7, settle)
    assert pct == pytest.approx(100 * 6 / 48)
    monkeypatch.setattr(model, "step_response", fake_response(settle))
    pct, _ = bench.step_mismatch(None, 600, 16384, start, 10, 7, modelled)
    assert pct == pytest.approx(100 * 6 / 48)


def test_step_mismatch_needs_a_large_step(monkeypatch):
    from illorc import model
    codes = [500] * 3 + [510] * 8
    monkeypatch.setattr(model, "step_response", fake_response(codes))
    with pytest.raises(spice.SimulationError):
        bench.step_mismatch(None, 600, 16384, 500, 10, 7, codes)


def fake_bridge(slope=-2 / 3):
    freqs = np.linspace(380e3, 660e3, 12)

    def bridge(temps, drives, tag):
        return freqs, np.array([slope * np.log(freqs / 5e5)]), 0.5
    return bridge


def lock_band_fit(kdco=218e-6, code_lock=496.0):
    codes = np.array([0, 256, 456, 496, 512, 768, 1023], float)
    freqs = 16e6 * np.exp(kdco * (codes - code_lock))
    return dict(band=13, codes=codes, freqs=freqs, code_preset=456, code_lock=code_lock)


def test_model_params_gain_and_offset(monkeypatch):
    from illorc.plant import Plant
    monkeypatch.setattr(fits, "bridge", fake_bridge())
    params, cpu = bench.model_params("tt", 1.8, 27.0, lock_band_fit(), 0.4485, 7, 66.0)
    assert params.mod_gain_per_rad == pytest.approx(bench.KMU / (2 / 3), rel=1e-6)
    plant = Plant(params)
    assert plant.density(16e6, 7) == pytest.approx(0.4485, abs=1e-9)
    # one percent fast raises the density by KMU percent
    assert plant.density(16.16e6, 7) - plant.density(16e6, 7) == \
        pytest.approx(bench.KMU * np.log(1.01), rel=1e-3)
    assert cpu == 0.5


def test_model_params_rejects_a_saturated_modulator(monkeypatch):
    monkeypatch.setattr(fits, "bridge", fake_bridge())
    with pytest.raises(spice.SimulationError):
        bench.model_params("tt", 1.8, 27.0, lock_band_fit(kdco=1e-2), 0.4485, 7, 66.0)


def test_smooth_curve_keeps_a_cubic_and_smooths_scatter():
    codes = np.array([0, 256, 440, 448, 456, 464, 472, 480, 488, 496, 512, 768, 1023], float)
    exact = 14e6 * np.exp(2.2e-4 * codes - 1e-8 * codes ** 2)
    np.testing.assert_allclose(bench.smooth_curve(codes, exact), exact, rtol=1e-9)
    noisy = exact * (1 + 1e-3 * np.where(np.arange(codes.size) % 2, 1, -1))
    fitted = bench.smooth_curve(codes, noisy)
    assert np.all(np.diff(fitted) > 0)
    assert np.max(np.abs(fitted / exact - 1)) < 1e-3
    with pytest.raises(spice.SimulationError):
        bench.smooth_curve(codes, exact[::-1])


def test_settle_ic_leaves_the_bridge_to_its_mean():
    start = {"xtop.xfe.ns_p": 1.8, "xtop.xfe.mid_n": 0.9, "xtop.xfe.top_p": 0.9}
    lines = bench.settle_ic(start, 16e6)
    assert lines == [".ic v(ctl)=16.0000000", ".ic v(xfe.top_p)=0.9"]


def stepped_spread(top_hz, depth, periods, dither_hz=0.0, lead=2):
    """A 16-level downspread of ck16 against time, one level a drive period, with a
    dither of one extra step in the second half of every drive period."""
    half = bench.DRIVE / 2
    times, freqs = [], []
    levels = [0, 1, 2, 3, 4, 5, 6, 7, 8, 7, 6, 5, 4, 3, 2, 1]
    for k in range((periods + lead) * 32):
        f = top_hz * (1 - depth * levels[(k // 2) % 16] / 8) + dither_hz * (k % 2)
        times += [k * half, (k + 1) * half - 1e-12]
        freqs += [f, f]
    return np.array(times), np.array(freqs)


def test_spread_top_reads_top_mean_and_share():
    top, depth = 16e6, 0.0096
    t, f = stepped_spread(top, depth, 4, dither_hz=16e6 * 217e-6)
    mean, top_read, share = bench.spread_top(t, f, t[-1] - 1e-9, 4, 0.5 * depth / 8)
    # the dither adds half a step on average, the triangle's mean level is 4 of 8
    assert top_read == pytest.approx(top + 16e6 * 217e-6 / 2, rel=2e-5)
    assert mean == pytest.approx(top * (1 - depth / 2) + 16e6 * 217e-6 / 2, rel=2e-5)
    assert share == pytest.approx(1 / 16, abs=2e-3)


def test_spread_top_depth_sign_and_scale():
    t, f = stepped_spread(16e6, 0.01, 3)
    mean, top, _ = bench.spread_top(t, f, t[-1] - 1e-9, 3, 0.5 * 0.01 / 8)
    assert 2 * (1 - mean / top) == pytest.approx(0.01, rel=1e-3)
    assert top > mean


@pytest.mark.parametrize("periods", [0, 40])
def test_spread_top_rejects_a_span_outside_the_trace(periods):
    t, f = stepped_spread(16e6, 0.01, 3)
    with pytest.raises(ValueError):
        bench.spread_top(t, f, t[-1] - 1e-9, periods, 0.005 / 8)


def test_spread_top_rejects_garbled_trace():
    t, f = stepped_spread(16e6, 0.01, 3)
    f[10] = np.nan
    with pytest.raises(ValueError):
        bench.spread_top(t, f, t[-1] - 1e-9, 3, 0.005 / 8)


def test_read_decisions(tmp_path):
    (tmp_path / "logic_bits.txt").write_text("2843.750 0\n4843.750 1\n")
    stamps, bits = bench.read_decisions(tmp_path)
    np.testing.assert_allclose(stamps, [2.84375e-6, 4.84375e-6])
    assert list(bits) == [0, 1]


@pytest.mark.parametrize("text", ["2843.750 2\n", "2843.750\n", "2843.750 1 0\n", "x 1\n", None])
def test_read_decisions_rejects_garbled_or_missing(tmp_path, text):
    if text is not None:
        (tmp_path / "logic_bits.txt").write_text(text)
    with pytest.raises(spice.SimulationError):
        bench.read_decisions(tmp_path)


def test_logged_windows_pairs_decisions_with_cycles():
    rises = 0.5e-6 + DRIVE * np.arange(5)
    stamps = np.array([0.3e-6, 0.7e-6, 0.7e-6 + DRIVE, 0.7e-6 + 2 * DRIVE, 0.7e-6 + 3 * DRIVE,
                       0.7e-6 + 4 * DRIVE])
    bits = np.array([1, 0, 1, 1, 0, 1])
    assert list(bench.logged_windows(rises, stamps, bits)) == [0, 1, 1, 0]
    with pytest.raises(spice.SimulationError):
        bench.logged_windows(rises, np.delete(stamps, 2), np.delete(bits, 2))
    with pytest.raises(spice.SimulationError):
        bench.logged_windows(rises, np.append(stamps, 0.8e-6), np.append(bits, 1))


def test_ring_running_levels():
    nodes = bench.ring_running(1.71, "xtop.")
    assert len(nodes) == 7 * 6
    assert nodes["xtop.xring.n1"] == 1.71 and nodes["xtop.xring.n7"] == 0
    assert nodes["xtop.xring.b14"] == pytest.approx(1.56) and nodes["xtop.xring.b20"] == 0.15
    assert nodes["xtop.xring.b74"] == 0.15


def decision_folder(folder, events="enable 400.000\n"):
    """A modulator run folder with cmp_ck frames every 2 us, the register edge 187.5 ns
    after each rise and one late decision, in the third frame."""
    rises = 0.5e-6 + DRIVE * np.arange(5)
    flips = rises[:4] + np.array([1e-9, 20e-9, 190e-9, 2e-9])
    corners = sorted([(r, 0.0) for r in rises] + [(r + 1e-10, VDD) for r in rises]
                     + [(r + 125e-9, VDD) for r in rises] + [(r + 125.1e-9, 0.0) for r in rises])
    steps = [(f + d, VDD * ((k + (d > 0)) % 2)) for k, f in enumerate(flips)
             for d in (-5e-11, 5e-11)]
    t = np.union1d(np.linspace(0, 11e-6, 2201), [c[0] for c in corners + steps])
    cmp_ck = np.interp(t, [0] + [c[0] for c in corners] + [11e-6],
                       [0] + [c[1] for c in corners] + [0])
    bit_wb = np.interp(t, [0] + [c[0] for c in steps] + [11e-6],
                       [0] + [c[1] for c in steps] + [0])
    rows = "".join(f"{a:.12e} {b:.6e} {c:.6e}\n" for a, b, c in zip(t, cmp_ck, bit_wb))
    (folder / "settle.dat").write_text("time v(cmp_ck) v(bit_wb)\n" + rows)
    (folder / "logic_bits.txt").write_text(
        "".join(f"{1e9 * (r + 187.5e-9):.3f} 1\n" for r in rises))
    (folder / "logic_events.txt").write_text(events)


def test_decision_timing_counts_late_frames(tmp_path):
    decision_folder(tmp_path)
    late, margin = bench.decision_timing(tmp_path, VDD)
    assert late == 1
    assert margin == pytest.approx(-2.5e-9, abs=1e-12)


@pytest.mark.parametrize("events", ["step 400.000\n", "enable x\n"])
def test_decision_timing_needs_the_enable(tmp_path, events):
    decision_folder(tmp_path, events)
    with pytest.raises(spice.SimulationError):
        bench.decision_timing(tmp_path, VDD)
