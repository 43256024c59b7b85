"""Simulation cost of a part: rusage snapshots, MOS evaluated, and where the time points fall."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cost  # noqa: E402

PERIOD = cost.PERIOD


def rusage(iterations, accepted, rejected, seconds):
    return (f"Transient iterations = {iterations}\nAccepted timepoints = {accepted}\n"
            f"Rejected timepoints = {rejected}\nTransient analysis time = {seconds}\n")


def test_snapshots_in_order():
    text = "noise\n" + rusage(100, 30, 5, 0.5) + "other lines\n" + rusage(400, 120, 20, 2.0)
    shots = cost.snapshots(text)
    assert shots == [{"iterations": 100, "accepted": 30, "rejected": 5, "seconds": 0.5},
                     {"iterations": 400, "accepted": 120, "rejected": 20, "seconds": 2.0}]


@pytest.mark.parametrize("text", [
    "",
    rusage(100, 30, 5, 0.5).replace("Rejected timepoints = 5\n", ""),
    rusage(100, 30, 5, 0.5).replace("= 30", "= thirty"),
    rusage(400, 120, 20, 2.0) + rusage(100, 30, 5, 0.5),
])
def test_missing_garbled_or_falling_counts_fail(text):
    with pytest.raises(cost.BadCost):
        cost.snapshots(text)


def test_figures_between_two_snapshots():
    # 40 clocks: 12,000 accepted and 3,000 rejected points, 51,000 iterations, 102 s, 600 MOS
    first = {"iterations": 1000, "accepted": 500, "rejected": 100, "seconds": 2.0}
    last = {"iterations": 52000, "accepted": 12500, "rejected": 3100, "seconds": 104.0}
    result = cost.figures(first, last, 40, 600)
    assert result["accepted_per_clock"] == pytest.approx(300)
    assert result["rejected_per_clock"] == pytest.approx(75)
    assert result["iterations_per_point"] == pytest.approx(3.4)
    assert result["evaluations_per_clock"] == pytest.approx(1275 * 600)
    assert result["ms_per_iteration"] == pytest.approx(2.0)
    assert result["cpu_s_per_clock"] == pytest.approx(2.55)
    with pytest.raises(cost.BadCost):
        cost.figures(first, first, 40, 600)


LISTING = """   12 : vdd vdd 0 3.3
   215 : n.x2.xm2.nsg13_hv_nmos c b 0 0 x2.xm2:sg13g2_hv_nmos_psp w= 1e-06 l= 4.5e-07 mult= 4
   216 : n.x2.xm1.nsg13_hv_pmos c b vdd vdd x2.xm1:sg13g2_hv_pmos_psp w= 2e-06 l= 4.5e-07
   217 : n.x3.xr1.nrppd a b 0 x3.xr1:rppd_mod w= 1e-06 l= 1e-05
   218 : .model x2.xm2:sg13g2_hv_nmos_psp psp103va type=+1
   219 : c.x3.xc1 a 0 1e-12
"""


def test_mos_counted_from_the_expanded_listing_once_a_device():
    assert cost.mos_evaluated(LISTING) == 2
    # a subcircuit instantiated three times is three devices
    assert cost.mos_evaluated(LISTING.replace("n.x2.xm2", "n.x4.xm2") * 3) == 6


def test_a_listing_without_mos_fails():
    with pytest.raises(cost.BadCost):
        cost.mos_evaluated("   1 : vdd vdd 0 3.3\n")


def clocked_times(clocks, start_clock, after_rise, after_fall, quiet):
    """Accepted times: given points at 1 ns steps after each edge and evenly spread quiet points."""
    times = [start_clock * PERIOD - 1e-9]
    for clock in range(start_clock, start_clock + clocks):
        rise = clock * PERIOD
        times += [rise + (0.5 + k) * 1e-9 for k in range(after_rise)]
        times += [rise + PERIOD / 2 + (0.5 + k) * 1e-9 for k in range(after_fall)]
        times += [rise + 100e-9 + k * (300e-9 / max(quiet, 1)) for k in range(quiet)]
    times.append((start_clock + clocks) * PERIOD + 1e-9)
    return np.array(sorted(times))


def test_points_split_into_bursts_and_the_quiet_part():
    times = clocked_times(10, 16, after_rise=12, after_fall=8, quiet=5)
    bursts, quiet = cost.points(times, 16 * PERIOD, 26 * PERIOD)
    assert bursts == pytest.approx(20) and quiet == pytest.approx(5)


def test_a_point_just_before_an_edge_is_quiet_and_just_after_is_burst():
    start = 16 * PERIOD
    before = start + PERIOD / 2 - 1e-9
    after = start + PERIOD / 2 + 29e-9
    late = start + PERIOD / 2 + 31e-9
    assert list(cost.in_bursts([before, after, late], start)) == [False, True, False]


def test_points_that_do_not_rise_or_do_not_cover_the_span_fail():
    with pytest.raises(cost.BadCost):
        cost.points([1e-6, 0.5e-6, 2e-6], 0, PERIOD)
    with pytest.raises(cost.BadCost):
        cost.points(clocked_times(2, 16, 5, 5, 5), 16 * PERIOD, 26 * PERIOD)


def test_histogram_puts_the_points_in_their_bins():
    times = clocked_times(4, 16, after_rise=3, after_fall=0, quiet=0)
    per_bin = cost.histogram(times, 16 * PERIOD, 20 * PERIOD)
    # points at 0.5, 1.5 and 2.5 ns after each rise: bin 0 holds two, bin 1 one
    assert per_bin[0] == pytest.approx(2) and per_bin[1] == pytest.approx(1) and per_bin[2:].sum() == 0


def test_burst_iteration_share_from_the_window_snapshots():
    marks = [{"iterations": value} for value in (0, 60, 80, 150, 200)]
    # bursts 0-60 and 80-150 hold 130 of 200
    assert cost.burst_iterations(marks) == pytest.approx(0.65)
    with pytest.raises(cost.BadCost):
        cost.burst_iterations(marks[:4])


def test_edges_of_a_span():
    found = cost.edges(16 * PERIOD, 18 * PERIOD)
    assert found == pytest.approx([16 * PERIOD, 16.5 * PERIOD, 17 * PERIOD, 17.5 * PERIOD])
