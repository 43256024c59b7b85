#!/usr/bin/env python3
"""The long model spectra: every corner and seed of a model bench run, over input level and ripple.

For each parameters.json under the run folder it prints the SNDR at each input level of the
datasheet's sweep (1.9375 kHz tone, 2^17 points, Hann window, noise synthesised with the
model's fixed seed), the peak SNDR, the supply spur for a 20 mV ripple at 1 kHz, and at the end
the worst corner and seed: the lowest SNDR at -6 dBFS, then the highest spur.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures, spectrum  # noqa: E402
from model.parameters import BadParameters, load  # noqa: E402

LEVELS_DBFS = tuple(range(-66, 1, 6))
AMPLITUDE = -6
RIPPLE = 20e-3


class BadSweep(Exception):
    """A run folder with no parameter file, or one that can't be read."""


def runs(folder):
    """The parameter files of a model bench run, one folder per corner and sample, in name order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BadSweep(f"{folder} is not a run folder")
    files = sorted(folder.glob("*/parameters.json"))
    if not files:
        raise BadSweep(f"{folder} holds no parameters.json: has the model bench run?")
    return files


def sweep(parameters, levels=LEVELS_DBFS):
    """SNDR (dB) at each input level (dBFS), and the spur (dBFS) with the ripple at -6 dBFS."""
    sndr = {level: figures.sndr(parameters, amplitude_dbfs=float(level))[0] for level in levels}
    spur = figures.spur(parameters, AMPLITUDE, RIPPLE)[0]
    return sndr, spur


def worst(results):
    """The label with the lowest SNDR at -6 dBFS; of equal ones, the highest spur."""
    if not results:
        raise BadSweep("no results to pick a worst from")
    return min(results, key=lambda label: (results[label][0][AMPLITUDE], -results[label][1]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a model bench run: its spec/model folder")
    args = parser.parse_args(argv)
    try:
        results = {}
        for path in runs(args.folder):
            label = path.parent.name
            results[label] = sweep(load(path))
            sndr, spur = results[label]
            line = " ".join(f"{value:6.1f}" for value in sndr.values())
            print(f"{label:16s} sndr {line}  peak {max(sndr.values()):5.1f} dB  spur {spur:7.1f} dBFS")
        print("levels (dBFS):   " + " ".join(f"{level:6d}" for level in LEVELS_DBFS))
        label = worst(results)
        print(f"worst = {label}: sndr {results[label][0][AMPLITUDE]:.2f} dB at {AMPLITUDE} dBFS, "
              f"spur {results[label][1]:.1f} dBFS")
        print(f"worst_parameters = {args.folder / label / 'parameters.json'}")
    except (BadSweep, BadParameters, spectrum.BadSpectrum) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
