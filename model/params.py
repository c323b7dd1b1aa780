"""Parameters of the column model, as the block benches measure them at one corner and seed."""

import json
import math
import numbers
from dataclasses import dataclass, fields
from pathlib import Path

RATIO_RANGE = (0.8, 1.25)
CAP_RANGE = (1e-15, 1e-9)
VOLT_RANGE = (0.0, 5.0)
GAIN_FLOOR_DB = 20.0
SHIFT_LIMIT_V = 0.05
SHARE_LIMIT = 0.05
NOISE_LIMIT_V = 0.05
TEMP_RANGE = (-55.0, 150.0)

# The C-V polynomial must stay positive over every voltage that the model can put
# across a capacitor, inputs 0.5 V beyond the references and runaway residues included.
CAP_VOLT_WINDOW = (0.0, 3.0)


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    """One corner and seed of the column, in V, F, 1/V, 1/V^2 and degrees C.

    Building a record checks it, so a record that exists is one the model can use.
    """

    vrh: float
    vrl: float
    vsum: float
    c1a: float
    c1b: float
    c2: float
    a1: float
    a2: float
    c_sum: float
    gain_out_v: tuple
    gain_db: tuple
    trip_hi: float
    trip_lo: float
    settle_share: float
    drift_v: float
    offset_f_v: float
    offset_a1_v: float
    offset_a_v: float
    amp_noise_v: float
    temp_c: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in CURVES:
                object.__setattr__(self, field.name, _curve(field.name, value))
            else:
                object.__setattr__(self, field.name, _number(field.name, value))
        _check(self)

    @property
    def vrm(self):
        return 0.5 * (self.vrh + self.vrl)

    @property
    def lsb(self):
        return (self.vrh - self.vrl) / 1024

    @property
    def c1(self):
        return self.c1a + self.c1b

    @classmethod
    def from_dict(cls, table):
        if not isinstance(table, dict):
            raise ParameterError("the parameters must be a table of name and value")
        missing = [name for name in NAMES if name not in table]
        unknown = sorted(name for name in table if name not in NAMES)
        if missing:
            raise ParameterError(f"missing parameter(s): {', '.join(missing)}")
        if unknown:
            raise ParameterError(f"unknown parameter(s): {', '.join(unknown)}")
        return cls(**table)

    @classmethod
    def from_json(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ParameterError(f"{path}: {error.strerror or error}") from None
        try:
            table = json.loads(text, object_pairs_hook=_unique)
        except ValueError as error:
            raise ParameterError(f"{path} is not valid JSON: {error}") from None
        try:
            return cls.from_dict(table)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None


NAMES = tuple(field.name for field in fields(Params))
CURVES = ("gain_out_v", "gain_db")


def load_params(source):
    """A Params record from a JSON file or a dict; a record passes through."""
    if isinstance(source, Params):
        return source
    if isinstance(source, dict):
        return Params.from_dict(source)
    return Params.from_json(source)


def _unique(pairs):
    table = {}
    for name, value in pairs:
        if name in table:
            raise ValueError(f"{name} is given twice")
        table[name] = value
    return table


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    return value


def _curve(name, values):
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__iter__"):
        raise ParameterError(f"{name} must be a list of numbers")
    curve = tuple(_number(f"{name}[{index}]", value) for index, value in enumerate(values))
    if not curve:
        raise ParameterError(f"{name} is empty")
    return curve


def _within(name, value, low, high, unit=""):
    if not low <= value <= high:
        unit = f" {unit}" if unit else ""
        raise ParameterError(f"{name} = {value:g}{unit} lies outside {low:g} to {high:g}{unit}")


def _check(p):
    for name in ("vrh", "vrl", "vsum", "trip_hi", "trip_lo"):
        _within(name, getattr(p, name), *VOLT_RANGE, "V")
    if p.vrh <= p.vrl:
        raise ParameterError(f"vrh = {p.vrh:g} V is not above vrl = {p.vrl:g} V")
    if p.vsum >= p.vrl:
        raise ParameterError(f"vsum = {p.vsum:g} V is not below vrl = {p.vrl:g} V")

    # capacitors, in farads
    for name in ("c1a", "c1b", "c2"):
        value = getattr(p, name)
        if value <= 0:
            raise ParameterError(f"{name} = {value:g} F is not positive")
        _within(name, value, *CAP_RANGE, "F")
    if p.c_sum < 0:
        raise ParameterError(f"c_sum = {p.c_sum:g} F is negative")
    _within("c_sum", p.c_sum, 0.0, CAP_RANGE[1], "F")
    for name, ratio in (("C2/(C1a+C1b)", p.c2 / p.c1), ("C1a/C1b", p.c1a / p.c1b)):
        if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
            raise ParameterError(f"{name} = {ratio:.4g} lies outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")

    low, high = CAP_VOLT_WINDOW
    lowest = min(_relative_cap(p, volts) for volts in (low, high, _vertex(p, low, high)))
    if lowest <= 0:
        raise ParameterError(
            f"C(V)/C0 = 1 + a1 V + a2 V^2 with a1 = {p.a1:g}, a2 = {p.a2:g} falls to {lowest:.3g} "
            f"between {low:g} and {high:g} V")

    # gain curve
    if len(p.gain_out_v) != len(p.gain_db):
        raise ParameterError(
            f"gain_out_v has {len(p.gain_out_v)} levels but gain_db has {len(p.gain_db)} values")
    if any(later <= earlier for earlier, later in zip(p.gain_out_v, p.gain_out_v[1:])):
        raise ParameterError("gain_out_v is not in strictly rising order")
    for level in p.gain_out_v:
        _within("gain_out_v", level, *VOLT_RANGE, "V")
    if min(p.gain_db) < GAIN_FLOOR_DB:
        raise ParameterError(f"gain_db falls to {min(p.gain_db):g} dB, below {GAIN_FLOOR_DB:g} dB")

    # comparators
    if p.trip_hi <= p.trip_lo:
        raise ParameterError(f"trip_hi = {p.trip_hi:g} V is not above trip_lo = {p.trip_lo:g} V")
    if not (p.vrl < p.trip_lo and p.trip_hi < p.vrh):
        raise ParameterError(
            f"the trip points {p.trip_lo:g} and {p.trip_hi:g} V must lie between vrl and vrh")

    # small terms
    for name in ("drift_v", "offset_f_v", "offset_a1_v", "offset_a_v"):
        _within(name, getattr(p, name), -SHIFT_LIMIT_V, SHIFT_LIMIT_V, "V")
    _within("settle_share", p.settle_share, -SHARE_LIMIT, SHARE_LIMIT)
    _within("amp_noise_v", p.amp_noise_v, 0.0, NOISE_LIMIT_V, "V")
    _within("temp_c", p.temp_c, *TEMP_RANGE, "C")


def _relative_cap(p, volts):
    return 1 + p.a1 * volts + p.a2 * volts ** 2


def _vertex(p, low, high):
    if p.a2 == 0:
        return low
    return min(max(-p.a1 / (2 * p.a2), low), high)
