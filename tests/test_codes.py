import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import codes  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 976.5625e-9
VCORE = 1.2
RELEASE = 16
FIGURES = {"avdd_mw": 1.6, "y1_peak_mv": 40.0, "y2_peak_mv": 300.0, "avdd_dip_mv": 4.0}


def first_order(x, length=codes.RUN_LENGTH):
    """Counts of an ideal first-order 9-level loop with DC input x, whose mean is x to within 0.125 / length."""
    state, counts = 0.0, []
    for _ in range(length):
        count = int(np.clip(np.round(4 * (state + x)) + 4, 0, 8))
        state += x - (count - 4) / 4
        counts.append(count)
    return np.array(counts)


def write_part(folder, counts, release=RELEASE, vcore=VCORE, figures=None, garble=None):
    """A part's codes file on a quarter-period grid as its deck writes it, and the lines its deck prints."""
    folder.mkdir(parents=True, exist_ok=True)
    end = (release + codes.RUN_LENGTH + 2) * 4
    times = np.arange(end) * PERIOD / 4
    bits = np.zeros((8, end))
    for n, count in enumerate(counts):
        # decided at the fall of clk, valid until the next fall
        first = (release + n) * 4 + 3
        bits[:count, first:first + 4] = vcore
    if garble:
        garble(bits)
    with open(folder / "codes.txt", "w") as stream:
        stream.write("time " + " ".join(f"v(d{bit})" for bit in range(1, 9)) + "\n")
        for row, time in enumerate(times):
            stream.write(f"{time:.9e} " + " ".join(f"{bits[bit, row]:.4f}" for bit in range(8)) + "\n")
    printed = "".join(f"{name} = {value}\n" for name, value in (figures or FIGURES).items())
    (folder / "run.log").write_text(f"period {PERIOD}\nrelease_clocks {release}\n{printed}")


def write_bench(folder, bench, runs, figures=None):
    for label, counts, more in zip(codes.PARTS[bench], runs, figures or [None] * len(runs)):
        write_part(folder / label, counts, figures=more)


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def run(bench, folder, vcore=VCORE):
    return codes.main([bench, "--folder", str(folder), "--vcore", str(vcore)])


# sinc2 mean

def test_weights_are_triangular():
    weights = codes.sinc2_weights()
    assert weights[0] == 1 and weights[127] == 128 and weights[128] == 128 and weights[255] == 1
    assert weights.sum() == 16512


def test_constant_code():
    assert codes.sinc2_mean(np.full(256, 6)) == pytest.approx(0.5, abs=1e-12)
    assert codes.sinc2_mean(np.full(256, 0)) == pytest.approx(-1.0, abs=1e-12)


def test_alternating_codes():
    assert codes.sinc2_mean(np.tile([4, 5], 128)) == pytest.approx(0.125, abs=1e-12)


def test_weight_of_edge_and_centre():
    edge, centre = np.full(256, 4), np.full(256, 4)
    edge[0], centre[127] = 8, 8
    assert codes.sinc2_mean(edge) == pytest.approx(1 / 16512, rel=1e-9)
    assert codes.sinc2_mean(centre) == pytest.approx(128 / 16512, rel=1e-9)


@pytest.mark.parametrize("x", [0.0, 0.3, -0.55, 0.8])
def test_dc_input(x):
    assert codes.sinc2_mean(first_order(x)) == pytest.approx(x, abs=2e-4)


def test_bad_counts_fail():
    with pytest.raises(codes.BadRun):
        codes.sinc2_mean(np.full(256, 9))
    with pytest.raises(codes.BadRun):
        codes.sinc2_mean(np.full(255, 4))


# error and offset

def test_bow_is_seen():
    a = 0.01
    means = [codes.sinc2_mean(first_order(x + a * x * x)) for x in (0.0, 0.8, -0.8)]
    assert codes.error_pct_fs(*means) == pytest.approx(0.64, abs=0.05)


def test_gain_error_and_sign():
    assert codes.error_pct_fs(0.0, 0.4, -0.4) == pytest.approx(40.0)
    assert codes.error_pct_fs(0.0, -0.8, 0.8) == pytest.approx(160.0)


def test_offset_is_removed():
    assert codes.error_pct_fs(0.05, 0.85, -0.75) == pytest.approx(0.0, abs=1e-9)


def test_worst_side_in_both_orders():
    assert codes.error_pct_fs(0.0, 0.81, -0.78) == pytest.approx(2.0)
    assert codes.error_pct_fs(0.0, 0.82, -0.79) == pytest.approx(2.0)
    assert codes.error_pct_fs(0.0, 0.78, -0.81) == pytest.approx(2.0)


# reading the parts of a bench

def test_modulator_parts(tmp_path, capsys):
    write_bench(tmp_path, "modulator", [first_order(0.01), first_order(0.81), first_order(-0.79)])
    assert run("modulator", tmp_path) == 0
    found = figures(capsys)
    assert found["offset_pct_fs"] == pytest.approx(1.0, abs=0.03)
    assert found["error_pct_fs"] == pytest.approx(0.0, abs=0.03)


def test_swapped_parts_read_as_sign_error(tmp_path, capsys):
    write_bench(tmp_path, "modulator", [first_order(0.0), first_order(-0.8), first_order(0.8)])
    assert run("modulator", tmp_path) == 0
    assert figures(capsys)["error_pct_fs"] == pytest.approx(160.0, abs=0.1)


