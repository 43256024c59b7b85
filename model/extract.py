"""Model parameters from the block benches, simulated through the sign-off's header and netlist."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import loop
from .parameters import VREF, ModelParameters, save

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT / "scripts"))
import parts  # noqa: E402

PERIOD = 976.5625e-9
HALF = PERIOD / 2
EDGE = 1e-9
Y2_SCALE = 4 * VREF
LEVELS = loop.LEVELS
DECISION = HALF - 5e-9

# charges deck: t = 0 lies 100 ns before the end of a phase 2, and each code is set 1 ns after
# its clock's decision, as the latches set it
SHIFT = PERIOD - 100e-9
# y1's common mode settles for about five clocks after the release, and its change reaches u1
# through the core's asymmetry, so the first clocks carry code 4 and stay out of the fits
SETTLE = 6
CODES = (4,) * SETTLE + (2, 8, 0, 6, 4)
CODE_TIME = DECISION + PERIOD - SHIFT + 1e-9
READ_BEFORE = 3e-9

# options that carry a transient past a timestep collapse at a phase edge, tried in turn
FALLBACKS = parts.FALLBACKS

# time points through the settling windows of the charges deck
GRID_STEP = 3e-9
GRID_LENGTH = 150e-9

# rise and fall of each phase line in a clock (start of its 1 ns edge), as in the settle bench
PHASES = {
    "p1s": (5e-9, HALF - 5e-9, False),
    "p1bs": (5e-9, HALF - 5e-9, True),
    "p1ds": (8e-9, HALF - 2e-9, False),
    "p1dbs": (8e-9, HALF - 2e-9, True),
    "p2s": (HALF + 8e-9, PERIOD - 8e-9, False),
    "p2bs": (HALF + 8e-9, PERIOD - 8e-9, True),
    "p2ds": (HALF + 11e-9, PERIOD - 5e-9, False),
    "p2dbs": (HALF + 11e-9, PERIOD - 5e-9, True),
    "dacens": (HALF + 11e-9, PERIOD - 5e-9, False),
}

# thresholds deck: a first run at the ladder's values reads y2's offset at each clock, then runs
# until every threshold lies in a bracket of THRESHOLD_WIDTH, at most THRESHOLD_RUNS, searching
# out from the ladder's value in steps that double from THRESHOLD_STEP (2, 6, 14, 30 and 62 mV out)
THRESHOLD_WIDTH = 1.2e-3
THRESHOLD_STEP = 2e-3
THRESHOLD_RUNS = 9
THRESHOLD_SETTLE = 50e-9
THRESHOLD_LATCH = 30e-9
NOMINAL_THRESHOLDS = -0.175 + 0.05 * np.arange(LEVELS)

# noise fit band
NOISE_LOW, NOISE_HIGH = 8.0, 1e6


class BadExtraction(Exception):
    """A simulation or a fit that gives no usable parameter."""


@dataclass
class Setup:
    """Where and how the decks run: the run folder, the sign-off's header and netlist, the corner."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vcore: float
    temperature: float = 27.0
    jobs: int = 1
    cost: dict = field(default_factory=dict)
    reruns: int = 0
    # the fallback options that each kind of deck (thresh, charges ..) needed in this bench run
    fallbacks: dict = field(default_factory=dict)


# netlist

def subckt(text, name):
    """The body of the first definition of a subcircuit."""
    found = re.search(rf"(?im)^\.subckt\s+{name}\b.*?^\.ends\b", text, re.S)
    if not found:
        raise BadExtraction(f"the netlist defines no {name}")
    return found.group(0)


def ota1_prefix(int1):
    """How OTA1's inner nodes are named inside int1: xota.vbc in a schematic, xota_vbc once extracted."""
    if re.search(r"(?m)\sxota_vbc\b", int1):
        return "xota_"
    return "xota."


