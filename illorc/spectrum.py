"""Harmonic spectra of a clock from its frequency trace, as a spectrum analyser shows them."""

import math

import numpy as np

RBW_HZ = 100e3
HARMONIC = 7
KERNEL_WIDTHS = 3.0


def _trace(freqs_hz, cycles):
    freqs = np.asarray(freqs_hz, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2:
        raise ValueError("spectrum: a frequency trace needs two or more points")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("spectrum: every frequency must be a positive number")
    cycles = np.broadcast_to(np.asarray(cycles, dtype=float), freqs.shape)
    if not np.all(np.isfinite(cycles)) or np.any(cycles <= 0):
        raise ValueError("spectrum: every segment must hold a positive number of cycles")
    return freqs, cycles


def harmonic_spectrum(freqs_hz, cycles, harmonic=HARMONIC, sample_hz=None, rbw_hz=RBW_HZ):
    """Power of a harmonic about its mean frequency, bin by bin, summing to 1.

    The clock is held at freqs_hz[k] for cycles[k] of its own cycles (a scalar
    serves for all), so its phase is continuous and piecewise linear.  The
    harmonic's phase is harmonic times the clock's.  A Hann window over the
    whole record is used, and the record must span ten RBW periods or more.
    Returns the bins' offsets from the harmonic's mean frequency (Hz, rising)
    and their powers.
    """
    freqs, cycles = _trace(freqs_hz, cycles)
    if harmonic <= 0:
        raise ValueError("spectrum: the harmonic must be positive")
    ends = np.concatenate([[0.0], np.cumsum(cycles / freqs)])
    counts = np.concatenate([[0.0], np.cumsum(cycles)])
    duration = ends[-1]
    if duration * rbw_hz < 10:
        raise ValueError(f"spectrum: a record of {duration * 1e6:.1f} us is too short "
                         f"for a {rbw_hz / 1e3:g} kHz RBW")
    mean_hz = counts[-1] / duration
    if sample_hz is None:
        sample_hz = max(4 * harmonic * float(np.ptp(freqs)), 20 * rbw_hz)
    n = int(duration * sample_hz)
    t = np.arange(n) / sample_hz

    # phase against the mean, in cycles of the harmonic
    phase = harmonic * (np.interp(t, ends, counts) - mean_hz * t)
    window = np.hanning(n)
    spectrum = np.fft.fftshift(np.fft.fft(window * np.exp(2j * math.pi * phase)))
    powers = np.abs(spectrum) ** 2 / (n * np.sum(window ** 2))
    offsets = np.fft.fftshift(np.fft.fftfreq(n, 1 / sample_hz))
    return offsets, powers


def rbw_sweep(offsets_hz, powers, rbw_hz=RBW_HZ):
    """Power through a Gaussian filter, -3 dB wide rbw_hz, centred on each bin in turn."""
    offsets, powers = np.asarray(offsets_hz, float), np.asarray(powers, float)
    if offsets.ndim != 1 or offsets.shape != powers.shape or offsets.size < 2:
        raise ValueError("spectrum: offsets and powers must be equal-length lists")
    step = np.diff(offsets)
    if np.any(step <= 0) or not np.allclose(step, step[0]):
        raise ValueError("spectrum: the bins must be evenly spaced and rising")
    if step[0] > rbw_hz / 10:
        raise ValueError("spectrum: the bins are too coarse for the RBW")
    reach = int(KERNEL_WIDTHS * rbw_hz / step[0])
    k = np.arange(-reach, reach + 1) * step[0]
    kernel = np.exp(-4 * math.log(2) * (k / rbw_hz) ** 2)
    return np.convolve(powers, kernel, mode="same")


def peak_db(freqs_hz, cycles, harmonic=HARMONIC, rbw_hz=RBW_HZ):
    """Highest reading of a harmonic in a Gaussian RBW, in dB against the whole harmonic's power."""
    offsets, powers = harmonic_spectrum(freqs_hz, cycles, harmonic, rbw_hz=rbw_hz)
    return 10 * math.log10(float(np.max(rbw_sweep(offsets, powers, rbw_hz))))


def h7_drop_db(freqs_on_hz, freqs_off_hz, cycles, rbw_hz=RBW_HZ):
    """Drop of the 7th harmonic's peak with the spread on against off, in dB (positive is lower)."""
    return (peak_db(freqs_off_hz, cycles, HARMONIC, rbw_hz)
            - peak_db(freqs_on_hz, cycles, HARMONIC, rbw_hz))
