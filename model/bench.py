"""The model bench: parameters from the block decks at this corner and seed, then the model's figures."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

from . import extract, figures, spectrum
from .parameters import BadParameters, load


def volts(text):
    """A value with an optional SPICE-style suffix: 20m, 1.5u."""
    suffixes = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "k": 1e3}
    text = text.strip().lower()
    scale = suffixes.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a value") from None


def show(name, value):
    print(f"{name} = {value:.6g}")


def report(parameters, amplitude, ripple):
    """Print every parameter with its source, the noise estimates, and the figures."""
    p = parameters
    for names, source in p.sources.items():
        print(f"source {names}: {source}")
    for name in ("leak1", "gain1", "cubic1", "offset1", "leak2", "direct2", "integral2", "input_gain"):
        show(name, getattr(p.loop, name))
    for index, (threshold, unit) in enumerate(zip(p.loop.thresholds, p.loop.dac_units), start=1):
        show(f"threshold{index}", threshold)
        show(f"dac_unit{index}", unit)
    show("psrr_db", p.psrr_db)
    for name, value in p.figures.items():
        show(name, value)
    for name, value in figures.inband(p).items():
        show(f"inband_{name.replace('_v2', '_uv')}", 1e6 * math.sqrt(value))

    ideal, _ = figures.sndr(figures.ideal(p), amplitude, quiet=True)
    quiet, _ = figures.sndr(p, amplitude, quiet=True)
    sndr, _ = figures.sndr(p, amplitude)
    spur, spur_bin, ripple_line, _ = figures.spur(p, amplitude, ripple)
    show("sqnr_ideal_db", ideal)
    show("sndr_quiet_db", quiet)
    show("spur_bin", spur_bin)
    show("ripple_line_dbfs", ripple_line)
    show("sndr_db", sndr)
    show("spur_dbfs", spur)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--amplitude", type=float, default=-6.0, help="tone level, dBFS")
    parser.add_argument("--ripple", type=volts, default=20e-3, help="AVDD ripple amplitude at 1 kHz, V")
    parser.add_argument("--jobs", type=int, default=1, help="decks run side by side (one ngspice thread each)")
    parser.add_argument("--parameters", type=Path, help="run the model on this parameter file, without simulating")
    args = parser.parse_args(argv)

    try:
        if args.parameters is None:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            vdd, vcore = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCORE"])
            temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: the sign-off environment lacks {error}", file=sys.stderr)
        return 1

    try:
        if args.parameters is None:
            extract.measure(folder, header, netlist, vdd, vcore, temperature, args.jobs)
            path = folder / "parameters.json"
        else:
            path = args.parameters
        parameters = load(path)
        report(parameters, args.amplitude, args.ripple)
    except (extract.BadExtraction, BadParameters, spectrum.BadSpectrum) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    show("cpu_s", used)
    return 0


if __name__ == "__main__":
    sys.exit(main())