def capacitors(int1):
    """int1's cap_cmim instances by role: Cs and Ci1 of each side, and each DAC unit's pair."""
    roles = {"csp": [], "csn": [], "cip": [], "cin": []}
    units = {}
    names = {frozenset(("tp", "bsp")): "csp", frozenset(("tn", "bsn")): "csn",
             frozenset(("vgp", "y1p")): "cip", frozenset(("vgn", "y1n")): "cin"}
    for line in int1.split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != "cap_cmim":
            continue
        nodes = frozenset(word.lower() for word in words[1:3])
        if nodes in names:
            roles[names[nodes]].append(words[0].lower())
            continue
        for side, top in (("p", "tp"), ("n", "tn")):
            other = [node for node in nodes if node != top]
            if top in nodes and len(other) == 1 and re.fullmatch(rf"d{side}[1-8]", other[0]):
                units.setdefault(int(other[0][2]), {})[side] = words[0].lower()
    for role, found in roles.items():
        if len(found) != 8:
            raise BadExtraction(f"int1 holds {len(found)} capacitors as {role}, not 8")
    if sorted(units) != list(range(1, LEVELS + 1)) or any(len(pair) != 2 for pair in units.values()):
        raise BadExtraction("int1 does not hold one p and one n capacitor for each of the eight DAC units")
    roles["units"] = [(units[unit]["p"], units[unit]["n"]) for unit in range(1, LEVELS + 1)]
    return roles


def capacitor_probe(instance):
    return f"@c.xint1.{instance}.c1[capacitance]"


# decks

