"""Hann-window spectrum of the quantizer output, SNDR in the band and the largest in-band spur."""

import numpy as np
from scipy.signal import get_window

POINTS = 2 ** 17
RATE = 1.024e6
BAND = 2000.0
RESOLUTION = RATE / POINTS

# bins left out of noise and distortion: DC with its window lobe, and each tone with its lobe
DC_BINS = 2
LOBE = 1


class BadSpectrum(Exception):
    """A record that can't give the figures asked of it."""


def bin_of(frequency, points=POINTS, rate=RATE):
    """The FFT bin of a frequency, which must lie exactly on a bin."""
    exact = frequency * points / rate
    index = int(round(exact))
    if abs(exact - index) > 1e-9:
        raise BadSpectrum(f"{frequency} Hz lies between bins ({exact:.4f})")
    return index


def band_bin(points=POINTS, rate=RATE, band=BAND):
    return bin_of(band, points, rate)


def tone(amplitude_dbfs, frequency, points=POINTS, rate=RATE):
    """A sine on a bin, full scale being an amplitude of 1 (VREF)."""
    bin_of(frequency, points, rate)
    amplitude = 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(points) / rate)


def power(v):
    """One-sided power in each bin, scaled so that summing bins gives a sine's or a noise's power.

    A sine of amplitude A on a bin spreads A^2/2 over three bins of the periodic Hann window.
    """
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < 16 or not np.all(np.isfinite(v)):
        raise BadSpectrum("the record must be a finite sequence of at least 16 values")
    window = get_window("hann", len(v))
    spectrum = np.abs(np.fft.rfft(v * window)) ** 2
    bandwidth = len(v) * np.sum(window ** 2) / np.sum(window) ** 2
    result = 2 * spectrum / (np.sum(window) ** 2 * bandwidth)
    result[0] /= 2
    return result


def dbfs(p):
    """Power against a full-scale sine (amplitude 1, power 1/2)."""
    return 10 * np.log10(max(p, 1e-300) / 0.5)


def lobe(index):
    return range(index - LOBE, index + LOBE + 1)


def noise_bins(band, tones):
    """In-band bins that count as noise and distortion."""
    left_out = set(range(DC_BINS))
    for index in tones:
        left_out.update(lobe(index))
    return [k for k in range(band + 1) if k not in left_out]


def sndr_db(v, tone_bin, band=None):
    """Tone power over the power of every other in-band bin, DC and the tone's lobes left out."""
    p = power(v)
    band = band_bin(len(v), RATE) if band is None else band
    if not DC_BINS + LOBE <= tone_bin <= band - LOBE:
        raise BadSpectrum(f"the tone bin {tone_bin} is not inside the band")
    signal = sum(p[k] for k in lobe(tone_bin))
    noise = sum(p[k] for k in noise_bins(band, [tone_bin]))
    if noise <= 0:
        raise BadSpectrum("no noise in the band: the record is too short or empty")
    return 10 * np.log10(signal / noise)


def worst(lines):
    """The largest of (bin, power) pairs, whatever their order."""
    lines = list(lines)
    if not lines:
        raise BadSpectrum("there is no line to pick from")
    return max(lines, key=lambda line: (line[1], -line[0]))


def spurs(v, band=None, tones=()):
    """(bin, power) of every in-band line: the power in the window lobe centred on each bin whose
    lobe stays clear of DC and of the given tones."""
    p = power(v)
    band = band_bin(len(v), RATE) if band is None else band
    clear = set(noise_bins(band + LOBE, tones))
    lines = []
    for k in range(band + 1):
        bins = list(lobe(k))
        if all(index in clear for index in bins):
            lines.append((k, sum(p[index] for index in bins)))
    return lines


def spur_dbfs(v, band=None, tones=()):
    """The largest in-band spur in dBFS and its bin."""
    index, level = worst(spurs(v, band, tones))
    return dbfs(level), index


def line_dbfs(v, index):
    p = power(v)
    return dbfs(sum(p[k] for k in lobe(index)))


def inband_power(v, band=None, tones=()):
    """Power of the in-band bins outside DC and the tones' lobes."""
    p = power(v)
    band = band_bin(len(v), RATE) if band is None else band
    return sum(p[k] for k in noise_bins(band, tones))
