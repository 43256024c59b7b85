#!/usr/bin/env python3
"""Decimator bench: the model's bitstream through the RTL in Icarus, word by word, with the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, sinc3  # noqa: E402

SOURCES = [ROOT / "rtl" / "decim.sv", ROOT / "benches" / "decim_tb.sv"]
CLOCK_HZ = 1.024e6

# input record: a -6 dBFS sine, then DC levels, and half a word more so that a reset lands inside a word
SINE_HZ = 1937.5
SINE_DBFS = -6.0
SINE_WORDS = 48
DC_LEVELS = (0.0, 0.9, -0.9, 0.3)
DC_WORDS = 8

# the two shorter runs after the mid-run resets, in rising edges
SECOND_RUN = 1000
THIRD_RUN = 1300

FIGURE = re.compile(r"^(words|mismatches|reset_unknowns) = (\S+)\s*$", re.M)
NAMES = ("words", "mismatches", "reset_unknowns")


def record():
    """Normalized input, one value a clock."""
    sine_clocks = sinc3.SYNC_EDGES + SINE_WORDS * sinc3.RATIO
    amplitude = 10 ** (SINE_DBFS / 20)
    sine = amplitude * np.sin(2 * np.pi * SINE_HZ / CLOCK_HZ * np.arange(sine_clocks))
    levels = np.repeat(DC_LEVELS, DC_WORDS * sinc3.RATIO)
    spare = np.full(sinc3.RATIO // 2, DC_LEVELS[-1])
    return np.concatenate([sine, levels, spare])


def thermometer(counts):
    """Thermometer code d[8:1] with the count's lowest bits high."""
    return (1 << np.asarray(counts, dtype=np.int64)) - 1


def expected_total(words):
    """Words the testbench must compare: the whole first run, then the words due in the two short runs."""
    edges = sinc3.strobe_edges(words)
    return words + int(np.sum(edges < SECOND_RUN)) + int(np.sum(edges < THIRD_RUN))


def figures(text, words):
    """The testbench's three figures; any missing, repeated or garbled line raises."""
    found = FIGURE.findall(text)
    names = [name for name, _ in found]
    values = {}
    for name in NAMES:
        if names.count(name) != 1:
            raise ValueError(f"the simulation printed {names.count(name)} lines of {name}, not one")
    for name, value in found:
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"garbled figure: {name} = {value}")
        values[name] = int(value)
    if values["words"] == 0:
        raise ValueError("no words were compared")
    if values["words"] != words:
        raise ValueError(f"{values['words']} words compared, {words} expected")
    return values


def simulate(folder, codes_file, expected_file):
    """Compile and run the testbench; return its output, or raise if either step fails."""
    binary = folder / "decim_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.is_file():
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    plusargs = [f"+codes={codes_file}", f"+expected={expected_file}",
                f"+second_run={SECOND_RUN}", f"+third_run={THIRD_RUN}"]
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    output = ran.stdout + ran.stderr
    (folder / "vvp.log").write_text(output)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode}:\n{output[-2000:]}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decim")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    counts = loop.run(record())
    words = sinc3.words(counts)
    edges = sinc3.strobe_edges(len(words))

    codes_file = folder / "codes.hex"
    expected_file = folder / "expected.txt"
    codes_file.write_text("".join(f"{code:02x}\n" for code in thermometer(counts)))
    expected_file.write_text("".join(f"{edge} {word:07x}\n" for edge, word in zip(edges, words)))

    try:
        values = figures(simulate(folder, codes_file, expected_file), expected_total(len(words)))
    except (RuntimeError, ValueError) as error:
        print(f"decim: {error}", file=sys.stderr)
        return 1

    print(f"clocks = {len(counts)}")
    for name in NAMES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