def write_deck(setup, name, title, body, before="", params=None):
    """run.sp in its own folder: the title, the sign-off's header and netlist, the second integrator
    and the quantizer, what the bench writes, then the deck from benches/ with OTA1's inner nodes
    named as the netlist names them."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = setup.netlist.read_text(errors="replace")
    text = (BENCHES / body).read_text()
    text = text.replace("xint1.xota.", "xint1." + ota1_prefix(subckt(netlist_text, "int1")))
    lines = [f"* {title}", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             f'.include "{ROOT / "netlist" / "int2.spice"}"', f'.include "{ROOT / "netlist" / "quantizer.spice"}"']
    lines += [f".param {key}={value:.12g}" for key, value in (params or {}).items()]
    lines += [before, text, ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    return folder


def run_deck(setup, folder):
    """Run one deck with a single-thread ngspice, and return its log once it is known to be clean.

    A transient whose step collapses at a phase edge is run again with the next of FALLBACKS,
    and later decks of the same kind in this bench run start with the options it needed.
    """
    environment = os.environ | {"ROOT": str(ROOT), "OMP_NUM_THREADS": "1"}
    log = folder / "run.log"
    deck = folder / "run.sp"
    kind = folder.name.rstrip("0123456789")
    for option in setup.fallbacks.get(kind, ()):
        if option not in deck.read_text():
            deck.write_text(deck.read_text().replace("\n.end\n", f"\n.option {option}\n.end\n"))
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment).returncode
    text = log.read_text(errors="replace")
    found = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
    setup.cost[folder.name] = setup.cost.get(folder.name, 0.0) + (float(found.group(1)) if found else 0.0)
    unused = [option for option in FALLBACKS if option not in deck.read_text()]
    if "timestep too small" in text.lower() and unused:
        log.rename(folder / f"collapsed{setup.reruns + 1}.log")
        deck.write_text(deck.read_text().replace("\n.end\n", f"\n.option {unused[0]}\n.end\n"))
        setup.reruns += 1
        setup.fallbacks[kind] = [option for option in FALLBACKS if option in deck.read_text()]
        return run_deck(setup, folder)
    if code != 0:
        raise BadExtraction(f"ngspice exited with {code}; see {log}")
    if reason := parts.failure(log):
        raise BadExtraction(reason)
    return text


def printed(text, names, where):
    """Values that a deck printed as name = value (the last of each), all present and finite."""
    values = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise BadExtraction(f"{where}: {words[0]} is not a number") from None
    if missing := [name for name in names if name not in values]:
        raise BadExtraction(f"{where} lacks {', '.join(missing)}")
    if bad := [name for name, value in values.items() if not math.isfinite(value)]:
        raise BadExtraction(f"{where}: {', '.join(bad)} not finite")
    return values


def table(path, scale="time"):
    """A wrdata file: a header naming the scale and the vectors, then rows of numbers, the scale rising
    (a repeated scale value, as printed after a tiny step, is dropped)."""
    path = Path(path)
    if not path.is_file():
        raise BadExtraction(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or len(lines[0]) < 2 or lines[0][0].lower() != scale:
        raise BadExtraction(f"{path}: the first line names no {scale} column and vectors")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BadExtraction(f"{path}, line {number}: {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadExtraction(f"{path}, line {number}: not a number") from None
    data = np.array(rows)

    # wrdata prints the scale to numdgt digits, so two points of a step that shrank to a few
    # attoseconds can print the same time; keep the first of such a pair
    if len(data) > 1:
        data = data[np.concatenate(([True], np.diff(data[:, 0]) != 0))]
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise BadExtraction(f"{path}: the {scale} does not rise, or a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def at(data, name, times, where):
    if name not in data:
        raise BadExtraction(f"{where} lacks {name}")
    scale = data["time"]
    if np.min(times) < scale[0] or np.max(times) > scale[-1]:
        raise BadExtraction(f"{where} ends before the last reading")
    return np.interp(times, scale, data[name])


# first integrator: charges

def phase_sources(shift, level="{vdd}"):
    """Pulse sources for the phase lines, their time origin moved by shift."""
    lines = []
    for node, (rise, fall, inverted) in PHASES.items():
        on_width = (fall - rise - EDGE) % PERIOD
        off_width = PERIOD - on_width - 2 * EDGE
        position = shift % PERIOD
        on = (position - rise - EDGE) % PERIOD <= on_width
        high, low = (level, "0") if not inverted else ("0", level)
        if on:
            start, first, second, width = (fall - shift) % PERIOD, high, low, off_width
        else:
            start, first, second, width = (rise - shift) % PERIOD, low, high, on_width
        lines.append(f"v{node} {node} 0 pulse({first} {second} {start:.6e} {EDGE:.0e} {EDGE:.0e} {width:.6e} {PERIOD:.10e})")
    return "\n".join(lines)


def code_sources(codes_, start_code=4, level="{vdd}"):
    """PWL lines q1..q8 and qb1..qb8 for a thermometer code set at CODE_TIME into each clock."""
    lines = []
    for bit in range(1, LEVELS + 1):
        for name, polarity in (("q", True), ("qb", False)):
            state = (bit <= start_code) == polarity
            points = [f"0 {level if state else 0}"]
            for clock, code in enumerate(codes_):
                new = (bit <= code) == polarity
                if new != state:
                    time = clock * PERIOD + CODE_TIME
                    points.append(f"{time:.7e} {level if state else 0}")
                    points.append(f"{time + EDGE:.7e} {level if new else 0}")
                    state = new
            lines.append(f"v{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def time_grid(windows, step=GRID_STEP, length=GRID_LENGTH):
    """A source that no element loads, whose corners set time points every step through each window,
    so that the settling curves are sampled finely while the maximum step stays long elsewhere."""
    points = ["0 0"]
    for start in sorted(windows):
        for index, time in enumerate(np.arange(start, start + length, step)):
            points.append(f"{time:.7e} {1e-3 * (index % 2):.0e}")
    return f"vgrid grid 0 pwl({' '.join(points)})"


def decision_times(count, shift=SHIFT):
    """Decision instants of clocks 0 .. count - 1 in a deck whose origin is moved by shift."""
    return (np.arange(count) + 1) * PERIOD + DECISION - shift


def phase2_window(clock, shift=SHIFT):
    """Rise of PH2 and the start of its fall in a clock."""
    rise, fall, _ = PHASES["p2s"]
    return (clock + 1) * PERIOD + rise - shift, (clock + 1) * PERIOD + fall - shift


def fit_integrator(u1, packets):
    """gain1, cubic1 and offset1 of u1[n+1] - u1[n] = gain1 q + cubic1 q^3 + offset1, and the rms residual."""
    u1, packets = np.asarray(u1, dtype=float), np.asarray(packets, dtype=float)
    if len(u1) != len(packets) + 1 or len(packets) < 5 or len(set(np.round(np.abs(packets), 9)) - {0.0}) < 2:
        raise BadExtraction("the charge packets cannot separate a gain from a cubic term")
    steps = np.diff(u1)
    matrix = np.column_stack([packets, packets ** 3, np.ones_like(packets)])
    solution, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = float(np.sqrt(np.mean((steps - matrix @ solution) ** 2)))
    return float(solution[0]), float(solution[1]), float(solution[2]), residual


def common_coupling(u1, common, offset):
    """u1's change per volt of y1's common-mode change over clocks with no charge packet, after the
    integrator offset of each clock; 0 when the common mode did not move."""
    u1, common = np.asarray(u1, dtype=float), np.asarray(common, dtype=float)
    if len(u1) != len(common) or len(u1) < 2:
        raise BadExtraction("too few readings to relate u1 to y1's common mode")
    steps, moves = np.diff(u1) - offset, np.diff(common)
    power = float(np.sum(moves ** 2))
    return float(np.sum(steps * moves) / power) if power > 1e-12 else 0.0


def fit_second(y2, u1):
    """direct2 and integral2 of y2[n] = c + direct2 u1[n] + integral2 (u1[0] + .. + u1[n-1]), and the rms residual."""
    y2, u1 = np.asarray(y2, dtype=float), np.asarray(u1, dtype=float)
    if len(y2) != len(u1) or len(u1) < 4:
        raise BadExtraction("too few readings of y2 for the second integrator's branches")
    sums = np.concatenate([[0.0], np.cumsum(u1)[:-1]])
    matrix = np.column_stack([u1, sums, np.ones_like(u1)])
    (direct, integral, constant), *_ = np.linalg.lstsq(matrix, y2, rcond=None)
    residual = float(np.sqrt(np.mean((y2 - matrix @ np.array([direct, integral, constant])) ** 2)))
    return float(direct), float(integral), residual


def settling(times, values, start, stop, low=0.003, high=0.3):
    """Time constant of an exponential approach to the value at stop, fitted where the remaining
    error lies between low and high of the step, and the largest slope (V/s)."""
    inside = (times >= start) & (times <= stop)
    t, v = times[inside], values[inside]
    if len(t) < 8:
        raise BadExtraction("too few points in a settling window")
    final = v[-1]
    step = final - v[0]
    if abs(step) < 1e-4:
        raise BadExtraction("no step to fit a settling time constant to")
    error = np.abs(v - final) / abs(step)
    chosen = (error > low) & (error < high)
    if np.count_nonzero(chosen) < 4:
        raise BadExtraction("too few points on the settling curve")
    slope, _ = np.polyfit(t[chosen], np.log(error[chosen]), 1)
    if slope >= 0:
        raise BadExtraction("the settling curve does not decay")
    rate = float(np.max(np.abs(np.diff(v) / np.diff(t))))
    return -1 / float(slope), rate


def charges(setup, units):
    """The first integrator's transfer, the second integrator's branches, and both settling time constants."""
    stop = decision_times(len(CODES) + 1)[-1] + 10e-9
    nominal = np.array([-loop.dac(code, np.ones(LEVELS)) for code in CODES])
    full = [clock for clock, packet in enumerate(nominal) if abs(packet) == 1]
    largest = int(np.argmax(np.abs(np.concatenate([[0.0], np.cumsum(nominal)[:-1]]))))
    windows = [phase2_window(clock)[0] for clock in sorted(set(full + [largest]))]
    before = "\n".join(["* phases, DAC code lines and the time grid of this run", phase_sources(SHIFT),
                         code_sources(CODES), time_grid(windows)])
    folder = write_deck(setup, "charges", "model bench: first integrator charges", "model_charges.spice",
                        before, {"stop": stop})
    run_deck(setup, folder)
    where = folder / "charges.txt"
    data = table(where)
    reads = decision_times(len(CODES) + 1) - READ_BEFORE
    y1p, y1n = at(data, "v(y1p)", reads, where), at(data, "v(y1n)", reads, where)
    u1 = (y1p - y1n) / VREF
    y2 = -(at(data, "v(y2p)", reads, where) - at(data, "v(y2n)", reads, where)) / Y2_SCALE
    levels = [loop.dac(code, units) for code in range(LEVELS + 1)]
    packets = np.array([-levels[code] for code in CODES])
    common = (y1p + y1n) / 2
    gain, cubic, offset, residual1 = fit_integrator(u1[SETTLE:], packets[SETTLE:])
    coupling = common_coupling(u1[:SETTLE + 1], common[:SETTLE + 1], offset)
    direct, integral, residual2 = fit_second(y2[SETTLE:], u1[SETTLE:])

    # settling of y1 on the full-scale packets, and of y2 on the largest Cy2s dump
    y1_wave = data["v(y1p)"] - data["v(y1n)"]
    y2_wave = data["v(y2p)"] - data["v(y2n)"]
    taus, slews = [], []
    for clock in full:
        start, end = phase2_window(clock)
        tau, slew = settling(data["time"], y1_wave, start, end - 2e-9)
        taus.append(tau)
        slews.append(slew)
    start, end = phase2_window(largest)
    tau2, slew2 = settling(data["time"], y2_wave, start, end - 2e-9)
    return {"gain1": gain, "cubic1": cubic, "offset1": offset, "fit1_rms": residual1, "cm_to_u1": coupling,
            "cm_drift_mv": 1e3 * float((y1p[-1] + y1n[-1] - y1p[0] - y1n[0]) / 2),
            "direct2": direct, "integral2": integral, "fit2_rms": residual2,
            "tau1": float(np.mean(taus)), "slew1": float(np.min(slews)), "tau2": tau2, "slew2": slew2,
            "u1": u1.tolist(), "y2": y2.tolist()}


# OTA1's PSRR, its DC gain and the capacitors

def psrr(setup, int1):
    roles = capacitors(int1)
    probes = [instance for role in ("csp", "csn", "cip", "cin") for instance in roles[role]]
    probes += [instance for pair in roles["units"] for instance in pair]
    after = "\n".join([".control"] + [f"print {capacitor_probe(name)}" for name in probes] + [".endc"])
    folder = write_deck(setup, "psrr", "model bench: OTA1 PSRR, gain and capacitors", "model_psrr.spice")
    run_sp = folder / "run.sp"
    run_sp.write_text(run_sp.read_text().replace("\n.end\n", f"\n{after}\n.end\n"))
    text = run_deck(setup, folder)
    figures = printed(text, ("psrr_db", "gain1_db"), folder / "run.log")
    values = printed(text, [capacitor_probe(name) for name in probes], folder / "run.log")
    value = {name: values[capacitor_probe(name)] for name in probes}
    side = {role: sum(value[name] for name in roles[role]) for role in ("csp", "csn", "cip", "cin")}
    unit = np.array([(value[p] + value[n]) / 2 for p, n in roles["units"]])
    if np.any(unit <= 0) or any(total <= 0 for total in side.values()):
        raise BadExtraction("a capacitor reads zero or negative")
    cs = (side["csp"] + side["csn"]) / 2
    ci = (side["cip"] + side["cin"]) / 2
    figures.update(cs=cs, ci1=ci, units=unit, input_gain=cs / np.sum(unit), dac_units=unit / np.mean(unit))
    return figures


# OTA1's noise and OTA2's gain

def fit_noise(frequency, density, low=NOISE_LOW, high=NOISE_HIGH):
    """White level and flicker coefficient of density = white + flicker/f, fitted in relative error."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < 6 or np.any(~np.isfinite(density[chosen])) or np.any(density[chosen] <= 0):
        raise BadExtraction("the noise spectrum has too few usable points")
    f, s = frequency[chosen], density[chosen]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    if white <= 0 or flicker < 0:
        raise BadExtraction(f"the noise spectrum gives no white level and flicker (white {white:.3g}, flicker {flicker:.3g})")
    worst = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(flicker), worst


