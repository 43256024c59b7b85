#!/usr/bin/env python3
"""Simulation cost of a whole-modulator part: time points, Newton iterations and the MOS that ngspice evaluates."""

import re

import numpy as np

PERIOD = 976.5625e-9
# CLK starts to rise at each period and to fall half a period later (the fixture's clock source)
EDGES = (0.0, PERIOD / 2)
BURST = 30e-9
BIN = 2e-9

COUNTS = {"Transient iterations": "iterations", "Accepted timepoints": "accepted",
          "Rejected timepoints": "rejected", "Transient analysis time": "seconds"}
LINE = re.compile(r"^\s*(Transient iterations|Accepted timepoints|Rejected timepoints|Transient analysis time)"
                  r"\s*=\s*(\S*)\s*$", re.M)
# an expanded instance of the kit's PSP MOS: n.<path> d g s b <path>:sg13g2_hv_nmos_psp ...
MOS = re.compile(r"^\s*\d+\s*:\s*n\.\S+\s+(\S+\s+){4}\S+:sg13g2_(hv|lv)_[np]mos_psp(_rf)?\s", re.M)


class BadCost(Exception):
    """A part's cost can't be read from what ngspice wrote."""


def snapshots(text):
    """Every rusage print of the four counts, in order, as dicts of iterations, accepted, rejected and seconds."""
    found = LINE.findall(text)
    if not found or len(found) % len(COUNTS):
        raise BadCost(f"{len(found)} rusage count lines, not whole groups of {len(COUNTS)}")
    result = []
    for start in range(0, len(found), len(COUNTS)):
        group = found[start:start + len(COUNTS)]
        if [name for name, _ in group] != list(COUNTS):
            raise BadCost(f"rusage counts out of order: {[name for name, _ in group]}")
        try:
            result.append({COUNTS[name]: float(value) for name, value in group})
        except ValueError:
            raise BadCost(f"an rusage count is not a number: {group}") from None
    for earlier, later in zip(result, result[1:]):
        if any(later[key] < earlier[key] for key in COUNTS.values()):
            raise BadCost("rusage counts fall between two prints")
    return result


def mos_evaluated(listing):
    """PSP MOS instances in ngspice's expanded listing (listing e), each subcircuit counted for every instance."""
    count = len(MOS.findall(listing))
    if count == 0:
        raise BadCost("the expanded listing holds no MOS instance")
    return count


def edges(start, stop):
    """CLK edge instants in [start, stop)."""
    first = int(np.floor(start / PERIOD))
    instants = [(clock + offset / PERIOD) * PERIOD for clock in range(first, int(np.ceil(stop / PERIOD)) + 1)
                for offset in EDGES]
    return [t for t in instants if start - 1e-15 <= t < stop - 1e-15]


def in_bursts(times, start):
    """Which of the times lie within BURST after a CLK edge; start is a CLK edge."""
    times = np.asarray(times)
    phase = np.mod(times - start, PERIOD / 2)
    if abs(np.mod(start, PERIOD / 2)) > 1e-15 and abs(np.mod(start, PERIOD / 2) - PERIOD / 2) > 1e-15:
        raise BadCost("the measured span starts off a CLK edge")
    return phase < BURST


def points(times, start, stop):
    """Accepted points in [start, stop) in the bursts and in the quiet part, each a clock."""
    times = np.asarray(times, dtype=float)
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise BadCost("the time points do not rise")
    if times[0] > start or times[-1] < stop - PERIOD / 4:
        raise BadCost("the time points do not cover the measured span")
    span = times[(times >= start) & (times < stop)]
    clocks = (stop - start) / PERIOD
    bursts = int(np.count_nonzero(in_bursts(span, start)))
    return bursts / clocks, (len(span) - bursts) / clocks


def histogram(times, start, stop):
    """Accepted points a clock in BIN-wide bins of the clock period, from the CLK rise."""
    times = np.asarray(times, dtype=float)
    span = times[(times >= start) & (times < stop)]
    counts, _ = np.histogram(np.mod(span - start, PERIOD), bins=int(round(PERIOD / BIN)), range=(0, PERIOD))
    return counts / ((stop - start) / PERIOD)


def burst_iterations(marks):
    """Share of the Newton iterations spent in the bursts, from snapshots taken at each edge and BURST after it.

    marks alternates a snapshot at an edge and one BURST later, and ends with one at the end of the last clock.
    """
    if len(marks) < 3 or len(marks) % 2 == 0:
        raise BadCost(f"{len(marks)} window snapshots, not pairs and an end")
    total = marks[-1]["iterations"] - marks[0]["iterations"]
    burst = sum(marks[i + 1]["iterations"] - marks[i]["iterations"] for i in range(0, len(marks) - 1, 2))
    if total <= 0:
        raise BadCost("no iterations in the measured clocks")
    return burst / total


def figures(release, end, clocks, mos):
    """The per-clock figures between two snapshots that span the given clocks."""
    delta = {key: end[key] - release[key] for key in COUNTS.values()}
    points = delta["accepted"] + delta["rejected"]
    if clocks <= 0 or points <= 0 or delta["iterations"] <= 0:
        raise BadCost("no time points between the two snapshots")
    return {
        "accepted_per_clock": delta["accepted"] / clocks,
        "rejected_per_clock": delta["rejected"] / clocks,
        "iterations_per_point": delta["iterations"] / points,
        "mos_evaluated": mos,
        "evaluations_per_clock": delta["iterations"] / clocks * mos,
        "ms_per_iteration": 1000 * delta["seconds"] / delta["iterations"],
        "cpu_s_per_clock": delta["seconds"] / clocks,
    }
