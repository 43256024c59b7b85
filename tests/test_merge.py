"""Parallel fingers of an extracted netlist merged into one device each."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_parallel  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "sg13_hv" in line]


def test_fingers_in_parallel_become_one_device_with_their_count():
    text, fingers, count = merge_parallel.merge((CASES / "fingers.spice").read_text())
    assert (fingers, count) == (6, 2)
    merged = devices(text)
    pmos = [d for d in merged if d[5] == "sg13_hv_pmos"]
    # X0 to X4 share nets and sizes; X1 and X4 are written source first, X3 and X4 are edge fingers
    assert [d[-1] for d in pmos] == ["m=5"]
    assert pmos[0][1:5] == ["a", "g", "b", "vdd"] and "w=2u" in pmos[0] and "l=1u" in pmos[0]


def test_merged_junctions_are_the_fingers_mean_after_the_swap():
    text, _, _ = merge_parallel.merge((CASES / "fingers.spice").read_text())
    pmos = next(d for d in devices(text) if d[5] == "sg13_hv_pmos")
    sizes = {word.split("=")[0]: float(word.split("=")[1]) for word in pmos if word[:2] in ("ad", "as", "pd", "ps")}
    # drain a carries 1, 1, 1, 2 and 2 pF-um2 junctions (X4 lists a as its source), source b 1p each
    assert sizes["ad"] == pytest.approx(1.4e-12) and sizes["as"] == pytest.approx(1e-12)
    assert sizes["pd"] == pytest.approx(6.8e-6) and sizes["ps"] == pytest.approx(6e-6)


def test_dummies_merge_with_their_own_kind():
    text, fingers, count = merge_parallel.merge((CASES / "fingers_dummies.spice").read_text())
    assert (fingers, count) == (4, 2)
    merged = {d[2]: d for d in devices(text)}
    assert merged["vdd"][-1] == "m=2" and merged["g"][-1] == "m=2"
    dummy = {word.split("=")[0]: float(word.split("=")[1]) for word in merged["vdd"] if word[:2] in ("ad", "as")}
    # drain and source are one net, so each dummy keeps its own order; the totals stay 3p a side
    assert 2 * (dummy["ad"] + dummy["as"]) == pytest.approx(6e-12)


def test_junctions_given_on_some_fingers_only_fail():
    source = "\n".join([
        ".subckt cell a b g vdd",
        "X0 a g b vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=1u",
        "X1 a g b vdd sg13_hv_pmos w=2u l=1u",
        ".ends cell",
    ])
    with pytest.raises(merge_parallel.BadNetlist):
        merge_parallel.merge(source)


def test_a_garbled_junction_size_fails():
    source = ".subckt cell a b g vdd\nX0 a g b vdd sg13_hv_pmos ad=1q pd=6u as=1p ps=6u w=2u l=1u\n.ends cell\n"
    with pytest.raises(merge_parallel.BadNetlist):
        merge_parallel.merge(source)


def test_another_gate_is_not_merged_and_other_lines_pass():
    text, _, _ = merge_parallel.merge((CASES / "fingers.spice").read_text())
    nmos = [d for d in devices(text) if d[5] == "sg13_hv_nmos"]
    assert len(nmos) == 1 and nmos[0][-1] == "m=1" and nmos[0][2] == "h"
    for line in ("X6 a vss cap_cmim l=10u w=10u", "C0 a b 1.5f", "R0 a vss 1e15", ".ends cell"):
        assert line in text.splitlines()


def test_total_width_is_kept():
    source = (CASES / "fingers.spice").read_text()
    text, _, _ = merge_parallel.merge(source)
    before = len(devices(source))
    after = sum(int(d[-1].split("=")[1]) for d in devices(text))
    assert before == after == 6


def test_garbled_finger_fails():
    with pytest.raises(merge_parallel.BadNetlist):
        merge_parallel.merge((CASES / "fingers_garbled.spice").read_text())


def test_missing_or_empty_input_fails(tmp_path):
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt cell a\n.ends cell\n")
    assert merge_parallel.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_devices_of_two_cells_stay_in_their_own_cells():
    text, fingers, count = merge_parallel.merge((CASES / "fingers_two_cells.spice").read_text())
    assert (fingers, count) == (3, 2)
    second = text.split(".subckt second")[1]
    assert [d[-1] for d in devices(second)] == ["m=1"]
    first = text.split(".subckt second")[0]
    assert [d[-1] for d in devices(first)] == ["m=2"]