def ota(setup):
    folder = write_deck(setup, "ota", "model bench: OTA1 noise and OTA2 gain", "model_ota.spice")
    text = run_deck(setup, folder)
    figures = printed(text, ("gain2_db",), folder / "run.log")
    where = folder / "noise.txt"
    data = table(where, "frequency")
    if "inoise_spectrum" not in data:
        raise BadExtraction(f"{where} lacks inoise_spectrum")
    white, flicker, worst = fit_noise(data["frequency"], data["inoise_spectrum"] ** 2)
    figures.update(white1=white, flicker1=flicker, noise_fit_error=worst)
    return figures


# quantizer thresholds

@dataclass
class Bracket:
    """What the decisions so far say of one threshold: it lies above low and below high, where known."""

    start: float
    low: float = -math.inf
    high: float = math.inf
    step: float = THRESHOLD_STEP
    started: bool = False

    def update(self, level, decided_high):
        """A decision at y2 = level: high means the threshold lies below the level."""
        if decided_high:
            self.high = min(self.high, level)
        else:
            self.low = max(self.low, level)

    def found(self, width=THRESHOLD_WIDTH):
        return self.high - self.low <= width

    def next_level(self):
        """The middle once both sides are known; until then the start, then steps out that double.

        A side seen only beyond the start (a level that missed its aim) sends the search back to
        the start before it steps out.
        """
        if math.isfinite(self.low) and math.isfinite(self.high):
            return (self.low + self.high) / 2
        if not self.started and self.low < self.start < self.high:
            self.started = True
            return self.start
        level = self.high - self.step if math.isfinite(self.high) else self.low + self.step
        self.step *= 2
        return level

    def value(self):
        """The middle of the bracket, or its known edge if only one side was seen."""
        if math.isfinite(self.low) and math.isfinite(self.high):
            return (self.low + self.high) / 2
        return self.high if math.isfinite(self.high) else self.low


