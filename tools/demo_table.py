#!/usr/bin/env python3
"""Input, code, ideal code and error of each demo conversion, from a values.csv of the convert bench."""

import csv
import math
import re
import sys

from tools.codes import ideal_code
from tools.measures import MeasureError

ROW = "convert_tt"
VIN = re.compile(r"(?:^|\s)vin=(\S+)")


def conversions(text):
    """(vin, code, ideal code, error) for every convert_tt row, lowest input first."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasureError("the file has no row, where and value columns")
    result = []
    for line in reader:
        if line["row"] != ROW:
            continue
        match = VIN.search(line["where"] or "")
        if not match:
            raise MeasureError(f"no vin in '{line['where']}'")
        try:
            vin = float(match[1])
            error = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"'{line['where']}' has no numeric vin or value") from None
        if not (math.isfinite(vin) and math.isfinite(error)) or error != round(error):
            raise MeasureError(f"'{line['where']}' has an error of {line['value']}, not a whole number of codes")
        ideal = ideal_code(vin)
        result.append((vin, ideal + int(error), ideal, int(error)))
    if not result:
        raise MeasureError(f"no {ROW} row, so no conversion finished")
    return sorted(result)


def check_inputs(rows, inputs):
    """Every input asked for must have its conversion."""
    for vin in inputs:
        if not any(abs(row[0] - vin) < 1e-9 for row in rows):
            raise MeasureError(f"no conversion of vin = {vin} V")


def table(rows):
    lines = [f"{'input (V)':>10} {'code':>6} {'ideal':>6} {'error (LSB)':>12}"]
    for vin, code, ideal, error in rows:
        lines.append(f"{vin:>10.4f} {code:>6d} {ideal:>6d} {error:>+12d}")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        raise MeasureError("usage: demo_table VALUES_CSV [VIN,VIN,...]")
    with open(argv[1], newline="") as file:
        rows = conversions(file.read())
    if len(argv) == 3:
        try:
            inputs = [float(vin) for vin in argv[2].split(",")]
        except ValueError:
            raise MeasureError(f"inputs '{argv[2]}' are not numbers") from None
        check_inputs(rows, inputs)
    print(table(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: demo_table: {error}", file=sys.stderr)
        sys.exit(1)
