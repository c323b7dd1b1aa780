import pytest

from tools import settle
from tools.measures import LSB, MeasureError, read_values, worst

# read times of the bench, in us: end of the phase, halfway, settled
TIMES = {"t_end_us": 2.55, "t_middle_us": 6.65, "t_settled_us": 11.65}
BACK = (11.65 - 2.55) / (11.65 - 6.65)

FINALS = {"d2": 1.48, "d0": 2.12, "top": 2.2}
STARTS = {"d2": 1.84, "d0": 1.76, "top": 1.8}


def case_values(case, error=0.0, drift=0.0):
    """One case whose OUT ends the phase `error` off its final value and then drifts `drift` every 5 us."""
    final = FINALS[case]
    settled = final + drift * BACK
    end = final + error
    return {f"start_{case}": STARTS[case], f"settled_{case}": settled,
            f"raw_{case}": end - settled, f"drift_{case}": drift}


def values(errors=None, drifts=None):
    errors = errors or {}
    drifts = drifts or {}
    result = dict(TIMES)
    for case in settle.CASES:
        result.update(case_values(case, errors.get(case, 0.0), drifts.get(case, 0.0)))
    return result


def log_text(table):
    return "".join(f"{name} = {value}\n" for name, value in table.items())


def test_a_clean_step_reads_zero():
    for figures in settle.errors(values()).values():
        assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-9)
        assert figures["drift_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_error_share_and_step_of_a_known_case():
    result = settle.errors(values(errors={"d2": 2 * LSB}))
    d2 = result["d2"]
    assert d2["error_lsb"] == pytest.approx(2.0)
    assert d2["error_raw_lsb"] == pytest.approx(2.0)
    assert d2["step_mv"] == pytest.approx(-360.0)
    assert d2["share"] == pytest.approx(2 * LSB / -0.36)
    assert result["top"]["step_mv"] == pytest.approx(400.0)


def test_drift_is_carried_back_to_the_end_of_the_phase():
    # 0.3 mV down every 5 us over 9.1 us: the raw error is 0.546 mV high
    drift = -0.3e-3
    d0 = settle.errors(values(errors={"d0": -LSB}, drifts={"d0": drift}))["d0"]
    assert d0["drift_lsb"] == pytest.approx(drift / LSB)
    assert d0["error_lsb"] == pytest.approx(-1.0)
    assert d0["error_raw_lsb"] == pytest.approx(-1.0 - drift * BACK / LSB)
    assert d0["error_raw_lsb"] == pytest.approx(-1.0 + 0.546e-3 / LSB)


def test_a_common_drift_leaves_rising_and_falling_steps_clean():
    drift = -0.3e-3
    result = settle.errors(values(drifts={case: drift for case in settle.CASES}))
    for figures in result.values():
        assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-9)
        assert figures["error_raw_lsb"] == pytest.approx(-drift * BACK / LSB)


def test_an_under_settled_fall_and_rise_have_opposite_signs():
    result = settle.errors(values(errors={"d2": LSB, "d0": -LSB}))
    assert result["d2"]["error_lsb"] > 0 > result["d0"]["error_lsb"]
    assert result["d2"]["share"] < 0 and result["d0"]["share"] < 0


def test_worst_case_is_printed_in_both_orders(tmp_path, capsys):
    for errors in ({"d2": 0.3 * LSB, "top": -0.4 * LSB}, {"d2": -0.4 * LSB, "top": 0.3 * LSB}):
        log = tmp_path / "run.log"
        log.write_text(log_text(values(errors=errors, drifts={"d0": 0.5 * LSB, "top": -0.2 * LSB})))
        assert settle.main(["settle", str(log)]) == 0
        printed = read_values(capsys.readouterr().out, ["error_lsb", "drift_lsb", "error_top_lsb"])
        assert printed["error_lsb"] == pytest.approx(-0.4)
        assert printed["drift_lsb"] == pytest.approx(0.5)


def test_worst_in_both_orders():
    assert worst([0.1, -0.3]) == -0.3
    assert worst([-0.3, 0.1]) == -0.3
    assert worst([0.4, -0.2]) == 0.4
    assert worst([-0.2, 0.4]) == 0.4
    with pytest.raises(MeasureError):
        worst([])


def test_a_small_step_is_refused():
    flat = values()
    flat["start_top"] = 2.19
    with pytest.raises(MeasureError):
        settle.errors(flat)


def test_read_times_out_of_order_are_refused():
    swapped = values()
    swapped["t_middle_us"], swapped["t_settled_us"] = swapped["t_settled_us"], swapped["t_middle_us"]
    with pytest.raises(MeasureError):
        settle.errors(swapped)


def test_a_missing_or_garbled_case_fails(tmp_path):
    log = tmp_path / "run.log"
    table = values()
    del table["drift_top"]
    log.write_text(log_text(table))
    with pytest.raises(MeasureError):
        settle.main(["settle", str(log)])
    for garbled in ("failed", "nan", "1.2.3"):
        table = values()
        table["settled_d0"] = garbled
        log.write_text(log_text(table))
        with pytest.raises(MeasureError):
            settle.main(["settle", str(log)])
    with pytest.raises(OSError):
        settle.main(["settle", str(tmp_path / "absent.log")])


def test_read_values_refuses_missing_failed_and_garbled():
    assert read_values("a = 1\nb = 2e-3\n", ["a", "b"]) == {"a": 1.0, "b": 0.002}
    assert read_values("a = 1\na = 3\n", ["a"]) == {"a": 3.0}
    for text in ("a = 1\n", "a = 1\nb = failed\n", "a = 1\nb = nan\n", "a = x\nb = 1\n"):
        with pytest.raises(MeasureError):
            read_values(text, ["a", "b"])
