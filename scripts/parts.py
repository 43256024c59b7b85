#!/usr/bin/env python3
"""Run the parts of a whole-modulator bench side by side, one single-thread ngspice run each, then print its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import codes
import cost
import merge_parallel

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
DECK = ROOT / "benches" / "modulator.spice"
STIMULUS = ROOT / "benches" / "part.spice"
PREROLL = 16

# the cost part: a zero part of 40 clocks after the release, its Newton iterations split by
# snapshots at each CLK edge and BURST after it over its last 16 clocks
COST_CLOCKS = 40
COST_WINDOW = 16

# options for a part whose time step collapsed, tried in turn (the model decks use the same)
FALLBACKS = ("trtol=3", "maxord=1")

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
    "cost": (0.0, None, PREROLL),
}

# lines of a ngspice log that make a part's results worthless
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                    r"failed!|no such vector|undefined parameter|unable to open|could not find|"
                    r"too (few|many) parameters|interrupted due to error")

COST = re.compile(r"(Total analysis time \(seconds\)|Accepted timepoints|Rejected timepoints|Total iterations)\s*=\s*([\d.eE+-]+)")


def deck(label, header, netlist, vcore, clocks=codes.RUN_LENGTH, body=None):
    xin, rail, release = SETTINGS[label]
    lines = [
        f"* ouro-shunt modulator, part {label}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param xin={xin}",
        f".param rail={vcore if rail is None else rail}",
        f".param release={release}",
        f".param clocks={clocks}",
    ]
    lines += body if body is not None else [f'.include "{DECK}"']
    return "\n".join(lines + [".end", ""])


def cost_body(release=PREROLL, clocks=COST_CLOCKS, window=COST_WINDOW):
    """The cost part's stimulus and control: rusage at the release, at each edge of the last clocks and BURST
    after it, and at the end of the clocks; the accepted time points; the expanded listing for the MOS count."""
    period = cost.PERIOD
    marks = [release * period]
    for instant in cost.edges((release + clocks - window) * period, (release + clocks) * period):
        marks += [instant, instant + cost.BURST]
    marks.append((release + clocks) * period)
    lines = [f'.include "{STIMULUS}"', ".save v(avdds)",
             f".tran {{period/4}} {{(release + clocks + 0.25)*period}} 0 40n", ".control",
             "set wr_singlescale", "set wr_vecnames", "listing e > listing.txt", "shell rm -f rusage.txt"]
    lines += [f"stop when time = {mark:.12g}" for mark in marks]
    # rusage goes to a file of its own, since the stop messages on stderr can split its lines in the log
    count = "rusage traniter accept rejected trantime >> rusage.txt"
    lines += ["run", count] + ["resume", count] * (len(marks) - 1)
    lines += ["resume", "echo cost_part_done", "wrdata times.txt v(avdds)", ".endc"]
    return lines, marks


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


def collapsed(log):
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def start(where, environment):
    with open(where / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)


def run(bench, folder, header, netlist, vcore):
    """Write and start every part, wait for all of them, rerun a part whose step collapsed with the next
    fallback option, and return the failures."""
    environment = os.environ | {"ROOT": str(ROOT), "OMP_NUM_THREADS": "1"}
    labels = ("zero",) if bench == "cost" else codes.PARTS[bench]
    started = {}
    for label in labels:
        where = folder / label
        where.mkdir(parents=True, exist_ok=True)
        if bench == "cost":
            text = deck(label, header, netlist, vcore, COST_CLOCKS, cost_body()[0])
        else:
            text = deck(label, header, netlist, vcore)
        (where / "run.sp").write_text(text)
        started[label] = start(where, environment)
    failures = []
    reruns = {label: 0 for label in labels}
    while started:
        waiting, started = started, {}
        for label, process in waiting.items():
            code = process.wait()
            where = folder / label
            log = where / "run.log"
            if collapsed(log) and reruns[label] < len(FALLBACKS):
                option = FALLBACKS[reruns[label]]
                reruns[label] += 1
                log.rename(where / f"collapsed{reruns[label]}.log")
                deck_text = (where / "run.sp").read_text()
                (where / "run.sp").write_text(deck_text.replace(
                    "\n.end\n", f"\n* rerun {reruns[label]}: the step collapsed (collapsed{reruns[label]}.log)\n"
                                 f".option {option}\n.end\n"))
                print(f"rerun {label}: the time step collapsed, so the part runs again with .option {option} "
                      f"(its first log is {where.name}/collapsed{reruns[label]}.log)")
                started[label] = start(where, environment)
                continue
            if code != 0:
                failures.append(f"part {label}: ngspice exited with {code}; see {log}")
            elif reason := failure(log):
                failures.append(f"part {label}: {reason}")
            else:
                if reruns[label]:
                    with open(log, "a") as text:
                        text.write(f"\nrerun {reruns[label]} of this part, with .option "
                                   f"{' '.join(FALLBACKS[:reruns[label]])}, after a collapsed step\n")
                clocks = SETTINGS[label][2] + (COST_CLOCKS if bench == "cost" else codes.RUN_LENGTH) + 0.25
                print(f"cost {label}: {cost_text(log.read_text(errors='replace'), clocks)}"
                      + (f" (rerun with .option {' '.join(FALLBACKS[:reruns[label]])})" if reruns[label] else ""))
    return failures


def cost_report(folder):
    """The cost part's figures: points, iterations and MOS a clock after the release, and where the points go."""
    where = folder / "zero"
    _, marks = cost_body()
    try:
        text = (where / "run.log").read_text(errors="replace")
        if "cost_part_done" not in text:
            raise cost.BadCost("the cost part did not run to its end")
        shots = cost.snapshots((where / "rusage.txt").read_text(errors="replace"))
        if len(shots) != len(marks):
            raise cost.BadCost(f"{len(shots)} rusage snapshots, not {len(marks)}")
        listing = where / "listing.txt"
        if not listing.is_file():
            raise cost.BadCost(f"{listing} is missing")
        mos = cost.mos_evaluated(listing.read_text(errors="replace"))
        listing.unlink()
        table = codes.read_table(where / "times.txt")
    except (OSError, cost.BadCost, codes.BadRun) as error:
        print(f"error: cost part: {error}", file=sys.stderr)
        return 1
    start, stop = marks[0], marks[-1]
    result = cost.figures(shots[0], shots[-1], COST_CLOCKS, mos)
    try:
        bursts, quiet = cost.points(table["time"], start, stop)
        result["burst_points_per_clock"], result["quiet_points_per_clock"] = bursts, quiet
        result["burst_iteration_share"] = cost.burst_iterations(shots[1:])
    except cost.BadCost as error:
        print(f"error: cost part: {error}", file=sys.stderr)
        return 1
    per_bin = cost.histogram(table["time"], start, stop)
    for offset in cost.EDGES:
        first = int(round(offset / cost.BIN))
        bins = " ".join(f"{value:.1f}" for value in per_bin[first:first + 20])
        print(f"points a clock in 2 ns bins from the CLK {'rise' if offset == 0 else 'fall'}: {bins}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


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
    parser.add_argument("bench", choices=sorted(set(codes.PARTS) | {"cost"}))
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
    for path in (header, netlist, DECK, STIMULUS):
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
    if args.bench == "cost":
        return cost_report(folder)
    return codes.main([args.bench, "--folder", str(folder), "--vcore", str(vcore)])


if __name__ == "__main__":
    sys.exit(main())
