import math

import numpy as np
import pytest
from scipy.special import jv

from illorc import spectrum

F0 = 16e6


def sine_fm(beta, fm_hz, periods, steps=64, harmonic=1):
    """Segments whose cycle counts follow f0 + beta fm cos(2 pi fm t) exactly at every segment end."""
    edges = np.arange(periods * steps + 1) / (steps * fm_hz)
    counts = F0 * edges + beta / harmonic * np.sin(2 * math.pi * fm_hz * edges) / (2 * math.pi)
    cycles = np.diff(counts)
    return cycles / np.diff(edges), cycles


def triangle(depth, steps, periods=64):
    phase = np.arange(steps * periods) % steps / steps
    return F0 * (1 - depth * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase))


@pytest.mark.parametrize("beta", [0.8, 2.0])
def test_sine_fm_lines_follow_bessel(beta):
    fm, rbw = 100e3, 10e3
    freqs, cycles = sine_fm(beta, fm, periods=200)
    offsets, powers = spectrum.harmonic_spectrum(freqs, cycles, 1, sample_hz=2e6, rbw_hz=rbw)
    assert powers.sum() == pytest.approx(1.0, rel=1e-9)
    reading = spectrum.rbw_sweep(offsets, powers, rbw)
    for k in range(-3, 4):
        measured = reading[np.argmin(np.abs(offsets - k * fm))]
        assert measured == pytest.approx(jv(k, beta) ** 2, abs=2e-3)


def test_harmonic_multiplies_the_index():
    fm, rbw = 100e3, 10e3
    # beta 0.2 on the fundamental is beta 1.4 on the 7th harmonic
    freqs, cycles = sine_fm(1.4, fm, periods=200, harmonic=7)
    offsets, powers = spectrum.harmonic_spectrum(freqs, cycles, 7, sample_hz=2e6, rbw_hz=rbw)
    reading = spectrum.rbw_sweep(offsets, powers, rbw)
    centre, first = (reading[np.argmin(np.abs(offsets - k * fm))] for k in (0, 1))
    assert centre == pytest.approx(jv(0, 1.4) ** 2, abs=2e-3)
    assert first == pytest.approx(jv(1, 1.4) ** 2, abs=2e-3)


def test_rbw_is_the_half_power_width():
    offsets = np.arange(-400, 401) * 1e3
    powers = np.zeros(offsets.size)
    powers[400] = 1.0
    reading = spectrum.rbw_sweep(offsets, powers, 100e3)
    assert reading[400] == pytest.approx(1.0)
    assert reading[450] == pytest.approx(0.5) and reading[350] == pytest.approx(0.5)
    assert reading[500] == pytest.approx(1 / 16)


def test_triangle_drop_known_answers():
    off = np.full(64 * 512, F0)
    # a smooth 1% triangle reads 9.0 dB down in a Gaussian 100 kHz RBW, and 0.75% 8.0 dB
    assert spectrum.h7_drop_db(triangle(0.01, 512), off, 1) == pytest.approx(9.01, abs=0.05)
    assert spectrum.h7_drop_db(triangle(0.0075, 512), off, 1) == pytest.approx(8.02, abs=0.05)
    # sixteen steps a period, as the logic makes it
    stepped = triangle(0.01, 16)
    assert spectrum.h7_drop_db(stepped, np.full(stepped.size, F0), 32) == pytest.approx(9.27, abs=0.05)


def test_drop_takes_its_traces_in_order():
    on, off = triangle(0.01, 512), np.full(64 * 512, F0)
    assert spectrum.h7_drop_db(off, on, 1) == pytest.approx(-spectrum.h7_drop_db(on, off, 1))
    assert spectrum.peak_db(off, 1) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("freqs, cycles", [
    ([], 32),
    ([F0], 32),
    ([F0, float("nan")], 32),
    ([F0, -F0], 32),
    ([F0, F0], 0),
    ([F0, F0], [32, 32, 32]),
    ([F0] * 16, 32),
])
def test_bad_traces_raise(freqs, cycles):
    with pytest.raises(ValueError):
        spectrum.harmonic_spectrum(freqs, cycles, 7)


def test_bad_sweeps_raise():
    with pytest.raises(ValueError):
        spectrum.rbw_sweep([0.0, 1e3], [1.0], 100e3)
    with pytest.raises(ValueError):
        spectrum.rbw_sweep([0.0, 1e3, 3e3], [1.0, 0.0, 0.0], 100e3)
    with pytest.raises(ValueError):
        spectrum.rbw_sweep([0.0, 50e3, 100e3], [1.0, 0.0, 0.0], 100e3)
