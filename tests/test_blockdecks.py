import numpy as np
import pytest

from model import load_params, run
from tools import blockdecks
from tools.measures import MeasureError

IDEAL = {
    "vrh": 2.2, "vrl": 1.4, "vsum": 0.4,
    "c1a": 200e-15, "c1b": 200e-15, "c2": 400e-15,
    "a1": 0.3, "a2": -0.08, "c_sum": 400e-15,
    "gain_out_v": [1.4, 1.8, 2.2], "gain_db": [84.0, 84.0, 83.0],
    "trip_hi": 1.9, "trip_lo": 1.7,
    "settle_share": 0.0, "drift_v": 1e-5, "offset_f_v": 0.0, "offset_a1_v": 0.0, "offset_a_v": 0.0,
    "amp_noise_v": 2e-4, "temp_c": 27.0,
}


# Deck composition

def test_compose_puts_the_header_first_and_its_parameters_last(tmp_path):
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "probe.sp"
    deck.write_text("Probe deck\n.param vdd=3.3\n.include ../cells/part.spice\nv1 a 0 {vdd}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/models.spice\n.param vdd=3.0\n.param vddd=1.62\n")
    text = blockdecks.compose(deck, header, "/run/cells.spice", {"halvings": 8})
    lines = text.split("\n")
    assert lines[0] == "Probe deck"
    assert lines[1] == ".include /kit/models.spice"
    assert lines.index(".include /run/cells.spice") < lines.index("v1 a 0 {vdd}")
    assert f".include {tmp_path / 'cells' / 'part.spice'}" in lines
    # the deck's own default comes before the corner's value, which must win
    assert lines.index(".param vdd=3.3") < len(lines) - 1 - lines[::-1].index(".param vdd=3.0")
    assert lines[-4:] == [".param vddd=1.62", ".param halvings=8", ".end", ""]
    assert text.count(".end\n") == 1


