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
    assert (fingers, count) == (6, 3)
    merged = devices(text)
    pmos = [d for d in merged if d[5] == "sg13_hv_pmos"]
    # X0 to X2 share nets and sizes (X1 written source first); X3 and X4 are edge fingers alike once swapped
    assert sorted(d[-1] for d in pmos) == ["m=2", "m=3"]
    three = next(d for d in pmos if d[-1] == "m=3")
    assert three[1:5] == ["a", "g", "b", "vdd"] and "w=2u" in three and "l=1u" in three


def test_edge_finger_keeps_its_junction_sizes_after_the_swap():
    text, _, _ = merge_parallel.merge((CASES / "fingers.spice").read_text())
    two = next(d for d in devices(text) if d[-1] == "m=2")
    # drain a carries the 2p junction in both X3 and X4 (X4 lists a as its source)
    assert "ad=2p" in two and "as=1p" in two and "pd=8u" in two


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
