import json
import math

import numpy as np
import pytest

from illorc import logic_model as logic
from illorc import model
from illorc.plant import Plant, nominal_params


@pytest.fixture(scope="module")
def plant():
    return Plant(nominal_params())


@pytest.fixture(scope="module")
def trimmed(plant):
    return model.trim(plant)


# decimator

def test_decimator_matches_a_plain_sinc3():
    rng = np.random.default_rng(3)
    bits = (rng.random(32 * 12) < 0.37).astype(int)
    decimator = logic.Decimator()
    counts = [c for c in (decimator.push(int(b)) for b in bits) if c is not None]
    reference = np.convolve(bits, model.sinc3_weights())[31:bits.size:32]
    assert counts[2:] == [int(r) for r in reference[2:]]


def test_decimator_full_scale_and_clear():
    decimator = logic.Decimator()
    counts = [c for c in (decimator.push(1) for _ in range(32 * 4)) if c is not None]
    assert counts[2:] == [32768, 32768] and decimator.full
    decimator.clear()
    assert not decimator.full and decimator.push(1) is None


# loop filter

def test_loop_filter_product_sign_and_rounding():
    loop = logic.LoopFilter(500 << 6)
    loop.update(16384 - 100, 16384, 768)
    assert loop.acc == (500 << 6) + 75
    # -1/1024 and -512/1024 round to 0, -513/1024 to -1, +512/1024 to +1
    for error, step in [(-1, 0), (-512, 0), (-513, -1), (512, 1), (511, 0)]:
        loop = logic.LoopFilter(500 << 6)
        loop.update(16384 - error, 16384, 1)
        assert loop.acc == (500 << 6) + step
    loop.update(16385, 16384, 1)
    assert loop.code() == 500


def mean_count_error(k_i, updates=40000, seed=5):
    """Mean of cnt - target, in counts, of the replica's integrator in a loop with noisy counts.

    The count follows the integrator at 0.25 counts per integrator unit, a loop
    gain of k_i / 4096, plus fixed-seed noise of up to 96 counts, so the
    product's low bits are spread over the whole unit.
    """
    rng = np.random.default_rng(seed)
    noise = rng.integers(-96, 97, updates)
    target, lock = 16384, 400 << 6
    loop = logic.LoopFilter(lock)
    errors = []
    for n in range(updates):
        cnt = target + (loop.acc - lock) // 4 + int(noise[n])
        errors.append(cnt - target)
        loop.update(cnt, target, k_i)
    return float(np.mean(errors[1000:]))


@pytest.mark.parametrize("k_i", [557, 623, 830])
def test_rounded_integrator_holds_no_mean_error(k_i, monkeypatch):
    # the floored step leaves -511.5 / k_i counts (-0.62 to -0.92), the rounded one -0.5 / k_i
    assert mean_count_error(k_i) == pytest.approx(-0.5 / k_i, abs=0.05)
    monkeypatch.setattr(logic, "PRODUCT_HALF", 0)
    assert mean_count_error(k_i) == pytest.approx(-511.5 / k_i, abs=0.05)


def test_loop_filter_waits_for_full_and_clamps():
    loop = logic.LoopFilter(1 << 6)
    loop.update(32768, 0, 65535, full=False)
    assert loop.acc == 1 << 6
    loop.update(32768, 0, 65535)
    assert loop.acc == 0 and loop.code() == 0
    loop = logic.LoopFilter(1020 << 6)
    loop.update(0, 32768, 65535)
    assert loop.acc == logic.ACC_MAX


def test_loop_filter_restore_takes_the_value_two_steps_back():
    loop = logic.LoopFilter(400 << 6)
    loop.update(16384 - 1024, 16384, 1024)
    loop.update(16384 - 1024, 16384, 1024)
    assert loop.acc == (400 << 6) + 2048
    loop.restore()
    assert loop.acc == 400 << 6


@pytest.mark.parametrize("fraction", [1, 16, 45])
def test_dither_mean_is_the_fraction(fraction):
    loop = logic.LoopFilter((300 << 6) + fraction)
    bits = [loop.strobe() for _ in range(64 * 4 + 1)]
    assert bits[0] == 0
    assert sum(bits[1:]) == 4 * fraction


# spread

def test_spread_profile_known_answer():
    spread = logic.Spread(1024)
    # 0.05625 * 1024 = 57.6 LSB deep, in 1/64 LSB truncated
    assert spread.depth == 3686
    assert spread.profile() == [0, -7, -14, -22, -29, -36, -43, -50, -58,
                                -50, -43, -36, -29, -22, -14, -7]
    assert np.mean(spread.profile()) == pytest.approx(-0.05625 * 1024 / 2, abs=0.1)


@pytest.mark.parametrize("k_i", [600, 1200])
def test_spread_depth_follows_k_i(k_i):
    profile = logic.Spread(k_i).profile()
    assert min(profile) == profile[8] and abs(profile[8] + 0.05625 * k_i) <= 0.5
    assert profile[1:8] == profile[15:8:-1] and max(profile) == profile[0] == 0


def test_spread_depth_is_one_percent_at_the_trimmed_k_i():
    # one percent of frequency is 0.01 * 64 * 16384 / delta LSB, and k_i = KI_SCALE / delta
    for delta in (180, 232, 300):
        k_i = logic.KI_SCALE // delta
        depth_lsb = logic.Spread(k_i).depth / 64
        assert depth_lsb == pytest.approx(0.01 * 64 * 16384 / delta, rel=0.005)


def test_spread_clamps_and_restarts():
    assert min(logic.Spread(0xFFFF).profile()) == -255
    spread = logic.Spread(768)
    for _ in range(19):
        spread.step(True)
    assert spread.phase == 3
    spread.step(False)
    assert spread.phase == 0 and spread.value() == 0


def test_spread_runs_only_with_the_loop():
    chip = logic.Logic(7, 1024, 16000, 0, 0, spread=True)
    assert not chip.spreading
    chip.state = "loop"
    chip.step(0, 0)
    assert chip.spreading and chip.spread.phase == 1
    assert chip.fine == chip.filter.code() - 7


def test_spread_offset_follows_the_level_through_sinc3():
    spread = logic.Spread(768)
    enabled = np.arange(32 * 10) >= 40
    offsets, levels = [], []
    for k, enable in enumerate(enabled):
        levels.append(spread.level())
        spread.step(bool(enable))
        if k % 32 == 31:
            offsets.append(spread.offset)
    reference = np.convolve(levels, model.sinc3_weights())[31:enabled.size:32]
    assert offsets == [-((int(r) * 279) >> 17) for r in reference]
    # half the depth in counts once the window is full of triangles, and nothing before
    assert offsets[0] == 0 and offsets[-1] == -279 and 0 > offsets[2] > -279
    for _ in range(32 * 3):
        spread.step(False)
    assert spread.offset == 0 and spread.phase == 0
    spread.offset = -5
    spread.clear()
    assert spread.offset == 0


def test_cycle_mean_is_cycles_over_time():
    assert model.cycle_mean([1.0, 2.0]) == pytest.approx(4 / 3)
    assert model.cycle_mean([2.0, 1.0]) == pytest.approx(4 / 3)
    for bad in ([], [1.0, 0.0], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            model.cycle_mean(bad)


def test_spread_levels_known_answer():
    top = np.full(32, 16e6)
    on = np.tile(16e6 * (1 - 0.01 * np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 7, 6, 5, 4, 3, 2, 1]) / 8), 2)
    levels = model.spread_levels(on, top, top / (1 + 300e-6))
    assert levels["top_ppm"] == pytest.approx(300, abs=0.01)
    assert levels["depth_pct"] == pytest.approx(1.0, abs=0.003)
    # a top below the spread is a negative depth, and the order of on and top matters
    assert model.spread_levels(top, on, top)["depth_pct"] == pytest.approx(-1.0, abs=0.01)
    assert model.spread_levels(on, top, top * (1 + 300e-6))["top_ppm"] == pytest.approx(-300, abs=0.1)


def test_spread_levels_need_whole_periods():
    for on, top, off in [(np.ones(24), np.ones(24), np.ones(16)), (np.ones(32), np.ones(16), np.ones(16)),
                         (np.full(16, np.nan), np.ones(16), np.ones(16)), (np.ones(16), np.ones(16), [])]:
        with pytest.raises(ValueError):
            model.spread_levels(on, top, off)


def test_code_shift_known_answer():
    spreads = np.array([0, -1, -2, -3, -4, -5, -6, -7, -8, -7, -6, -5, -4, -3, -2, -1])
    assert model.code_shift_lsb(500 + spreads, spreads, [500, 501]) == pytest.approx(-0.5)
    assert model.code_shift_lsb(500 + 2 * spreads, spreads, [500]) == pytest.approx(-4)
    with pytest.raises(ValueError):
        model.code_shift_lsb(spreads[:10], spreads[:10], [500])
    with pytest.raises(ValueError):
        model.code_shift_lsb(spreads, spreads, [])


