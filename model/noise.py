"""Noise and supply sequences for the loop, one value a clock, from densities and fixed seeds."""

import numpy as np

BOLTZMANN = 1.380649e-23


def white(variance, length, rng):
    """Samples of a white noise with the given variance a sample."""
    if variance < 0 or not np.isfinite(variance):
        raise ValueError(f"a noise variance of {variance} is no variance")
    return rng.normal(0.0, np.sqrt(variance), length)


def flicker(coefficient, length, rate, rng):
    """A 1/f noise of one-sided density coefficient/f (V^2/Hz), from the record's lowest bin up to rate/2.

    Each bin gets a complex Gaussian of the density's power, so that the record's periodogram
    averages to the density.
    """
    if coefficient < 0 or not np.isfinite(coefficient):
        raise ValueError(f"a flicker coefficient of {coefficient} is no density")
    frequencies = np.fft.rfftfreq(length, 1 / rate)
    density = np.zeros_like(frequencies)
    density[1:] = coefficient / frequencies[1:]
    scale = np.sqrt(density * length * rate / 4)
    spectrum = scale * (rng.normal(size=len(frequencies)) + 1j * rng.normal(size=len(frequencies)))
    if length % 2 == 0:
        spectrum[-1] = scale[-1] * np.sqrt(2) * rng.normal()
    return np.fft.irfft(spectrum, n=length)


def sampled_white(density, tau):
    """Variance a sample of a white density (V^2/Hz, one-sided) seen through a settling pole of time constant tau."""
    return density / (4 * tau)


def ktc(capacitance, temperature_c):
    """Sampled thermal noise of the first integrator, referred to its input: 8 kT/Cs.

    Each side's Cs and its DAC units sample once in each phase, so the two sides of Cs give
    4 kT/Cs and the eight units, Cs in all, as much again.
    """
    return 8 * BOLTZMANN * (temperature_c + 273.15) / capacitance


def ripple(amplitude, frequency, length, rate):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(length) / rate)
