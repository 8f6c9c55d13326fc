import numpy as np
import pytest

from illorc import fits, spice
from illorc.params import CornerParams, sources_digest

Error = spice.SimulationError


# deck text

def test_number_list_brackets_negatives():
    assert fits.number_list([27, -40, 1.8]) == "27 (-40) 1.8"


def test_replace_block_swaps_lines_up_to_blank():
    text = "a\n* point list\nold 1\nold 2\n\nrest\n"
    out = fits.replace_block(text, "point list", ["new"])
    assert out == "a\n* point list\nnew\n\nrest\n"


@pytest.mark.parametrize("text", ["a\nb\n", "* point list\n\nrest\n"])
def test_replace_block_needs_marker_and_lines(text):
    with pytest.raises(Error):
        fits.replace_block(text, "point list", ["new"])


def test_lines_of_reads_and_rejects():
    log = "x\npoint 1 2\npoint 3 4\n"
    assert fits.lines_of(log, "point", 2).tolist() == [[1, 2], [3, 4]]
    with pytest.raises(Error):
        fits.lines_of("point 1 2 3\n", "point", 2)
    with pytest.raises(Error):
        fits.lines_of("point 1 x\n", "point", 2)
    with pytest.raises(Error):
        fits.lines_of("nothing\n", "point", 2)


# tuning points

POINTS = [(27.0, 1.8, 0, 1023), (-40.0, 1.71, 31, 0)]


def test_point_lines_pad_a_single_point():
    lines = fits.point_lines(POINTS[:1], 40e-9)
    assert "let count = 1" in lines
    assert "compose bands values 0 0" in lines


def test_parse_points_in_order():
    log = "point 27 1.8 0 1023 2.6e7 1\npoint -40 1.71 31 0 9.5e6 2\n"
    assert fits.parse_points(log, POINTS).tolist() == [2.6e7, 9.5e6]


@pytest.mark.parametrize("log", [
    "point 27 1.8 0 1023 2.6e7 1\n",
    "point 27 1.8 0 1023 2.6e7 1\npoint -13 1.71 31 0 9.5e6 2\n",
    "point 27 1.8 0 1023 2.6e7 1\npoint unsettled -40 1.71 31 0\npoint -40 1.71 31 0 9.5e6 6\n",
    "point 27 1.8 0 1023 2.6e7 1\npoint -40 1.71 31 0 0 2\n",
])
def test_parse_points_rejects_missing_moved_unsettled_or_zero(log):
    with pytest.raises(Error):
        fits.parse_points(log, POINTS)


def test_snake_keeps_neighbours_one_band_apart():
    assert fits.snake([0, 1, 2], [0, 1023]) == [(0, 0), (1, 0), (2, 0), (2, 1023), (1, 1023),
                                                (0, 1023)]


def table_from(rows):
    return {(b, c): f for b, row in enumerate(rows) for c, f in zip([0, 1023], row)}


@pytest.mark.parametrize("rows, band", [
    ([[17e6, 21e6], [15.5e6, 19e6], [13e6, 16.2e6]], 1),
    ([[13e6, 16.2e6], [15.5e6, 19e6], [17e6, 21e6]], 1),
    ([[14e6, 17e6], [15.9e6, 19e6]], 0),
    ([[15.9e6, 19e6], [14e6, 17e6]], 1),
])
def test_lock_band_centres_the_target_in_either_order(rows, band):
    assert fits.lock_band(table_from(rows), 16e6) == band


@pytest.mark.parametrize("rows", [[[17e6, 21e6], [16.5e6, 20e6]], [[17e6, 15e6], [13e6, 16.5e6]]])
def test_lock_band_rejects_unreachable_or_falling(rows):
    with pytest.raises(Error):
        fits.lock_band(table_from(rows), 16e6)


def test_fine_codes_hold_grid_ends_and_lock():
    codes = fits.fine_codes(700.4)
    assert codes[0] == 0 and codes[-1] == 1023 and 700 in codes and 512 in codes
    assert codes == sorted(set(codes))
    assert 517 not in fits.fine_codes(517.2) and 512 in fits.fine_codes(517.2)


