import numpy as np
import pytest

from tools import capstress
from tools.measures import MeasureError

VDDD = 1.8
STEP = 1e-9


def pulse(time, begin, end):
    return np.where((time >= begin) & (time < end), VDDD, 0.0)


def conversion(c1a=(), c1b=(), c2=()):
    """A short made-up conversion: S to 1 us, F from 1.1 us, nine strobes and two falls of s1s that end
    phases, the next S from 9 us. Each argument lists (begin, end, volts) spans of one capacitor's voltage, which
    is 1.7 V elsewhere."""
    time = np.arange(0, 10e-6, STEP)
    table = {"time": time}
    table["smp"] = pulse(time, 0, 1.0e-6) + pulse(time, 9.0e-6, 11e-6)
    table["fb"] = pulse(time, 1.1e-6, 8.9e-6)
    table["s1s"] = pulse(time, 0, 3.0e-6) + pulse(time, 4.0e-6, 5.0e-6)
    table["strobe"] = pulse(time, 1.5e-6, 1.55e-6) + pulse(time, 3.5e-6, 3.55e-6) + pulse(time, 6.0e-6, 6.05e-6)
    for begin in (6.2e-6, 6.4e-6, 6.6e-6, 6.8e-6, 7.0e-6, 7.2e-6):
        table["strobe"] += pulse(time, begin, begin + 0.05e-6)
    table["sd1"] = np.full_like(time, 0.4)
    table["sum"] = np.full_like(time, 0.4)
    for gate, spans in (("ga", c1a), ("gb", c1b), ("g2", c2)):
        volts = np.full_like(time, 1.7)
        for begin, end, level in spans:
            volts[(time >= begin) & (time < end)] = level
        table[gate] = volts + table["sum"]
    return table


# Spans outside F to the next S, which must be left out
SAMPLED = (0.2e-6, 0.9e-6, 1.95)
NEXT_SAMPLE = (9.2e-6, 9.5e-6, 1.97)
# Short spike inside F: a peak, but no phase end
SPIKE = (2.0e-6, 2.01e-6, 1.92)
# Held over the last part of the first H, which ends at the strobe's fall at 3.55 us
LATE_IN_H = (3.52e-6, 3.56e-6, 1.84)


def test_phase_end_and_peak():
    table = conversion(c1a=[SAMPLED, NEXT_SAMPLE, SPIKE], c2=[LATE_IN_H])
    end_max, peak, count = capstress.stress(table, VDDD)
    assert end_max == pytest.approx(1.84)
    assert peak == pytest.approx(1.92)
    assert count == 11


@pytest.mark.parametrize("where", ["c1a", "c1b", "c2"])
def test_any_capacitor_sets_the_figure(where):
    end_max, peak, _ = capstress.stress(conversion(**{where: [LATE_IN_H]}), VDDD)
    assert end_max == pytest.approx(1.84)
    assert peak == pytest.approx(1.84)


def test_phase_end_is_taken_at_the_falling_edge():
    # 1.84 V only while the strobe is high, gone 10 ns before it falls
    early = (3.5e-6, 3.54e-6, 1.84)
    end_max, _, _ = capstress.stress(conversion(c2=[early]), VDDD)
    assert end_max == pytest.approx(1.7)


def test_voltage_is_gate_less_source_drain():
    table = conversion(c1b=[LATE_IN_H])
    table["sd1"] = table["sd1"] + 0.1
    end_max, _, _ = capstress.stress(table, VDDD)
    assert end_max == pytest.approx(1.74)


def write(path, table, drop=None):
    names = ["time", *capstress.COLUMNS]
    if drop:
        names.remove(drop)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_file_round_trip(tmp_path):
    path = tmp_path / "caps.dat"
    write(path, conversion(c2=[LATE_IN_H]))
    end_max, _, _ = capstress.stress(capstress.read_table(path), VDDD)
    assert end_max == pytest.approx(1.84)


def test_missing_garbled_or_short_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        capstress.read_table(tmp_path / "absent.dat")
    path = tmp_path / "caps.dat"
    write(path, conversion(), drop="strobe")
    with pytest.raises(MeasureError):
        capstress.read_table(path)
    table = conversion()
    table["ga"][100] = np.nan
    write(path, table)
    with pytest.raises(MeasureError):
        capstress.read_table(path)
    path.write_text("time ga\n0 nan\n")
    with pytest.raises(MeasureError):
        capstress.read_table(path)


def test_a_run_that_never_reaches_f_fails():
    table = conversion()
    table["fb"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        capstress.stress(table, VDDD)
