import numpy as np
import pytest

from illorc import noise

PERIOD = 62.5e-9
F0 = 1 / PERIOD
FREQ = np.geomspace(1.0, 64 * F0, 400)


def flat(level=1.0):
    return np.full(FREQ.size, level)


# jitter from an ISF and a source

def test_white_sinusoidal_isf_against_closed_form():
    # (S/2) * integral of A^2 cos^2 over a cycle = S T A^2 / 4
    amplitude, density = 3e4, 2e-24
    isf = amplitude * np.cos(2 * np.pi * np.arange(64) / 64)
    c = noise.harmonics(isf)
    variance = noise.period_jitter_variance(c, PERIOD, FREQ, flat(density), bandwidth=0)
    assert variance == pytest.approx(density * PERIOD * amplitude ** 2 / 4, rel=0.01)


def test_white_constant_isf_against_closed_form():
    gamma, density = 1.4e5, 5e-24
    c = noise.harmonics(np.full(32, gamma))
    variance = noise.period_jitter_variance(c, PERIOD, FREQ, flat(density), bandwidth=0)
    assert variance == pytest.approx(density * PERIOD * gamma ** 2 / 2, rel=0.01)


def test_isf_sign_and_shift_leave_white_jitter_alone():
    phase = np.arange(64) / 64
    first = noise.harmonics(2e4 * np.sin(2 * np.pi * phase))
    second = noise.harmonics(-2e4 * np.sin(2 * np.pi * (phase - 0.25)))
    a = noise.period_jitter_variance(first, PERIOD, FREQ, flat(1e-24), bandwidth=0)
    b = noise.period_jitter_variance(second, PERIOD, FREQ, flat(1e-24), bandwidth=0)
    assert a == pytest.approx(b, rel=1e-6)


def test_flicker_through_the_loop_against_direct_integral():
    from scipy.integrate import quad

    gamma, corner, bandwidth = 1e5, 1e-18, 500.0
    c = noise.harmonics(np.full(16, gamma))
    variance = noise.period_jitter_variance(c, PERIOD, FREQ, corner / FREQ, bandwidth=bandwidth)

    def integrand(logf):
        f = np.exp(logf)
        return f * corner / f * np.sinc(f * PERIOD) ** 2 * f ** 2 / (f ** 2 + bandwidth ** 2)

    direct = gamma ** 2 * PERIOD ** 2 * quad(integrand, 0.0, np.log(64 * F0), limit=400)[0]
    assert variance == pytest.approx(direct, rel=0.01)


def test_loop_removes_flicker_below_its_bandwidth():
    c = noise.harmonics(np.full(16, 1e5))
    wide = noise.period_jitter_variance(c, PERIOD, FREQ, 1e-18 / FREQ, bandwidth=5e3)
    narrow = noise.period_jitter_variance(c, PERIOD, FREQ, 1e-18 / FREQ, bandwidth=50.0)
    assert wide < narrow
    assert noise.loop_highpass(500.0, 500.0) == pytest.approx(0.5)


def test_phase_noise_white_sinusoidal_isf():
    # L = (f0/df)^2 * sum |c_n|^2 * S / 2 with sum |c_n|^2 = A^2 / 2
    amplitude, density, offset = 3e4, 2e-24, 1e6
    c = noise.harmonics(amplitude * np.cos(2 * np.pi * np.arange(64) / 64))
    ratio = noise.phase_noise(c, PERIOD, FREQ, flat(density), [offset], bandwidth=0)[0]
    assert ratio == pytest.approx((F0 / offset) ** 2 * amplitude ** 2 * density / 4, rel=0.01)


def test_phase_noise_flicker_upconverts_through_the_isf_mean():
    gamma, corner, offset = 1e5, 1e-18, 1e5
    c = noise.harmonics(np.full(16, gamma))
    ratio = noise.phase_noise(c, PERIOD, FREQ, corner / FREQ, [offset], bandwidth=0)[0]
    assert ratio == pytest.approx((F0 / offset) ** 2 * gamma ** 2 * corner / offset / 2, rel=0.01)
    assert noise.to_dbc(ratio) == pytest.approx(10 * np.log10(ratio))