def sense_lines(commands):
    """PWL sense lines about vcore: command j (V, differential) from 50 ns after decision j - 1."""
    points_p, points_n = ["0 {vcore}"], ["0 {vcore}"]
    previous = 0.0
    for index, command in enumerate(commands):
        time = 50e-9 if index == 0 else (index - 1) * PERIOD + DECISION + THRESHOLD_SETTLE
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append(f"{time:.7e} {{vcore + {sign * previous / 2:.9e}}}")
            points.append(f"{time + EDGE:.7e} {{vcore + {sign * command / 2:.9e}}}")
        previous = command
    return f"vsp sp 0 pwl({' '.join(points_p)})\nvsn sn 0 pwl({' '.join(points_n)})"


def threshold_run(setup, name, commands, stop):
    """One run of the thresholds deck: y2 (y2n - y2p) read before each decision, and the decided bits."""
    times = np.arange(len(commands)) * PERIOD + DECISION
    folder = write_deck(setup, name, f"model bench: quantizer thresholds, {name}", "model_thresh.spice",
                        "\n".join(["* phases and sense lines of this run", phase_sources(0.0), sense_lines(commands)]),
                        {"stop": stop})
    run_deck(setup, folder)
    where = folder / "thresh.txt"
    data = table(where)
    y2 = at(data, "v(y2n)", times - READ_BEFORE, where) - at(data, "v(y2p)", times - READ_BEFORE, where)
    bits = []
    for index in range(1, len(commands)):
        bit = at(data, f"v(q{index})", times[index:index + 1] + THRESHOLD_LATCH, where)[0]
        if abs(bit - setup.vdd / 2) < 0.3 * setup.vdd:
            raise BadExtraction(f"{where}: q{index} is at no logic level after its decision")
        bits.append(bit > setup.vdd / 2)
    return y2, bits


