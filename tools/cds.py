#!/usr/bin/env python3
"""CDS result, the codes of its two conversions and the wake-up time, from the cds bench's run."""

import sys

import numpy as np

from tools.capstress import edges
from tools.codes import BITS, code_from_levels, digits_to_code, ideal_code
from tools import measures
from tools.measures import MeasureError, read_values, run_log

RESULT_BITS = BITS + 1
DIGITS = 9
COLUMNS = ("smp", "strobe", "en", "comp_hi", "comp_lo", "comp_ov", "vin")
CURRENTS = ("core_left", "core_right", "ncascode", "pcascode", "amp_tail", "amp_sink", "detector_tail")

# The comparators' latches hold their decision until the next strobe, and the
# controller takes it on the edge that ends the strobe, so it is read just before.
BEFORE_EDGE = 2e-9

# A bias current is settled once it stays within this share of its level at
# the end of the wake-up, which is where the pair's first S begins.
SETTLED_SHARE = 0.05

# VIN must stand within this of the level the bench meant where smp opens
SAMPLE_TOLERANCE_V = 1e-3


def twos_complement(levels, vddd):
    """The signed result whose bits, least significant first, are levels, from -1024 to 1023."""
    if len(levels) != RESULT_BITS:
        raise MeasureError(f"expected {RESULT_BITS} result bits, got {len(levels)}")
    value = code_from_levels(levels[:BITS], vddd)
    sign = code_from_levels([levels[BITS]] + [0.0] * (BITS - 1), vddd)
    return value - (sign << BITS)


def read_table(path):
    """The pair's waveforms: time, COLUMNS, then the bias currents."""
    return measures.read_table(path, COLUMNS + CURRENTS)


def level_at(table, name, time):
    return float(np.interp(time, table["time"], table[name]))


def decisions(table, vddd):
    """The digit comp_hi + comp_lo at the end of every strobe, in order."""
    threshold = vddd / 2
    digits = []
    for end in edges(table["time"], table["strobe"], threshold, rising=False):
        at = end - BEFORE_EDGE
        if level_at(table, "comp_ov", at) > threshold:
            raise MeasureError(f"the over-range detector stood high at {at * 1e6:.3f} us, which this bench never drives")
        bits = [level_at(table, name, at) for name in ("comp_hi", "comp_lo")]
        digits.append(sum(1 for level in bits if level > threshold))
    return digits


def pair_codes(digits):
    """The reset and signal codes from the eighteen digits of one pair."""
    if len(digits) != 2 * DIGITS:
        raise MeasureError(f"the run strobed {len(digits)} times, not the {2 * DIGITS} of one pair")
    return digits_to_code(digits[:DIGITS]), digits_to_code(digits[DIGITS:])


def sampled_levels(table, vddd):
    """VIN just before smp opens, once for each conversion."""
    falls = edges(table["time"], table["smp"], vddd / 2, rising=False)
    return [level_at(table, "vin", fall - BEFORE_EDGE) for fall in falls]


def wake_time(table, vddd):
    """Time from en rising until every bias current stays within SETTLED_SHARE of its level where smp first
    closes. A current that has not settled by a tenth of the window before that reads as the whole window."""
    threshold = vddd / 2
    time = table["time"]
    rises = edges(time, table["en"], threshold, rising=True)
    if len(rises) != 1:
        raise MeasureError(f"en rose {len(rises)} times, not once")
    begin = rises[0]
    samples = edges(time, table["smp"], threshold, rising=True)
    samples = samples[samples > begin]
    if not len(samples):
        raise MeasureError("smp never closed after en rose")
    end = samples[0]
    inside = (time >= begin) & (time <= end)
    latest = begin
    for name in CURRENTS:
        current = np.abs(table[name][inside])
        final = current[-1]
        if final <= 0:
            raise MeasureError(f"{name} carries no current when the pair begins")
        outside = np.nonzero(np.abs(current - final) > SETTLED_SHARE * final)[0]
        if len(outside):
            latest = max(latest, time[inside][outside[-1]])
    if latest > end - 0.1 * (end - begin):
        latest = end
    return latest - begin


def main(argv):
    names = [f"bit{bit}" for bit in range(RESULT_BITS)] + ["valid_level", "vreset_v", "vsignal_v", "vddd_v"]
    log = run_log(argv)
    values = read_values(log.read_text(), names)
    vddd = values["vddd_v"]
    if code_from_levels([values["valid_level"]] + [0.0] * (BITS - 1), vddd) != 1:
        raise MeasureError("valid is low where the result is read, so the pair never finished")
    result = twos_complement([values[f"bit{bit}"] for bit in range(RESULT_BITS)], vddd)

    table = read_table(log.parent / "pair.dat")
    reset_code, signal_code = pair_codes(decisions(table, vddd))
    if reset_code - signal_code != result:
        raise MeasureError(f"the controller gave {result} where the digits give {reset_code} - {signal_code}")
    levels = sampled_levels(table, vddd)
    wanted = [values["vreset_v"], values["vsignal_v"]]
    if len(levels) < 2 or any(abs(got - want) > SAMPLE_TOLERANCE_V for got, want in zip(levels, wanted)):
        raise MeasureError(f"VIN was {levels[:2]} V where smp opened, not {wanted} V")

    reset_ideal, signal_ideal = ideal_code(values["vreset_v"]), ideal_code(values["vsignal_v"])
    print(f"result = {result}")
    print(f"ideal_result = {reset_ideal - signal_ideal}")
    print(f"result_error_lsb = {result - (reset_ideal - signal_ideal)}")
    print(f"code_reset = {reset_code}")
    print(f"code_signal = {signal_code}")
    print(f"reset_error_lsb = {reset_code - reset_ideal}")
    print(f"signal_error_lsb = {signal_code - signal_ideal}")
    print(f"wake_us = {wake_time(table, vddd) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"Error: cds: {error}", file=sys.stderr)
        sys.exit(1)
