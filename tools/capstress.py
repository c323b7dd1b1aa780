"""Voltage across the array capacitors, at the end of each phase from F on and at its transient peak."""

import numpy as np

from tools import measures
from tools.measures import MeasureError

COLUMNS = ("ga", "gb", "g2", "sd1", "sum", "smp", "fb", "s1s", "strobe")

# Phase ends are sampled this long before the edge that ends the phase, so
# that the switch that moves at the edge has not yet acted.
BEFORE_EDGE = 2e-9


def read_table(path):
    """Columns of a wrdata file with one time column and the COLUMNS in order."""
    return measures.read_table(path, COLUMNS)


def edges(time, level, threshold, rising):
    """Times at which level crosses threshold upwards (rising) or downwards."""
    above = level > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + share * (time[index + 1] - time[index])


def windows(table, threshold):
    """(F start, next S start) of each conversion: from fb closing after smp opens to smp closing again."""
    time = table["time"]
    smp_falls = edges(time, table["smp"], threshold, rising=False)
    smp_rises = edges(time, table["smp"], threshold, rising=True)
    fb_rises = edges(time, table["fb"], threshold, rising=True)
    result = []
    for sampled in smp_falls:
        later = fb_rises[fb_rises > sampled]
        if not len(later):
            continue
        begin = later[0]
        following = smp_rises[smp_rises > begin]
        result.append((begin, following[0] if len(following) else time[-1]))
    if not result:
        raise MeasureError("no conversion reached phase F")
    return result


def capacitor_voltages(table):
    """C1a, C1b and C2, each from its gate to its source/drain."""
    return np.vstack([table["ga"] - table["sd1"], table["gb"] - table["sd1"], table["g2"] - table["sum"]])


def stress(table, vddd):
    """Largest capacitor voltage at the end of each phase from F on, the transient peak over the same span,
    and the number of phase ends seen."""
    threshold = vddd / 2
    time = table["time"]
    voltages = capacitor_voltages(table)
    ends = np.concatenate([edges(time, table["strobe"], threshold, rising=False),
                           edges(time, table["s1s"], threshold, rising=False)])
    end_max = -np.inf
    peak = -np.inf
    count = 0
    for begin, finish in windows(table, threshold):
        inside = (time >= begin) & (time <= finish)
        peak = max(peak, voltages[:, inside].max())
        for end in ends[(ends > begin) & (ends <= finish)]:
            at = end - BEFORE_EDGE
            end_max = max(end_max, max(np.interp(at, time, voltage) for voltage in voltages))
            count += 1
    if count == 0:
        raise MeasureError("no phase ended after F")
    return end_max, peak, count