def test_spread_tail_needs_whole_periods_in_the_loop():
    trace = np.ones((2000, 7))
    assert model.spread_tail(trace, periods=4).shape == (64, 7)
    with pytest.raises(ValueError):
        model.spread_tail(trace[:60], periods=4)
    trace[-10, 4] = 0
    with pytest.raises(ValueError):
        model.spread_tail(trace, periods=4)
    with pytest.raises(ValueError):
        model.spread_tail(np.ones((2000, 5)), periods=4)


def test_spread_keeps_its_top_and_depth(plant, trimmed):
    off = model.cold_start(plant, trimmed)
    on = model.cold_start(plant, trimmed, spread=True)
    figures = model.spread_figures(plant, on, off)
    assert figures["depth_pct"] == pytest.approx(1.0, abs=0.05)
    assert 8.5 < figures["h7_drop_db"] < 9.6
    # the mean sits the offset below the spread-off lock at this plant's Kmu (1.88, not the
    # 1.7 that the offset assumes), and the top half the depth above the mean
    kmu = model.kmu(plant, model.F_OUT, trimmed["phase_sel"])
    top = figures["depth_pct"] / 200 - logic.MEAN_OFFSET / 32768 / kmu
    assert figures["top_ppm"] == pytest.approx(top * 1e6, abs=60)
    kdco = plant.kdco()
    assert figures["code_shift_lsb"] == pytest.approx(figures["top_ppm"] * 1e-6 / kdco, abs=0.5)
    # the mean sits half the depth below the top
    mean_on = model.cycle_mean(on[-1024:, 1])
    assert (1 - mean_on / model.cycle_mean(off[-1024:, 1])) * 1e2 == pytest.approx(0.5, abs=0.06)
    with pytest.raises(ValueError):
        model.spread_figures(plant, on, on)


# sensor decimator and tcomp

@pytest.mark.parametrize("density", [0.2, 0.7])
def test_tsense_readings_and_timing(density):
    decimator = logic.TsenseDecim()
    state, readings = 0.5, []
    for k in range(1024 + 4096):
        state += density
        bit = int(state >= 1)
        state -= bit
        if decimator.push(bit) is not None:
            readings.append((k + 1, decimator.mu_t))
    assert [k for k, _ in readings] == [1024, 1024 + 4096]
    assert readings[0][1] == pytest.approx(density * 65536, abs=64)
    assert readings[1][1] == pytest.approx(density * 65536, abs=4)


def test_tsense_clips_full_scale():
    decimator = logic.TsenseDecim()
    readings = [decimator.push(1) for _ in range(1024)]
    assert readings[-1] == 0xFFFF


def test_shape_known_answers():
    # horner sums 2796, 6748, 13071, 19197, 19313 at +10000 and 2514, 5939, 11136, 15504, 14019
    # at -10000, so the curve rises faster above the first trim point than it falls below.
    # The last sum at -65535 is 6628.
    assert logic.shape(10000) == 10000 * 19313 >> 14 == 11787
    assert logic.shape(-10000) == -(10000 * 14019 >> 14) == -8556
    assert [logic.shape(u) for u in (0, 1, -1, 2)] == [0, 1, -1, 2]
    assert logic.shape(50000) == logic.shape(70000) == 65535
    assert logic.shape(-70000) == logic.shape(-65535) == -(65535 * 6628 >> 14)


def test_tcomp_known_answers():
    assert logic.tcomp(16000, 410, 20000, 30000) == 16000 + 410 * 11787 // 4096 == 17179
    # the product is made on magnitudes, so a negative term rounds towards zero
    assert logic.tcomp(16000, 410, 30000, 20000) == 16000 - 410 * 8556 // 4096 == 15144
    assert logic.tcomp(16000, (-410) & 0xFFFF, 20000, 30000) == 16000 - 1179
    assert logic.tcomp(16000, (-410) & 0xFFFF, 30000, 20000) == 16000 + 856
    assert logic.tcomp(16000, 410, 20000, 20000) == 16000
    assert logic.tcomp(16000, 1, 0, 1) == 16000
    assert logic.tcomp(16000, (-1) & 0xFFFF, 0, 1) == 16000
    # shape saturates at 65535, so a quarter slope gives 16383 at 50000 and not the clamp at 32768
    assert logic.tcomp(0, 1024, 0, 50000) == 16383
    assert logic.tcomp(30000, 1024, 50000, 0) == 30000 - 1024 * 24783 // 4096 == 23805
    assert logic.tcomp(30000, 32767, 0, 60000) == 32768
    assert logic.tcomp(100, (-32767) & 0xFFFF, 0, 60000) == 0


def test_shape_follows_its_closed_form():
    b = logic.SHAPE_B
    assert logic.SHAPE_COEFFICIENTS == tuple(
        round(b ** (k - 1) / math.factorial(k) * 2 ** logic.SHAPE_FRAC) for k in range(1, 7))

    # the series stops at x^6, which leaves up to 10.9 counts at +0.5 and 6.9 at -0.5, and the
    # rounded coefficients and truncated products add up to 5 more
    u = np.arange(-32768, 32769)
    shaped = np.array([logic.shape(v) for v in u])
    x = u / 65536
    closed = (np.exp(b * x) - 1) / b * 65536
    series = sum(b ** (k - 1) / math.factorial(k) * x ** k for k in range(1, 7)) * 65536
    assert np.max(np.abs(shaped - closed)) < 15
    assert np.max(np.abs(shaped - series)) < 5
    assert np.array_equal(np.sign(shaped), np.sign(u))

    # a reading lies between about -9000 and +23000 counts from the first trim point's. Below
    # -13518 the truncated products step back a count here and there, and below -65502 the
    # series itself turns back.
    rising = np.array([logic.shape(v) for v in range(-8192, 70001)])
    assert np.all(np.diff(rising) >= 0) and np.all(np.diff(rising[8192:8192 + 35315]) > 0)
    assert rising[8192 + 35314] < 65535 and set(rising[8192 + 35315:]) == {65535}


# band search and sequencer

def band_search_on(frequencies, target_density):
    search = logic.BandSearch()
    search.start()
    target = int(target_density * 32768)
    state = 0.0
    for _ in range(5 * 64):
        density = min(max(0.5 + 1.8 * math.log(frequencies[search.band] / 16e6), 0), 1)
        state += density
        bit = int(state >= 1)
        state -= bit
        search.push(bit, target)
    assert search.done
    return search.band


@pytest.mark.parametrize("lock", [3, 14, 29])
def test_band_search_ends_on_the_slowest_band_fast_by_the_margin(lock):
    # two counts of 32 a band, so band lock + 1 is fast by 0.2 count, under the margin of 1/2
    count = math.exp(1 / (32 * 1.8))
    frequencies = [16e6 * count ** (2 * (lock - b) + 2.2) for b in range(32)]
    assert band_search_on(frequencies, 0.5) == lock


def first_step(count_bits, target):
    """Band after the first search step, with the 32 counted bits given."""
    search = logic.BandSearch()
    search.start()
    for bit in [0] * logic.SEARCH_SETTLE_BITS + list(count_bits):
        search.push(bit, target)
    return search.band


@pytest.mark.parametrize("target, band", [(15871, 24), (15872, 8)])
def test_band_search_margin_known_answer(target, band):
    # density 0.5 weighs 136 of 272, fast only below 16384 - 512
    assert first_step([k % 2 for k in range(32)], target) == band
    assert first_step([1 - k % 2 for k in range(32)], target) == band


def test_band_search_weighs_the_middle_of_the_count():
    middle = [int(8 <= k < 24) for k in range(32)]
    ends = [1 - bit for bit in middle]
    assert first_step(middle, 16384) == 24
    assert first_step(ends, 16384) == 8


@pytest.mark.parametrize("ones, saturated", [(0, True), (1, False), (2, False), (30, False),
                                              (31, False), (32, True)])
def test_band_search_fails_only_on_a_saturated_count(ones, saturated):
    search = logic.BandSearch()
    search.start()
    for step in range(5):
        for k in range(64):
            search.push(int(step < 4 or k >= 64 - ones), 16384)
    assert search.done and search.saturated == saturated
    assert (search.band == 0) if saturated else search.band > 0


def test_holdover_freeze_restore_and_release():
    holdover = logic.Holdover()
    restores = [holdover.push(1, True, False) for _ in range(30)]
    assert restores.index(True) == 23 and restores.count(True) == 1
    assert holdover.freeze and not holdover.holdover
    for _ in range(34):
        holdover.push(1, True, False)
    assert holdover.holdover
    for k in range(9 * 32):
        holdover.push(k % 2, True, k % 32 == 31)
    assert not holdover.freeze and not holdover.holdover


def test_lock_detect_counts():
    lock = logic.LockDetect()
    states = [lock.update(16384 + 31, 16384, True) for _ in range(8)]
    assert states == [False] * 7 + [True]
    states = [lock.update(16384 - 32, 16384, True) for _ in range(4)]
    assert states == [True] * 3 + [False]
    assert not lock.update(16384, 16384, False)


