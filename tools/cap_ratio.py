#!/usr/bin/env python3
"""Capacitor ratios C1a/C1b and C1/C2 of the array, from the charges and steps that cap_ratio prints."""

import sys

from tools.measures import MeasureError, read_values, run_log

NAMES = ["q_c1a_pc", "q_c1b_pc", "q_c1_pc", "q_c2_pc", "vrh_step_v", "out_step_v"]

# Plausible values, fF: four units of about 250 fF for C1a and C1b, eight for C1 and C2
HALF_RANGE = (720.0, 1320.0)
WHOLE_RANGE = (1440.0, 2640.0)

# C1 measured directly against C1a + C1b: the same small-signal charges, so they
# agree to the simulator's precision unless a window or a switch went wrong.
SUPERPOSITION = 1e-4


def capacitances(values):
    """C1a, C1b, C1 (measured with both halves switched together) and C2, in fF."""
    steps = {"vrh": values["vrh_step_v"], "out": values["out_step_v"]}
    for name, step in steps.items():
        if not 1e-3 < step < 0.2:
            raise MeasureError(f"the {name} step is {step * 1e3:.4g} mV, so no gate line stepped as the bench intends")
    result = {
        "c1a": values["q_c1a_pc"] / steps["vrh"] * 1e3,
        "c1b": values["q_c1b_pc"] / steps["vrh"] * 1e3,
        "c1": values["q_c1_pc"] / steps["vrh"] * 1e3,
        "c2": values["q_c2_pc"] / steps["out"] * 1e3,
    }
    for name, (low, high) in (("c1a", HALF_RANGE), ("c1b", HALF_RANGE), ("c1", WHOLE_RANGE), ("c2", WHOLE_RANGE)):
        if not low <= result[name] <= high:
            raise MeasureError(f"{name} came out at {result[name]:.4g} fF, outside {low:g} to {high:g} fF")
    return result


def ratio_errors(caps):
    """C1a/C1b - 1 and C1/C2 - 1 in percent, with C1 = C1a + C1b."""
    c1 = caps["c1a"] + caps["c1b"]
    if abs(caps["c1"] / c1 - 1) > SUPERPOSITION:
        raise MeasureError(f"C1 measured whole is {caps['c1']:.6g} fF against {c1:.6g} fF from its halves")
    return {"c1a_c1b_pct": (caps["c1a"] / caps["c1b"] - 1) * 100, "c1_c2_pct": (c1 / caps["c2"] - 1) * 100}


def main(argv):
    caps = capacitances(read_values(run_log(argv).read_text(), NAMES))
    errors = ratio_errors(caps)
    for name, value in caps.items():
        print(f"{name}_ff = {value:.8g}")
    for name, value in errors.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: cap_ratio: {error}", file=sys.stderr)
        sys.exit(1)
