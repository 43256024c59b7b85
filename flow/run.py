#!/usr/bin/env python3
"""The decimator through the stock OpenROAD flow to detailed route, then its slack at the slow and fast corners."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parent
CORES = 2
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK = re.compile(r"^corner (\S+) setup (\S+) hold (\S+)\s*$", re.M)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


def slack(text):
    """Worst setup and hold slack in ns over both corners, from report.tcl's lines."""
    found = {}
    for corner, setup, hold in SLACK.findall(text):
        if corner in found:
            raise ValueError(f"corner {corner} is reported twice")
        try:
            values = float(setup), float(hold)
        except ValueError:
            raise ValueError(f"garbled slack at corner {corner}: {setup}, {hold}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"no constrained path at corner {corner}")
        found[corner] = values
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"no slack for corner {', '.join(missing)}")
    return min(found[corner][0] for corner in CORNERS), min(found[corner][1] for corner in CORNERS)


def route_violations(log, drc_report):
    """Violations left after the last detailed-route iteration; the log and the DRC report must agree."""
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("the detailed-route log has no violation count")
    entries = len(DRC_ENTRY.findall(drc_report))
    if int(counts[-1]) != entries:
        raise ValueError(f"the detailed-route log reports {counts[-1]} violations, its DRC report {entries}")
    return entries


def step(command, log, environment=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command[:3]))} ... failed ({done.returncode}), see {log}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / "decim" / "base"
    started = time.monotonic()

    # a fresh tree each run, so that make rebuilds every step
    shutil.rmtree(work, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        step(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FOLDER / 'config.mk'}", f"WORK_HOME={work}",
              f"NUM_CORES={CORES}", "route"], folder / "flow.log")

        environment = os.environ | {
            "SLOW_LIB": str(platform / "lib" / LIBERTY["slow"]),
            "FAST_LIB": str(platform / "lib" / LIBERTY["fast"]),
            "ROUTED_DB": str(results / "5_route.odb"),
            "SDC": str(FOLDER / "decim.sdc"),
            "PLATFORM_DIR": str(platform),
            "RCX_RULES": str(platform / "rcx_patterns.rules"),
            "SPEF": str(folder / "decim.spef"),
        }
        step(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FOLDER / "report.tcl")],
             folder / "report.log", environment)

        setup, hold = slack((folder / "report.log").read_text())
        route_log = work / "logs" / PLATFORM / "decim" / "base" / "5_2_route.log"
        drc_report = work / "reports" / PLATFORM / "decim" / "base" / "5_route_drc.rpt"
        for path in (route_log, drc_report):
            if not path.is_file():
                raise ValueError(f"{path} is missing")
        violations = route_violations(route_log.read_text(), drc_report.read_text())
    except (RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - started:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} CPU-s")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
