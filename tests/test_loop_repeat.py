import numpy as np
import pytest

from illorc import loop_repeat

VDD = 1.8
FRAME = 2e-6


def bit_waveform(bits):
    """cmp_ck and bit_wb of a frame sequence, the bit settled before each cmp_ck fall."""
    t = np.arange(0, len(bits) * FRAME, 10e-9)
    frame = np.minimum((t // FRAME).astype(int), len(bits) - 1)
    phase = t - frame * FRAME
    cmp_ck = np.where((phase >= 0.5e-6) & (phase < 0.625e-6), VDD, 0.0)
    bit = VDD * np.asarray(bits)[frame]
    return {"time": t, "v(cmp_ck)": cmp_ck, "v(bit_wb)": bit}


@pytest.mark.parametrize("code, want", [(451.37, (451, 24)), (450.0, (450, 0)),
                                        (450.995, (451, 0)), (12.5, (12, 32))])
def test_preset_splits_code_into_64ths(code, want):
    assert loop_repeat.preset_of(code) == want


def test_cycle_length_finds_a_limit_cycle():
    cycle = [1, 0, 0, 1, 1, 0, 0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0]
    assert sum(cycle) == 11
    assert loop_repeat.cycle_length(bit_waveform(cycle * 12), VDD) == 28


def test_cycle_length_is_zero_without_one():
    bits = np.random.default_rng(7).integers(0, 2, 320)
    assert loop_repeat.cycle_length(bit_waveform(bits), VDD) == 0


def test_time_arguments():
    assert loop_repeat.seconds("2.5n") == pytest.approx(2.5e-9)
    assert loop_repeat.seconds("2e-9") == pytest.approx(2e-9)
    with pytest.raises(Exception):
        loop_repeat.seconds("fast")
