import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import parts  # noqa: E402

RUSAGE = """Total analysis time (seconds) = 544.5
Total iterations = 408000
Accepted timepoints = 108900
Rejected timepoints = 27225
"""


def fake_ngspice(folder, body):
    """An ngspice on PATH that writes body as its log and exits as body says."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{body}\nEND\n" + ("exit 1\n" if "EXIT1" in body else "exit 0\n"))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)

CASES = Path(__file__).parent / "cases"


def environment(monkeypatch, tmp_path, body):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", body) + os.pathsep + os.environ["PATH"])
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "netlist.spice").write_text((CASES / "fingers.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VCORE", "1.08")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")


def test_deck_of_each_part():
    plus = parts.deck("plus", "/h.spice", "/n.spice", 1.08)
    assert ".param xin=0.8\n" in plus and ".param rail=1.08\n" in plus
    minus = parts.deck("minus", "/h.spice", "/n.spice", 1.32)
    assert ".param xin=-0.8\n" in minus and ".param rail=1.32\n" in minus
    low, high = parts.deck("low", "/h", "/n", 1.2), parts.deck("high", "/h", "/n", 1.2)
    assert ".param rail=1.15\n" in low and ".param rail=1.25\n" in high and ".param xin=0.4\n" in high
    assert ".param release=16\n" in plus and ".param release=1\n" in parts.deck("direct", "/h", "/n", 1.2)
    assert plus.index('"/h.spice"') < plus.index('"/n.spice"') < plus.index(str(parts.DECK))
    assert ".param clocks=256\n" in plus and ".param clocks=40\n" in parts.deck("zero", "/h", "/n", 1.2, 40)


def test_cost_line():
    line = parts.cost_text(RUSAGE, 272.25)
    assert "400 accepted and 100 rejected points a clock" in line
    assert "3.00 iterations a point" in line and "1.33 ms an iteration" in line and "2.00 CPU-s a clock" in line
    assert parts.cost_text("nothing here", 272.25) == "no rusage figures"


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 9.86e-07, timestep = 6.25e-21: trouble with node \"avdd\"",
    "Error: unknown subckt: xl1 dl1 d1 dvdd 0 sg13g2_buf_1",
    "meas tran y1max max y1 from=15.625u to=265.625u failed!",
    "Simulation interrupted due to error!",
])
def test_failed_logs(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: part\n{line}\n{RUSAGE}")
    assert parts.failure(log)
    log.write_text(f"Circuit: part\navdd_mw = 1.6\n{RUSAGE}")
    assert parts.failure(log) is None
    assert parts.failure(tmp_path / "absent.log")


def test_a_failing_part_fails_the_bench(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "Circuit: part\nTimestep too small; time = 1e-6")
    assert parts.main(["cmshift"]) == 1
    assert "part low" in capsys.readouterr().err


def test_an_exit_code_fails_the_bench(tmp_path, monkeypatch):
    environment(monkeypatch, tmp_path, "Circuit: part\nEXIT1")
    assert parts.main(["modulator"]) == 1


def test_clean_parts_without_codes_fail(tmp_path, monkeypatch, capsys):
    printed = "period 976.5625e-9\nrelease_clocks 16\navdd_mw = 1.6\ny1_peak_mv = 40\ny2_peak_mv = 300\navdd_dip_mv = 3"
    environment(monkeypatch, tmp_path, f"Circuit: part\n{RUSAGE}{printed}")
    assert parts.main(["cmshift"]) == 1
    assert "codes.txt is missing" in capsys.readouterr().err
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["high", "low", "netlist.merged.spice"]


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert parts.main(["modulator"]) == 1


def test_corner_selection():
    assert parts.held("tt", "tt") and not parts.held("tt", "ss_hot")
    assert parts.held("tt,ss_hot", "ss_hot") and not parts.held("tt,ss_hot", "ff_cold")
    assert parts.held("all", "ff_cold") and not parts.held("none", "tt")
    for garbled in ("", " , ", "all,tt", "none,tt"):
        with pytest.raises(ValueError):
            parts.held(garbled, "tt")


def test_a_corner_left_out_fails_and_runs_nothing(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "Circuit: part\nEXIT1")
    assert parts.main(["modulator", "--corners", "tt"]) == 3
    assert "left out of this run" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()
    assert parts.main(["modulator", "--corners", "all,tt"]) == 1


def test_parts_simulate_the_merged_netlist(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "Circuit: part\nTimestep too small; time = 1e-6")
    parts.main(["cmshift"])
    assert "6 MOS fingers as 2 devices" in capsys.readouterr().out
    merged = tmp_path / "run" / "netlist.merged.spice"
    assert merged.is_file() and f'.include "{merged}"' in (tmp_path / "run" / "low" / "run.sp").read_text()


def test_netlist_without_devices_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "Circuit: part")
    (tmp_path / "netlist.spice").write_text("* empty\n")
    assert parts.main(["cmshift"]) == 1
    assert "no MOS device" in capsys.readouterr().err


def test_agree_without_supply_and_temperature_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "Circuit: part")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert parts.main(["agree"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def stateful_ngspice(folder, collapse, clean, cleared_by):
    """An ngspice on PATH that collapses until its deck carries the option cleared_by."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nif grep -q '^.option {cleared_by}' run.sp; then\ncat <<'END'\n{clean}\nEND\n"
                      f"else\ncat <<'END'\n{collapse}\nEND\nfi\nexit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.mark.parametrize("cleared_by, reruns", [("trtol=3", 1), ("maxord=1", 2)])