def test_lock_detect_clears_between_updates():
    lock = logic.LockDetect()
    for _ in range(8):
        lock.update(16384, 16384, True)
    assert lock.update(None, 16384, True)
    assert not lock.update(None, 16384, False) and lock.under == 0


def test_holdover_release_is_seen_frozen_at_its_update():
    holdover = logic.Holdover()
    for _ in range(24):
        holdover.push(1, True, False)
    assert holdover.freeze
    seen = []
    for k in range(9 * 32):
        holdover.push(k % 2, True, k % 32 == 31)
        seen.append((holdover.freeze, holdover.freeze_seen))
    # the first update still carries the run, and the eighth quiet one after it releases the
    # freeze, which lock_detect sees frozen
    assert seen[-1] == (False, True) and seen[-2] == (True, True)
    assert all(s == (True, True) for s in seen[:-1])


def test_sequencer_timing(plant, trimmed):
    trace = model.cold_start(plant, trimmed, bits=1600)
    loop_start = int(np.argmax(trace[:, 4]))
    # the first reading after 1024 bits, then five search steps of 64 bits
    assert 1024 + 5 * 64 - 1 <= loop_start <= 1024 + 5 * 64 + 1
    bands = trace[:loop_start + 1, 2]
    assert list(np.unique(bands[:1024])) == [0]
    assert np.count_nonzero(np.diff(bands)) <= 6


def test_cold_start_ends_in_lock_near_the_bridge_frequency(plant, trimmed):
    trace = model.cold_start(plant, trimmed)
    ends, means = model.update_means(trace)
    f_lock = model.lock_frequency(plant, trimmed["phase_sel"],
                                  model.target_for(trimmed, model.sensor_reading_fast(plant, 27.0)),
                                  27.0, plant.vdd)
    assert means[-1] == pytest.approx(f_lock, rel=100e-6)
    assert 1.5e-3 < model.lock_time(ends, means) < 8e-3
    # reading at band 0, code 1023, then the search, then the loop
    assert trace[0, 2] == 0 and trace[0, 3] == 1023
    assert trace[-1, 4] == 1 and trace[-1, 2] == 11


# trim

def point(densities, mu_t, kdco_delta=220, step_count=400):
    return dict(densities=densities, mu_t=mu_t, kdco_delta=kdco_delta, step_count=step_count)


