#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each, for simulation.

Magic writes every finger of a drawn MOS device as its own instance, so the drawn first
integrator simulates as about 1,200 PSP devices where its schematic has about 150. Fingers
of one subcircuit that share all four nets, the model, W and L are one device with m = the
number of fingers. Source and drain are swapped (with their junction sizes) into one order
first, since the devices are symmetric, and the junction sizes of the merged device are the
fingers' mean, so that the total junction area and perimeter stay (an edge finger has a
larger outer junction than an inner one, and a dummy's nets decide its group like any
other finger's). Capacitors, resistors and every other line pass unchanged, so all of the
extracted capacitance stays.

    merge_parallel.py EXTRACTED.spice MERGED.spice
"""

import sys
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "l", "ad", "pd", "as", "ps")


class BadNetlist(Exception):
    pass


def parse_device(line):
    """A MOS instance line as (name, drain, gate, source, bulk, model, parameters)."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        raise BadNetlist(f"not a MOS instance: {line!r}")
    parameters = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise BadNetlist(f"parameter without a value in {line!r}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise BadNetlist(f"no {key} in {line!r}")
    if "m" in parameters and parameters["m"] != "1":
        raise BadNetlist(f"a multiplier already in {line!r}")
    parameters.pop("m", None)
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix, such as 1.9p or 10.38u."""
    lower = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if lower.endswith(suffix):
            try:
                return float(lower[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lower)
    except ValueError:
        raise BadNetlist(f"not a number: {text!r}") from None


def oriented(device):
    """Drain and source in one order, with their junction sizes; returns (key, junctions)."""
    _, drain, gate, source, bulk, model, parameters = device
    parameters = dict(parameters)
    if drain > source:
        drain, source = source, drain
        for a, b in (("ad", "as"), ("pd", "ps")):
            parameters[a], parameters[b] = parameters.get(b), parameters.get(a)
    junctions = {k: parameters.pop(k) for k in JUNCTIONS if parameters.get(k) is not None}
    for k in JUNCTIONS:
        parameters.pop(k, None)
    key = (model, drain, gate, source, bulk, tuple(sorted(parameters.items())))
    return key, junctions


def mean_junctions(members):
    """The fingers' mean junction sizes; a size given on some fingers only is an error."""
    names = set(members[0])
    if any(set(junctions) != names for junctions in members):
        raise BadNetlist("fingers in parallel give different junction parameters")
    return {k: sum(number(j[k]) for j in members) / len(members) for k in JUNCTIONS if k in names}


def merge(text):
    """The netlist text with parallel MOS fingers merged; returns (text, fingers, devices)."""
    lines = text.splitlines()
    groups = {}
    body = []
    fingers = 0
    cell = None
    for line in lines:
        if line.startswith("+"):
            raise BadNetlist("continuation lines are not read here")
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1] if len(words) > 1 else ""
        elif words and words[0].lower() == ".ends":
            cell = None
        if line[:1] in "Xx" and any(word in MOS for word in words):
            device = parse_device(line)
            fingers += 1
            # only fingers of one cell are in parallel
            key, junctions = oriented(device)
            key = (cell,) + key
            if key not in groups:
                groups[key] = [device[0], []]
                body.append(("device", key))
            groups[key][1].append(junctions)
        else:
            body.append(("line", line))
    if fingers == 0:
        raise BadNetlist("no MOS device in the netlist")
    out = []
    for kind, item in body:
        if kind == "line":
            out.append(item)
            continue
        _, model, drain, gate, source, bulk, parameters = item
        name, members = groups[item]
        sizes = [f"{k}={v:.6g}" for k, v in mean_junctions(members).items()]
        words = [name, drain, gate, source, bulk, model] + sizes + [f"{k}={v}" for k, v in parameters] + [f"m={len(members)}"]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, BadNetlist) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* generated by scripts/merge_parallel.py from {source}: {fingers} MOS fingers as {devices} devices\n"
    target.write_text(header + text)
    print(f"{target}: {fingers} MOS fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