def test_first_code_is_read_one_clock_after_release(tmp_path, capsys):
    plain = np.full(256, 4)
    marked = plain.copy()
    marked[0] = 8
    write_bench(tmp_path, "modulator", [marked, plain, plain])
    assert run("modulator", tmp_path) == 0
    assert figures(capsys)["offset_pct_fs"] == pytest.approx(100 / 16512, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_part_figures_in_every_order(tmp_path, capsys, order):
    values = [{"avdd_mw": 1.5, "y1_peak_mv": 30.0, "y2_peak_mv": 200.0, "avdd_dip_mv": 6.0},
              {"avdd_mw": 1.7, "y1_peak_mv": 45.0, "y2_peak_mv": 150.0, "avdd_dip_mv": 3.0},
              {"avdd_mw": 1.6, "y1_peak_mv": 20.0, "y2_peak_mv": 320.0, "avdd_dip_mv": 4.5}]
    write_bench(tmp_path, "modulator", [first_order(0.0), first_order(0.8), first_order(-0.8)], [values[i] for i in order])
    assert run("modulator", tmp_path) == 0
    found = figures(capsys)
    assert (found["avdd_mw"], found["y1_peak_mv"], found["y2_peak_mv"]) == (1.7, 45.0, 320.0)
    assert found["avdd_dip_mv"] == 6.0


def test_cmshift_parts(tmp_path, capsys):
    write_bench(tmp_path, "cmshift", [first_order(0.4), first_order(0.41)])
    assert run("cmshift", tmp_path) == 0
    assert figures(capsys)["shift_pct_fs"] == pytest.approx(1.0, abs=0.03)


def test_cmshift_in_both_orders(tmp_path, capsys):
    write_bench(tmp_path, "cmshift", [first_order(0.41), first_order(0.4)])
    assert run("cmshift", tmp_path) == 0
    assert figures(capsys)["shift_pct_fs"] == pytest.approx(1.0, abs=0.03)


def test_bits_are_judged_against_vcore(tmp_path):
    for label in codes.PARTS["cmshift"]:
        write_part(tmp_path / label, first_order(0.2), vcore=1.08)
    assert run("cmshift", tmp_path, vcore=1.08) == 0
    assert run("cmshift", tmp_path, vcore=3.3) == 1


# inputs that must fail

def test_missing_folder_or_part(tmp_path, monkeypatch):
    assert run("modulator", tmp_path) == 1
    write_bench(tmp_path, "modulator", [first_order(0.0)] * 2)
    assert run("modulator", tmp_path) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert codes.main(["modulator", "--vcore", str(VCORE)]) == 1


def test_metastable_bit_fails(tmp_path):
    def halfway(bits):
        bits[3, (RELEASE + 10) * 4 + 4] = 0.6

    write_bench(tmp_path, "modulator", [first_order(0.0)] * 3)
    write_part(tmp_path / "plus", first_order(0.0), garble=halfway)
    assert run("modulator", tmp_path) == 1


def test_part_cut_short_fails(tmp_path):
    write_bench(tmp_path, "cmshift", [first_order(0.0)] * 2)
    lines = (tmp_path / "low" / "codes.txt").read_text().split("\n")
    (tmp_path / "low" / "codes.txt").write_text("\n".join(lines[:len(lines) - 40]) + "\n")
    assert run("cmshift", tmp_path) == 1


def test_two_releases_in_a_part_fail(tmp_path):
    write_bench(tmp_path, "cmshift", [first_order(0.0)] * 2)
    log = tmp_path / "high" / "run.log"
    log.write_text(log.read_text().replace(f"release_clocks {RELEASE}", f"release_clocks {RELEASE} 300"))
    assert run("cmshift", tmp_path) == 1


@pytest.mark.parametrize("change", ["y1_peak_mv = 40.0\n", "y1_peak_mv = 4O\n", "y1_peak_mv = nan\n"])
def test_missing_or_garbled_part_figure_fails(tmp_path, change):
    write_bench(tmp_path, "modulator", [first_order(0.0)] * 3)
    log = tmp_path / "minus" / "run.log"
    log.write_text(log.read_text().replace("y1_peak_mv = 40.0\n", "" if change == "y1_peak_mv = 40.0\n" else change))
    assert run("modulator", tmp_path) == 1


@pytest.mark.parametrize("case", ["garbled_columns", "garbled_number", "no_header", "no_schedule"])
def test_garbled_cases(tmp_path, case):
    for label in codes.PARTS["cmshift"]:
        (tmp_path / label).mkdir()
        for name in ("codes.txt", "run.log"):
            (tmp_path / label / name).write_text((CASES / case / name).read_text())
    assert run("cmshift", tmp_path) == 1


def test_preroll_parts_in_both_orders(tmp_path, capsys):
    for first, second in ((0.4, 0.41), (0.41, 0.4)):
        write_part(tmp_path / "direct", first_order(first), release=1)
        write_part(tmp_path / "reset", first_order(second))
        assert run("preroll", tmp_path) == 0
        assert figures(capsys)["diff_pct_fs"] == pytest.approx(1.0, abs=0.03)


def test_agreement_of_two_runs_in_both_orders():
    four, three = np.full(codes.RUN_LENGTH, 4), np.full(codes.RUN_LENGTH, 3)
    assert codes.agreement(four, three) == pytest.approx(25.0)
    assert codes.agreement(three, four) == pytest.approx(25.0)
    assert codes.agreement(four, four) == 0.0


def test_agreement_of_a_short_run_fails():
    with pytest.raises(codes.BadRun):
        codes.agreement(np.full(10, 4), np.full(codes.RUN_LENGTH, 4))