def test_trim_result_known_answer_and_sign():
    first = point([0] * 7 + [15000] + [32768] * 24, 10000)
    second = point([0] * 7 + [18000] + [32768] * 24, 40000)
    result = logic.trim_result(first, second)
    assert result["phase_sel"] == 7 and result["a0"] == 15000 and result["mu_t0"] == 10000
    # shape(30000) is 50396 and shape(-30000) is -19270, from horner sums 27523 and 10524
    assert result["a1"] == 3000 * 4096 // 50396 == 243
    assert result["k_i"] == 186414 // 220
    # the second point's band step count over K_DCO's count for 64 codes
    assert result["band_step"] == 400 * 64 // 220 == 116
    assert logic.trim_result(first, dict(second, step_count=2047))["band_step"] == 255
    swapped = logic.trim_result(point(first["densities"], 40000), point(second["densities"], 10000))
    assert logic.signed16(swapped["a1"]) == -(3000 * 4096 // 19270) == -637
    assert logic.tcomp(15000, result["a1"], 10000, 40000) == 15000 + 243 * 50396 // 4096 == 17989


@pytest.mark.parametrize("order", [1, -1])
def test_trim_picks_the_window_best_at_both_points(order):
    d1 = [0] * 5 + [16384 + order * 500, 16384 + order * 4000] + [32768] * 25
    d2 = [0] * 5 + [16384 - order * 3000, 16384 + order * 100] + [32768] * 25
    # window 5 is worst by 3000 and window 6 by 4000, so window 5 wins either way round
    assert logic.trim_result(point(d1, 10000), point(d2, 40000))["phase_sel"] == 5
    assert logic.trim_result(point(d2, 10000), point(d1, 40000))["phase_sel"] == 5


def test_trim_scores_only_the_first_two_legal_windows():
    d1 = [32768] * 4 + [16384 + 9000, 16384 + 3000, 16384 - 2000] + [0] * 25
    d2 = [32768] * 4 + [16384 + 9500, 16384 + 8000, 16384 + 100] + [0] * 25
    # window 6 is best at both points, but the engine keeps only windows 4 and 5
    assert logic.trim_result(point(d1, 10000), point(d2, 40000))["phase_sel"] == 5
    assert logic.trim_result(point(d1[:6] + [0] * 26, 10000), point(d2, 40000))["phase_sel"] == 5
    # with a single legal window at the first point, the third is kept
    d1[4] = 32768
    assert logic.trim_result(point(d1, 10000), point(d2, 40000))["phase_sel"] == 6


def test_density_correction_matches_the_exact_constant():
    # the check passes offsets within 64, where 115/128 truncates like 29491/32768
    for offset in range(-64, 65):
        assert (offset * logic.DENSITY_PER_COUNT) >> logic.DENSITY_PER_COUNT_SHIFT == (offset * 29491) >> 15
    assert (69 * logic.DENSITY_PER_COUNT) >> logic.DENSITY_PER_COUNT_SHIFT != (69 * 29491) >> 15


@pytest.mark.parametrize("first, second", [
    (point([0] * 16 + [5000] * 16, 10000), point([0] * 16 + [6000] * 16, 40000)),
    (point([16384] * 32, 10000), point([16500] * 32, 11000))])
def test_trim_result_fails_like_cal_fail(first, second):
    with pytest.raises(ValueError):
        logic.trim_result(first, second)


def test_trim_counting_reaches_16_mhz_and_fails_out_of_range():
    def cycles_at(f_of):
        return lambda band, acc, window: int(f_of(band, acc) * window / 1e6)
    f_of = lambda band, acc: 20e6 * 0.96 ** band * (1 + 0.2 * (acc / 65536 - 0.5))
    band, acc, offset = logic.trim_band_and_code(cycles_at(f_of))
    assert abs(offset) <= 64
    assert f_of(band, acc) == pytest.approx(16e6, rel=1e-3)
    with pytest.raises(ValueError):
        logic.trim_band_and_code(cycles_at(lambda band, acc: 1.3 * f_of(31, acc)))


def test_trim_window_density_legal_and_not():
    # an illegal window is judged on two counts after the skipped one
    assert logic.trim_window_density([0, 5000, 5003], 0) == (5001, 3)
    counts = [0] + [16000 + k for k in range(16)] + [99999]
    assert logic.trim_window_density(counts, 0) == ((16 * 16000 + 120) >> 4, 17)
    # a fast check count lowers the density, a slow one raises it
    assert logic.trim_window_density(counts, 10)[0] == 16007 - ((10 * 29491) >> 15)
    assert logic.trim_window_density(counts, -10)[0] == 16007 + 9
    assert logic.trim_window_density(counts, 10)[0] == 16007 - 8


@pytest.mark.parametrize("counts", [[0, 16000], [0] + [16000] * 10])
def test_trim_window_density_needs_its_counts(counts):
    with pytest.raises(ValueError):
        logic.trim_window_density(counts, 0)


# figures

@pytest.mark.parametrize("errors, worst", [((300, -500), 500), ((-500, 300), 500), ((-200, 700), 700)])
def test_ferr_picks_the_largest_error_either_sign(errors, worst):
    sweep = np.array([[0, 0, 0, 16e6 * (1 + e * 1e-6)] for e in errors])
    assert model.ferr_ppm(sweep) == pytest.approx(worst, rel=1e-6)


def test_ferr_rejects_empty_or_broken_sweeps():
    with pytest.raises(ValueError):
        model.ferr_ppm(np.zeros((0, 4)))
    with pytest.raises(ValueError):
        model.ferr_ppm(np.array([[0, 0, 0, float("nan")]]))


@pytest.mark.parametrize("bottom, top, expected", [([100, 300], [200, 900], 100), ([300, 100], [900, 200], 100),
                                                    ([400], [1000], 23)])
def test_headroom_takes_the_nearer_end(bottom, top, expected):
    assert model.headroom_pct(bottom, top) == pytest.approx(expected / 1023 * 100)


def test_headroom_rejects_bad_ranges():
    with pytest.raises(ValueError):
        model.headroom_pct([500], [400])
    with pytest.raises(ValueError):
        model.headroom_pct([], [])


def test_ferr_known_answer_with_a_linear_sensor():
    # a sensor linear in temperature leaves only the curvature of ln R(T) against the shaped
    # reading's curve through the trim points, 999 ppm here against 3873 for a straight line
    params = nominal_params()
    temps = list(np.linspace(-40, 85, 6))
    params.sensor_temps, params.sensor_density = temps, [0.3 + 0.003 * (t - 27) for t in temps]
    plant = Plant(params)
    sweep = model.temperature_sweep(plant, model.trim(plant))
    t = sweep[:, 0]
    log_r = np.log(1 + 0.514e-3 * (t - 30) + 1.22e-6 * (t - 30) ** 2)
    t1, t2 = model.TRIM_TEMPS
    at = lambda x: np.interp(x, t, log_r) if x in t else math.log(1 + 0.514e-3 * (x - 30) + 1.22e-6 * (x - 30) ** 2)
    shaped = lambda x: np.expm1(logic.SHAPE_B * 0.003 * (x - t1)) / logic.SHAPE_B
    curve = at(t1) + (at(t2) - at(t1)) * shaped(t) / shaped(t2)
    expected = np.max(np.abs(log_r - curve)) * 1e6
    assert model.ferr_ppm(sweep) == pytest.approx(expected, rel=0.1, abs=30)


def lock_trace(tau, n=120, start=0.01):
    ends = np.arange(1, n + 1) * 64e-6
    return ends, 16e6 * (1 + start * np.exp(-ends / tau))


def test_lock_time_known_answer():
    ends, means = lock_trace(0.5e-3)
    expected = 0.5e-3 * math.log(0.01 / 200e-6)
    assert model.lock_time(ends, means) == pytest.approx(expected, abs=64e-6)


def test_lock_time_needs_a_settled_run():
    with pytest.raises(ValueError):
        model.lock_time(*lock_trace(5e-3))
    with pytest.raises(ValueError):
        model.lock_time(np.arange(5.0), np.full(5, 16e6))


def test_update_weights_share_of_each_code():
    weights = model.update_weights(0)
    h = model.sinc3_weights()
    assert weights.sum() == pytest.approx(1)
    assert weights[1] == pytest.approx(h[:32].sum() / 32768)
    assert weights[3] == pytest.approx(h[64:].sum() / 32768)
    assert weights[2] == pytest.approx(h[32:64].sum() / 32768)
    # 32 bits more delay ages every code by one update
    assert list(model.update_weights(32)) == pytest.approx([0.0] + list(weights))


@pytest.mark.parametrize("gain", [0.05, 0.12, 0.3])
def test_bandwidth_of_a_first_order_loop(gain):
    # code[n] = code[n-1] - g (code[n-1] - target) has |H|^2 = g^2 / (1 - 2 a cos w + a^2), a = 1 - g
    a = 1 - gain
    cos_w = (1 + a * a - 2 * gain * gain) / (2 * a)
    expected = math.acos(cos_w) / (2 * math.pi) * 15625
    assert model.bandwidth(gain, [0, 1], 15625) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_rises_with_delay_and_rejects_unstable_loops():
    assert model.bandwidth(0.12, [0, 0, 1], 15625) > model.bandwidth(0.12, [0, 1], 15625)
    with pytest.raises(ValueError):
        model.bandwidth(1.5, [0, 0, 0, 1], 15625)
    with pytest.raises(ValueError):
        model.bandwidth(0.0, [0, 1], 15625)


def test_peaking_against_dc():
    # a first-order loop never peaks, and one with two updates of delay peaks at gain 0.5
    assert model.peaking_db(0.5, [0, 1]) == pytest.approx(0.0, abs=1e-9)
    omega = np.linspace(1e-5, math.pi, 20001)
    z = np.exp(1j * omega)
    h = np.abs(0.5 / (1 - 1 / z + 0.5 / z ** 2))
    assert model.peaking_db(0.5, [0, 0, 1]) == pytest.approx(20 * math.log10(h.max() / h[0]))
    assert model.peaking_db(0.5, [0, 0, 1]) > 3
    with pytest.raises(ValueError):
        model.peaking_db(1.5, [0, 0, 0, 1])


def test_trim_gain_gives_about_500_hz_without_peaking():
    # k_i = KI_SCALE / delta with delta = K_DCO * 64 * 16384, so G = KI_SCALE * Kmu / 2 / 1048576
    gain = logic.KI_SCALE * 1.8 / 2 / (64 * 16384)
    assert gain == pytest.approx(0.16, rel=1e-5)
    weights = model.update_weights()
    # the modulator gain of the fitted plants (about 1.7) against the 1.8 that the trim assumes
    assert 500 < model.bandwidth(gain * 1.7 / 1.8, weights, 15625) < 520
    assert model.bandwidth(gain, weights, 15625) == pytest.approx(551, abs=2)
    assert model.bandwidth(gain * 1.25, weights, 15625) < 800
    assert model.peaking_db(gain * 1.25, weights) < 1.0


def test_highest_gain_takes_the_steepest_swept_code(plant, trimmed):
    rows = [(27.0, 12, plant.vdd, 27.0, 100.2, 110.7), (27.0, 12, plant.vdd, 85.0, 700.0, 700.0)]
    gain, kdco, band, code = model.highest_gain(plant, trimmed, rows)
    slopes = {c: plant.kdco(12, c) for c in list(range(100, 112)) + [700]}
    assert band == 12 and code == max(slopes, key=slopes.get) and kdco == slopes[code]
    temp_c = 85.0 if code == 700 else 27.0
    slope = model.kmu(plant, model.F_OUT, trimmed["phase_sel"], temp_c, plant.vdd)
    assert gain == pytest.approx(trimmed["k_i"] / 2 * slope * kdco)


def test_step_response_agrees_with_the_linear_loop(plant):
    k_i, preset = 640, 400
    codes = model.step_response(plant, k_i, 16384, preset, 40, band=12, phase_sel=7,
                                output="acc")
    final = np.mean(codes[-8:])
    assert final > preset + 40
    gain = k_i / 2 * model.kmu(plant, 16e6, 7) * plant.kdco(12, int(final))
    weights = model.update_weights()
    code = lambda m: linear[m] if m >= 0 else float(preset)
    linear = []
    for m in range(40):
        count = sum(w * code(m - i) for i, w in enumerate(weights) if i > 0)
        linear.append(code(m - 1) - (gain * (count - final) if m >= 2 else 0.0))
    linear = model.normalise(linear, preset, final)
    ours = model.normalise(codes, preset, final)
    assert np.max(np.abs(ours - linear)) < 0.03


def test_step_response_outputs(plant):
    codes = model.step_response(plant, 640, 16384, 400, 12, band=12, phase_sel=7)
    freqs = model.step_response(plant, 640, 16384, 400, 12, band=12, phase_sel=7,
                                output="frequency")
    assert list(codes[:2]) == [400, 400] and codes[-1] > 420
    assert freqs[0] == pytest.approx(plant.ck16_hz(12, 400), rel=1e-6)
    with pytest.raises(ValueError):
        model.step_response(plant, 640, 16384, 400, 12, output="phase")


def test_normalise_needs_a_step():
    assert list(model.normalise([1, 2, 3], 1, 3)) == [0, 0.5, 1]
    with pytest.raises(ValueError):
        model.normalise([1, 2], 2, 2)


def test_report_prints_the_rows(plant, tmp_path, capsys):
    batch = tmp_path / "batch.json"
    batch.write_text(json.dumps({"generated_by": "test", "coefficients":
                                 [float(c) for c in model.fit_batch(plant)]}))
    model.report(plant, batch)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("#"))
    for name in ["ferr_ppm", "ferr_batch_ppm", "lock_ms", "bw_hz", "fine_headroom_pct",
                 "target_density_min", "target_density_max", "kdco_ppm", "h7_drop_db",
                 "spread_top_ppm", "spread_depth_pct", "bw_peaking_db"]:
        assert math.isfinite(float(printed[name]))
    assert float(printed["ferr_batch_ppm"]) < float(printed["ferr_ppm"])


def test_sample_prints_only_the_trim_rows(tmp_path, capsys):
    # a sample carries no drift, skew or recovery figures
    params = nominal_params()
    params.seed = 3
    params.drift, params.skew_s = [], []
    params.mod_recovery_bits = params.mod_reset_recovery_bits = float("nan")
    batch = tmp_path / "batch.json"
    batch.write_text(json.dumps({"coefficients": [0.0, 0.0]}))
    model.report(params, batch)
    lines = capsys.readouterr().out.splitlines()
    names = {line.split(" = ")[0] for line in lines if " = " in line}
    assert {"ferr_ppm", "ferr_batch_ppm"} <= names and "lock_ms" not in names
    assert sum(line.startswith("# no ") for line in lines) == 3


def test_report_needs_the_batch_file(plant, tmp_path):
    with pytest.raises(ValueError):
        model.report(plant, tmp_path / "none.json")
    (tmp_path / "empty.json").write_text("{}")
    with pytest.raises(ValueError):
        model.report(plant, tmp_path / "empty.json")


def test_tt_plant_file_runs_every_row(capsys):
    plant = Plant.from_json(model.ROOT / "tests" / "cases" / "plant_tt.json")
    model.report(plant)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("#"))
    assert all(math.isfinite(float(v)) for v in printed.values())
    assert 0.25 <= float(printed["target_density_min"]) <= float(printed["target_density_max"]) <= 0.75