def thresholds(setup, gain=1.0):
    """Each comparator's threshold at y2 (V), by bisection over runs with one decision per comparator in each.

    Clock 0 decides far below every threshold; clock i then decides comparator i, after a code
    about one below. Levels are aimed through Cx2 with the second integrator's branch gain
    (gain, 1 when ideal) and each clock's offset of y2 read in the run before; the first run
    aims at the ladder's values without offsets, since y2's offset after reset (OTA2's offset
    times the second integrator's 1/beta) and its drift from clock to clock are not known yet.
    Every run's decisions count, at the levels y2 really had. The deck's time origin is the
    start of a clock, as in the settle bench.
    """
    scale = setup.vdd / 3.3
    brackets = [Bracket(value) for value in scale * NOMINAL_THRESHOLDS]
    far = -scale * 0.25
    offsets = np.zeros(LEVELS + 1)
    stop = LEVELS * PERIOD + DECISION + THRESHOLD_LATCH + 10e-9
    for step in range(THRESHOLD_RUNS + 1):
        levels = np.concatenate([[far], [bracket.next_level() for bracket in brackets]])
        commands = (levels - offsets) / (4 * gain)
        y2, bits = threshold_run(setup, f"thresh{step}", commands, stop)
        offsets = y2 - 4 * gain * commands
        for bracket, level, bit in zip(brackets, y2[1:], bits):
            bracket.update(level, bit)
        if step > 0 and all(bracket.found() for bracket in brackets):
            break
    widths = np.array([bracket.high - bracket.low for bracket in brackets])
    if not np.all(np.isfinite(widths)):
        lost = [index for index, width in enumerate(widths) if not np.isfinite(width)]
        reach = min(abs(brackets[index].value() - brackets[index].start) for index in lost)
        raise BadExtraction(f"comparators {', '.join(str(index + 1) for index in lost)} decided one way at "
                            f"every level tried in {step + 1} runs, out to at least {1e3 * reach:.0f} mV "
                            "from the ladder's value")
    return np.array([bracket.value() for bracket in brackets]), widths, step + 1


