import pytest

from tools import cap_ratio
from tools.measures import MeasureError, read_values


def log(c1a=1002.0, c1b=1000.0, c2=2000.0, c1=None, vrh_step=0.02, out_step=0.02):
    """A run log for the given capacitances in fF, charges in pC as the deck prints them."""
    c1 = c1a + c1b if c1 is None else c1
    charges = {"q_c1a_pc": c1a, "q_c1b_pc": c1b, "q_c1_pc": c1}
    lines = [f"{name} = {farads * 1e-3 * vrh_step:.9e}" for name, farads in charges.items()]
    lines += [f"q_c2_pc = {c2 * 1e-3 * out_step:.9e}", f"vrh_step_v = {vrh_step}", f"out_step_v = {out_step}"]
    return "\n".join(lines) + "\n"


def measure(text):
    return cap_ratio.ratio_errors(cap_ratio.capacitances(read_values(text, cap_ratio.NAMES)))


def test_known_ratios():
    caps = cap_ratio.capacitances(read_values(log(), cap_ratio.NAMES))
    assert caps["c1a"] == pytest.approx(1002.0)
    assert caps["c2"] == pytest.approx(2000.0)
    errors = cap_ratio.ratio_errors(caps)
    assert errors["c1a_c1b_pct"] == pytest.approx(0.2)
    assert errors["c1_c2_pct"] == pytest.approx(0.1)


def test_unequal_halves_in_both_orders_give_opposite_signs():
    larger_a = measure(log(c1a=1002.0, c1b=1000.0))["c1a_c1b_pct"]
    larger_b = measure(log(c1a=1000.0, c1b=1002.0))["c1a_c1b_pct"]
    assert larger_a == pytest.approx(0.2)
    assert larger_b == pytest.approx(-2.0 / 1002.0 * 100)


def test_c2_larger_than_c1_is_negative():
    assert measure(log(c1a=1000.0, c1b=1000.0, c2=2002.0))["c1_c2_pct"] == pytest.approx(-2.0 / 2002.0 * 100)


def test_a_step_read_twice_as_large_is_refused():
    with pytest.raises(MeasureError):
        measure(log(vrh_step=0.02).replace("vrh_step_v = 0.02", "vrh_step_v = 0.04"))


def test_a_charge_of_the_wrong_sign_is_refused():
    with pytest.raises(MeasureError):
        measure(log(c2=-2000.0))


def test_no_step_is_refused():
    with pytest.raises(MeasureError):
        measure(log().replace("out_step_v = 0.02", "out_step_v = 0"))


def test_whole_c1_that_disagrees_with_its_halves_is_refused():
    with pytest.raises(MeasureError):
        measure(log(c1a=1000.0, c1b=1000.0, c1=2004.0))


def test_missing_and_garbled_values_are_refused():
    text = log()
    for broken in (text.replace("q_c1b_pc", "q_other"), text.replace("vrh_step_v = 0.02", "vrh_step_v = failed"),
                   text.replace("vrh_step_v = 0.02", "vrh_step_v = nan"), ""):
        with pytest.raises(MeasureError):
            measure(broken)
