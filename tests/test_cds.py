import numpy as np
import pytest

from tools import cds
from tools.codes import ideal_code
from tools.measures import MeasureError

VDDD = 1.8
STEP = 1e-9
EN_RISE = 0.5e-6
FIRST_SAMPLE = 2.5e-6
SECOND_SAMPLE = 22e-6


def digits_of(code):
    """Nine digits of 0, 1 or 2 whose shift-add gives code, largest digits first."""
    digits = []
    for weight in 2 ** np.arange(cds.DIGITS - 1, -1, -1):
        digit = min(2, code // weight)
        digits.append(int(digit))
        code -= digit * weight
    assert code == 0
    return digits


def pulse(time, begin, end):
    return np.where((time >= begin) & (time < end), VDDD, 0.0)


def pair(reset_digits, signal_digits, currents=None, vin=(1.8052, 1.8052), over_at=None):
    """A made-up pair: en rises at 0.5 us, two conversions whose smp closes at 2.5 and 22 us, nine strobes
    each, the comparators set before each strobe to give the digits, and bias currents that settle after en."""
    time = np.arange(0, 42e-6, STEP)
    table = {"time": time}
    table["en"] = pulse(time, EN_RISE, 1.0)
    table["smp"] = pulse(time, FIRST_SAMPLE, FIRST_SAMPLE + 1e-6) + pulse(time, SECOND_SAMPLE, SECOND_SAMPLE + 1e-6)
    table["vin"] = np.where(time < SECOND_SAMPLE - 0.5e-6, vin[0], vin[1])
    table["strobe"] = np.zeros_like(time)
    table["comp_hi"] = np.zeros_like(time)
    table["comp_lo"] = np.zeros_like(time)
    table["comp_ov"] = np.zeros_like(time)
    for start, digits in ((FIRST_SAMPLE + 1.5e-6, reset_digits), (SECOND_SAMPLE + 1.5e-6, signal_digits)):
        for index, digit in enumerate(digits):
            strobe = start + index * 2.2e-6
            table["strobe"] += pulse(time, strobe, strobe + 50e-9)
            after = time >= strobe + 5e-9
            table["comp_hi"] = np.where(after, VDDD if digit == 2 else 0.0, table["comp_hi"])
            table["comp_lo"] = np.where(after, VDDD if digit >= 1 else 0.0, table["comp_lo"])
    if over_at is not None:
        table["comp_ov"] = pulse(time, over_at, 1.0)
    taus = currents or {}
    for name in cds.CURRENTS:
        tau = taus.get(name, 50e-9)
        level = 10e-6 if tau is not None else 0.0
        settled = level * (1 - np.exp(-np.clip(time - EN_RISE, 0, None) / tau)) if tau else np.zeros_like(time)
        table[name] = np.where(time > EN_RISE, settled, 0.0)
    return table


def write(folder, table, result, valid=VDDD, levels=(1.8052, 1.8052)):
    names = ("time",) + cds.COLUMNS + cds.CURRENTS
    data = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "pair.dat", data, header=" ".join(names), comments="")
    bits = result & (2 ** cds.RESULT_BITS - 1)
    lines = [f"bit{bit} = {VDDD if bits >> bit & 1 else 0.0}" for bit in range(cds.RESULT_BITS)]
    lines += [f"valid_level = {valid}", f"vreset_v = {levels[0]}", f"vsignal_v = {levels[1]}", f"vddd_v = {VDDD}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder / "run.log"


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().split("\n")}


# Result bits

@pytest.mark.parametrize("value", [1022, -1022, 0, -1, 896, -896, 1])
def test_twos_complement_round_trip(value):
    bits = value & 0x7FF
    levels = [VDDD if bits >> bit & 1 else 0.0 for bit in range(11)]
    assert cds.twos_complement(levels, VDDD) == value


def test_result_bits_must_be_eleven_and_clean():
    with pytest.raises(MeasureError):
        cds.twos_complement([0.0] * 10, VDDD)
    with pytest.raises(MeasureError):
        cds.twos_complement([0.0] * 10 + [0.9], VDDD)


# Digits and codes