REPLICA_TB = """`timescale 1ns/1ps
module replica_tb;
  localparam int N = {n};
  logic ck16 = 1'b0, rst_n = 1'b0, enable = 1'b0;
  logic bit_valid = 1'b0, bit_q = 1'b0, bit_t = 1'b0;
  logic [15:0] cnt, mu_t, target;
  logic update, full, mu_valid, dither;
  logic signed [16:0] error;
  logic [9:0] fine;
  logic bits [0:N-1];
  logic tbits [0:N-1];
  integer out;

  decimator dec (.ck16, .rst_n, .clear(1'b0), .bit_valid, .bit_q, .cnt, .update, .full);
  loop_filter lf (.ck16, .rst_n, .enable, .update, .full, .bit_strobe(bit_valid),
                  .freeze(1'b0), .restore(1'b0), .cnt, .target(16'd{target}), .k_i(16'd{k_i}),
                  .preset(16'd{preset}), .spread(10'sd0), .spread_on(1'b0), .depth(14'd0),
                  .band_step(8'd0), .jump(1'b0), .jump_up(1'b0), .applied(), .held_low(),
                  .held_high(), .error, .fine, .dither);
  tsense_decim ts (.ck16, .rst_n, .bit_valid, .bit_t, .mu_t, .mu_valid);
  tcomp tc (.ck16, .rst_n, .a0(16'd{a0}), .a1(16'd{a1}), .mu_t0(16'd{mu_t0}), .mu_t,
            .offset(16'sd0), .borrow(1'b0), .mu_borrow(16'd0), .target, .delta(),
            .borrow_start(), .shaped(), .borrow_done());

  always #31.25 ck16 = ~ck16;

  initial begin
    $readmemb("bits.mem", bits);
    $readmemb("tbits.mem", tbits);
    out = $fopen("replica.txt", "w");
    repeat (3) @(posedge ck16);
    rst_n <= 1'b1;
    repeat (3) @(posedge ck16);
    enable <= 1'b1;
    for (int k = 0; k < N; k++) begin
      repeat (31) @(posedge ck16);
      bit_valid <= 1'b1;
      bit_q <= bits[k];
      bit_t <= tbits[k];
      @(posedge ck16);
      bit_valid <= 1'b0;
      #1 $fdisplay(out, "d %0d", dither);
    end
    repeat (64) @(posedge ck16);
    $fclose(out);
    $finish;
  end

  always @(posedge ck16) begin
    if (update) begin
      repeat (20) @(posedge ck16);
      $fdisplay(out, "u %0d %0d", cnt, lf.acc);
    end
  end

  always @(posedge ck16) begin
    // tcomp's target follows a reading within 228 cycles
    if (bit_valid && ts.dump && ts.second) begin
      repeat (256) @(posedge ck16);
      $fdisplay(out, "m %0d %0d", mu_t, target);
    end
  end
endmodule
"""


def test_replica_matches_the_rtl(tmp_path):
    import subprocess
    rng = np.random.default_rng(11)
    n = 1024 + 4096 + 64
    density = 0.5 + 0.3 * np.sin(np.arange(n) / 400)
    bits = (rng.random(n) < density).astype(int)
    tbits = (rng.random(n) < 0.37).astype(int)
    setting = dict(n=n, target=15000, k_i=3000, preset=600 * 64 + 17, a0=15000,
                   a1=(-517) & 0xFFFF, mu_t0=30000)
    (tmp_path / "bits.mem").write_text("\n".join(map(str, bits)) + "\n")
    (tmp_path / "tbits.mem").write_text("\n".join(map(str, tbits)) + "\n")
    (tmp_path / "replica_tb.sv").write_text(REPLICA_TB.format(**setting))
    rtl = [str(model.ROOT / "rtl" / f"{name}.sv")
           for name in ["sinc3", "decimator", "loop_filter", "tsense_decim", "shape", "tcomp"]]
    subprocess.run(["iverilog", "-g2012", "-o", "replica.vvp", "replica_tb.sv"] + rtl,
                   cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "replica.vvp"], cwd=tmp_path, check=True, capture_output=True)
    lines = [line.split() for line in (tmp_path / "replica.txt").read_text().splitlines()]
    rtl_dither = [int(x[1]) for x in lines if x[0] == "d"]
    rtl_updates = [(int(x[1]), int(x[2])) for x in lines if x[0] == "u"]
    rtl_readings = [(int(x[1]), int(x[2])) for x in lines if x[0] == "m"]

    decimator, loop, tsense = logic.Decimator(), logic.LoopFilter(setting["preset"]), logic.TsenseDecim()
    dither, updates, readings = [], [], []
    for bit, tbit in zip(bits, tbits):
        dither.append(loop.strobe())
        cnt = decimator.push(int(bit))
        if cnt is not None:
            loop.update(cnt, setting["target"], setting["k_i"], decimator.full)
            updates.append((cnt, loop.acc))
        reading = tsense.push(int(tbit))
        if reading is not None:
            readings.append((reading, logic.tcomp(setting["a0"], setting["a1"],
                                                  setting["mu_t0"], reading)))
    assert len(rtl_updates) == n // 32 and len(rtl_readings) == 2
    assert rtl_dither == dither
    assert rtl_updates == updates
    assert rtl_readings == readings
    # the run must reach the clamps and both signs of the error to mean anything
    accs = [acc for _, acc in updates]
    assert min(accs) == 0 and max(accs) == logic.ACC_MAX or len(set(accs)) > 50


