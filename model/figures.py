"""The model's figures: SNDR with every noise source, and the supply spur."""

from dataclasses import replace

import numpy as np

from . import loop, noise, spectrum
from .parameters import VREF

TONE = 1937.5
RIPPLE_FREQUENCY = 1000.0
SEED = 1


def error_sequences(parameters, length, rng):
    """OTA1 white and flicker noise and the kT/C noise, as one error sequence at OTA1's input (VREF units)."""
    p = parameters
    white = noise.white(noise.sampled_white(p.white1, p.tau1), length, rng)
    flicker = noise.flicker(p.flicker1, length, spectrum.RATE, rng)
    # kT/C is a charge at the first integrator's input branch: carried to OTA1's input by the ratio of the gains
    ktc = noise.white(noise.ktc(p.cs, p.temperature), length, rng) * p.loop.input_gain / p.loop.error_gain()
    return (white + flicker + ktc) / VREF


def inband(parameters):
    """Each noise source's in-band power referred to the modulator input (V^2), estimated from its density."""
    p = parameters
    band = spectrum.BAND / (spectrum.RATE / 2)
    gain = (p.loop.error_gain() / p.loop.input_gain) ** 2
    low = spectrum.RESOLUTION * spectrum.DC_BINS
    return {
        "ktc_v2": noise.ktc(p.cs, p.temperature) * band,
        "ota1_white_v2": gain * noise.sampled_white(p.white1, p.tau1) * band,
        "ota1_flicker_v2": gain * p.flicker1 * np.log(spectrum.BAND / low),
    }


def sndr(parameters, amplitude_dbfs=-6.0, frequency=TONE, points=spectrum.POINTS, seed=SEED, quiet=False):
    """SNDR in the band for a tone, with the synthesized noise (left out when quiet)."""
    x = spectrum.tone(amplitude_dbfs, frequency, points)
    error = None if quiet else error_sequences(parameters, points, np.random.default_rng(seed))
    v = loop.values(loop.run(x, parameters.loop, error))
    return spectrum.sndr_db(v, spectrum.bin_of(frequency, points)), v


def supply_error(parameters, amplitude, frequency, points):
    """A ripple on AVDD at OTA1's input through its PSRR (VREF units), and as AVDD's relative change."""
    ripple = noise.ripple(amplitude, frequency, points, spectrum.RATE)
    return ripple / 10 ** (parameters.psrr_db / 20) / VREF, ripple / parameters.vdd


def spur(parameters, amplitude_dbfs=-6.0, ripple=20e-3, frequency=RIPPLE_FREQUENCY, points=spectrum.POINTS):
    """The largest in-band spur with a ripple on AVDD, the tone present and no noise, in dBFS.

    The ripple reaches the loop at OTA1's input through the PSRR and scales every threshold
    with AVDD, as the rppd ladder does.
    """
    ripple_bin = spectrum.bin_of(frequency, points)
    tone_bin = spectrum.bin_of(TONE, points)
    x = spectrum.tone(amplitude_dbfs, TONE, points)
    error, supply = supply_error(parameters, ripple, frequency, points)
    v = loop.values(loop.run(x, parameters.loop, error, supply))
    level, index = spectrum.spur_dbfs(v, tones=[tone_bin])
    return level, index, spectrum.line_dbfs(v, ripple_bin), v


def ideal(parameters):
    """The same parameters with the ideal loop, for a reference figure."""
    return replace(parameters, loop=loop.LoopParameters())
