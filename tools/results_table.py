#!/usr/bin/env python3
"""Markdown table of a sign-off run's figures, one column for each corner, from its spec/values.csv."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# A drawn block's area is one figure for every corner.
DRAWN_WHERE = "the bounding box of "
ANY = "any"

# agree prints the model's code difference beside the figures of its own
# transistor conversions, so only that one figure of it is the model's.
MODEL_BENCHES = ("model_dnl",)
MODEL_FIGURES = ("agree.code_diff_lsb", "agree.cds_swing_model_error_lsb")


class TableError(ValueError):
    pass


def read_values(path):
    """{row: {corner: [values]}} and {row: netlist kind}."""
    figures, kinds = {}, {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path}: expected the columns row, where, value, unit, netlist")
    for entry in rows:
        where = entry["where"] or ""
        corner = re.match(r"(\w+)", where)
        if where.startswith(DRAWN_WHERE):
            corner = (None, ANY)
        elif not corner or corner[1] not in CORNERS:
            raise TableError(f"{path}: row {entry['row']} has no corner in {where!r}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise TableError(f"{path}: row {entry['row']} has the value {entry['value']!r}") from None
        figures.setdefault(entry["row"], {}).setdefault(corner[1], []).append(value)
        kinds[entry["row"]] = entry["netlist"]
    return figures, kinds


def limits(config_paths):
    """{row: (about, limit text, unit)} from the configuration files, in their order."""
    found = {}
    for path in config_paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            bounds = [f"at least {spec['min']:g}"] if "min" in spec else []
            bounds += [f"at most {spec['max']:g}"] if "max" in spec else []
            found[spec["name"]] = (spec.get("about", spec["name"]), ", ".join(bounds) or "reported", spec.get("unit", ""))
    return found


def bounds(config_paths):
    """{row: (min or None, max or None)} from the configuration files."""
    found = {}
    for path in config_paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"))
    return found


def model_rows(config_paths):
    """Rows whose figure the error model's benches print."""
    found = set()
    for path in config_paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if spec["figure"].split(".")[0] in MODEL_BENCHES or spec["figure"] in MODEL_FIGURES:
                found.add(spec["name"])
    return found


def instantiates(text, cell):
    """Whether a SPICE text has an instance line (x...) of cell, comments and parameters aside."""
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1] == cell:
            return True
    return False


def drawn_rows(config_paths):
    """Rows whose bench deck, or a file it includes, instantiates a cell that the configurations give a layout,
    and rows of a command bench that lists such a cell."""
    benches, listed, rows, drawn = {}, {}, {}, set()
    for path in config_paths:
        config = tomllib.loads(Path(path).read_text())
        drawn |= {entry["name"] for entry in config.get("cell", []) if entry.get("layout")}
        benches.update({entry["name"]: entry.get("deck") for entry in config.get("bench", [])})
        listed.update({entry["name"]: entry.get("cell", []) for entry in config.get("bench", [])})
        rows.update({spec["name"]: spec["figure"].split(".")[0] for spec in config.get("spec", [])})
    found = set()
    for name, bench in rows.items():
        cells = listed.get(bench, [])
        if drawn & set([cells] if isinstance(cells, str) else cells):
            found.add(name)
            continue
        deck = benches.get(bench)
        if not deck or not drawn:
            continue
        text = Path(deck).read_text()
        for include in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE):
            included = Path(deck).parent / include
            if included.is_file():
                text += included.read_text()
        if any(instantiates(text, cell) for cell in drawn):
            found.add(name)
    return found


def cell(values):
    if not values:
        return "–"
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def margin(values, low, high):
    """Distance of the worst value inside its nearer limit, negative when unmet; None with no limit."""
    if not values:
        return None
    gaps = ([min(values) - low] if low is not None else []) + ([high - max(values)] if high is not None else [])
    return min(gaps) if gaps else None


def table(figures, kinds, rows, extracted=frozenset(), model=frozenset(), limits_by_row=None, every_row=False):
    """The table; rows in extracted are marked so where the netlist is called schematic, rows in model as model.

    With limits_by_row a margin column is added, and with every_row a row without figures is listed as not run.
    """
    margins = limits_by_row is not None
    head = ["Row", "Limit", "Unit", *CORNERS] + (["Margin"] if margins else []) + ["From"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for name, (about, limit, unit) in rows.items():
        about = about.replace("|", "\\|")
        if name not in figures:
            if every_row:
                lines.append(f"| {about} | {limit} | {unit} | " + " | ".join("–" for _ in head[3:-1]) + " | not run |")
            continue
        by_corner = figures[name]
        if ANY in by_corner:
            by_corner = {corner: by_corner[ANY] for corner in CORNERS}
        if name in model:
            kind = "model"
        elif name in extracted and kinds[name] == "schematic":
            kind = "extracted"
        else:
            kind = kinds[name]
        cells = [cell(by_corner.get(corner, [])) for corner in CORNERS]
        if margins:
            gap = margin([value for values in by_corner.values() for value in values], *limits_by_row.get(name, (None, None)))
            cells.append("–" if gap is None else f"{gap:.4g}")
        lines.append(f"| {about} | {limit} | {unit} | " + " | ".join(cells) + f" | {kind} |")
    return "\n".join(lines) + "\n"


def main(argv):
    datasheet = "--datasheet" in argv[1:]
    arguments = [word for word in argv[1:] if word != "--datasheet"]
    if len(arguments) < 2:
        raise TableError("usage: results_table.py [--datasheet] VALUES.csv CONFIG.toml [CONFIG.toml ...]")
    figures, kinds = read_values(arguments[0])
    configs = arguments[1:]
    sys.stdout.write(table(figures, kinds, limits(configs), drawn_rows(configs), model_rows(configs),
                           bounds(configs) if datasheet else None, every_row=datasheet))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (TableError, OSError, KeyError) as error:
        print(f"Error: results_table: {error}", file=sys.stderr)
        sys.exit(1)