@pytest.mark.parametrize("reset, signal", [(700, 300), (300, 700), (1022, 0), (0, 1022), (513, 513)])
def test_codes_of_both_conversions_in_either_order(reset, signal):
    table = pair(digits_of(reset), digits_of(signal))
    assert cds.pair_codes(cds.decisions(table, VDDD)) == (reset, signal)


def test_comp_hi_alone_is_a_one_and_both_a_two():
    digits = [2, 1, 0, 2, 1, 0, 2, 1, 0]
    table = pair(digits, digits[::-1])
    assert cds.decisions(table, VDDD) == digits + digits[::-1]


def test_a_missing_strobe_fails():
    with pytest.raises(MeasureError):
        cds.pair_codes([1] * 17)


def test_an_over_range_decision_fails():
    with pytest.raises(MeasureError):
        cds.decisions(pair(digits_of(513), digits_of(513), over_at=10e-6), VDDD)


# Wake-up time

def test_wake_time_of_a_known_settling():
    # 5 % of the final level is reached ln(20) time constants after en
    table = pair(digits_of(513), digits_of(513), currents={"amp_sink": 100e-9})
    assert cds.wake_time(table, VDDD) == pytest.approx(np.log(20) * 100e-9, abs=2 * STEP)


@pytest.mark.parametrize("order", [1, -1])
def test_wake_time_is_the_slowest_current(order):
    slow, fast = ("core_left", 200e-9), ("detector_tail", 40e-9)
    taus = dict([slow, fast][::order])
    table = pair(digits_of(513), digits_of(513), currents=taus)
    assert cds.wake_time(table, VDDD) == pytest.approx(np.log(20) * 200e-9, abs=2 * STEP)


def test_a_current_still_moving_reads_the_whole_window():
    table = pair(digits_of(513), digits_of(513), currents={"ncascode": 3e-6})
    assert cds.wake_time(table, VDDD) == pytest.approx(FIRST_SAMPLE - EN_RISE, abs=2 * STEP)


def test_a_dead_current_fails():
    with pytest.raises(MeasureError):
        cds.wake_time(pair(digits_of(513), digits_of(513), currents={"amp_tail": None}), VDDD)


def test_an_enable_that_never_rises_fails():
    table = pair(digits_of(513), digits_of(513))
    table["en"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        cds.wake_time(table, VDDD)


# Whole run

def test_run_prints_every_figure(tmp_path, capsys):
    log = write(tmp_path, pair(digits_of(960), digits_of(64), vin=(2.15, 1.45)), 896, levels=(2.15, 1.45))
    assert cds.main(["cds", str(log)]) == 0
    printed = figures(capsys.readouterr().out)
    ideal = ideal_code(2.15) - ideal_code(1.45)
    assert printed["result"] == 896 and printed["ideal_result"] == ideal
    assert printed["result_error_lsb"] == 896 - ideal
    assert printed["code_reset"] == 960 and printed["code_signal"] == 64
    assert printed["signal_error_lsb"] == 64 - ideal_code(1.45)
    assert printed["reset_error_lsb"] == 960 - ideal_code(2.15)
    assert printed["wake_us"] == pytest.approx(np.log(20) * 0.05, abs=0.002)


def test_a_result_that_the_digits_do_not_give_fails(tmp_path):
    log = write(tmp_path, pair(digits_of(513), digits_of(513)), 1)
    with pytest.raises(MeasureError):
        cds.main(["cds", str(log)])


def test_a_pixel_that_never_moved_fails(tmp_path):
    log = write(tmp_path, pair(digits_of(960), digits_of(64), vin=(2.15, 2.15)), 896, levels=(2.15, 1.45))
    with pytest.raises(MeasureError):
        cds.main(["cds", str(log)])


def test_a_pair_that_never_finished_fails(tmp_path):
    log = write(tmp_path, pair(digits_of(513), digits_of(513)), 0, valid=0.0)
    with pytest.raises(MeasureError):
        cds.main(["cds", str(log)])


def test_missing_or_garbled_waveforms_fail(tmp_path):
    log = write(tmp_path, pair(digits_of(513), digits_of(513)), 0)
    (tmp_path / "pair.dat").write_text("time smp\n0 0\n")
    with pytest.raises(MeasureError):
        cds.main(["cds", str(log)])
    (tmp_path / "pair.dat").unlink()
    with pytest.raises(MeasureError):
        cds.main(["cds", str(log)])
