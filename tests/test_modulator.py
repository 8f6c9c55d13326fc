import numpy as np
import pytest

from illorc import modulator

VDD = 1.8
TCK = 62.5e-9


def frame_waveforms(bits, states, psel=7, step=1e-9):
    """cmp_ck, bit and int1 of a run whose frame n decides bits[n] and starts from states[n]."""
    frames = len(bits)
    t = np.arange(0, (frames + 1) * 32 * TCK, step)
    phase = (t / TCK) % 32
    frame = np.floor(t / (32 * TCK)).astype(int)
    cmp_ck = np.where((phase >= psel - 4) & (phase < psel - 2) & (frame >= 1), VDD, 0.0)
    decided = np.clip(frame - (phase < psel - 4), 0, frames - 1)
    bit = VDD * np.asarray(bits)[decided]
    # int1 holds states[n] from the window edge of frame n to the next one
    owner = np.clip(frame - (phase < psel), 0, frames - 1)
    int1 = np.asarray(states, dtype=float)[owner]
    return t, cmp_ck, bit, int1


def test_frames_reads_decision_and_state_of_each_frame():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    states = [0.01 * k for k in range(8)]
    t, cmp_ck, bit, int1 = frame_waveforms(bits, states)
    rises, got_bits, got_states = modulator.frames(t, cmp_ck, bit, int1, VDD)
    # the first cmp_ck rise belongs to frame 1, whose window starts from the state of frame 0
    assert list(got_bits[:7]) == bits[1:]
    assert list(got_states[:7]) == pytest.approx(states[:7], abs=1e-9)
    assert rises[0] == pytest.approx((32 + 3) * TCK, abs=2e-9)


def test_frames_rejects_missing_clock():
    t = np.linspace(0, 1e-5, 1000)
    with pytest.raises(ValueError):
        modulator.frames(t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t), VDD)


def test_frames_rejects_garbled_waveform():
    t = np.linspace(0, 1e-5, 100)
    bad = np.zeros_like(t)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        modulator.frames(t, bad, bad, bad, VDD)


def charge_run(density, bits, step_0=-0.12, step_1=0.14, leak=0.0, start=0.0):
    """int1 states of a frame sequence whose charge balances at the given density."""
    # scale the two steps so that -c/a equals the density asked for
    a = step_1 - step_0
    c = -density * a
    states = [start]
    for b in bits[:-1]:
        states.append(states[-1] + c + a * b + leak * states[-1])
    return np.array(bits), np.array(states)


def test_charge_fit_known_density():
    pattern = [0, 1] * 12
    runs = [charge_run(0.4536, pattern, leak=-0.02, start=0.1),
            charge_run(0.4536, pattern[1:] + [0], leak=-0.02, start=-0.1)]
    density, c, a, g = modulator.charge_fit(runs)
    assert density == pytest.approx(0.4536, abs=1e-9)
    assert g == pytest.approx(-0.02, abs=1e-9)
    assert a > 0


def test_charge_fit_swapped_steps_give_the_complement():
    pattern = [0, 1] * 12
    straight = modulator.charge_fit([charge_run(0.3, pattern, start=0.1),
                                     charge_run(0.3, pattern[1:] + [0], start=-0.1)])[0]
    # the same charges with the window roles swapped balance at 1 - density
    bits, states = charge_run(0.3, pattern, start=0.1)
    bits_2, states_2 = charge_run(0.3, pattern[1:] + [0], start=-0.1)
    swapped = modulator.charge_fit([(1 - bits, states), (1 - bits_2, states_2)])[0]
    assert straight == pytest.approx(0.3, abs=1e-9)
    assert swapped == pytest.approx(0.7, abs=1e-9)


def test_charge_fit_needs_the_state_to_vary_apart_from_the_bits():
    # at a balance of exactly 0.5 one alternating run ties the state to the bit
    bits, states = charge_run(0.5, [0, 1] * 12)
    with pytest.raises(ValueError):
        modulator.charge_fit([(bits, states)])


@pytest.mark.parametrize("runs", [[], [([0, 1, 2, 1], [0, 0.1, 0.2, 0.3])],
                                  [([0, 1, 0], [0.0, 0.1])],
                                  [([0, 1, 0, 1], [0.0, np.nan, 0.1, 0.0])]])
def test_charge_fit_rejects_garbled_runs(runs):
    with pytest.raises(ValueError):
        modulator.charge_fit(runs)


def test_balance_density_known_answer():
    rng = np.random.default_rng(3)
    bits = (rng.random(60) < 0.4).astype(int)
    bits[:2] = [0, 1]
    _, states = charge_run(0.4, list(bits))
    density, step_0, step_1 = modulator.balance_density(bits, states)
    assert density == pytest.approx(0.4, abs=1e-9)
    assert step_0 == pytest.approx(-0.4 * 0.26, abs=1e-9)
    assert step_1 == pytest.approx(0.6 * 0.26, abs=1e-9)


def test_balance_density_rejects_saturated_bits():
    with pytest.raises(ValueError):
        modulator.balance_density(np.ones(20), np.linspace(0, 1, 20))


def test_ones_density():
    assert modulator.ones_density([1, 0, 0, 0, 1, 1, 0, 0]) == pytest.approx(0.375)
    with pytest.raises(ValueError):
        modulator.ones_density([1, 0, 2])


