import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import codes  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 976.5625e-9
VCORE = 1.2


def first_order(x, length=codes.RUN_LENGTH):
    """Counts of an ideal first-order 9-level loop with DC input x, whose mean is x to within 0.125 / length."""
    state, counts = 0.0, []
    for _ in range(length):
        count = int(np.clip(np.round(4 * (state + x)) + 4, 0, 8))
        state += x - (count - 4) / 4
        counts.append(count)
    return np.array(counts)


def write_run(folder, runs, releases, vcore=VCORE, garble=None):
    """A codes file on a quarter-period grid as the deck writes it, and the lines that the deck echoes."""
    end = (max(releases) + codes.RUN_LENGTH + 2) * 4
    times = np.arange(end) * PERIOD / 4
    bits = np.zeros((8, end))
    for counts, release in zip(runs, releases):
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
    (folder / "run.log").write_text(f"period {PERIOD}\nrelease_clocks {' '.join(map(str, releases))}\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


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


# reading a run

def test_modulator_run(tmp_path, capsys):
    write_run(tmp_path, [first_order(0.01), first_order(0.81), first_order(-0.79)], [40, 312, 584])
    assert codes.main(["modulator", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 0
    found = figures(capsys)
    assert found["offset_pct_fs"] == pytest.approx(1.0, abs=0.03)
    assert found["error_pct_fs"] == pytest.approx(0.0, abs=0.03)


def test_first_code_is_read_one_clock_after_release(tmp_path, capsys):
    plain = np.full(256, 4)
    marked = plain.copy()
    marked[0] = 8
    write_run(tmp_path, [marked, plain, plain], [40, 312, 584])
    assert codes.main(["modulator", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 0
    assert figures(capsys)["offset_pct_fs"] == pytest.approx(100 / 16512, rel=1e-4)


def test_cmshift_run(tmp_path, capsys):
    write_run(tmp_path, [first_order(0.4), first_order(0.41)], [40, 312])
    assert codes.main(["cmshift", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 0
    assert figures(capsys)["shift_pct_fs"] == pytest.approx(1.0, abs=0.03)


def test_bits_are_judged_against_vcore(tmp_path, capsys):
    write_run(tmp_path, [first_order(0.2)] * 2, [40, 312], vcore=1.08)
    assert codes.main(["cmshift", "--folder", str(tmp_path), "--vcore", "1.08"]) == 0
    assert codes.main(["cmshift", "--folder", str(tmp_path), "--vcore", "3.3"]) == 1


# inputs that must fail

def test_missing_files(tmp_path, monkeypatch):
    assert codes.main(["modulator", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert codes.main(["modulator", "--vcore", str(VCORE)]) == 1


def test_metastable_bit_fails(tmp_path):
    def halfway(bits):
        bits[3, (312 + 10) * 4 + 4] = 0.6

    write_run(tmp_path, [first_order(0.0)] * 3, [40, 312, 584], garble=halfway)
    assert codes.main(["modulator", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 1


def test_run_past_the_file_fails(tmp_path):
    write_run(tmp_path, [first_order(0.0)] * 2, [40, 312])
    (tmp_path / "run.log").write_text(f"period {PERIOD}\nrelease_clocks 40 312 584\n")
    assert codes.main(["modulator", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 1


def test_two_runs_where_three_are_needed_fail(tmp_path):
    write_run(tmp_path, [first_order(0.0)] * 2, [40, 312])
    assert codes.main(["modulator", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 1


@pytest.mark.parametrize("case", ["garbled_columns", "garbled_number", "no_header", "no_schedule"])
def test_garbled_cases(tmp_path, case):
    source = CASES / case
    for name in ("codes.txt", "run.log"):
        (tmp_path / name).write_text((source / name).read_text())
    assert codes.main(["cmshift", "--folder", str(tmp_path), "--vcore", str(VCORE)]) == 1
