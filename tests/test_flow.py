import importlib.util
import stat
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("decim_flow", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def test_slack_is_the_worst_of_both_corners():
    setup, hold = run.slack((CASES / "flow_report.log").read_text())
    assert setup == pytest.approx(458.3906)
    assert hold == pytest.approx(0.1165)


@pytest.mark.parametrize("slow, fast", [((5.0, -0.2), (3.0, 0.4)), ((3.0, 0.4), (5.0, -0.2))])
def test_worst_slack_in_either_order(slow, fast):
    text = f"corner slow setup {slow[0]} hold {slow[1]}\ncorner fast setup {fast[0]} hold {fast[1]}\n"
    assert run.slack(text) == (3.0, -0.2)


@pytest.mark.parametrize("text", [
    (CASES / "flow_report_unconstrained.log").read_text(),
    (CASES / "flow_report_garbled.log").read_text(),
    "corner slow setup 458.5 hold 0.27\n",
    "corner slow setup 458.5 hold 0.27\ncorner slow setup 458.5 hold 0.27\ncorner fast setup 458.4 hold 0.12\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        run.slack(text)


def test_route_violations_from_log_and_report():
    log = (CASES / "flow_route.log").read_text()
    assert run.route_violations(log, (CASES / "flow_route_drc.rpt").read_text()) == 2
    assert run.route_violations(log.replace("= 2.", "= 0."), "") == 0


@pytest.mark.parametrize("log, report", [
    ("", ""),
    ((CASES / "flow_route.log").read_text(), ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", (CASES / "flow_route_drc.rpt").read_text()),
])
def test_route_violations_unreadable_or_inconsistent_fail(log, report):
    with pytest.raises(ValueError):
        run.route_violations(log, report)


def test_flow_fails_without_its_tree(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.main() == 1


def test_flow_fails_when_a_step_fails(monkeypatch, tmp_path, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, code in (("make", 2), ("openroad", 0)):
        path = tools / name
        path.write_text(f"#!/bin/sh\necho {name}\nexit {code}\n")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(tools), prepend=":")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run.main() == 1
    assert "slack_ns =" not in capsys.readouterr().out