def test_drift_grid_relative_to_corner_point():
    freqs = [10, 20, 30, 40, 50, 60, 70, 80, 90]
    grid = fits.drift_grid(freqs, [-40, 27, 85], [1.71, 1.8, 1.89], 85, 1.71)
    assert grid[2, 0] == 1.0
    assert grid[0, 2] == pytest.approx(30 / 70)
    with pytest.raises(Error):
        fits.drift_grid(freqs, [-40, 27, 85], [1.71, 1.8, 1.89], 50, 1.8)


# bridge

def test_bridge_table_unwraps_phase():
    rows = [[27, 400e3, 3.0, 1e-6], [27, 500e3, -3.1, 1e-6],
            [85, 400e3, 0.1, 1e-6], [85, 500e3, 0.0, 1e-6]]
    freqs, phases = fits.bridge_table(rows, [27, 85])
    assert freqs.tolist() == [400e3, 500e3]
    assert phases[0, 1] == pytest.approx(2 * np.pi - 3.1)
    assert phases[1].tolist() == [0.1, 0.0]


@pytest.mark.parametrize("rows", [
    [[27, 400e3, 0.1, 1e-6], [27, 500e3, 0.0, 1e-6], [85, 400e3, 0.1, 1e-6], [85, 510e3, 0, 1e-6]],
    [[27, 400e3, 0.1, 1e-6], [27, 500e3, 0.0, 1e-6]],
    [[27, 400e3, 0.1, 1e-6], [27, 500e3, 0.0, 0.0], [85, 400e3, 0.1, 1e-6], [85, 500e3, 0, 1e-6]],
])
def test_bridge_table_rejects_uneven_missing_or_dead(rows):
    with pytest.raises(Error):
        fits.bridge_table(rows, [27, 85])


def test_phase_at_interpolates_in_log_frequency():
    assert fits.phase_at([400e3, 625e3], [0.2, -0.2], 500e3) == pytest.approx(0.0, abs=1e-12)


# phasegen

def test_skew_table_means_edges_and_drives():
    rows = [[t, v, 10e-12 + k * 1e-12, 20e-12, 80.0, 40.0 + k]
            for k, (t, v) in enumerate([(t, v) for t in (-40, 85) for v in (1.71, 1.89)])]
    skew, resistance = fits.skew_table(rows, [-40, 85], [1.71, 1.89])
    assert skew[1, 0] == pytest.approx(16e-12)
    assert resistance[0, 1] == pytest.approx(60.5)


@pytest.mark.parametrize("rows", [
    [[-40, 1.71, 1e-11, 1e-11, 80, 40]],
    [[-40, 1.71, 1e-11, 1e-11, 80, 40], [85, 1.8, 1e-11, 1e-11, 80, 40]],
    [[-40, 1.71, 1e-11, 1e-11, -80, 40], [85, 1.71, 1e-11, 1e-11, 80, 40]],
    [[-40, 1.71, 1e-11, 1e-11, 80, 40], [85, 1.71, 1e-6, 1e-11, 80, 40]],
])
def test_skew_table_rejects_gaps_strays_and_nonsense(rows):
    with pytest.raises(Error):
        fits.skew_table(rows, [-40, 85], [1.71])


# sensor

TSENSE = """.subckt tsense ck itsense bit_t vdd vss
xr_gp_top vdd sum sky130_fd_pr__res_generic_po w=2 l=3982 $ note
xr_hp_bot sum vss vss sky130_fd_pr__res_high_po w=2 l=614
xm_tail tail itsense vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
.ends tsense
"""


def test_sensor_arms_copies_resistors_only():
    text = fits.sensor_arms("* other\n" + TSENSE)
    assert text.startswith(".subckt tsense_arms vdd sum reference dac vss")
    assert "xr_gp_top" in text and "xr_hp_bot" in text and "xm_tail" not in text


@pytest.mark.parametrize("text", ["* nothing\n", TSENSE.replace("vdd sum sky", "vdd other sky")])
def test_sensor_arms_rejects_missing_block_or_foreign_node(text):
    with pytest.raises(Error):
        fits.sensor_arms(text)