# all of it

def measure(folder, header, netlist, vdd, vcore, temperature=27.0, jobs=1):
    """Simulate every block deck at this corner and seed, fit the parameters, and write parameters.json."""
    setup = Setup(Path(folder), Path(header), Path(netlist), float(vdd), float(vcore), float(temperature), int(jobs))
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise BadExtraction(f"{path} is missing")
    int1 = subckt(setup.netlist.read_text(errors="replace"), "int1")
    capacitors(int1)
    setup.folder.mkdir(parents=True, exist_ok=True)

    # the charges fit needs the DAC units, and the thresholds aim with the second integrator's
    # gain; OTA1's noise and OTA2's gain run beside them when a second job is allowed
    with ThreadPoolExecutor(max_workers=1) as pool:
        ota_run = pool.submit(ota, setup) if setup.jobs > 1 else None
        psrr_figures = psrr(setup, int1)
        charge_figures = charges(setup, psrr_figures["dac_units"])
        # a fitted branch gain far from 1 (a broken second integrator) aims as the ideal one;
        # the gain used is printed beside the thresholds
        aim = charge_figures["direct2"] / 2
        aim = aim if 0.5 <= aim <= 1.5 else 1.0
        threshold_volts, widths, runs = thresholds(setup, aim)
        ota_figures = ota_run.result() if ota_run else ota(setup)

    gain1 = 10 ** (psrr_figures["gain1_db"] / 20)
    gain2 = 10 ** (ota_figures["gain2_db"] / 20)
    switched = (psrr_figures["cs"] + np.sum(psrr_figures["units"])) / psrr_figures["ci1"]
    loop_parameters = loop.LoopParameters(
        leak1=1 - switched / gain1,
        gain1=charge_figures["gain1"], cubic1=charge_figures["cubic1"], offset1=charge_figures["offset1"],
        leak2=1 - 4 * abs(charge_figures["integral2"]) / gain2,
        direct2=charge_figures["direct2"], integral2=charge_figures["integral2"],
        thresholds=threshold_volts / Y2_SCALE, dac_units=psrr_figures["dac_units"],
        input_gain=psrr_figures["input_gain"])
    sources = {
        "gain1 cubic1 offset1": "charges: first-integrator transient, five DAC codes through the DAC drivers after six clocks at code 4, u1 read 3 ns before each decision",
        "direct2 integral2": "charges: y2 read 3 ns before each decision against u1",
        "tau1 slew1 tau2 slew2": "charges: y1 on the full-scale packets and y2 on the largest Cy2s dump, in phase 2",
        "leak1": "psrr: OTA1 DC gain (ac at 1 kHz) with (Cs + 8 Cu)/Ci1 from the capacitors",
        "leak2": "ota: OTA2 DC gain (ac at 10 Hz) with Cy2s/Ci2 taken as 4 |integral2|",
        "offset2": "not measured: y2's reset charges sit in the same constant, and an offset at y2 is shaped",
        "psrr_db": "psrr: OTA1 differential PSRR at 1 kHz through the bias cell and VCMI",
        "white1 flicker1": "ota: .noise of the ota1 cell on the bias cell, fitted as white + flicker/f from 8 Hz to 1 MHz; an estimate, devices are silent in transient",
        "cs dac_units input_gain": "psrr: cap_cmim values of int1's instances at this seed",
        "thresholds": f"thresh: a run at the ladder's values, then at most {THRESHOLD_RUNS} search runs to a bracket of {1e3 * THRESHOLD_WIDTH:g} mV, the second integrator driving y2, kickback included",
        "ktc": "8 kT/Cs from Cs and the corner's temperature",
    }
    figures = {
        "ota1_gain_db": psrr_figures["gain1_db"], "ota2_gain_db": ota_figures["gain2_db"],
        "tau1_ns": 1e9 * charge_figures["tau1"], "slew1_v_us": 1e-6 * charge_figures["slew1"],
        "tau2_ns": 1e9 * charge_figures["tau2"], "slew2_v_us": 1e-6 * charge_figures["slew2"],
        "fit1_rms": charge_figures["fit1_rms"], "fit2_rms": charge_figures["fit2_rms"],
        "cm_to_u1_per_v": charge_figures["cm_to_u1"], "y1_cm_drift_mv": charge_figures["cm_drift_mv"],
        "cs_pf": 1e12 * psrr_figures["cs"], "ci1_pf": 1e12 * psrr_figures["ci1"],
        "white1_nv_rthz": 1e9 * math.sqrt(ota_figures["white1"]),
        "flicker1_uv_rms": 1e6 * math.sqrt(ota_figures["flicker1"] * math.log(2000 / 8)),
        "noise_fit_error": ota_figures["noise_fit_error"],
        "threshold_runs": runs, "threshold_aim_gain": aim, "threshold_bracket_mv": 1e3 * float(np.max(widths)),
    }
    for index, value in enumerate(threshold_volts, start=1):
        figures[f"threshold{index}_mv"] = 1e3 * float(value)
    for index, value in enumerate(psrr_figures["units"], start=1):
        figures[f"cu{index}_ff"] = 1e15 * float(value)
    figures.update({f"cpu_{name}_s": seconds for name, seconds in sorted(setup.cost.items())})
    figures["reruns_after_collapse"] = setup.reruns
    parameters = ModelParameters(loop=loop_parameters, white1=ota_figures["white1"], flicker1=ota_figures["flicker1"],
                                 tau1=charge_figures["tau1"], psrr_db=psrr_figures["psrr_db"], cs=psrr_figures["cs"],
                                 temperature=setup.temperature, vdd=setup.vdd, sources=sources, figures=figures)
    save(parameters, setup.folder / "parameters.json")
    return parameters
