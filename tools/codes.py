#!/usr/bin/env python3
"""Code error, average power and capacitor voltages of one conversion, from the convert bench's run."""

import math
import sys

from tools import capstress
from tools.measures import LSB, MeasureError, read_values, run_log

BITS = 10
MID_CODE = 511
TOP_CODE = 1022
MID_VOLTS = 1.8


def ideal_code(vin):
    """511 + round((vin - 1.8 V) / LSB), clipped to 0..1022; a half rounds up."""
    return min(TOP_CODE, max(0, MID_CODE + math.floor((vin - MID_VOLTS) / LSB + 0.5)))


def code_from_levels(levels, vddd):
    """The code whose bit n is levels[n]; each level must sit near a rail."""
    if len(levels) != BITS:
        raise MeasureError(f"expected {BITS} bits, got {len(levels)}")
    code = 0
    for bit, level in enumerate(levels):
        if abs(level) < 0.2 * vddd:
            continue
        if abs(level - vddd) < 0.2 * vddd:
            code |= 1 << bit
            continue
        raise MeasureError(f"bit {bit} sits at {level:.3f} V, between the rails")
    return code


def digits_to_code(digits):
    """The shift-add code = 2 code + D over the digits, first digit first."""
    code = 0
    for digit in digits:
        if digit not in (0, 1, 2):
            raise MeasureError(f"a digit is {digit}, not 0, 1 or 2")
        code = 2 * code + digit
    return code


def power_watts(supplies):
    """Average power delivered by sources given as (volts, ngspice branch current) pairs."""
    return sum(-volts * current for volts, current in supplies)


def read_conversion(values, table):
    """Code of one conversion, read while valid is high, and its largest capacitor voltage at a phase end and at
    its transient peak, from the convert deck's bits and levels and its capacitor waveforms."""
    vddd = values["vddd_v"]
    if code_from_levels([values["valid_level"]] + [0.0] * (BITS - 1), vddd) != 1:
        raise MeasureError("valid is low where the code is read, so the conversion never finished")
    code = code_from_levels([values[f"bit{bit}"] for bit in range(BITS)], vddd)
    if code_from_levels([values[f"bit{BITS}"]] + [0.0] * (BITS - 1), vddd) != 0:
        raise MeasureError(f"bit {BITS} is high, which a single conversion never gives")
    end_max, peak, _ = capstress.stress(table, vddd)
    return code, end_max, peak


def main(argv):
    names = [f"bit{bit}" for bit in range(BITS + 1)]
    names += ["valid_level", "vin_v", "vdd_v", "vddd_v", "vrh_v", "vrl_v", "vsum_v", "i_avdd", "i_vrh", "i_vrl", "i_vsum"]
    log = run_log(argv)
    values = read_values(log.read_text(), names)
    code, end_max, peak = read_conversion(values, capstress.read_table(log.parent / "caps.dat"))
    power = power_watts([(values["vdd_v"], values["i_avdd"]), (values["vrh_v"], values["i_vrh"]),
                         (values["vrl_v"], values["i_vrl"]), (values["vsum_v"], values["i_vsum"])])
    print(f"code = {code}")
    print(f"ideal_code = {ideal_code(values['vin_v'])}")
    print(f"error_lsb = {code - ideal_code(values['vin_v'])}")
    print(f"power_mw = {power * 1e3:.6g}")
    print(f"cap_end_max_v = {end_max:.6g}")
    print(f"cap_peak_v = {peak:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: codes: {error}", file=sys.stderr)
        sys.exit(1)