def test_a_list_condition_leaves_the_header_and_every_other_parameter_stays(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("Probe deck\nv1 a 0 {vdd}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n.param vddd=1.8\n.param inputs=1.4123 1.5377 1.6931\n"
                      ".param e=3 f=4\n.param g='1 + 2'\n.param h = 0.4\n")
    lines = blockdecks.compose(deck, header, "/run/cells.spice").split("\n")
    assert not [line for line in lines if "inputs" in line]
    for kept in (".param vdd=3.3", ".param e=3 f=4", ".param g='1 + 2'", ".param h = 0.4"):
        assert lines.count(kept) == 2


# Capacitances

def test_sum_capacitance_is_the_charge_per_volt_less_the_array():
    caps = {"c1a": 250.0, "c1b": 251.0, "c2": 502.0}
    values = {"q_sum_pc": -1.5e3 * 0.02 * 1e-3, "sum_step_v": 0.02}
    result = blockdecks.sum_capacitance(values, caps)
    assert result["c1b"] == pytest.approx(251e-15)
    assert result["c_sum"] == pytest.approx((1500 - 1003) * 1e-15)


def test_sum_capacitance_refuses_a_charge_of_the_gate_step_sign():
    with pytest.raises(MeasureError):
        blockdecks.sum_capacitance({"q_sum_pc": 1.5e3 * 0.02 * 1e-3, "sum_step_v": 0.02},
                                   {"c1a": 250.0, "c1b": 250.0, "c2": 500.0})


def test_sum_capacitance_refuses_a_step_that_did_not_happen():
    with pytest.raises(MeasureError):
        blockdecks.sum_capacitance({"q_sum_pc": -0.03, "sum_step_v": 0.0},
                                   {"c1a": 250.0, "c1b": 250.0, "c2": 500.0})


def test_unit_scale_at_one_point_four_volts():
    assert blockdecks.unit_scale(0.3, -0.08) == pytest.approx(1 + 0.42 - 0.08 * 1.96)


# Comparator trip points

# A search of the trips deck: (OUT in mV from the tap, decision) for each strobe
HIGH_RUNS = [(0.0, 0), (48.4, 1), (21.9, 1), (7.3, 1), (-0.8, 0), (3.6, 0), (6.1, 1), (4.7, 1), (4.0, 0)]
LOW_RUNS = [(0.0, 0), (48.9, 1), (22.1, 1), (7.3, 1), (-0.8, 0), (3.7, 0), (6.1, 1), (4.8, 1), (4.0, 1)]


def search_log(high=HIGH_RUNS, low=LOW_RUNS, numbers=None):
    numbers = range(len(high)) if numbers is None else numbers
    lines = [f"run {number}: comp_hi at {high_mv} mV gives {high_said}, comp_lo at {low_mv} mV gives {low_said}"
             for number, (high_mv, high_said), (low_mv, low_said) in zip(numbers, high, low)]
    return "\n".join(["Circuit: trips", *lines, "ngspice-45 done"])


def test_trip_points_lie_between_the_last_0_and_the_first_1():
    trips = blockdecks.trip_points(search_log())
    # 4.0 mV gave 0 and 4.7 mV gave 1 at the high tap, 3.7 and 4.0 mV at the low one
    assert trips["trip_hi"] == pytest.approx(1.9 + 4.35e-3)
    assert trips["trip_lo"] == pytest.approx(1.7 + 3.85e-3)


def test_trip_points_do_not_depend_on_the_order_of_the_runs():
    high = [(0.0, 0), (48.4, 1), (4.7, 1), (7.3, 1), (-0.8, 0), (4.0, 0), (6.1, 1), (21.9, 1), (3.6, 0)]
    trips = blockdecks.trip_points(search_log(high=high))
    assert trips["trip_hi"] == pytest.approx(1.9 + 4.35e-3)


@pytest.mark.parametrize("numbers", [range(8), range(10), [0, 1, 2, 3, 4, 5, 6, 8, 9]])
def test_trip_points_need_every_strobe_of_the_search(numbers):
    high = (HIGH_RUNS + [(4.2, 1)])[:len(numbers)]
    low = (LOW_RUNS + [(3.9, 0)])[:len(numbers)]
    with pytest.raises(MeasureError):
        blockdecks.trip_points(search_log(high, low, numbers))


def test_trip_points_take_a_small_overlap_as_the_bracket():
    # 3.7 mV gave 0 and 3.6 mV gave 1, within the 0.5 mV that decisions may overlap
    low = LOW_RUNS[:8] + [(3.6, 1)]
    assert blockdecks.trip_points(search_log(low=low))["trip_lo"] == pytest.approx(1.7 + 3.65e-3)


@pytest.mark.parametrize("changes", [
    {8: (4.0, -1)},                # a decision that was not clean
    {8: (5.3, 0)},                 # 5.3 mV gave 0, 0.6 mV above 4.7 mV that gave 1
    {3: (9.8, 1), 6: (9.6, 1), 7: (9.4, 1)},   # 5.4 mV left between the last 0 and the first 1
    {index: (1.0 * index, 0) for index in range(9)},   # never 1
    {8: ("nan", 0)},
])
def test_trip_points_refuse_a_search_that_did_not_close(changes):
    high = [changes.get(index, run) for index, run in enumerate(HIGH_RUNS)]
    with pytest.raises(MeasureError):
        blockdecks.trip_points(search_log(high=high))


def test_trip_points_refuse_a_log_without_the_search():
    with pytest.raises(MeasureError):
        blockdecks.trip_points("Circuit: trips\nError: no such vector\n")


# Settling and drift

def step_values(**changes):
    values = {"start_v": 1.8, "settled_v": 1.4002, "drift_v": 2e-4, "raw_v": -1e-4,
              "t_end_us": 1.0, "t_middle_us": 3.0, "t_settled_us": 5.0}
    values.update(changes)
    return values


def test_settling_takes_the_drift_out_of_the_step():
    # 0.1 mV/us carried back 4 us, so the phase ends 0.4 mV below its 5 us value
    result = blockdecks.settling(step_values())
    assert result["drift_v"] == pytest.approx(1e-4 * blockdecks.HOLD_US)
    assert result["settle_share"] == pytest.approx((-1e-4 + 4e-4) / (1.4002 - 4e-4 - 1.8))


def test_settling_share_sign_follows_the_step():
    falling = blockdecks.settling(step_values(drift_v=0.0, raw_v=1e-4))
    rising = blockdecks.settling(step_values(drift_v=0.0, raw_v=-1e-4, start_v=1.0))
    # short of the final value either way, so the share is negative both times
    assert falling["settle_share"] < 0 and rising["settle_share"] < 0


@pytest.mark.parametrize("changes", [{"t_middle_us": 6.0}, {"start_v": 1.45}])
def test_settling_refuses_a_garbled_step(changes):
    with pytest.raises(MeasureError):
        blockdecks.settling(step_values(**changes))


# Offsets

def test_fit_offsets_recovers_the_offsets_that_made_the_residues():
    truth = {"offset_f_v": 1.3e-3, "offset_a1_v": -0.7e-3, "offset_a_v": 0.25e-3}
    conversion = run(np.array([1.8]), load_params({**IDEAL, **truth}))
    step = {"vin_v": 1.8, "out_f_v": conversion.out_transfer[0],
            "out_h1_v": conversion.out_hold[0, 0], "out_h2_v": conversion.out_hold[0, 1]}
    found = blockdecks.fit_offsets(IDEAL, step)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, abs=1e-9)


def test_fit_offsets_refuses_a_step_that_leaves_mid_range():
    # F reads 30 mV high against a comparator that trips 20 mV above VRM, so D(1) = 2
    step = {"vin_v": 1.8, "out_f_v": 1.83, "out_h1_v": 1.8, "out_h2_v": 1.8}
    with pytest.raises(MeasureError):
        blockdecks.fit_offsets({**IDEAL, "trip_hi": 1.82}, step)


# Input-referred offset of the model

@pytest.mark.parametrize("changes, expected", [
    ({"offset_f_v": 1e-3}, 1e-3),
    ({"offset_a1_v": -1e-3}, -0.5e-3),
    ({"offset_a_v": 2e-3}, 2e-3 * (0.5 - 2 ** -8)),
])
def test_input_offset_refers_each_term_to_the_input(changes, expected):
    from tools.model_dnl import input_offset
    column = load_params({**IDEAL, "drift_v": 0.0, **changes})
    assert input_offset(column) == pytest.approx(expected, abs=5e-6)
