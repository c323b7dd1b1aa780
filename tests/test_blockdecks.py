import numpy as np
import pytest

from model import load_params, run
from tools import blockdecks
from tools.agree import vin_from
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

def search_log(runs, high="-2.5", low="3.25"):
    lines = [f"run {run}: high input 0 V from its tap gives 1, low input 0 V gives 0" for run in runs]
    return "\n".join(lines + [f"offset_hi_mv = {high}", f"offset_lo_mv = {low}"])


def test_trip_points_add_the_offsets_to_the_taps():
    trips = blockdecks.trip_points(search_log(range(10)))
    assert trips["trip_hi"] == pytest.approx(1.8975)
    assert trips["trip_lo"] == pytest.approx(1.70325)


@pytest.mark.parametrize("runs", [range(9), range(14), [0, 1, 2, 3, 4, 5, 6, 7, 9, 10]])
def test_trip_points_need_the_whole_search(runs):
    with pytest.raises(MeasureError):
        blockdecks.trip_points(search_log(runs))


def test_trip_points_refuse_a_missing_or_garbled_offset():
    with pytest.raises(MeasureError):
        blockdecks.trip_points("\n".join(search_log(range(10)).split("\n")[:-1]))
    with pytest.raises(MeasureError):
        blockdecks.trip_points(search_log(range(10), high="nan"))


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


# Agreement bench input

def test_vin_comes_from_signoff():
    assert vin_from({"SIGNOFF_VIN": "1.8052"}) == pytest.approx(1.8052)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VIN": "1.8x"}])
def test_vin_missing_or_garbled_is_refused(environment):
    with pytest.raises(MeasureError):
        vin_from(environment)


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
