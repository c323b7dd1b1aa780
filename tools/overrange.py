#!/usr/bin/env python3
"""Codes and capacitor voltages of the overrange bench's four conversions."""

import sys

from tools import capstress
from tools.codes import BITS, code_from_levels, ideal_code
from tools.measures import MeasureError, read_values, run_log

CONVERSIONS = ("over", "mid_after_over", "under", "mid_after_under")


def codes(values):
    """The four codes, each read while valid is high."""
    vddd = values["vddd_v"]
    result = {}
    for index, name in enumerate(CONVERSIONS):
        if code_from_levels([values[f"valid_{index}"]] + [0.0] * (BITS - 1), vddd) != 1:
            raise MeasureError(f"valid is low where conversion {index} is read")
        result[name] = code_from_levels([values[f"bit{bit}_{index}"] for bit in range(BITS)], vddd)
    return result


def main(argv):
    names = [f"bit{bit}_{index}" for index in range(len(CONVERSIONS)) for bit in range(BITS)]
    names += [f"valid_{index}" for index in range(len(CONVERSIONS))]
    names += ["vddd_v", "vin_over_v", "vin_mid_v", "vin_under_v", "out_max_v"]
    log = run_log(argv)
    values = read_values(log.read_text(), names)
    result = codes(values)
    end_max, peak, count = capstress.stress(capstress.read_table(log.parent / "caps.dat"), values["vddd_v"])
    if count < 4 * 9:
        raise MeasureError(f"only {count} phase ends were seen in four conversions")
    for name, code in result.items():
        print(f"code_{name} = {code}")
    print(f"ideal_code_mid = {ideal_code(values['vin_mid_v'])}")
    print(f"mid_diff_lsb = {result['mid_after_under'] - result['mid_after_over']}")
    print(f"cap_end_max_v = {end_max:.6g}")
    print(f"cap_peak_v = {peak:.6g}")
    print(f"phase_ends = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: overrange: {error}", file=sys.stderr)
        sys.exit(1)