def test_jitter_inputs_that_must_raise():
    c = noise.harmonics(np.ones(16))
    with pytest.raises(ValueError):
        noise.harmonics([1.0, np.nan, 2.0, 3.0])
    with pytest.raises(ValueError):
        noise.harmonics([1.0, 2.0])
    with pytest.raises(ValueError):
        noise.period_jitter_variance(c, PERIOD, FREQ, -flat(), bandwidth=0)
    with pytest.raises(ValueError):
        noise.period_jitter_variance(c, PERIOD, FREQ[::-1], flat(), bandwidth=0)
    with pytest.raises(ValueError):
        noise.period_jitter_variance(c, PERIOD, FREQ, flat()[:-1], bandwidth=0)
    with pytest.raises(ValueError):
        noise.period_jitter_variance(c, PERIOD, np.geomspace(1.0, 1e5, 10), np.ones(10))
    with pytest.raises(ValueError):
        noise.phase_noise(c, PERIOD, FREQ, flat(), [0.0])
    with pytest.raises(ValueError):
        noise.to_dbc(0.0)


def test_rank_both_orders_and_garbled():
    assert noise.rank({"mirror": 2.0, "bias": 1.0}) == ["mirror", "bias"]
    assert noise.rank({"mirror": 1.0, "bias": 2.0}) == ["bias", "mirror"]
    with pytest.raises(ValueError):
        noise.rank({})
    with pytest.raises(ValueError):
        noise.rank({"mirror": float("nan")})


# kicks

def ring_waveforms(gamma, kicks, period=PERIOD, charge=2e-15, drift=0.002, points=40000):
    """Seven stage nodes of an ideal ring whose edges move by gamma(own phase) * q at each kick.

    Node k's own phase is 4k/7 of a cycle behind node 0's, and the period relaxes by
    drift (relative) with a time constant of 20 cycles, as the bias does after start.
    kicks is a list of (time, node). Returns t, nodes, currents and the true samples.
    """
    t = np.linspace(0, (len(kicks) * 3 + 8) * period, points)
    local = period * (1 + drift * np.exp(-t / (20 * period)))
    phase = np.concatenate(([0.0], np.cumsum(np.diff(t) / local[:-1])))
    offsets = [(4 * k / 7) % 1 for k in range(7)]
    shift = np.zeros_like(t)
    truth = []
    currents = [np.zeros_like(t) for _ in range(7)]
    for time, node in kicks:
        index = np.searchsorted(t, time)
        own = (phase[index] - shift[index] / period - offsets[node]) % 1
        pulse = np.interp(t, time + np.array([-0.6e-9, -0.4e-9, 0.4e-9, 0.6e-9]),
                          [0, 1, 1, 0], left=0, right=0)
        currents[node] += pulse * charge / np.trapezoid(pulse, t)
        truth.append((own, gamma(own)))
        shift[index:] += gamma(own) * charge
    moved = phase - shift / period
    nodes = [0.9 + 0.9 * np.sin(2 * np.pi * (moved - offsets[k])) for k in range(7)]
    return t, nodes, currents, truth


def true_gamma(own):
    return 3e4 * np.sin(2 * np.pi * own) + 5e3


def test_isf_from_kicks_known_answer():
    kicks = [((8 + 3 * j) * PERIOD + (0.13 + 0.37 * j) % 1 * PERIOD, j % 7) for j in range(14)]
    t, nodes, currents, truth = ring_waveforms(true_gamma, kicks)
    phases, gammas, period = noise.isf_from_kicks(t, nodes, currents)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    expected = sorted(truth)
    assert phases == pytest.approx([p for p, _ in expected], abs=0.01)
    assert gammas == pytest.approx([g for _, g in expected], abs=0.03 * 3e4)


def test_isf_from_kicks_sign_follows_the_charge():
    kicks = [((8 + 3 * j) * PERIOD + 0.2 * PERIOD, j % 7) for j in range(4)]
    t, nodes, currents, _ = ring_waveforms(lambda own: 2e4 + 0 * own, kicks)
    _, gammas, _ = noise.isf_from_kicks(t, nodes, currents)
    assert np.all(gammas > 1.9e4)
    _, gammas, _ = noise.isf_from_kicks(t, nodes, [-c for c in currents])
    assert np.all(gammas < -1.9e4)


