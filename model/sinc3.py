"""Bit-true sinc3 decimator by 256, the reference for the decimator's RTL."""

import numpy as np

WIDTH = 28
MODULUS = 1 << WIDTH
RATIO = 256
ORDER = 3
LEVELS = 8

# rising edges between the release of rst_n and the first code the filter takes (release retiming)
SYNC_EDGES = 2

# the input register and the three integrator registers lie between a code and what the combs read
LATENCY = 4


def check_counts(counts):
    counts = np.asarray(counts)
    if counts.ndim != 1 or not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("counts must be a sequence of integers")
    if np.any((counts < 0) | (counts > LEVELS)):
        raise ValueError(f"counts must lie in 0..{LEVELS}")
    return counts.astype(np.int64)


def words(counts):
    """Output words for the counts taken on the rising edges after the release of rst_n.

    counts[n] is the thermometer count of d at the n-th rising edge after the release.
    """
    filtered = check_counts(counts)[SYNC_EDGES:]
    number = len(filtered) // RATIO

    # integrators, modulo 2^28
    integrated = filtered
    for _ in range(ORDER):
        integrated = np.cumsum(integrated) % MODULUS

    # what the combs read on each strobe edge
    held = integrated[RATIO - 1 - LATENCY::RATIO][:number]

    # combs at the output rate, delays cleared by the reset
    combed = held
    for _ in range(ORDER):
        combed = np.diff(combed, prepend=0) % MODULUS
    return combed


def strobe_edges(number):
    """Rising edge after the release of rst_n on which each of the first number words is taken.

    The word and its valid strobe appear just after that edge, and valid stays high for one clock.
    """
    return SYNC_EDGES + RATIO * np.arange(1, number + 1) - 1
