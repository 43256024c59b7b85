import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import decim  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_figures_of_a_clean_run():
    text = (CASES / "decim_vvp.log").read_text()
    assert decim.figures(text, 88) == {"words": 88, "mismatches": 0, "reset_unknowns": 0}


def test_figures_keep_a_miss():
    text = "words = 88\nmismatches = 9\nreset_unknowns = 43008\n"
    assert decim.figures(text, 88) == {"words": 88, "mismatches": 9, "reset_unknowns": 43008}


@pytest.mark.parametrize("case", ["decim_vvp_garbled.log", "decim_vvp_cut.log"])
def test_garbled_or_cut_output_fails(case):
    with pytest.raises(ValueError):
        decim.figures((CASES / case).read_text(), 88)


@pytest.mark.parametrize("text", [
    "",
    "words = 0\nmismatches = 0\nreset_unknowns = 0\n",
    "words = 87\nmismatches = 0\nreset_unknowns = 0\n",
    "words = 88\nmismatches = 0\nmismatches = 0\nreset_unknowns = 0\n",
    "words = 88\nmismatches = -1\nreset_unknowns = 0\n",
])
def test_missing_short_or_repeated_figures_fail(text):
    with pytest.raises(ValueError):
        decim.figures(text, 88)


def test_thermometer_code():
    assert list(decim.thermometer([0, 1, 3, 8])) == [0x00, 0x01, 0x07, 0xff]


def test_record_and_words_compared():
    x = decim.record()
    assert len(x) == 2 + 80 * 256 + 128
    assert np.max(np.abs(x[:2 + 48 * 256])) == pytest.approx(10 ** (-6 / 20), rel=1e-3)
    # 80 words in the first run, then 3 and 5 in the short runs
    assert decim.expected_total(80) == 88


def fake_tools(folder, iverilog_exit, vvp_body):
    folder.mkdir(parents=True, exist_ok=True)
    scripts = {
        "iverilog": f'#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\nexit {iverilog_exit}\n',
        "vvp": f"#!/bin/sh\ncat <<'END'\n{vvp_body}\nEND\nexit 0\n",
    }
    for name, body in scripts.items():
        path = folder / name
        path.write_text(body)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.mark.parametrize("iverilog_exit, vvp_body", [
    (1, "words = 88\nmismatches = 0\nreset_unknowns = 0"),
    (0, ""),
    (0, "words = 88\nmismatches = 0"),
])
def test_bench_exits_non_zero_without_figures(monkeypatch, tmp_path, capsys, iverilog_exit, vvp_body):
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", iverilog_exit, vvp_body), prepend=":")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert decim.main() == 1
    assert "mismatches =" not in capsys.readouterr().out


def test_bench_prints_the_figures(monkeypatch, tmp_path, capsys):
    body = "words = 88\nmismatches = 2\nreset_unknowns = 0"
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", 0, body), prepend=":")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert decim.main() == 0
    out = capsys.readouterr().out
    assert "mismatches = 2\n" in out and "reset_unknowns = 0\n" in out
    assert (tmp_path / "run" / "codes.hex").read_text().count("\n") == 2 + 80 * 256 + 128
