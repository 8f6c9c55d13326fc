import numpy as np
import pytest

from illorc import loop as bench, spice, fits

VDD = 1.8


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


def test_code_for_interpolates():
    codes = np.array([0, 512, 1023.0])
    freqs = np.array([14e6, 16e6, 18e6])
    assert fits.code_for(codes, freqs, 15e6) == pytest.approx(256)
    assert fits.code_for(codes, freqs, 17e6) == pytest.approx(767.5)


@pytest.mark.parametrize("freqs", [[14e6, 16e6, 15e6], [14e6, 15e6, 15.5e6]])
def test_code_for_rejects_falling_or_out_of_range(freqs):
    with pytest.raises(spice.SimulationError):
        fits.code_for(np.array([0, 512, 1023.0]), np.array(freqs), 16e6)


@pytest.mark.parametrize("near", [3, 28])
def test_band_for_picks_nearest_in_either_half(near):
    table = {(b, fits.MID_CODE): 16e6 * (1.2 if b < near else 0.8) for b in range(32)}
    table[(near, fits.MID_CODE)] = 16.1e6
    assert fits.band_for(table, 16e6) == near


def test_set_list_replaces_and_needs_marker():
    deck = "* band list\nset bands = ( 0 1 2 )\n* code list\nset codes = ( 0 512 1023 )\n"
    out = fits.set_list(fits.set_list(deck, "band", [7]), "code", [100, 200])
    assert "set bands = ( 7 )" in out and "set codes = ( 100 200 )" in out
    with pytest.raises(spice.SimulationError):
        fits.set_list("set bands = ( 0 )\n", "band", [1])


def square(t, period, start=0.0, duty=0.5):
    phase = ((t - start) % period) / period
    return np.where(phase < duty, VDD, 0.0)


def test_reference_cycles_counts_bits_and_power():
    period = 1 / 16e6
    drive = 32 * period
    t = np.arange(0, 12.5 * drive, period / 40)
    ck16 = square(t, period)
    d32 = square(t, drive, start=2e-9)
    cmp_ck = square(t, drive, start=drive / 2, duty=0.05)
    pattern = np.array([1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 1])
    index = np.clip(((t - drive / 2 - 0.03 * drive) // drive).astype(int), 0, pattern.size - 1)
    bit_wb = pattern[index] * VDD
    current = -np.full_like(t, 100e-6)
    wave = {"time": t, "v(ck16)": ck16, "v(d32)": d32, "v(cmp_ck)": cmp_ck, "v(bit_wb)": bit_wb,
            "i(vdd)": current}
    counts, bits, f_ck16, power = bench.reference_cycles(wave, VDD)
    assert list(counts) == [32] * bench.REFERENCE_CYCLES
    assert bits.size == bench.REFERENCE_CYCLES
    # sampled on the falling edge of cmp_ck; the rising edge would give pattern[1:11]
    assert list(bits) == list(pattern[2:12])
    assert f_ck16 == pytest.approx(16e6, rel=1e-4)
    assert power == pytest.approx(180e-6, rel=1e-6)
