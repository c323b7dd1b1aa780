#!/usr/bin/env python3
"""Average power of one column at a capsule's frame rates, from a sign-off run's power and standby figures."""

import argparse
import csv
import math
import sys

from tools.measures import MeasureError

CLOCK_HZ = 20e6
CONVERSION_CLOCKS = 385
# pd taken at the closing clock, one clock open, one clock parked with en high,
# then en low. Waking takes WAKE_CLOCKS parked with en high and one clock open.
PARK_CLOCKS = 2
WAKE_CLOCKS = 40
ROWS = 320
FRAME_RATES = (2, 6)

# The standby row counts the current from AVDD, VRH, VRL and VSUM together, so its
# power is taken at the highest of those voltages, AVDD at tt.
STANDBY_VOLTS = 3.3


def row_time(cds):
    """Seconds the column is awake for one row: wake-up, one conversion or a CDS pair, power-down."""
    clocks = (WAKE_CLOCKS + 1) + CONVERSION_CLOCKS * (2 if cds else 1) + PARK_CLOCKS
    return clocks / CLOCK_HZ


def average_power(active_w, standby_w, rows, frames_per_s, cds):
    """Average power when the column wakes for each row, converts it and sleeps until the next.

    The column draws active_w for the whole row time, wake-up included, which
    overstates the wake-up, where the array does not switch.
    """
    if not all(math.isfinite(value) and value >= 0 for value in (active_w, standby_w)):
        raise MeasureError("the power figures must be finite and not negative")
    if standby_w > active_w:
        raise MeasureError(f"standby {standby_w:g} W is above the active {active_w:g} W")
    awake = rows * frames_per_s * row_time(cds)
    if awake > 1:
        raise MeasureError(f"{rows} rows at {frames_per_s} frames a second need {awake:.3g} s each second")
    return active_w * awake + standby_w * (1 - awake)


def read_figure(path, row, corner="tt"):
    """The largest value of a row at one corner in a run's spec/values.csv."""
    values = []
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") == row and (entry.get("where") or "").split(" ")[0] == corner:
                try:
                    values.append(float(entry["value"]))
                except ValueError:
                    raise MeasureError(f"{path}: {row} has the value {entry['value']!r}") from None
    if not values:
        raise MeasureError(f"{path} holds no value of {row} at {corner}")
    return max(values)


def table(active_w, standby_w):
    lines = ["| Frames a second | Mode | Awake share | Average power (uW) |", "|---|---|---|---|"]
    for rate in FRAME_RATES:
        for cds in (False, True):
            power = average_power(active_w, standby_w, ROWS, rate, cds)
            share = ROWS * rate * row_time(cds)
            lines.append(f"| {rate} | {'CDS' if cds else 'single'} | {share * 100:.2f} % | {power * 1e6:.3g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a whole run of signoff/boucla.toml")
    args = parser.parse_args(argv)
    try:
        active = read_figure(args.values, "power") * 1e-3
        standby = read_figure(args.values, "standby") * 1e-6 * STANDBY_VOLTS
        print(table(active, standby))
    except (MeasureError, OSError, KeyError) as error:
        print(f"Error: duty_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