def test_balance_curve_checks_range_and_order():
    temps, density = fits.balance_curve([[-40, 0.1, 1.0], [27, 0.4, 1.0], [85, 0.6, 1.0]])
    assert temps.tolist() == [-40, 27, 85] and density[1] == 0.4
    for rows in ([[-40, 0.1, 1], [27, 0.5, 1], [85, 0.4, 1]], [[-40, 0.1, 1], [27, 1.2, 1], [85, 1.3, 1]],
                 [[27, 0.1, 1], [-40, 0.2, 1], [85, 0.3, 1]]):
        with pytest.raises(Error):
            fits.balance_curve(rows)


# modulator

def test_phase_sel_and_window_error_at_zero_phase():
    assert fits.phase_sel_for(0.0) == 7
    assert fits.window_error(0.0, 7) == pytest.approx(0.0)
    # a current lagging by one window step moves the pair one step later
    assert fits.phase_sel_for(-np.pi / 16) == 8
    assert fits.window_error(-0.01, 7) == pytest.approx(0.01)


def modulator_frames(density, frames, c=-0.3, a=1.0):
    """Bits of a first-order loop at the density, and int1 stepping by c + a * bit."""
    bits, state, x = [], [], 0.0
    accumulator = 0.0
    for _ in range(frames):
        accumulator += density
        bit = int(accumulator >= 1.0)
        accumulator -= bit
        state.append(x)
        bits.append(bit)
        x += -a * density + a * bit
    return np.array(bits), np.array(state)


def test_balance_density_known_answer():
    bits, state = modulator_frames(0.37, 40)
    assert fits.balance_density(bits, state) == pytest.approx(0.37, abs=1e-9)


def test_balance_density_ignores_a_bit_sampled_next_to_its_decision():
    bits, state = modulator_frames(0.37, 40)
    shifted = bits.copy()
    shifted[17] = 1 - shifted[17]
    assert fits.balance_density(shifted, state) == pytest.approx(0.37, abs=1e-9)


def test_balance_density_rejects_steps_of_one_sign():
    bits = np.array([0, 1, 0, 1, 0, 1, 0, 1.0])
    with pytest.raises(Error):
        fits.balance_density(bits, np.cumsum(np.where(bits > 0, 2.0, 1.0)))


@pytest.mark.parametrize("bits, state", [
    (np.zeros(10), np.arange(10.0)),
    (np.array([0, 1, 0]), np.zeros(3)),
    (np.array([0, 1, 2, 1, 0]), np.zeros(5)),
])
def test_balance_density_rejects_saturated_short_or_garbled(bits, state):
    with pytest.raises(Error):
        fits.balance_density(bits, state)


def test_recovery_frames_counts_to_the_envelope():
    settled = np.tile([0.1, -0.1], 8)
    state = np.concatenate([[2.0, 1.0, 0.5], settled])
    assert fits.recovery_frames(state) == 3
    assert fits.recovery_frames(settled) == 0
    with pytest.raises(Error):
        fits.recovery_frames(state[:10])


def test_modulator_fit_gain_offset_and_sign():
    n_a, n_s, n_b = 20, 8, 22
    step = 2 * np.pi * 2 / 64
    early, late = 0.40, 0.40 + 2.5 * step
    bits_a, int1_a = modulator_frames(early, n_a)
    bits_b, int1_b = modulator_frames(late, n_b)
    bits = np.concatenate([bits_a, np.zeros(n_s), bits_b])
    int1 = np.concatenate([int1_a, np.zeros(n_s), int1_b])
    int2 = np.concatenate([[3.0, 2.0], np.tile([0.1, -0.1], 9), np.full(n_s, 5.0),
                           [4.0], np.tile([0.1, -0.1], 10), [0.1]])
    fit = fits.modulator_fit((bits, int1, int2), n_a, n_s, step, error_mid=0.02)
    assert fit["gain"] == pytest.approx(2.5, rel=1e-6)
    assert fit["offset"] == pytest.approx(0.5 * (early + late) - 0.5 - 2.5 * 0.02, abs=1e-9)
    assert fit["reset_recovery"] == 2 and fit["recovery"] == 1

    # early and late swapped: the density would fall with the phase error
    swapped = (np.concatenate([bits_b[:n_a], np.zeros(n_s), bits_a, bits_a[:2]]),
               np.concatenate([int1_b[:n_a], np.zeros(n_s), int1_a, int1_a[:2]]), int2)
    with pytest.raises(Error):
        fits.modulator_fit(swapped, n_a, n_s, step, error_mid=0.02)


