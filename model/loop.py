"""The modulator loop, sample by sample, in the normalized units of the polarity table."""

from dataclasses import dataclass, field

import numpy as np

LEVELS = 8
THRESHOLDS = np.arange(-0.875, 0.876, 0.25)


@dataclass
class LoopParameters:
    """What the transistors add to the ideal loop; the defaults give the ideal loop."""

    # first integrator: u1[n+1] = leak1 u1[n] + gain1 q + cubic1 q^3 + offset1, q the charge packet in units of Cs VREF
    leak1: float = 1.0
    gain1: float = 1.0
    cubic1: float = 0.0
    offset1: float = 0.0
    # second integrator: y2 = x + direct2 u1 + s + offset2, with s[n+1] = leak2 s[n] + integral2 u1[n]
    leak2: float = 1.0
    direct2: float = 2.0
    integral2: float = 1.0
    offset2: float = 0.0
    # comparator thresholds at y2, and the DAC units' weights (each 1 when matched)
    thresholds: np.ndarray = field(default_factory=lambda: THRESHOLDS.copy())
    dac_units: np.ndarray = field(default_factory=lambda: np.ones(LEVELS))
    # input branch weight (Cs against eight mean DAC units)
    input_gain: float = 1.0

    def error_gain(self):
        """Charge packet for a unit error at OTA1's input: (Cs + 8 Cu)/Cs in packet units."""
        return self.input_gain + float(np.sum(self.dac_units)) / LEVELS


@dataclass
class Trace:
    counts: np.ndarray
    y2: np.ndarray
    u1: np.ndarray


def quantize(y2, thresholds):
    """Thermometer count k: the number of comparators whose threshold lies below y2."""
    return int(np.count_nonzero(y2 > np.asarray(thresholds)))


def dac(count, units):
    """Charge of the DAC in units of Cs VREF: a high bit adds its unit, a low bit takes it away."""
    return (np.sum(units[:count]) - np.sum(units[count:])) / LEVELS


def _sequence(values, length, name):
    if values is None:
        return np.zeros(length)
    values = np.asarray(values, dtype=float)
    if values.shape != (length,):
        raise ValueError(f"the {name} sequence must be as long as the input")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} sequence holds a value that is not finite")
    return values


def simulate(x, parameters=None, error=None, supply=None):
    """Counts, y2 at each decision and u1 at each decision for the input x (normalized, one value a clock).

    error is a sequence at the first OTA's input in units of VREF (noise, supply ripple); it reaches the
    charge packet with the gain (Cs + 8 Cu)/Cs. supply is AVDD's relative deviation, which scales the
    ladder and so every threshold. Both integrators start at zero, as after the release of RST.
    """
    p = parameters or LoopParameters()
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("the input must be one finite value a clock")
    error = _sequence(error, len(x), "error")
    supply = _sequence(supply, len(x), "supply")
    thresholds = [float(t) for t in p.thresholds]
    if len(thresholds) != LEVELS or len(p.dac_units) != LEVELS:
        raise ValueError("the loop needs eight thresholds and eight DAC units")
    levels = [dac(k, np.asarray(p.dac_units, dtype=float)) for k in range(LEVELS + 1)]
    error_gain = p.error_gain()

    counts = np.empty(len(x), dtype=int)
    y2_trace = np.empty(len(x))
    u1_trace = np.empty(len(x))
    u1 = 0.0
    running = 0.0
    for n in range(len(x)):
        # phase 1: the quantizer sees the direct x branch, the u1 branch and the integrated u1
        y2 = x[n] + p.direct2 * u1 + running + p.offset2
        scale = 1.0 + supply[n]
        count = 0
        for threshold in thresholds:
            if y2 > threshold * scale:
                count += 1
        counts[n] = count
        y2_trace[n] = y2
        u1_trace[n] = u1

        # phase 2: both integrators take their charge
        packet = p.input_gain * x[n] - levels[count] + error_gain * error[n]
        running = p.leak2 * running + p.integral2 * u1
        u1 = p.leak1 * u1 + p.gain1 * packet + p.cubic1 * packet ** 3 + p.offset1
    return Trace(counts, y2_trace, u1_trace)


def run(x, parameters=None, error=None, supply=None):
    """Thermometer counts for the input x (normalized, one value a clock).

    error is an optional sequence at the first OTA's input in units of VREF (offset, noise,
    supply ripple); it reaches the charge packet with the gain (Cs + 8 Cu)/Cs = 2.
    """
    return simulate(x, parameters, error, supply).counts


def values(counts):
    """The quantizer output v = (k - 4) / 4."""
    return (np.asarray(counts) - LEVELS / 2) / (LEVELS / 2)
