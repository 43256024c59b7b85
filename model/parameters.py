"""The model's parameters with the bench each came from, and their file."""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from .loop import LEVELS, LoopParameters

VREF = 0.05


class BadParameters(Exception):
    """A parameter file that is missing, unreadable or incomplete."""


@dataclass
class ModelParameters:
    loop: LoopParameters = field(default_factory=LoopParameters)
    # OTA1, at its input: white density (V^2/Hz), flicker coefficient (V^2, density = flicker1/f),
    # settling time constant in phase 2 (s) and differential PSRR at 1 kHz (dB)
    white1: float = 0.0
    flicker1: float = 0.0
    tau1: float = 16e-9
    psrr_db: float = math.inf
    # sampling capacitor of one side (F), temperature (C) and AVDD (V), for kT/C and the ripple
    cs: float = 8e-12
    temperature: float = 27.0
    vdd: float = 3.3
    # where each figure came from, and the figures printed beside them
    sources: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


LOOP_SCALARS = ("leak1", "gain1", "cubic1", "offset1", "leak2", "direct2", "integral2", "offset2", "input_gain")
SCALARS = ("white1", "flicker1", "tau1", "psrr_db", "cs", "temperature", "vdd")


def to_dict(parameters):
    loop = asdict(parameters.loop)
    loop["thresholds"] = [float(value) for value in parameters.loop.thresholds]
    loop["dac_units"] = [float(value) for value in parameters.loop.dac_units]
    data = {name: getattr(parameters, name) for name in SCALARS}
    data.update(loop=loop, sources=dict(parameters.sources), figures=dict(parameters.figures))
    return data


def save(parameters, path):
    text = json.dumps(to_dict(parameters), indent=1, allow_nan=True)
    Path(path).write_text(text + "\n")


def _number(data, name, where, allow_infinite=False):
    if name not in data:
        raise BadParameters(f"{where} lacks {name}")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BadParameters(f"{where}: {name} is not a number")
    if math.isnan(value) or (math.isinf(value) and not allow_infinite):
        raise BadParameters(f"{where}: {name} is not finite")
    return float(value)


def _vector(data, name, where):
    values = data.get(name)
    if not isinstance(values, list) or len(values) != LEVELS:
        raise BadParameters(f"{where}: {name} must hold {LEVELS} numbers")
    return np.array([_number({name: value}, name, where) for value in values])


def from_dict(data, where="parameters"):
    if not isinstance(data, dict) or not isinstance(data.get("loop"), dict):
        raise BadParameters(f"{where} holds no loop parameters")
    loop = data["loop"]
    known = {item.name for item in fields(LoopParameters)}
    if unknown := sorted(set(loop) - known):
        raise BadParameters(f"{where}: unknown loop parameters {', '.join(unknown)}")
    loop_parameters = LoopParameters(**{name: _number(loop, name, where) for name in LOOP_SCALARS},
                                     thresholds=_vector(loop, "thresholds", where),
                                     dac_units=_vector(loop, "dac_units", where))
    scalars = {name: _number(data, name, where, allow_infinite=name == "psrr_db") for name in SCALARS}
    if scalars["tau1"] <= 0 or scalars["cs"] <= 0 or scalars["vdd"] <= 0:
        raise BadParameters(f"{where}: tau1, cs and vdd must be positive")
    if scalars["white1"] < 0 or scalars["flicker1"] < 0:
        raise BadParameters(f"{where}: a noise density is negative")
    for name in ("sources", "figures"):
        if not isinstance(data.get(name, {}), dict):
            raise BadParameters(f"{where}: {name} is not a table")
    return ModelParameters(loop=loop_parameters, sources=dict(data.get("sources", {})),
                           figures=dict(data.get("figures", {})), **scalars)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BadParameters(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BadParameters(f"{path} is not a parameter file: {error}") from None
    return from_dict(data, str(path))
