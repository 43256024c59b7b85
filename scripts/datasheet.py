#!/usr/bin/env python3
"""Plots of the datasheet: the model's spectrum and SNDR against level, and the transistors' DC error."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import codes  # noqa: E402
import spectra  # noqa: E402
from model import figures, spectrum  # noqa: E402
from model.parameters import BadParameters, load  # noqa: E402

LEVELS_DBFS = np.array(spectra.LEVELS_DBFS)


def spectrum_plot(parameters, label, path):
    sndr, v = figures.sndr(parameters)
    frequency = np.arange(len(v) // 2 + 1) * spectrum.RESOLUTION
    level = 10 * np.log10(np.maximum(spectrum.power(v), 1e-30) / 0.5)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(spectrum.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    axes.set_title(f"model, -6 dBFS at 1.9375 kHz, {label}: SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return sndr


def level_plot(parameters, label, path):
    results = [figures.sndr(parameters, amplitude_dbfs=float(level))[0] for level in LEVELS_DBFS]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(LEVELS_DBFS, results, marker="o")
    axes.axhline(66, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 2 kHz (dB)")
    axes.set_title(f"model, 1.9375 kHz, {label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return dict(zip(LEVELS_DBFS.tolist(), results))


def dc_points(folder, vcore):
    """Input and mean-code error after the zero part, in % FS, for each finished part of a modulator run."""
    folder = Path(folder)
    zero = codes.sinc2_mean(codes.part(folder / "zero", vcore)[0])
    points = []
    for label, level in (("plus", 0.8), ("minus", -0.8)):
        try:
            counts = codes.part(folder / label, vcore)[0]
        except codes.BadRun as error:
            print(f"{folder.name} {label}: left out ({error})")
            continue
        points.append((level, 100 * (codes.sinc2_mean(counts) - zero - level)))
    return points


def dc_plot(runs, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, folder, vcore in runs:
        points = dc_points(folder, vcore)
        if points:
            axes.plot(*zip(*points), marker="o", linestyle="none", label=label)
    for bound in (-0.5, 0.5):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("mean code error after zero (% FS)")
    axes.set_title("transistors, drawn first integrator, 256 clocks", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", type=Path, required=True, help="the model bench's parameters.json")
    parser.add_argument("--label", required=True, help="corner and seed of the parameters")
    parser.add_argument("--run", nargs=3, action="append", default=[], metavar=("LABEL", "FOLDER", "VCORE"),
                        help="a modulator bench's run folder (zero, plus, minus) and its corner's vcore")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        parameters = load(args.parameters)
        args.out.mkdir(parents=True, exist_ok=True)
        sndr = spectrum_plot(parameters, args.label, args.out / "model_spectrum.png")
        print(f"sndr_db = {sndr:.2f}")
        for level, value in level_plot(parameters, args.label, args.out / "model_sndr_level.png").items():
            print(f"sndr at {level} dBFS = {value:.2f}")
        if args.run:
            dc_plot([(label, Path(folder), float(vcore)) for label, folder, vcore in args.run], args.out / "dc_error.png")
    except (BadParameters, codes.BadRun, spectrum.BadSpectrum) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
