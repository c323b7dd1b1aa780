"""Figures read back from an ngspice log, for the benches' post scripts."""

import math
import os
import re
from pathlib import Path

import numpy as np

LSB = 0.8 / 1024
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def read_values(text, names):
    """The last value printed under each name; a name that is absent, failed or not a number is an error."""
    found = {}
    for line in text.split("\n"):
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"no value was printed for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    return values


def read_table(path, names, min_rows=10):
    """Columns of a wrdata file written with one time column: time, then one column for each name."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 1 + len(names) or table.shape[0] < min_rows:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                           f"not {1 + len(names)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a value that is not finite or a time that does not rise")
    return {"time": table[:, 0], **{name: table[:, 1 + index] for index, name in enumerate(names)}}


def run_log(argv):
    """The log that the post script reads: its argument, else the run's own."""
    return Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"], "run.log")


def worst(values):
    """The value of largest magnitude; on a tie, the first."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values, key=abs)