def test_frame_samples_reads_bits_and_states():
    cycle = 1 / 16e6
    t = np.arange(0, 4 * 32 * cycle, cycle / 8)
    frame = np.floor(t / (32 * cycle))
    phase = t - frame * 32 * cycle
    # ramps a quarter cycle long, so the rise crosses half supply at 3.125 cycles
    rise = np.clip((phase - 3 * cycle) / (cycle / 4), 0, 1)
    fall = np.clip((phase - 5 * cycle) / (cycle / 4), 0, 1)
    cmp_ck = 1.8 * (rise - fall)
    bit = np.where(frame % 2 == 1, 1.8, 0.0)
    int1 = t * 1e3
    times, bits, state1, state2 = fits.frame_samples(t, cmp_ck, bit, int1, -int1, 1.8, 4 * cycle)
    assert bits.tolist() == [0, 1, 0, 1]
    assert state1[1] == pytest.approx((32 + 3.125 + 4) * cycle * 1e3 - 2e-6, rel=1e-6)
    assert state2[0] == pytest.approx(-state1[0])
    with pytest.raises(Error):
        fits.frame_samples(t[:20], cmp_ck[:20], bit[:20], int1[:20], int1[:20], 1.8, 4 * cycle)


# parameter files

def test_params_round_trip(tmp_path):
    params = CornerParams(corner="tt", vdd=1.8, temp=27.0, bands=[0, 1], codes=[0, 1023],
                          freq_hz=[[2e7, 2.5e7], [1.9e7, 2.4e7]], mod_gain_per_rad=2.5)
    path = tmp_path / "plant.json"
    params.to_json(path, "a generator")
    assert path.read_text().startswith('{\n "generated_by": "a generator"')
    again = CornerParams.from_json(path)
    assert again.freq_hz == params.freq_hz and again.mod_gain_per_rad == 2.5


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_plants_are_whole(corner):
    path = spice.ROOT / "tests" / "cases" / f"plant_{corner}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run python3 -m illorc.fits --write-plant {corner}")
    params = CornerParams.from_json(path)
    assert params.corner == corner
    freqs = np.array(params.freq_hz)
    assert freqs.shape == (32, 2) and np.all(freqs[:, 1] > freqs[:, 0])
    assert np.isfinite(params.mod_gain_per_rad) and params.mod_gain_per_rad > 0
    assert len(params.sensor_temps) == len(params.sensor_density) > 2
    assert np.array(params.drift).shape == (3, 3)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_plants_come_from_the_present_blocks(corner):
    params = CornerParams.from_json(spice.ROOT / "tests" / "cases" / f"plant_{corner}.json")
    assert params.sources_digest == sources_digest(), (
        f"plant_{corner}.json was measured from other blocks or fit benches: run make plant")