def test_recovery_bits_counts_to_the_last_bad_window():
    settled = 0.5
    tail = [0, 1] * 64
    bits = [1] * 20 + tail
    # a window from bit s holds 20 - s ones of the run and (12 + s) // 2 of the tail
    assert modulator.recovery_bits(bits, settled) == 15
    assert modulator.recovery_bits(tail, settled) == 0


def test_recovery_bits_either_direction():
    high = modulator.recovery_bits([1] * 40 + [0, 1] * 64, 0.5)
    low = modulator.recovery_bits([0] * 40 + [1, 0] * 64, 0.5)
    assert high == low == 35
    assert modulator.recovery_bits([0] * 10 + [1, 0] * 64, 0.5) == 5


def test_recovery_bits_unsettled_or_garbled():
    with pytest.raises(ValueError):
        modulator.recovery_bits([1] * 100, 0.5)
    with pytest.raises(ValueError):
        modulator.recovery_bits([0, 1] * 10, 0.5)
    with pytest.raises(ValueError):
        modulator.recovery_bits([0, 1] * 64, 1.5)


def test_shift_ppm_sign_and_scale():
    assert modulator.shift_ppm(0.5017, 0.5, 1.7) == pytest.approx(1000.0)
    assert modulator.shift_ppm(0.5, 0.5017, 1.7) == pytest.approx(-1000.0)
    with pytest.raises(ValueError):
        modulator.shift_ppm(0.5, 0.5, 0)


def test_flip_values_reads_just_before_each_edge():
    t = np.arange(0, 4e-6, 0.5e-9)
    demod = np.where((t % 2e-6) >= 1e-6, VDD, 0.0)
    int1 = t * 1e3
    times, values = modulator.flip_values(t, demod, int1, VDD, "rise")
    assert times == pytest.approx([1e-6 - 2e-9, 3e-6 - 2e-9], abs=0.5e-9)
    assert values == pytest.approx(times * 1e3)
    falls, _ = modulator.flip_values(t, demod, int1, VDD, "fall")
    assert falls == pytest.approx([2e-6 - 2e-9], abs=0.5e-9)
    with pytest.raises(ValueError):
        modulator.flip_values(t, np.zeros_like(t), int1, VDD, "rise")


NETLIST = """* cells
.subckt bias a b
xm1a o1a vg_p tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias
.subckt pdsm vg_p vg_n
xm1a o1a vg_p tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=2
xm1b o1b vg_n tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=2
.ends pdsm
"""


def test_offset_netlist_moves_only_the_modulator_gate():
    out = modulator.offset_netlist(NETLIST)
    lines = out.splitlines()
    assert "xm1a o1a vg_p tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "xm1a o1a vos_gate tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=2" in lines
    assert "vos_test vos_gate vg_p dc {vos}" in lines
    assert lines.index("vos_test vos_gate vg_p dc {vos}") < lines.index(".ends pdsm")


def test_offset_netlist_missing_device():
    with pytest.raises(ValueError):
        modulator.offset_netlist(NETLIST.replace("xm1a o1a vg_p tail1 vss sky130_fd_pr__nfet_01v8 w=16",
                                                 "xm1x o1a vg_p tail1 vss sky130_fd_pr__nfet_01v8 w=16"))
    with pytest.raises(ValueError):
        modulator.offset_netlist(NETLIST.replace("o1a vg_p tail1 vss sky130_fd_pr__nfet_01v8 w=16",
                                                 "o1a vg_n tail1 vss sky130_fd_pr__nfet_01v8 w=16"))


def test_leak_fit_known_ratio_with_offsets():
    frames = np.arange(21)
    up = 0.004 + (0.1 - 0.004) * 0.99 ** frames
    down = 0.004 + (-0.1 - 0.004) * 0.99 ** frames
    loss, offsets = modulator.leak_fit([up, down])
    assert loss == pytest.approx(0.01, abs=1e-9)
    assert offsets == pytest.approx([0.004 * 0.01, 0.004 * 0.01], abs=1e-9)


def test_leak_fit_single_run_and_garbled():
    loss, _ = modulator.leak_fit([0.1 * 0.995 ** np.arange(10)])
    assert loss == pytest.approx(0.005, abs=1e-9)
    with pytest.raises(ValueError):
        modulator.leak_fit([[0.1, 0.09]])
    with pytest.raises(ValueError):
        modulator.leak_fit([np.full(10, 0.1)])
    with pytest.raises(ValueError):
        modulator.leak_fit([])


def test_ring_ratio_of_a_damped_ring():
    t = np.arange(0, 2e-6, 0.1e-9)
    edge = 0.5e-6
    after = np.clip(t - edge, 0, None)
    omega, tau = 2e8, 10e-9
    vg = np.where(t < edge, 0.0, -0.05 * np.exp(-after / tau) * np.sin(omega * after))
    ratio = modulator.ring_ratio(t, vg, edge)
    # successive peaks of a damped sine lie half a period apart
    assert ratio == pytest.approx(np.exp(-np.pi / omega / tau), rel=0.01)
    assert modulator.ring_ratio(t, np.where(t < edge, 0.0, -np.exp(-after / tau)), edge) == 0
    with pytest.raises(ValueError):
        modulator.ring_ratio(t, vg, 1.9e-6)
    with pytest.raises(ValueError):
        modulator.ring_ratio(t, np.zeros_like(t), edge)
