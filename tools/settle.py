#!/usr/bin/env python3
"""Settling error of the amplify phase against the drift-corrected final value, with the drift itself."""

import sys

from tools.measures import LSB, MeasureError, read_values, run_log, worst

CASES = ("d2", "d0", "top")
PARTS = ("start", "settled", "raw", "drift")
TIMES = ("t_end_us", "t_middle_us", "t_settled_us")


def errors(values):
    """Each case's settling, with the drift over the last part of the hold taken out.

    raw is OUT at t_end less OUT at t_settled, and drift is OUT at t_settled less
    OUT at t_middle. The drift is taken as a straight line and carried back to
    t_end, the end of the 1 us phase, and the step runs from start to that
    corrected final value.
    """
    t_end, t_middle, t_settled = (values[name] for name in TIMES)
    if not t_end < t_middle < t_settled:
        raise MeasureError(f"read times {t_end}, {t_middle}, {t_settled} us are out of order")
    result = {}
    for case in CASES:
        start, settled, raw, drift = (values[f"{part}_{case}"] for part in PARTS)
        back = drift * (t_settled - t_end) / (t_settled - t_middle)
        step = settled - back - start
        if abs(step) < 50e-3:
            raise MeasureError(f"case {case} stepped only {step * 1e3:.1f} mV, so it is not a large step")
        error = raw + back
        result[case] = {
            "error_lsb": error / LSB,
            "error_raw_lsb": raw / LSB,
            "drift_lsb": drift / LSB,
            "share": error / step,
            "step_mv": step * 1e3,
        }
    return result


def main(argv):
    names = [f"{part}_{case}" for case in CASES for part in PARTS] + list(TIMES)
    result = errors(read_values(run_log(argv).read_text(), names))
    for case, figures in result.items():
        print(f"error_{case}_lsb = {figures['error_lsb']:.6g}")
        print(f"error_raw_{case}_lsb = {figures['error_raw_lsb']:.6g}")
        print(f"drift_{case}_lsb = {figures['drift_lsb']:.6g}")
        print(f"share_{case} = {figures['share']:.6g}")
        print(f"step_{case}_mv = {figures['step_mv']:.6g}")
    for name in ("error_lsb", "error_raw_lsb", "drift_lsb", "share"):
        print(f"{name} = {worst(figures[name] for figures in result.values()):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: settle: {error}", file=sys.stderr)
        sys.exit(1)