TSENSE_TB = """`timescale 1ns/1ps
module tsense_tb;
  localparam int N = {n};
  logic ck16 = 1'b0, rst_n = 1'b0, bit_valid = 1'b0, bit_t = 1'b0, mu_valid;
  logic [15:0] mu_t;
  logic bits [0:N-1];
  logic reading;
  int out;

  tsense_decim dut (.ck16, .rst_n, .bit_valid, .bit_t, .mu_t, .mu_valid);

  always #31.25 ck16 = ~ck16;

  initial begin
    $readmemb("tbits.mem", bits);
    out = $fopen("tsense.txt", "w");
    repeat (3) @(posedge ck16);
    rst_n <= 1'b1;
    for (int k = 0; k < N; k++) begin
      repeat (31) @(posedge ck16);
      bit_valid <= 1'b1;
      bit_t <= bits[k];
      #1 reading = dut.dump && dut.second;
      @(posedge ck16);
      bit_valid <= 1'b0;
      #1 if (reading) $fdisplay(out, "%0d %0d", k, mu_t);
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


def test_tsense_matches_the_rtl(tmp_path):
    import subprocess
    rng = np.random.default_rng(29)
    n = 1024 + 2048 * 9
    tbits = (rng.random(n) < 0.4).astype(int)
    # ones at every dump, where a bit weighs the whole period in the next window, then a
    # stretch of ones that clips the reading at full scale
    tbits[511::512] = 1
    tbits[-4096:] = 1
    (tmp_path / "tbits.mem").write_text("\n".join(map(str, tbits)) + "\n")
    (tmp_path / "tsense_tb.sv").write_text(TSENSE_TB.format(n=n))
    subprocess.run(["iverilog", "-g2012", "-o", "tsense.vvp", "tsense_tb.sv",
                    str(model.ROOT / "rtl" / "tsense_decim.sv")], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "tsense.vvp"], cwd=tmp_path, check=True, capture_output=True)
    rows = [[int(x) for x in line.split()] for line in (tmp_path / "tsense.txt").read_text().splitlines()]
    tsense = logic.TsenseDecim()
    readings = [[k, r] for k, bit in enumerate(tbits) if (r := tsense.push(int(bit))) is not None]
    assert len(readings) == 9 and readings[-1][1] == 0xFFFF
    assert rows == readings


SHAPE_TB = """`timescale 1ns/1ps
module shape_tb;
  localparam int N = {n};
  logic ck16 = 1'b0, rst_n = 1'b0, start = 1'b0, negative, done;
  logic signed [16:0] delta = '0;
  logic signed [16:0] deltas [0:N-1];
  logic [15:0] shaped;
  int cycles, out;

  shape dut (.ck16, .rst_n, .start, .delta, .scale(16'sd0), .use_scale(1'b0), .shaped, .scaled(),
             .negative, .done);

  always #31.25 ck16 = ~ck16;

  initial begin
    $readmemh("deltas.mem", deltas);
    out = $fopen("shape.txt", "w");
    repeat (3) @(posedge ck16);
    rst_n <= 1'b1;
    for (int k = 0; k < N; k++) begin
      @(posedge ck16);
      start <= 1'b1;
      delta <= deltas[k];
      // the delta is taken at this edge and must not be needed afterwards
      @(posedge ck16);
      start <= 1'b0;
      delta <= ~deltas[k];
      cycles = 0;
      #1;
      while (!done) begin
        @(posedge ck16);
        #1 cycles++;
      end
      $fdisplay(out, "%0d %0d %0d", negative, shaped, cycles);
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


def test_shape_matches_the_rtl(tmp_path):
    import subprocess
    rng = np.random.default_rng(23)
    # +-70000 go in clipped to the 17-bit port's 65535 and -65536, where the replica saturates too
    ends = [0, 1, -1, 2, -2, 65535, -65535, 70000, -70000, 34150, 34151, -13187, -62965, -65536]
    deltas = ends + list(rng.integers(-65536, 65536, 200)) + list(rng.integers(-8000, 30000, 100))
    port = [min(max(int(d), -65536), 65535) for d in deltas]
    (tmp_path / "deltas.mem").write_text("".join(f"{d & 0x1FFFF:05x}\n" for d in port))
    (tmp_path / "shape_tb.sv").write_text(SHAPE_TB.format(n=len(port)))
    subprocess.run(["iverilog", "-g2012", "-o", "shape.vvp", "shape_tb.sv",
                    str(model.ROOT / "rtl" / "shape.sv")], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "shape.vvp"], cwd=tmp_path, check=True, capture_output=True)
    rows = [[int(x) for x in line.split()] for line in (tmp_path / "shape.txt").read_text().splitlines()]
    assert len(rows) == len(deltas)
    shaped = [-magnitude if negative else magnitude for negative, magnitude, _ in rows]
    assert shaped == [logic.shape(d) for d in deltas]
    assert [negative for negative, _, _ in rows] == [int(d < 0) for d in deltas]
    # one result 96 cycles after start, and the case must reach both signs and the saturation
    assert {cycles for _, _, cycles in rows} == {96}
    assert min(shaped) < -20000 and max(shaped) == 65535


SEARCH_TB = """`timescale 1ns/1ps
module search_tb;
  localparam int N = {n};
  logic ck16 = 1'b0, rst_n = 1'b0, start = 1'b0, active = 1'b0, clear = 1'b0;
  logic bit_valid = 1'b0, bit_q = 1'b0;
  logic [4:0] band;
  logic change, done, stuck, freeze, restore, holdover, update, full;
  logic [15:0] cnt;
  logic bits [0:N-1];
  int restores, dones, stucks, out;

  decimator dec (.ck16, .rst_n, .clear, .bit_valid, .bit_q, .cnt, .update, .full);
  band_search search (.ck16, .rst_n, .start, .bit_valid, .bit_q, .target(16'd{target}),
                      .closed(1'b0), .blocked(1'b0), .applied(1'b0), .held_low(1'b0),
                      .held_high(1'b0), .band, .change, .done, .saturated(stuck), .jump(),
                      .jump_up(), .band_end(), .stepped());
  holdover hold (.ck16, .rst_n, .active, .clear, .bit_valid, .bit_q, .update, .freeze, .restore,
                 .holdover);

  always #31.25 ck16 = ~ck16;

  always @(posedge ck16) begin
    clear <= change;
    if (restore) restores <= restores + 1;
    if (done) dones <= dones + 1;
    if (stuck) stucks <= stucks + 1;
  end

  initial begin
    $readmemb("bits.mem", bits);
    out = $fopen("search.txt", "w");
    restores = 0; dones = 0; stucks = 0;
    repeat (3) @(posedge ck16);
    rst_n <= 1'b1;
    for (int k = 0; k < N; k++) begin
      repeat (20) @(posedge ck16);
      if (k == {start}) start <= 1'b1;
      if (k == {active}) active <= 1'b1;
      @(posedge ck16);
      start <= 1'b0;
      repeat (10) @(posedge ck16);
      bit_valid <= 1'b1;
      bit_q <= bits[k];
      @(posedge ck16);
      bit_valid <= 1'b0;
      repeat (25) @(posedge ck16);
      $fdisplay(out, "%0d %0d %0d %0d %0d %0d %0d", band, freeze, holdover, restores, dones,
                stucks, hold.run);
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


def search_rows_rtl(tmp_path, bits, setting):
    import subprocess
    (tmp_path / "bits.mem").write_text("\n".join(map(str, bits)) + "\n")
    (tmp_path / "search_tb.sv").write_text(SEARCH_TB.format(n=len(bits), **setting))
    rtl = [str(model.ROOT / "rtl" / f"{name}.sv") for name in ["sinc3", "decimator", "band_search", "holdover"]]
    subprocess.run(["iverilog", "-g2012", "-o", "search.vvp", "search_tb.sv"] + rtl,
                   cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "search.vvp"], cwd=tmp_path, check=True, capture_output=True)
    return [[int(x) for x in line.split()]
            for line in (tmp_path / "search.txt").read_text().splitlines()]


def search_rows_replica(bits, setting):
    decimator, search, holdover = logic.Decimator(), logic.BandSearch(), logic.Holdover()
    rows, restores, dones, stucks = [], 0, 0, 0
    for k, bit in enumerate(bits):
        if k == setting["start"]:
            search.start()
            decimator.clear()
            holdover.clear()
        changed = search.push(int(bit), setting["target"])
        update = decimator.push(int(bit)) is not None
        restores += holdover.push(int(bit), k >= setting["active"], update)
        dones += search.done
        stucks += search.saturated
        if changed:
            decimator.clear()
            holdover.clear()
        rows.append([search.band, int(holdover.freeze), int(holdover.holdover), restores, dones,
                     stucks, holdover.run])
    return rows


def test_search_and_holdover_match_the_rtl(tmp_path):
    rng = np.random.default_rng(5)
    n, start, active = 1600, 10, 400
    density = np.where(np.arange(n) < 90, 0.2, 0.62)
    bits = (rng.random(n) < density).astype(int)
    bits[700:790] = 1
    bits[1000:1030] = 0
    setting = dict(target=15000, start=start, active=active)
    rtl_rows = search_rows_rtl(tmp_path, bits, setting)
    rows = search_rows_replica(bits, setting)
    assert len(rtl_rows) == n
    assert rtl_rows == rows
    # the case must pass through a finished search, a freeze, a holdover and a release
    assert rows[-1][4] == 1 and rows[-1][3] >= 1 and any(r[2] for r in rows) and not rows[-1][1]


@pytest.mark.parametrize("pattern, target, band", [("alternate", 15871, 24), ("alternate", 15872, 8),
                                                    ("middle", 16384, 24), ("ends", 16384, 8)])
def test_search_margin_and_weights_in_the_rtl(tmp_path, pattern, target, band):
    count = {"alternate": [k % 2 for k in range(32)],
             "middle": [int(8 <= k < 24) for k in range(32)],
             "ends": [int(not 8 <= k < 24) for k in range(32)]}[pattern]
    bits = [0] * logic.SEARCH_SETTLE_BITS + count + [0] * 8
    setting = dict(target=target, start=0, active=len(bits))
    rtl_rows = search_rows_rtl(tmp_path, bits, setting)
    assert rtl_rows == search_rows_replica(bits, setting)
    assert rtl_rows[63][0] == band


TOP_TB = """`timescale 1ns/1ps
module top_tb;
  localparam int N = {n};
  logic ck16 = 1'b0, rst_n = 1'b0, d32 = 1'b0, bit_wb = 1'b0, bit_t = 1'b0;
  logic bus_sel = 1'b0, bus_we = 1'b0;
  logic [3:0] bus_addr = 4'h0;
  logic [15:0] bus_wdata = 16'h0, bus_rdata;
  logic [4:0] band;
  logic [9:0] fine;
  logic dither, demod_pre, cmp_ck, int_rst, bias_en, out_en, div_rst_n, locked, holdover, cal_fail;
  logic bits [0:N-1];
  logic tbits [0:N-1];
  logic [4:0] divider = 5'd0;
  logic ready = 1'b0, int_rst_last = 1'b0;
  int k = 0, resets = 0, strobes = 0, out;

  illorc_logic dut (.ck16, .rst_n, .ref_clk(1'b0), .d32, .bit_wb, .bit_t, .bus_sel, .bus_we,
                    .bus_addr, .bus_wdata, .band, .fine, .dither, .demod_pre, .cmp_ck, .int_rst,
                    .bias_en, .out_en, .div_rst_n, .locked, .holdover, .cal_fail, .bus_rdata);

  always #31.25 ck16 = ~ck16;

  always @(posedge ck16) begin
    divider <= divider + 5'd1;
    d32 <= divider >= 5'd16;
    int_rst_last <= int_rst;
    if (int_rst && !int_rst_last) resets <= resets + 1;
    if (dut.bit_valid) strobes <= strobes + 1;
  end

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(posedge ck16);
    bus_sel <= 1'b1; bus_we <= 1'b1; bus_addr <= addr; bus_wdata <= data;
    @(posedge ck16);
    bus_sel <= 1'b0; bus_we <= 1'b0;
  endtask

  initial begin
    $readmemb("bits.mem", bits);
    $readmemb("tbits.mem", tbits);
    out = $fopen("top.txt", "w");
    repeat (3) @(posedge ck16);
    rst_n <= 1'b1;
    repeat (4) @(posedge ck16);
    write(4'h3, 16'd{phase_sel} | 16'd{band_step} << 8);
    write(4'h5, 16'd{k_i});
    write(4'h6, 16'd{a0});
    write(4'h7, 16'd{a1});
    write(4'h8, 16'd{mu_t0});
    write(4'h9, 16'h0004);
    write(4'h0, 16'h{control:04x});
    // the strobes settle to one in 32 cycles once d32 has been seen to rise
    repeat (100) @(posedge ck16);
    ready <= 1'b1;
  end

  // new input bits well away from the sampling edge, one line after each bit strobe
  always @(posedge ck16) begin
    if (ready && dut.bit_valid && k < N) begin
      repeat (24) @(posedge ck16);
      $fdisplay(out, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", strobes - 1, band, fine,
                dut.loop_filter_0.dither, resets, locked, holdover, dut.freeze, dut.spread_offset,
                dut.band_end);
      bit_wb <= bits[k];
      bit_t <= tbits[k];
      k = k + 1;
      if (k == N) begin
        $fclose(out);
        $finish;
      end
    end
  end
endmodule
"""

TOP_SETTING = dict(phase_sel=7, k_i=700, a0=16000, a1=300, mu_t0=20000, control=0x1e, band_step=0)
CONTROL_SPREAD = 0x20


def delta_sigma(densities):
    """Bits of a second-order modulator following a density given bit by bit."""
    v1 = v2 = 0.0
    bits = []
    for density in densities:
        bits.append(int(v1 + 0.5 * v2 > 0))
        v1 += density - bits[-1]
        v2 += v1
    return np.array(bits)


def first_target(tbits, setting=TOP_SETTING):
    """tcomp's target from the first sensor reading of tbits."""
    tsense = logic.TsenseDecim()
    for tbit in tbits:
        if tsense.push(int(tbit)) is not None:
            return logic.tcomp(setting["a0"], setting["a1"], setting["mu_t0"], tsense.mu_t)
    raise ValueError("no sensor reading in the case")


def top_case(name):
    """bit_wb and bit_t of one case of the top comparison."""
    rng = np.random.default_rng(17)
    if name == "random":
        n = 1024 + 5 * 64 + 32 * 24
        density = np.where(np.arange(n) < 1024 + 100, 0.2, 0.55)
        return (rng.random(n) < density).astype(int), (rng.random(n) < 0.4).astype(int)
    if name in ("band_step", "band_step_spread"):
        # lock, then a density the code cannot follow: band steps to slower bands, a run of 30
        # equal bits inside a held count, then the other way to faster bands
        tbits = delta_sigma(np.full(8000, 0.4))
        target = first_target(tbits) - (logic.MEAN_OFFSET if name == "band_step_spread" else 0)
        density = np.full(tbits.size, target / 32768)
        density[:1124] = 0.2
        density[2200:4600] += 0.1
        density[4600:] -= 0.1
        bits = delta_sigma(density)
        bits[3650:3680] = 1
        return bits, tbits
    if name in ("lock", "spread"):
        # lock, lose it on a far density, lock again, then a freeze, a holdover and a second
        # sensor reading that moves the target at an update
        tbits = delta_sigma(np.where(np.arange(5300) < 2000, 0.4, 0.45))
    else:
        tbits = delta_sigma(np.full(3800, 0.4))
    # with the spread on, the loop's target carries the offset of the profile's mean
    offset = -logic.MEAN_OFFSET if name == "spread" else 0
    density = np.full(tbits.size, (first_target(tbits) + offset) / 32768)
    density[:1124] = 0.2
    if name in ("lock", "spread"):
        density[1900:2100] = 0.62
        bits = delta_sigma(density)
        bits[2600:2630] = 1
        bits[3000:3080] = 0
    else:
        # stuck through the first search and its first repeat, clean before the second
        bits = delta_sigma(density)
        bits[1024:2200] = 1
    return bits, tbits


def run_top(tmp_path, bits, tbits, setting=TOP_SETTING):
    import subprocess
    n = bits.size
    (tmp_path / "bits.mem").write_text("\n".join(map(str, bits)) + "\n")
    (tmp_path / "tbits.mem").write_text("\n".join(map(str, tbits)) + "\n")
    (tmp_path / "top_tb.sv").write_text(TOP_TB.format(n=n, **setting))
    rtl = sorted(str(path) for path in (model.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "top.vvp", "top_tb.sv"] + rtl,
                   cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", "top.vvp"], cwd=tmp_path, check=True, capture_output=True)
    rows = [[int(x) for x in line.split()]
            for line in (tmp_path / "top.txt").read_text().splitlines()]
    assert len(rows) == n and rows[0][0] < 8
    assert [r[0] for r in rows] == list(range(rows[0][0], rows[0][0] + n))
    return rows


def replay_top(rtl_rows, bits, tbits, setting=TOP_SETTING):
    """The replica's rows for the strobes that the RTL logged."""
    chip = logic.Logic(setting["phase_sel"], setting["k_i"], setting["a0"], setting["a1"],
                       setting["mu_t0"], spread=bool(setting["control"] & CONTROL_SPREAD),
                       band_step=setting["band_step"])
    rows, resets = {}, 0
    # strobes up to the first logged one sample the level held from reset
    skipped = rtl_rows[0][0] + 1
    inputs = [(0, 0)] * skipped + list(zip(bits, tbits))[:bits.size - 1]
    for index, (bit, tbit) in enumerate(inputs):
        dither = chip.step(int(bit), int(tbit))
        resets += chip.int_rst
        rows[index] = [index, chip.band, chip.fine, dither, resets, int(chip.lock.locked),
                       int(chip.holdover.holdover), int(chip.holdover.freeze), chip.spread.offset,
                       int(chip.search.band_end)]
    return rows, chip


@pytest.mark.parametrize("case", ["random", "lock", "stuck", "spread", "band_step",
                                  "band_step_spread"])
def test_logic_replica_matches_the_rtl_top(tmp_path, case):
    bits, tbits = top_case(case)
    spread = case in ("spread", "band_step_spread")
    setting = dict(TOP_SETTING, control=TOP_SETTING["control"] | CONTROL_SPREAD * spread,
                   band_step=120 * case.startswith("band_step"))
    rtl_rows = run_top(tmp_path, bits, tbits, setting)
    rows, chip = replay_top(rtl_rows, bits, tbits, setting)
    mismatch = [(r, rows[r[0]]) for r in rtl_rows if r != rows[r[0]]]
    assert not mismatch, f"first mismatch, rtl against replica: {mismatch[0]}"

    # each case must pass through the events that it is there for
    rows = np.array(list(rows.values()))
    band, fine, resets, locked, holdover, freeze = rows[:, [1, 2, 4, 5, 6, 7]].T
    rises = lambda x: int(np.count_nonzero(np.diff(x) == 1))
    if case == "random":
        assert resets[-1] == 6 and len(set(fine)) > 3
    elif case in ("lock", "spread"):
        assert resets[-1] == 6 and rises(locked[:5100]) == 3 and rises(holdover) == 1
        assert rises(freeze) == 2 and not freeze[-1] and not holdover[-1]
        assert len(set(fine[5150:])) > 3
        # the spread's code walks its triangle, 16 bits a period, whenever the loop runs
        steps = np.count_nonzero(np.diff(fine[4000:4096]))
        assert steps > 60 if case == "spread" else steps < 10
        offsets = rows[:, 8]
        assert (offsets[-1], len(set(offsets))) == ((-279, 4) if case == "spread" else (0, 1))
    elif case == "stuck":
        # two failed searches wait in band 0 without holdover, and the third locks
        assert resets[-1] == 18 and band[1700] == 0 and not holdover.any()
        assert locked[-1] and not freeze.any()
    else:
        # one step to a slower band, a held count cleared by the run of 30 bits, one step back,
        # and then the code held at the top of band 0 with no faster band left
        assert [step[1:] for step in chip.steps] == [(0, 1), (1, 2), (2, 1), (1, 0)]
        assert rises(freeze) == 1 and not holdover.any() and chip.steps[1][0] > 4000
        assert rows[-1, 9] == 1 and not rows[:7000, 9].any()


TRIM_TB = """`timescale 1ns/1ps
module trim_tb;
  logic ck16 = 1'b0, ref_clk = 1'b0, rst_n = 1'b0, start_first = 1'b0, start_second = 1'b0;
  logic bit_valid = 1'b0, bit_q = 1'b0, clear = 1'b0;
  logic [15:0] cnt, mu_t = 16'd{mu_first};
  logic update, full, busy, trim_clear, write, fail;
  logic [4:0] band, phase_sel, phase_sel_result;
  logic [15:0] acc, k_i, a0, a1, mu_t0, kdco_delta, target, shaped;
  logic [7:0] band_step;
  logic signed [16:0] mu_delta;
  logic shape_request, shape_taken, shaped_done;
  int first_ppm [0:31] = '{{{first}}};
  int second_ppm [0:31] = '{{{second}}};
  logic second = 1'b0;
  int cycle = 0, out;
  real half_ns = 31.25, v1 = 0.0, v2 = 0.0, density;

  trim dut (.ck16, .rst_n, .ref_clk, .start_first, .start_second, .update, .full, .cnt, .mu_t,
            .mu_delta, .shape_taken, .shaped, .shaped_done, .shape_request,
            .busy, .band, .acc, .phase_sel, .clear(trim_clear), .write, .phase_sel_result, .k_i,
            .a0, .a1, .mu_t0, .kdco_delta, .band_step, .fail);
  // the trim borrows tcomp's shape unit, here with a target that nothing reads
  tcomp tc (.ck16, .rst_n, .a0(16'd16384), .a1(16'd100), .mu_t0(16'd30000), .mu_t,
            .offset(16'sd0), .borrow(shape_request), .mu_borrow(mu_t0), .target,
            .delta(mu_delta), .borrow_start(shape_taken), .shaped, .borrow_done(shaped_done));
  decimator dec (.ck16, .rst_n, .clear, .bit_valid, .bit_q, .cnt, .update, .full);

  // ring law of the replica's counting test, and a ref_clk that never lines up with it.
  // band and acc are unknown until the first edge applies the reset.
  always @(band, acc) begin
    if (^{{band, acc}} === 1'bx)
      half_ns = 31.25;
    else
      half_ns = 0.5e9 / (20.0e6 * $pow(0.96, band) * (1.0 + 0.2 * (acc / 65536.0 - 0.5)));
  end
  always #(half_ns) ck16 = ~ck16;
  always #500.0173 ref_clk = ~ref_clk;

  // a second-order modulator at the window's density, reset with the decimator
  always @(posedge ck16) begin
    clear <= trim_clear;
    cycle <= cycle == 31 ? 0 : cycle + 1;
    bit_valid <= cycle == 31;
    if (trim_clear) begin
      v1 = 0.0;
      v2 = 0.0;
    end else if (cycle == 31) begin
      density = (second ? second_ppm[phase_sel] : first_ppm[phase_sel]) / 1.0e6;
      bit_q <= v1 + 0.5 * v2 > 0.0;
      v1 = v1 + density - (v1 + 0.5 * v2 > 0.0 ? 1.0 : 0.0);
      v2 = v2 + v1;
    end
  end

  always @(posedge ck16) begin
    if (dut.measured)
      $fdisplay(out, "m %0d %0d %0d %0d", band, acc, dut.window, dut.cycles);
    if (dut.state == 4'd6 && update && full) begin
      $fdisplay(out, "c %0d %0d", phase_sel, cnt);
      if (dut.window_done)
        $fdisplay(out, "d %0d %0d %0d", phase_sel, dut.density, dut.counts);
    end
    if (fail)
      $fdisplay(out, "f");
  end

  initial begin
    out = $fopen("trim.txt", "w");
    #100 rst_n = 1'b1;
    @(posedge ck16) start_first <= 1'b1;
    @(posedge ck16) start_first <= 1'b0;
    @(posedge ck16);
    wait (!busy);
    $fdisplay(out, "p");
    second <= 1'b1;
    mu_t <= 16'd{mu_second};
    @(posedge ck16) start_second <= 1'b1;
    @(posedge ck16) start_second <= 1'b0;
    @(posedge ck16);
    wait (!busy);
    repeat (4) @(posedge ck16);
    $fdisplay(out, "r %0d %0d %0d %0d %0d %0d %0d", phase_sel_result, k_i, a0, a1, mu_t0, kdco_delta,
              band_step);
    $fclose(out);
    $finish;
  end
endmodule
"""


def run_trim(tmp_path, setting):
    import subprocess
    fields = {name: ", ".join(str(int(round(d * 1e6))) for d in setting[name])
              for name in ("first", "second")}
    (tmp_path / "trim_tb.sv").write_text(TRIM_TB.format(mu_first=setting["mu_t"][0],
                                                        mu_second=setting["mu_t"][1], **fields))
    rtl = [str(model.ROOT / "rtl" / f"{name}.sv")
           for name in ["trim", "tcomp", "shape", "divider", "sinc3", "decimator"]]
    subprocess.run(["iverilog", "-g2012", "-o", "trim.vvp", "trim_tb.sv"] + rtl,
                   cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", "trim.vvp"], cwd=tmp_path, check=True, capture_output=True)
    lines = [line.split() for line in (tmp_path / "trim.txt").read_text().splitlines()]
    split = lines.index(["p"])
    return lines[:split], lines[split + 1:]


def replay_point(lines):
    """The replica's trim point fed with the counts that the RTL took, in order."""
    measures = [[int(x) for x in line[1:]] for line in lines if line[0] == "m"]
    windows = {0: logic.SHORT_WINDOW, 1: logic.LONG_WINDOW, 2: logic.CHECK_WINDOW}
    asked = []

    def cycles_at(band, acc, window):
        asked.append([band, acc, window])
        return measures[len(asked) - 1][3]

    band, acc, offset = logic.trim_band_and_code(cycles_at)
    kdco_delta = logic.trim_kdco(cycles_at, band, acc)
    step_count = logic.trim_band_step(cycles_at, band, acc, offset)
    assert asked == [[b, a, windows[w]] for b, a, w, _ in measures]

    counts, densities = {}, {}
    for line in lines:
        if line[0] == "c":
            counts.setdefault(int(line[1]), []).append(int(line[2]))
        elif line[0] == "d":
            phase_sel, density, used = map(int, line[1:])
            densities[phase_sel] = logic.trim_window_density(counts[phase_sel], offset)[0]
            assert (densities[phase_sel], len(counts[phase_sel])) == (density, used + 1)
    assert sorted(densities) == list(range(32))
    return dict(band=band, acc=acc, offset=offset, kdco_delta=kdco_delta, step_count=step_count,
                densities=[densities[k] for k in range(32)],
                long_windows=sum(len(c) == logic.WINDOW_COUNTS + 1 for c in counts.values()))


def test_trim_replica_matches_the_rtl(tmp_path):
    # about 0.55 in density a window, so one or two windows are legal at each point
    first = [min(max(0.5 + 0.55 * (6.6 - k), 0.0), 1.0) for k in range(32)]
    second = [min(max(0.5 + 0.55 * (6.9 - k), 0.0), 1.0) for k in range(32)]
    setting = dict(first=first, second=second, mu_t=(20000, 45000))
    first_lines, second_lines = run_trim(tmp_path, setting)
    assert not any(line[0] == "f" for line in first_lines + second_lines)
    points = [replay_point(first_lines), replay_point(second_lines)]
    for point, mu_t in zip(points, setting["mu_t"]):
        point["mu_t"] = mu_t
        assert point["band"] == 5 and abs(point["offset"]) <= logic.FREQ_TOLERANCE
    result = logic.trim_result(*points)
    registers = [int(x) for x in second_lines[-1][1:]]
    assert second_lines[-1][0] == "r"
    assert registers == [result["phase_sel"], result["k_i"], result["a0"], result["a1"],
                         result["mu_t0"], points[1]["kdco_delta"], result["band_step"]]
    # the ring law's band step is 4%, about 655 counts, or some 210 codes at 0.02% a code
    assert all(600 < point["step_count"] < 700 for point in points)
    assert 190 < result["band_step"] < 230
    # the case must measure a legal window over sixteen counts at each point, refer the
    # densities to 16 MHz by a non-zero offset and reach a slope
    assert all(point["long_windows"] == 1 for point in points)
    assert any(point["offset"] for point in points) and logic.signed16(result["a1"]) > 0


def test_trim_keeps_two_windows_in_the_rtl(tmp_path):
    # a quarter in density a window, so windows 5, 6 and 7 are legal at the first point.
    # Window 7 scores best over both points, but only 5 and 6 are kept, and 6 wins.
    first = [min(max(0.5 + 0.25 * (6.1 - k), 0.0), 1.0) for k in range(32)]
    second = [min(max(0.5 + 0.25 * (7.0 - k), 0.0), 1.0) for k in range(32)]
    setting = dict(first=first, second=second, mu_t=(20000, 45000))
    first_lines, second_lines = run_trim(tmp_path, setting)
    assert not any(line[0] == "f" for line in first_lines + second_lines)
    points = [replay_point(first_lines), replay_point(second_lines)]
    for point, mu_t in zip(points, setting["mu_t"]):
        point["mu_t"] = mu_t
    assert [point["long_windows"] for point in points] == [3, 3]
    result = logic.trim_result(*points)
    registers = [int(x) for x in second_lines[-1][1:]]
    assert registers == [result["phase_sel"], result["k_i"], result["a0"], result["a1"],
                         result["mu_t0"], points[1]["kdco_delta"], result["band_step"]]
    scores = [max(abs(d1 - logic.DENSITY_HALF), abs(d2 - logic.DENSITY_HALF))
              for d1, d2 in zip(points[0]["densities"], points[1]["densities"])]
    assert result["phase_sel"] == 6 and min(range(32), key=scores.__getitem__) == 7
