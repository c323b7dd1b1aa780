#!/usr/bin/env python3
"""Currents drawn from VRH and VIN while the column comes up without DVDD, from the unpowered bench's run."""

import sys

import numpy as np

from tools.measures import MeasureError, read_table, read_values, run_log

# Conduction through a switch shows at its full value within two clocks, while
# the charge that couples onto a pin as a switch closes lasts a few ns. The
# figures are therefore the largest average over this window, and the bare
# peaks are printed beside them.
WINDOW_S = 100e-9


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
    table = read_table(log.parent / "sources.dat", ("vrh", "vin"))
    for name in ("vrh", "vin"):
        time, current = table["time"], table[name]
        print(f"{name}_max_ua = {largest_average(time, current, begin) * 1e6:.6g}")
        print(f"{name}_peak_ua = {largest_peak(time, current, begin) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: unpowered: {error}", file=sys.stderr)
        sys.exit(1)
