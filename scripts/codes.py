#!/usr/bin/env python3
"""Codes of the modulator's transistor parts, their sinc2-weighted means, and the bench figures made from them."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

RUN_LENGTH = 256
LEVELS = 8
FULL_SCALE_TEST = 0.8

# parts of each bench, in the order their figures are taken
PARTS = {"modulator": ("zero", "plus", "minus"), "cmshift": ("low", "high"), "preroll": ("direct", "reset"),
         "agree": ("minus",)}

# figures that each part's deck prints
PART_FIGURES = ("avdd_mw", "y1_peak_mv", "y2_peak_mv", "avdd_dip_mv")


class BadRun(Exception):
    """A part's output can't be read as a clean sequence of codes and figures."""


def sinc2_weights(length=RUN_LENGTH):
    index = np.arange(length)
    return np.minimum(index + 1, length - index).astype(float)


def normalized(counts):
    """Thermometer counts k = 0..8 as the quantizer output v = (k - 4) / 4."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or np.any((counts < 0) | (counts > LEVELS)):
        raise BadRun("a count lies outside 0 to 8")
    return (counts - LEVELS / 2) / (LEVELS / 2)


def sinc2_mean(counts):
    values = normalized(counts)
    if len(values) != RUN_LENGTH:
        raise BadRun(f"a run holds {len(values)} codes, not {RUN_LENGTH}")
    weights = sinc2_weights(len(values))
    return float(np.sum(weights * values) / np.sum(weights))


def error_pct_fs(zero, plus, minus, level=FULL_SCALE_TEST):
    """Worst deviation of the +-level means from their ideal after the zero measurement, in % FS."""
    return 100 * max(abs(plus - zero - level), abs(minus - zero + level))


def read_table(path):
    """A wrdata file with one time column and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise BadRun(f"{path}: the first line names no time column and vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BadRun(f"{path}, line {number}: {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadRun(f"{path}, line {number}: not a number") from None
    table = np.array(rows)
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise BadRun(f"{path}: the times do not rise")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def bit_names(table):
    found = [f"v(d{bit})" for bit in range(1, LEVELS + 1)]
    if missing := [name for name in found if name not in table]:
        raise BadRun(f"the codes file lacks {', '.join(missing)}")
    return found


def counts_at(table, times, logic_high):
    """Thermometer count at each sampling instant. A bit between 20 % and 80 % of its swing is no logic level."""
    scale = table["time"]
    step = np.median(np.diff(scale))
    if times[0] < scale[0] - step / 2 or times[-1] > scale[-1] + step / 2:
        raise BadRun("a sampling instant lies outside the run")
    rows = np.clip(np.searchsorted(scale, times - step / 2), 0, len(scale) - 1)
    if np.any(np.abs(scale[rows] - times) > step / 2):
        raise BadRun("the codes file has no point at a sampling instant")
    counts = np.zeros(len(times), dtype=int)
    for name in bit_names(table):
        levels = table[name][rows] / logic_high
        if np.any((levels > 0.2) & (levels < 0.8)):
            at = times[np.argmax((levels > 0.2) & (levels < 0.8))]
            raise BadRun(f"{name} is at no logic level at {at * 1e6:.4f} us")
        counts += levels >= 0.5
    return counts


def read_log(log):
    """The schedule that the part's deck echoes (period, the clock at which RST is released) and its printed figures."""
    log = Path(log)
    if not log.is_file():
        raise BadRun(f"{log} is missing")
    period, releases, figures = None, None, {}
    for line in log.read_text(errors="replace").split("\n"):
        words = line.split()
        if words[:1] == ["period"] and len(words) == 2:
            period = float(words[1])
        elif words[:1] == ["release_clocks"] and len(words) > 1:
            releases = [int(word) for word in words[1:]]
        elif len(words) == 3 and words[0] in PART_FIGURES and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise BadRun(f"{log}: {words[0]} is not a number") from None
    if not period or not releases:
        raise BadRun(f"{log} holds no period and release_clocks lines")
    if len(releases) != 1:
        raise BadRun(f"{log}: a part releases RST once, not {len(releases)} times")
    if missing := [name for name in PART_FIGURES if name not in figures]:
        raise BadRun(f"{log} lacks {', '.join(missing)}")
    if any(not np.isfinite(value) for value in figures.values()):
        raise BadRun(f"{log}: a figure is not finite")
    return period, releases[0], figures


def part(folder, logic_high):
    """The 256 codes read on the rises of CLK after the release of RST, and the part's own figures."""
    folder = Path(folder)
    period, release, figures = read_log(folder / "run.log")
    table = read_table(folder / "codes.txt")
    times = (release + 1 + np.arange(RUN_LENGTH)) * period
    return counts_at(table, times, logic_high), figures


def show(label, counts):
    print(f"codes {label}: {' '.join(map(str, counts))}")
    print(f"sinc2 mean {label}: {sinc2_mean(counts):+.6f}")


def modulator(parts):
    """parts maps zero, plus and minus to (counts, figures)."""
    for label in PARTS["modulator"]:
        show(label, parts[label][0])
    zero, plus, minus = (sinc2_mean(parts[label][0]) for label in PARTS["modulator"])
    print(f"error_pct_fs = {error_pct_fs(zero, plus, minus):.6g}")
    print(f"offset_pct_fs = {100 * zero:.6g}")
    for name in PART_FIGURES:
        print(f"{name} = {max(figures[name] for _, figures in parts.values()):.6g}")


def cmshift(parts):
    for label in PARTS["cmshift"]:
        show(label, parts[label][0])
    low, high = (sinc2_mean(parts[label][0]) for label in PARTS["cmshift"])
    print(f"shift_pct_fs = {100 * abs(high - low):.6g}")


def preroll(parts):
    """A run released at once from the operating point in reset against one after the RST preroll, at the same input."""
    for label in PARTS["preroll"]:
        show(label, parts[label][0])
    direct, reset = (sinc2_mean(parts[label][0]) for label in PARTS["preroll"])
    print(f"diff_pct_fs = {100 * abs(direct - reset):.6g}")


def agreement(transistors, model):
    """Difference of two runs' sinc2-weighted means, in % FS."""
    return 100 * abs(sinc2_mean(transistors) - sinc2_mean(model))


def report(bench, folder, logic_high):
    """Read every part of the bench from its own folder under folder, and print the bench's figures."""
    parts = {label: part(Path(folder) / label, logic_high) for label in PARTS[bench]}
    {"modulator": modulator, "cmshift": cmshift, "preroll": preroll}[bench](parts)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(set(PARTS) - {"agree"}))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vcore", type=float, default=os.environ.get("SIGNOFF_VCORE"))
    args = parser.parse_args(argv)
    try:
        if args.folder is None or args.vcore is None:
            raise BadRun("give the run folder and vcore (SIGNOFF_DIR, SIGNOFF_VCORE)")
        report(args.bench, args.folder, float(args.vcore))
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
