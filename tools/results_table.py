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


def instantiates(text, cell):
    """Whether a SPICE text has an instance line (x...) of cell, comments and parameters aside."""
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1] == cell:
            return True
    return False


def drawn_rows(config_paths):
    """Rows whose bench deck, or a file it includes, instantiates a cell that the configurations give a layout."""
    benches, rows, drawn = {}, {}, set()
    for path in config_paths:
        config = tomllib.loads(Path(path).read_text())
        drawn |= {entry["name"] for entry in config.get("cell", []) if entry.get("layout")}
        benches.update({entry["name"]: entry.get("deck") for entry in config.get("bench", [])})
        rows.update({spec["name"]: spec["figure"].split(".")[0] for spec in config.get("spec", [])})
    found = set()
    for name, bench in rows.items():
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


def table(figures, kinds, rows, extracted=frozenset()):
    """The table; rows in extracted are marked so where the netlist is called schematic."""
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |", "|---" * (len(CORNERS) + 4) + "|"]
    for name, (about, limit, unit) in rows.items():
        if name not in figures:
            continue
        by_corner = figures[name]
        if ANY in by_corner:
            by_corner = {corner: by_corner[ANY] for corner in CORNERS}
        kind = "extracted" if name in extracted and kinds[name] == "schematic" else kinds[name]
        lines.append(f"| {about} | {limit} | {unit} | " + " | ".join(cell(by_corner.get(corner, [])) for corner in CORNERS)
                     + f" | {kind} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        raise TableError("usage: results_table.py VALUES.csv CONFIG.toml [CONFIG.toml ...]")
    figures, kinds = read_values(argv[1])
    sys.stdout.write(table(figures, kinds, limits(argv[2:]), drawn_rows(argv[2:])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (TableError, OSError, KeyError) as error:
        print(f"Error: results_table: {error}", file=sys.stderr)
        sys.exit(1)
