"""The model's side of a DC run as the transistor benches make it: 256 clocks from the release of RST."""

import sys
from pathlib import Path

import numpy as np

from . import loop
from .parameters import VREF

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import codes  # noqa: E402


def dc_counts(x, parameters=None, offset_volts=0.0, clocks=codes.RUN_LENGTH):
    """Counts of a run at the DC input x (share of full scale). Both integrators start at zero at the
    release of RST, and the first count is the decision of the first clock after it, as the part
    benches read their codes. offset_volts is a constant error at OTA1's input."""
    inputs = np.full(clocks, float(x))
    error = np.full(clocks, offset_volts / VREF)
    return loop.run(inputs, parameters, error)


def dc_mean(x, parameters=None, offset_volts=0.0):
    """The sinc2-weighted mean code of that run (v units, full scale 1)."""
    return codes.sinc2_mean(dc_counts(x, parameters, offset_volts))
