#!/usr/bin/env python3
"""Currents drawn from VRH and VIN while the column comes up without DVDD, from the unpowered bench's run."""

import sys

import numpy as np

from tools.measures import MeasureError, read_values, run_log

# Conduction through a switch shows at its full value within two clocks, while
# the charge that couples onto a pin as a switch closes lasts a few ns. The
# figures are therefore the largest average over this window, and the bare
# peaks are printed beside them.
WINDOW_S = 100e-9


def read_table(path):
    """time, and the branch currents of VRH and VIN, from a wrdata file."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 10:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not 3 columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a value that is not finite or a time that does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def largest_average(time, current, begin, window=WINDOW_S):
    """The largest magnitude of the current averaged over any window that starts at or after begin."""
    if begin < time[0] or begin + window > time[-1]:
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold a window from {begin:g} s")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    starts = np.concatenate((time[(time >= begin) & (time + window <= time[-1])], [begin]))
    averages = (np.interp(starts + window, time, charge) - np.interp(starts, time, charge)) / window
    return float(np.abs(averages).max())


def largest_peak(time, current, begin):
    return float(np.abs(current[time >= begin]).max())


def main(argv):
    log = run_log(argv)
    begin = read_values(log.read_text(), ["t_refs_us"])["t_refs_us"] * 1e-6
    time, vrh, vin = read_table(log.parent / "sources.dat")
    for name, current in (("vrh", vrh), ("vin", vin)):
        print(f"{name}_max_ua = {largest_average(time, current, begin) * 1e6:.6g}")
        print(f"{name}_peak_ua = {largest_peak(time, current, begin) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: unpowered: {error}", file=sys.stderr)
        sys.exit(1)