def test_isf_from_kicks_inputs_that_must_raise():
    kicks = [((8 + 3 * j) * PERIOD, j % 7) for j in range(3)]
    t, nodes, currents, _ = ring_waveforms(true_gamma, kicks)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(t, nodes, currents[:6])
    with pytest.raises(ValueError):
        noise.isf_from_kicks(t, nodes, [np.zeros_like(t)] * 7)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(t, [np.full_like(t, 0.9)] * 7, currents)
    broken = list(nodes)
    broken[2] = broken[2].copy()
    broken[2][100] = np.nan
    with pytest.raises(ValueError):
        noise.isf_from_kicks(t, broken, currents)


def test_kick_pulses_charge_and_centre():
    t = np.linspace(0, 10e-9, 10001)
    current = np.interp(t, [0, 2e-9, 2.05e-9, 2.2e-9, 2.25e-9, 10e-9], [0, 0, 1e-5, 1e-5, 0, 0])
    centres, charges = noise.kick_pulses(t, current)
    assert charges == pytest.approx([1e-5 * 0.2e-9], rel=1e-3)
    assert centres == pytest.approx([2.125e-9], abs=1e-12)
    centres, charges = noise.kick_pulses(t, -current)
    assert charges == pytest.approx([-2e-15], rel=1e-3)


def test_rising_edges_ignore_a_kick_bump_on_a_falling_node():
    t = np.linspace(0, 350e-9, 35001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / 100e-9)
    bump = (t > 52e-9) & (t < 53e-9)
    v[bump] += 0.3
    edges = noise.rising_edges(t, v)
    assert edges == pytest.approx([100e-9, 200e-9, 300e-9], abs=0.05e-9)


def test_periodic_interp_wraps_and_checks():
    assert noise.periodic_interp([0.25, 0.75], [1.0, 3.0], [0.0, 0.5, 0.99]) == pytest.approx(
        [2.0, 2.0, 2.04])
    assert noise.periodic_interp([0.1, 0.3, 0.6], [0.0, 2.0, -1.0], [0.2, 0.95]) == pytest.approx(
        [1.0, -0.3])
    with pytest.raises(ValueError):
        noise.periodic_interp([0.2, 1.2], [1.0, 2.0], [0.5])
    with pytest.raises(ValueError):
        noise.periodic_interp([0.2, 0.4], [1.0], [0.5])


# frozen points and .noise output

def test_frozen_points_phases():
    t = np.linspace(0, 10 * PERIOD, 20001)
    nodes = [0.9 + 0.9 * np.sin(2 * np.pi * (t / PERIOD - 4 * k / 7)) for k in range(7)]
    times, held, phases = noise.frozen_points(t, nodes, PERIOD, count=4)
    assert held.shape == (4, 7) and phases.shape == (4, 7)
    expected = (times[:, None] / PERIOD - 4 * np.arange(7)[None, :] / 7) % 1
    wrapped = (phases - expected + 0.5) % 1 - 0.5
    assert np.max(np.abs(wrapped)) < 1e-3


def test_point_block_and_deck_marker():
    lines = noise.point_block([[0.1, -0.2], [1.7, 0.0]], [[-3e4, 5.0], [1.0, 2.0]])
    assert lines[1] == "compose hold2 values (-0.2) (0)"
    assert lines[2] == "compose weight1 values (-30000) (1)"
    text = "title\n* frozen points\ncompose x values 1 2\n* end of frozen points\n.end\n"
    out = noise.set_points(text, lines)
    assert "compose x" not in out and out.count("compose") == 4
    with pytest.raises(ValueError):
        noise.set_points("title\n.end\n", lines)
    with pytest.raises(ValueError):
        noise.point_block([[0.1, 0.2]], [[1.0, 2.0]])
    with pytest.raises(ValueError):
        noise.point_block([[0.1], [np.inf]], [[1.0], [2.0]])