def test_sources_digest_follows_every_source(tmp_path):
    for name in ("blocks/ring.sp", "blocks/pdsm.sp", "layout/frontend.py", "benches/fit_bridge.sp"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(f"{name}\n")
    first = sources_digest(tmp_path)
    assert len(first) == 64 and first == sources_digest(tmp_path)
    for name in ("blocks/pdsm.sp", "layout/frontend.py", "benches/fit_bridge.sp"):
        text = (tmp_path / name).read_text()
        (tmp_path / name).write_text(text + "x\n")
        assert sources_digest(tmp_path) != first, name
        (tmp_path / name).write_text(text)
    assert sources_digest(tmp_path) == first
    (tmp_path / "benches" / "ring.sp").write_text("a bench outside the plant\n")
    assert sources_digest(tmp_path) == first
    (tmp_path / "blocks" / "pdsm.sp").rename(tmp_path / "blocks" / "modulator.sp")
    assert sources_digest(tmp_path) != first


def test_sources_digest_without_sources_fails(tmp_path):
    with pytest.raises(ValueError):
        sources_digest(tmp_path)


def test_range_figures_from_params():
    params = CornerParams(corner="tt", vdd=1.8, temp=27.0, bands=[0, 1, 2], codes=[0, 1023],
                          freq_hz=[[20e6, 25e6], [19e6, 24e6], [18e6, 23e6]])
    figures = fits.range_figures(params)
    assert figures["dco_fmin_mhz"] == pytest.approx(18.0)
    assert figures["dco_fmax_mhz"] == pytest.approx(25.0)
    assert figures["dco_overlap_pct"] == pytest.approx(100 * (24 - 20) / 20)


def test_modulator_fit_skips_frames_before_the_reset():
    n_a, n_s, n_b = 20, 8, 22
    step = 2 * np.pi * 2 / 64
    bits_a, int1_a = modulator_frames(0.40, n_a)
    bits_b, int1_b = modulator_frames(0.65, n_b)
    int2 = np.concatenate([[3.0, 2.0], np.tile([0.1, -0.1], 9), np.full(n_s, 5.0),
                           [4.0], np.tile([0.1, -0.1], 10), [0.1]])
    frames = (np.concatenate([bits_a, np.zeros(n_s), bits_b]),
              np.concatenate([int1_a, np.zeros(n_s), int1_b]), int2)
    plain = fits.modulator_fit(frames, n_a, n_s, step, 0.0)
    early = (np.concatenate([[1, 1], frames[0]]), np.concatenate([[9.0, -9.0], frames[1]]),
             np.concatenate([[7.0, -7.0], int2]))
    shifted = fits.modulator_fit(early, n_a + 2, n_s, step, 0.0, n_pre=3)
    assert shifted["gain"] == pytest.approx(plain["gain"])
    assert shifted["reset_recovery"] == plain["reset_recovery"] == 2


def test_saturation_hold_counts_to_the_first_other_bit():
    assert fits.saturation_hold([0, 0, 0, 1, 0, 1], 0) == 3
    assert fits.saturation_hold([1, 1, 0, 1], 1) == 2
    assert fits.saturation_hold([1, 0], 0) == 0
    for bits, saturated in (([0, 0, 0], 0), ([0, 2, 1], 0), ([0, 1], 3)):
        with pytest.raises(Error):
            fits.saturation_hold(bits, saturated)


def test_modulator_fit_needs_a_saturation():
    n_a, n_s, n_b = 20, 8, 22
    bits_a, int1_a = modulator_frames(0.40, n_a)
    bits_b, int1_b = modulator_frames(0.65, n_b)
    toggling = np.tile([0, 1], n_s // 2)
    frames = (np.concatenate([bits_a, toggling, bits_b]),
              np.concatenate([int1_a, np.zeros(n_s), int1_b]),
              np.concatenate([np.tile([0.1, -0.1], 10), np.zeros(n_s), np.tile([0.1, -0.1], 11)]))
    with pytest.raises(Error):
        fits.modulator_fit(frames, n_a, n_s, 0.2, 0.0)


# sensor converter

def converter_rows(density, count=64, step=0.24, start=0.8):
    rows, level = [], start
    for edge in range(count):
        bit = 1 if level > 0.9 else 0
        rows.append((edge, level, bit))
        level += step * (density - bit)
    return rows


@pytest.mark.parametrize("density", [0.11, 0.383, 0.5, 0.83])
def test_converter_density_known_answer(density):
    rows = converter_rows(density)
    assert fits.converter_density(rows) == pytest.approx(density, abs=1e-9)
    flipped = [(edge, -level, 1 - bit) for edge, level, bit in rows]
    assert fits.converter_density(flipped) == pytest.approx(1 - density, abs=1e-9)
    ones = np.mean([bit for _, _, bit in rows[:-1]])
    assert abs(ones - density) > 1e-4


@pytest.mark.parametrize("garble", ["short", "gap", "analog_bit", "one_value", "sign"])
def test_converter_density_garbled_fails(garble):
    rows = converter_rows(0.4)
    if garble == "short":
        rows = rows[:7]
    elif garble == "gap":
        rows = rows[:10] + rows[11:]
    elif garble == "analog_bit":
        rows[5] = (rows[5][0], rows[5][1], 0.5)
    elif garble == "one_value":
        rows = [(edge, level, 1) for edge, level, _ in rows]
    else:
        rows = [(edge, -level, bit) for edge, level, bit in rows]
    with pytest.raises(spice.SimulationError):
        fits.converter_density(rows)


def test_sensor_temps_take_the_corner_in():
    assert fits.sensor_temps(27.0) == [-40.0, 27.0, 85.0]
    assert fits.sensor_temps(50.0) == [-40.0, 27.0, 50.0, 85.0]