def test_a_collapsed_part_is_rerun_with_the_next_fallback_and_says_so(tmp_path, monkeypatch, capsys, cleared_by, reruns):
    environment(monkeypatch, tmp_path, "unused")
    printed = "period 976.5625e-9\nrelease_clocks 16\navdd_mw = 1.6\ny1_peak_mv = 40\ny2_peak_mv = 300\navdd_dip_mv = 3"
    bin_folder = stateful_ngspice(tmp_path / "bin2", "Timestep too small; time = 1e-6", f"{RUSAGE}{printed}", cleared_by)
    monkeypatch.setenv("PATH", bin_folder + os.pathsep + os.environ["PATH"])
    assert parts.main(["cmshift"]) == 1
    captured = capsys.readouterr()
    # the reruns ran clean, so the bench stops at the codes file, not at the collapse
    assert "codes.txt is missing" in captured.err and "Timestep" not in captured.err
    assert captured.out.count("rerun low:") == reruns and ".option trtol=3" in captured.out
    low = tmp_path / "run" / "low"
    assert sorted(path.name for path in low.glob("collapsed*.log")) == [f"collapsed{n}.log" for n in range(1, reruns + 1)]
    assert f"rerun {reruns} of this part" in (low / "run.log").read_text()
    assert "(rerun with .option trtol=3" in captured.out


def test_a_part_that_collapses_through_every_fallback_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "Circuit: part\nTimestep too small; time = 1e-6")
    assert parts.main(["cmshift"]) == 1
    captured = capsys.readouterr()
    assert captured.out.count("rerun low:") == len(parts.FALLBACKS)
    assert "part low" in captured.err and "Timestep too small" in captured.err


def test_cost_part_stops_at_the_release_each_window_edge_and_the_end():
    lines, marks = parts.cost_body(release=16, clocks=40, window=16)
    period = 976.5625e-9
    assert marks[0] == pytest.approx(16 * period) and marks[-1] == pytest.approx(56 * period)
    # two edges a clock over the last 16 clocks, a mark at each and 30 ns after it
    assert len(marks) == 2 + 4 * 16
    assert marks[1] == pytest.approx(40 * period) and marks[2] == pytest.approx(40 * period + 30e-9)
    assert marks[3] == pytest.approx(40.5 * period)
    assert sum(line.startswith("stop when time") for line in lines) == len(marks)
    assert lines.count("resume") == len(marks)