HEADER = ("frequency frequency inoise_spectrum onoise_spectrum "
          "onoise.m.xring.xni1.msky130_fd_pr__nfet_01v8 "
          "onoise.m.xring.xni1.msky130_fd_pr__nfet_01v8.1overf "
          "onoise.m.xring.xni1.msky130_fd_pr__nfet_01v8.id "
          "onoise.m.xring.xni1.msky130_fd_pr__nfet_01v8.rd "
          "onoise_r.xbias.xr1.rbody onoise_r.xbias.xr1.rbody_1overf "
          "onoise_r.xbias.xr1.rbody_thermal")


def noise_file(path, blocks):
    lines = []
    for rows in blocks:
        lines.append(HEADER)
        lines += [" ".join(str(x) for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_noise_blocks_powers(tmp_path):
    rows = [[10, 10, 1, 9, 9, 2, 3, 1, 9, 4, 5], [100, 100, 1, 9, 9, 1, 3, 2, 9, 1, 6]]
    path = noise_file(tmp_path / "n.txt", [rows, rows])
    frequency, blocks = noise.read_noise_blocks(path)
    assert frequency == pytest.approx([10, 100])
    assert len(blocks) == 2
    white, flicker = blocks[0]["xring.xni1"]
    assert white == pytest.approx([3 ** 2 + 1 ** 2, 3 ** 2 + 2 ** 2])
    assert flicker == pytest.approx([4, 1])
    white, flicker = blocks[1]["xbias.xr1"]
    assert white == pytest.approx([25, 36]) and flicker == pytest.approx([16, 1])


def test_read_noise_blocks_garbled(tmp_path):
    good = [[10, 10, 1, 9, 9, 2, 3, 1, 9, 4, 5]]
    with pytest.raises(ValueError):
        noise.read_noise_blocks(tmp_path / "missing.txt")
    short = noise_file(tmp_path / "short.txt", [[[10, 10, 1, 9]]])
    with pytest.raises(ValueError):
        noise.read_noise_blocks(short)
    text = noise_file(tmp_path / "text.txt", [good]).read_text().replace(" 9 2 ", " 9 x ")
    (tmp_path / "text.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.read_noise_blocks(tmp_path / "text.txt")
    moved = [[20, 20, 1, 9, 9, 2, 3, 1, 9, 4, 5]]
    with pytest.raises(ValueError):
        noise.read_noise_blocks(noise_file(tmp_path / "moved.txt", [good, moved]))
    other = noise_file(tmp_path / "other.txt", [good, good])
    text = other.read_text().replace("xbias.xr1.rbody_thermal", "xbias.xr2.rbody_thermal", 1)
    other.write_text(text)
    with pytest.raises(ValueError):
        noise.read_noise_blocks(other)
    (tmp_path / "bare.txt").write_text("frequency onoise_spectrum\n10 1\n")
    with pytest.raises(ValueError):
        noise.read_noise_blocks(tmp_path / "bare.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        noise.read_noise_blocks(tmp_path / "empty.txt")


# sources

RING = """.subckt ring istarve band0 ck16 vdd vss
xdiode istarve istarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xcopy vbp istarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xps1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xpi1 n1 n3 p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
xni1 n1 n3 s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
xns1 s1 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xc10 n1 b10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs10 b10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xps2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xpi2 n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
xni2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
xns2 s2 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xps3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xpi3 n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
xni3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
xns3 s3 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xrp1 r1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xrn1 r1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrp2 ck16 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ comment
.ends ring
"""


def test_ring_roles_from_a_netlist():
    roles = noise.ring_roles(RING)
    assert roles["xpi1"] == ("inverter", 1)
    assert roles["xni3"] == ("inverter", 3)
    assert roles["xns2"] == ("stage_source", 2)
    assert roles["xps3"] == ("stage_source", 3)
    assert roles["xs10"] == ("switch", 1)
    assert roles["xdiode"] == ("mirror", None)
    assert roles["xcopy"] == ("mirror", None)
    assert roles["xpdiode"] == ("mirror", None)
    assert roles["xrp1"] == ("restore", None)
    with pytest.raises(ValueError):
        noise.ring_roles(RING, "nosuchring")
    with pytest.raises(ValueError):
        noise.ring_roles(RING.replace("xni2 n2 n1 s2", "xni2 n2 n1 n1"))


def test_classify_and_effective_isf_signs():
    roles = {f"xa{k}": ("inverter", k) for k in range(1, 8)}
    devices = [f"xring.xa{k}" for k in range(1, 8)] + ["xbias.xm1", "xckinv.x0"]
    classes = noise.classify(devices, roles)
    assert classes["xring.xa3"] == ("inverter", 3, "xa")
    assert classes["xbias.xm1"][0] == "bias" and classes["xckinv.x0"][0] == "bench"
    with pytest.raises(ValueError):
        noise.classify(["xring.xunknown"], roles)

    count = 2
    frozen = np.array([[(m / (7 * count) - 4 * k / 7) % 1 for k in range(7)] for m in range(count)])
    gamma_phases = np.arange(8) / 8
    gammas = np.where(gamma_phases < 0.5, 1.0, -1.0) * 1e4
    blocks = []
    for m in range(count):
        block = {f"xring.xa{k}": (np.array([4.0]), np.array([0.0])) for k in range(1, 8)}
        block["xbias.xm1"] = (np.array([9.0]), np.array([1.0]))
        blocks.append(block)
    isfs = noise.effective_isfs(blocks, frozen, gamma_phases, gammas, classes, (0, 0))
    group, samples, copies = isfs[("xa", 0)]
    assert group == "inverter" and copies == 7 and samples.size == 14
    own = np.sort(frozen.ravel())
    signs = np.sign(noise.periodic_interp(gamma_phases, gammas, np.arange(14) / 14))
    assert samples == pytest.approx(2.0 * signs)
    group, samples, copies = isfs[("xbias.xm1", 0)]
    assert copies == 1 and samples == pytest.approx(np.full(14, 3.0))
    assert own.size == 14


def test_estimate_white_sources_against_closed_form():
    # a shared source and a seven-copy stage source, both white and flat at density p:
    # each has |effective ISF| = sqrt(p), so var = p T / 2 a copy
    count, p = 4, 4e-14
    frequency = np.geomspace(10.0, 1e9, 33)
    roles = {f"xa{k}": ("inverter", k) for k in range(1, 8)}
    classes = noise.classify([f"xring.xa{k}" for k in range(1, 8)] + ["xbias.xm1"], roles)
    frozen = np.array([[(m / (7 * count) - 4 * k / 7) % 1 for k in range(7)] for m in range(count)])
    gamma_phases = np.arange(10) / 10
    gammas = np.cos(2 * np.pi * gamma_phases) * 1e4 + 3e3
    block = {d: (np.full(33, p), np.zeros(33)) for d in classes}
    sources, _ = noise.estimate(PERIOD, frequency, [block] * count, frozen, gamma_phases, gammas,
                                classes, offsets=(1e6,))
    shared = sources[("xbias.xm1", 0)]
    stage = sources[("xa", 0)]
    assert shared["group"] == "bias" and stage["group"] == "inverter"
    assert shared["variance"] == pytest.approx(p * PERIOD / 2, rel=0.02)
    assert stage["variance"] == pytest.approx(7 * p * PERIOD / 2, rel=0.02)
    assert shared["points"][0] == pytest.approx((F0 / 1e6) ** 2 * p / 2, rel=0.02)
    assert sources[("xbias.xm1", 1)]["variance"] == 0


def test_preset_replaces_the_search_lines():
    text = "t\nlet preset = 0\nlet preset_band = 0\nlet preset_code = 512\n.end\n"
    out = noise.preset(text, 13, 524)
    assert "let preset = 1" in out and "let preset_band = 13" in out
    assert "let preset_code = 524" in out
    with pytest.raises(ValueError):
        noise.preset(text, 32, 524)
    with pytest.raises(ValueError):
        noise.preset(text, 13, 1024)
    with pytest.raises(ValueError):
        noise.preset(text, 13.5, 10)
    with pytest.raises(ValueError):
        noise.preset(text.replace("let preset_code = 512", ""), 13, 524)
    with pytest.raises(ValueError):
        noise.preset(text + "let preset = 0\n", 13, 524)
    deck = (noise.ROOT / "benches" / "noise_isf.sp").read_text()
    assert "let preset = 1" in noise.preset(deck, 3, 600)
