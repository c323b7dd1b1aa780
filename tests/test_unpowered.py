import numpy as np
import pytest

from tools import unpowered
from tools.measures import MeasureError

STEP = 1e-9


def trace(spans, length=8e-6):
    """A current of (begin, end, amps) spans, zero elsewhere, drawn from the source (ngspice's sign is negative)."""
    time = np.arange(0, length, STEP)
    current = np.zeros_like(time)
    for begin, end, amps in spans:
        current[(time >= begin) & (time < end)] -= amps
    return time, current


def test_a_steady_conduction_reads_in_full():
    time, current = trace([(3e-6, 4e-6, 66e-6)])
    assert unpowered.largest_average(time, current, 2e-6) == pytest.approx(66e-6, rel=0.01)


def test_a_short_spike_is_averaged_over_the_window():
    # 2 uA for 5 ns is 10 fC, 0.1 uA over 100 ns
    time, current = trace([(5.5e-6, 5.505e-6, 2e-6)])
    assert unpowered.largest_average(time, current, 2e-6) == pytest.approx(0.1e-6, rel=0.05)
    assert unpowered.largest_peak(time, current, 2e-6) == pytest.approx(2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_window_is_found_in_either_order(order):
    spans = [(3e-6, 3.5e-6, 0.3e-6), (6e-6, 6.5e-6, 0.8e-6)][::order]
    time, current = trace(spans)
    assert unpowered.largest_average(time, current, 2e-6) == pytest.approx(0.8e-6, rel=0.01)


def test_current_before_the_source_is_applied_is_left_out():
    time, current = trace([(0.4e-6, 0.6e-6, 14e-6), (3e-6, 4e-6, 0.4e-6)])
    assert unpowered.largest_average(time, current, 2e-6) == pytest.approx(0.4e-6, rel=0.01)
    assert unpowered.largest_peak(time, current, 2e-6) == pytest.approx(0.4e-6)


def test_a_current_into_the_source_counts_by_its_magnitude():
    time, current = trace([(3e-6, 4e-6, -5e-6)])
    assert unpowered.largest_average(time, current, 2e-6) == pytest.approx(5e-6, rel=0.01)


def test_a_run_too_short_for_a_window_fails():
    time, current = trace([], length=2.05e-6)
    with pytest.raises(MeasureError):
        unpowered.largest_average(time, current, 2e-6)


def write_run(folder, time, vrh, vin, log="t_refs_us = 2\n"):
    np.savetxt(folder / "sources.dat", np.column_stack([time, vrh, vin]), header="time i(vvrh) i(vvin)", comments="")
    (folder / "run.log").write_text(log)
    return folder / "run.log"


def test_run_prints_both_sources(tmp_path, capsys):
    time, vrh = trace([(2e-6, 3e-6, 0.44e-6)])
    _, vin = trace([(5.5e-6, 5.501e-6, 3e-6)])
    assert unpowered.main(["unpowered", str(write_run(tmp_path, time, vrh, vin))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["vrh_max_ua"]) == pytest.approx(0.44, rel=0.02)
    assert float(printed["vin_max_ua"]) == pytest.approx(0.03, rel=0.1)
    assert float(printed["vin_peak_ua"]) == pytest.approx(3.0)


def test_a_missing_start_time_or_table_fails(tmp_path):
    time, vrh = trace([])
    log = write_run(tmp_path, time, vrh, vrh, log="vrh_max_ua = 0\n")
    with pytest.raises(MeasureError):
        unpowered.main(["unpowered", str(log)])
    log = write_run(tmp_path, time, vrh, vrh)
    (tmp_path / "sources.dat").write_text("time i(vvrh)\n0 0\n")
    with pytest.raises(MeasureError):
        unpowered.main(["unpowered", str(log)])
