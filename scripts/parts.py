#!/usr/bin/env python3
"""Run the parts of a whole-modulator bench side by side, one single-thread ngspice run each, then print its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import codes
import merge_parallel

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
DECK = ROOT / "benches" / "modulator.spice"
PREROLL = 16

# input as a share of full scale, sensed common mode (None: the corner's vcore), and the clock at which RST is released.
# The direct part takes its operating point in reset, as every part does, and is released on the rise of CLK
# that ends its first clock, so it starts from the held state that the operating point gives, without the clocked preroll.
SETTINGS = {
    "zero": (0.0, None, PREROLL),
    "plus": (0.8, None, PREROLL),
    "minus": (-0.8, None, PREROLL),
    "low": (0.4, 1.15, PREROLL),
    "high": (0.4, 1.25, PREROLL),
    "direct": (0.4, None, 1),
    "reset": (0.4, None, PREROLL),
}

# lines of a ngspice log that make a part's results worthless
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                    r"failed!|no such vector|undefined parameter|unable to open|could not find|"
                    r"too (few|many) parameters|interrupted due to error")

COST = re.compile(r"(Total analysis time \(seconds\)|Accepted timepoints|Rejected timepoints|Total iterations)\s*=\s*([\d.eE+-]+)")


def deck(label, header, netlist, vcore):
    xin, rail, release = SETTINGS[label]
    return "\n".join([
        f"* ouro-shunt modulator, part {label}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param xin={xin}",
        f".param rail={vcore if rail is None else rail}",
        f".param release={release}",
        f'.include "{DECK}"',
        ".end",
        "",
    ])


def failure(log):
    """Why a finished part's log can't be used, or None."""
    if not log.is_file():
        return f"{log} is missing"
    text = log.read_text(errors="replace")
    if found := FAILED.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        return f"{log}: {line.strip()[:160]}"
    return None


def cost_text(text, clocks):
    """CPU and time points a clock from a part's rusage, as one line of text."""
    found = dict(COST.findall(text))
    try:
        seconds = float(found["Total analysis time (seconds)"])
        accepted, rejected = int(found["Accepted timepoints"]), int(found["Rejected timepoints"])
        iterations = int(found["Total iterations"])
    except (KeyError, ValueError):
        return "no rusage figures"
    return (f"{accepted / clocks:.0f} accepted and {rejected / clocks:.0f} rejected points a clock, "
            f"{iterations / max(accepted + rejected, 1):.2f} iterations a point, {1000 * seconds / max(iterations, 1):.2f} ms an iteration, "
            f"{seconds / clocks:.2f} CPU-s a clock ({seconds:.0f} s)")


def run(bench, folder, header, netlist, vcore):
    """Write and start every part, wait for all of them, and return the failures."""
    environment = os.environ | {"ROOT": str(ROOT), "OMP_NUM_THREADS": "1"}
    started = {}
    for label in codes.PARTS[bench]:
        where = folder / label
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(deck(label, header, netlist, vcore))
        with open(where / "run.log", "w") as log:
            started[label] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT,
                                              stdin=subprocess.DEVNULL, env=environment)
    failures = []
    for label, process in started.items():
        code = process.wait()
        log = folder / label / "run.log"
        if code != 0:
            failures.append(f"part {label}: ngspice exited with {code}; see {log}")
        elif reason := failure(log):
            failures.append(f"part {label}: {reason}")
        else:
            clocks = SETTINGS[label][2] + codes.RUN_LENGTH + 0.25
            print(f"cost {label}: {cost_text(log.read_text(errors='replace'), clocks)}")
    return failures


def agree(folder, header, netlist, vdd, vcore, temperature):
    """The -0.8 FS part against the model's run of the same 256 clocks, with parameters from this corner's blocks."""
    from model import agree as model_agree, extract
    from model.parameters import BadParameters

    counts, _ = codes.part(folder / "minus", vcore)
    try:
        parameters = extract.measure(folder / "model", header, netlist, vdd, vcore, temperature)
    except (extract.BadExtraction, BadParameters) as error:
        print(f"error: model parameters: {error}", file=sys.stderr)
        return 1
    # the model leaves out device noise, which the transistors' transient lacks as well
    model = model_agree.dc_counts(SETTINGS["minus"][0], parameters.loop)
    codes.show("transistors", counts)
    codes.show("model", model)
    print(f"mean_diff_pct_fs = {codes.agreement(counts, model):.6g}")
    return 0


def held(corners, corner):
    """Whether a run that holds the corners in the text corners (a comma list, "all" or "none") simulates this corner."""
    names = {name.strip() for name in corners.split(",") if name.strip()}
    if not names or ("all" in names and len(names) > 1) or ("none" in names and len(names) > 1):
        raise ValueError(f"corners {corners!r}: a comma list of corner names, all or none")
    return "all" in names or corner in names


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(codes.PARTS))
    parser.add_argument("--corners", default="all",
                        help="corners at which this run simulates the parts (comma list, all or none); at any other "
                             "corner the bench fails and says so")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vcore = float(os.environ["SIGNOFF_VCORE"])
        corner = os.environ["SIGNOFF_CORNER"]
        if args.bench == "agree":
            vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: the sign-off environment lacks {error}", file=sys.stderr)
        return 1
    try:
        if not held(args.corners, corner):
            seed = os.environ.get("SIGNOFF_SEED", "")
            print(f"error: {args.bench} at {corner}{' seed ' + seed if seed else ''} is left out of this run "
                  f"(its corners: {args.corners}), so its figures are unmeasured here; make corners and make mc "
                  f"run the rest", file=sys.stderr)
            return 3
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in (header, netlist, DECK):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1

    # the drawn core's fingers as one device a group, which cuts a part's cost about fourfold
    merged = folder / "netlist.merged.spice"
    try:
        text, fingers, devices = merge_parallel.merge(netlist.read_text())
    except merge_parallel.BadNetlist as error:
        print(f"error: {netlist}: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    merged.write_text(f"* {netlist} with its parallel MOS fingers merged: {fingers} fingers as {devices} devices\n" + text)
    print(f"netlist: {fingers} MOS fingers as {devices} devices")

    if failures := run(args.bench, folder, header, merged, vcore):
        for line in failures:
            print(f"error: {line}", file=sys.stderr)
        return 1
    if args.bench == "agree":
        return agree(folder, header, netlist, vdd, vcore, temperature)
    return codes.main([args.bench, "--folder", str(folder), "--vcore", str(vcore)])


if __name__ == "__main__":
    sys.exit(main())
