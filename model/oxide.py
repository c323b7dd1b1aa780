"""Oxide-thickness mismatch of the array's gate capacitors, drawn from the kit's coefficient."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.params import ParameterError

# The kit's reference model of nfet_01v8 varies toxe by toxe_slope / sqrt(l w mult),
# with l and w in um. The continuous models that the benches simulate leave that
# line out, so no deck sees it and the model draws it instead. The gate capacitance
# is taken to move one for one with 1/toxe, which slightly overstates it in inversion.
TOXE_SLOPE = 3.443e-3

UNIT_MODEL = "sky130_fd_pr__nfet_01v8"
ARRAY_CELL = "boucla_capdac"
GATE_NETS = {"ga": "c1a", "gb": "c1b", "g2": "c2"}
CAPACITORS = ("c1a", "c1b", "c2")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class OxideError(ParameterError):
    pass


@dataclass(frozen=True)
class Unit:
    """One drawn gate capacitor of the array, W and L in um."""

    name: str
    capacitor: str
    width_um: float
    length_um: float
    mult: float = 1.0

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.mult

    @property
    def sigma(self):
        """Relative sigma of its capacitance."""
        return TOXE_SLOPE / math.sqrt(self.area_um2)


def read_units(text, cell=ARRAY_CELL):
    """The units of C1a, C1b and C2 in the cell's subcircuit, in netlist order.

    A unit is an nfet_01v8 whose gate is on ga, gb or g2. Its drain and source
    must be one net, which is how the array ties its capacitor plates.
    """
    lines = _subcircuit(text, cell)
    units, names = [], set()
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        nodes, model = [word.lower() for word in words[1:5]], words[5].lower()
        if model != UNIT_MODEL or nodes[1] not in GATE_NETS:
            continue
        name = words[0].lower()
        if name in names:
            raise OxideError(f"unit {name} appears twice in {cell}")
        names.add(name)
        if nodes[0] != nodes[2]:
            raise OxideError(f"unit {name} has drain {nodes[0]} and source {nodes[2]}, not one plate")
        values = _parameters(name, words[6:])
        units.append(Unit(name, GATE_NETS[nodes[1]], values["w"], values["l"], values.get("mult", 1.0)))
    missing = [name for name in CAPACITORS if not any(unit.capacitor == name for unit in units)]
    if missing:
        raise OxideError(f"{cell} has no unit of {', '.join(missing)}")
    return units


def read_netlist(path, cell=ARRAY_CELL):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OxideError(f"{path}: {error.strerror or error}") from None
    try:
        return read_units(text, cell)
    except OxideError as error:
        raise OxideError(f"{path}: {error}") from None


def seed_from(environment):
    """The mismatch sample's seed from signoff's SIGNOFF_SEED, or None for a run without mismatch.

    signoff sets it to the sample's seed, a whole number from 1 on, and to an
    empty string for a run without a mismatch sample.
    """
    text = environment.get("SIGNOFF_SEED")
    if text is None:
        raise OxideError("SIGNOFF_SEED is not set, so it is unknown whether this run has a mismatch sample")
    text = text.strip()
    if not text:
        return None
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise OxideError(f"SIGNOFF_SEED = {text!r} is not a seed of 1 or more")
    return int(text)


def unit_errors(units, seed):
    """One relative capacitance error per unit, normal with the unit's own sigma, in the units' order."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise OxideError(f"seed {seed!r} is not a whole number of 1 or more")
    sigmas = np.array([unit.sigma for unit in units])
    return np.random.default_rng(seed).standard_normal(len(units)) * sigmas


def capacitor_errors(units, errors):
    """Relative error of C1a, C1b and C2, each unit weighted by its gate area."""
    result = {}
    for name in CAPACITORS:
        members = [(unit.area_um2, error) for unit, error in zip(units, errors) if unit.capacitor == name]
        area = sum(weight for weight, _ in members)
        result[name] = float(sum(weight * error for weight, error in members) / area)
    return result


def draw(units, seed):
    """Relative errors of C1a, C1b and C2 for one mismatch sample; all zero without one."""
    if seed is None:
        return dict.fromkeys(CAPACITORS, 0.0)
    return capacitor_errors(units, unit_errors(units, seed))


def apply(params, errors):
    """A copy of the parameter table with C1a, C1b and C2 moved by their relative errors."""
    return {**params, **{name: params[name] * (1 + errors[name]) for name in CAPACITORS}}


def ratio_errors(c1a, c1b, c2):
    """C1a/C1b - 1 and C1/C2 - 1, in percent."""
    return {"c1a_c1b_pct": (c1a / c1b - 1) * 100, "c1_c2_pct": ((c1a + c1b) / c2 - 1) * 100}


def _subcircuit(text, cell):
    """The cards between .subckt CELL and its .ends, with continuation lines joined and comments dropped."""
    cards = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    inside, body = False, []
    for card in cards:
        words = card.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if inside or body:
                raise OxideError(f"subcircuit {cell} is defined twice")
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
            if not body:
                raise OxideError(f"subcircuit {cell} is empty")
        elif inside:
            body.append(card)
    if inside:
        raise OxideError(f"subcircuit {cell} has no .ends")
    if not body:
        raise OxideError(f"there is no subcircuit {cell}")
    return body


def _parameters(name, words):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not key:
            raise OxideError(f"unit {name}: {word!r} is not a parameter")
        if key == "m":
            key = "mult"
        if key in ("w", "l", "mult"):
            if not NUMBER.fullmatch(value):
                raise OxideError(f"unit {name}: {key} = {value!r} is not a plain number in um")
            values[key] = float(value)
    for key in ("w", "l"):
        if key not in values:
            raise OxideError(f"unit {name} has no {key}")
    for key, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise OxideError(f"unit {name}: {key} = {value:g} is not positive")
    if values.get("mult", 1.0) != int(values.get("mult", 1.0)):
        raise OxideError(f"unit {name}: mult = {values['mult']:g} is not a whole number")
    return values
