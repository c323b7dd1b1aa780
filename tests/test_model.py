import dataclasses
import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

import model
from model import column, oxide
from model.__main__ import main as command
from model.column import Amplifier
from model.params import NAMES
from tools.model_dnl import ARRAY_NETLIST, oxide_figures

IDEAL = {
    "vrh": 2.2, "vrl": 1.4, "vsum": 0.4,
    "c1a": 250e-15, "c1b": 250e-15, "c2": 500e-15,
    "a1": 0.0, "a2": 0.0, "c_sum": 0.0,
    "gain_out_v": [1.4, 1.8, 2.2], "gain_db": [240.0, 240.0, 240.0],
    "trip_hi": 1.9, "trip_lo": 1.7,
    "settle_share": 0.0, "drift_v": 0.0, "offset_f_v": 0.0, "offset_a1_v": 0.0, "offset_a_v": 0.0,
    "amp_noise_v": 0.0, "temp_c": 27.0,
}

# a realistic column: the unit's C-V fit at tt, with every other term non-zero
TYPICAL = dict(
    IDEAL, vrh=2.2004, vrl=1.3998, vsum=0.4001, c1a=250.1e-15, c1b=249.9e-15, c2=500.2e-15,
    a1=0.29968, a2=-0.081529, c_sum=120e-15,
    gain_out_v=[1.4, 1.5, 1.6, 1.8, 2.0, 2.1, 2.2], gain_db=[80.1, 83.0, 84.2, 85.0, 84.1, 83.2, 81.5],
    trip_hi=1.9031, trip_lo=1.6975, settle_share=-2e-4, drift_v=-3e-5, offset_f_v=2.1e-3,
    offset_a1_v=0.8e-3, offset_a_v=1.9e-3, amp_noise_v=150e-6, temp_c=70.0)

LSB = 0.8 / 1024
CODES = np.arange(1, 1023)


def params(**changes):
    return model.Params.from_dict(dict(IDEAL, **changes))


def dnl_of(p, split=True):
    return model.linearity(model.transitions(p, split=split))


def code_dnl(linearity, code):
    return linearity.dnl[code - 1]


# ideal column

def test_ideal_column_gives_every_code_at_its_centre():
    centres = 1.4 + (np.arange(1023) + 1) * LSB
    for split in (True, False):
        assert np.array_equal(model.convert(centres, params(), split=split), np.arange(1023))


def test_ideal_transitions_dnl_and_inl():
    levels = model.transitions(params())
    assert np.max(np.abs(levels - (1.4 + (CODES + 0.5) * LSB))) / LSB < 1e-6
    result = model.linearity(levels)
    assert result.dnl.shape == (1021,) and result.inl.shape == (1022,)
    assert result.dnl_max < 1e-6 and result.inl_max < 1e-6
    assert result.width_v == pytest.approx(LSB, rel=1e-9)


def test_codes_keep_the_shape_of_the_inputs():
    codes = model.convert(np.full((2, 3), 1.8), params())
    assert codes.shape == (2, 3) and np.all(codes == 511)
    conversion = model.run([1.5, 1.8], params())
    assert conversion.digits.shape == (2, 9) and conversion.out_amplify.shape == (2, 8)
    assert list(conversion.digits[1]) == [1] * 9


# C-V curve of the gate capacitors

def test_reference_steps_are_equal_only_when_split():
    p = params(a1=-2.47e-2)
    low, middle, high = model.reference_charges(p, split=True)
    assert (high - middle) == pytest.approx(middle - low, rel=1e-9)
    low, middle, high = model.reference_charges(p, split=False)
    # q(H) - 2 q(M) + q(L) = a1 (vrh - vrl)^2 / 4 for a linear C-V curve
    assert (high - middle) - (middle - low) == pytest.approx(500e-15 * -2.47e-2 * 0.8 ** 2 / 4, rel=1e-9)
    assert abs((high - middle) / (middle - low) - 1) > 1e-3


def test_split_dac_leaves_only_the_bow():
    evaluation = model.evaluate(params(a1=-2.47e-2))
    split, nonsplit = evaluation.split, evaluation.nonsplit
    # Non-split: the mid reference misses the mean of the other two by
    # C1 |a1| (vrh - vrl)^2 / 8 / C2 = 1.976 mV at the residue, half of that at the input.
    assert nonsplit.dnl_max == pytest.approx(1.976e-3 / 2 / LSB, rel=0.05)
    # Split: what is left is the slope of a parabolic bow at its ends, 4 INL / 1021.
    assert split.dnl_max == pytest.approx(4 * split.inl_max / 1021, rel=0.03)
    assert split.dnl_max < 0.02
    assert evaluation.nonsplit_ratio > 50


# ratio, comparator and radix errors

def test_c1a_c1b_mismatch_moves_the_mid_reference():
    ratio = 1.001
    p = params(c1a=500e-15 * ratio / (1 + ratio), c1b=500e-15 / (1 + ratio))
    result = dnl_of(p)
    # The D = 1 reference rises by (C1a - C1b)/C1 (vrh - vrl)/2 at the residue, half of it
    # at the input: 256 (C1a - C1b)/(C1a + C1b) LSB = 0.1279 LSB. The code at VIN = trip_lo
    # (383) widens by that and the one at trip_hi (639) narrows.
    hand = 256 * (ratio - 1) / (ratio + 1)
    assert code_dnl(result, 383) == pytest.approx(hand, rel=1e-3)
    assert code_dnl(result, 639) == pytest.approx(-hand, rel=1e-3)
    assert result.dnl_max == pytest.approx(hand, rel=1e-3)


def test_trip_point_difference_lands_on_odd_and_even_codes():
    result = dnl_of(params(trip_hi=1.905, trip_lo=1.7))
    # Odd codes span trip_hi - trip_lo of the last residue, 1 + 5/200 LSB, even ones
    # 1 - 5/200. T(1022) is an odd-to-even edge, so the average width is 1 + 0.025/1021.
    average = 1 + 0.025 / 1021
    odd, even = result.dnl[0::2], result.dnl[1::2]
    assert np.allclose(odd, 1.025 / average - 1, atol=1e-6)
    assert np.allclose(even, 0.975 / average - 1, atol=1e-6)
    swapped = dnl_of(params(trip_hi=1.9, trip_lo=1.695))
    assert np.allclose(swapped.dnl[0::2], odd, atol=1e-6)


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_radix_error_from_c1_over_c2(error):
    result = dnl_of(params(c1a=250e-15 * (1 + error), c1b=250e-15 * (1 + error)))
    # Stage gain G = 2 + e. At a D(1) decision the code widens by the gap between
    # one step of D(1) and 256 codes of the back end, 2 e G^6 = 128 e local LSB. That code
    # is odd, e narrower (D(9) spans 200 mV of a 400 mV (1 + e) step), and the average
    # width is 3e wider: DNL = 124 e there.
    for code in (383, 639):
        assert code_dnl(result, code) == pytest.approx(124 * error, rel=5e-3)


def test_settling_share_is_a_radix_error():
    share = -1e-3
    result = dnl_of(params(settle_share=share))
    # OUT = settled + s (settled - start) = (2 + s) Vo - (1 + s) VR, so e = s
    assert code_dnl(result, 383) == pytest.approx(124 * share, rel=5e-3)
    assert result.dnl.min() == pytest.approx(124 * share, rel=5e-3)


def test_finite_gain_with_the_hold_phase():
    gain = 10 ** (72 / 20)
    sum_share = 350e-15 / 500e-15
    result = dnl_of(params(gain_db=[72.0] * 3, c_sum=350e-15))
    # Linear charge balance of A after H, SUM at vsum - (OUT - VRM)/A:
    # G = (2 + (1 + cs/C2)/A) / (1 + (2 + cs/C2)/A), so e = -(3 + cs/C2)/A = -9.3e-4.
    error = (2 + (1 + sum_share) / gain) / (1 + (2 + sum_share) / gain) - 2
    assert error == pytest.approx(-(3 + sum_share) / gain, rel=2e-3)
    assert code_dnl(result, 383) == pytest.approx(124 * error, rel=0.01)


def test_gain_curve_is_integrated_from_vrm():
    p = params(gain_out_v=[1.5, 1.8, 2.1], gain_db=[60.0, 80.0, 66.0])
    amplifier = Amplifier(p)
    assert amplifier.sum_level(np.array([1.8]))[0] == pytest.approx(0.4, abs=1e-15)
    assert amplifier.inverse_gain(np.array([1.2, 1.5, 1.8, 2.1, 2.5])) == pytest.approx(
        [1e-3, 1e-3, 1e-4, 10 ** (-66 / 20), 10 ** (-66 / 20)], rel=1e-12)

    outs = np.linspace(1.8, 2.4, 60001)
    decibels = np.interp(outs, p.gain_out_v, p.gain_db)
    inverse = 10 ** (-decibels / 20)
    area = np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(outs))
    assert amplifier.sum_level(np.array([2.4]))[0] == pytest.approx(0.4 - area, abs=1e-12)
    assert amplifier.sum_level(np.array([1.4]))[0] > 0.4 > amplifier.sum_level(np.array([2.2]))[0]


# signs

def transition_shift(**changes):
    return (model.transitions(params(**changes)) - model.transitions(params())) / LSB


def test_input_offset_moves_codes_up():
    shift = transition_shift(offset_f_v=1e-3)
    assert np.allclose(shift, -1.28, atol=1e-6)
    assert model.convert(1.8, params(offset_f_v=1e-3)) == 512
    assert model.convert(1.8, params(offset_f_v=-1e-3)) == 510


def test_amplify_offsets_reach_the_input_through_their_cycles():
    # cycle k's offset reaches the input divided by 2^k: k = 1 for the first, 2..8 for the rest
    assert np.allclose(transition_shift(offset_a1_v=1e-3), -1.28 / 2, atol=1e-6)
    assert np.allclose(transition_shift(offset_a_v=1e-3), -1.28 * (0.5 - 2 ** -8), atol=1e-6)
    assert np.allclose(transition_shift(offset_a1_v=1e-3, offset_a_v=1e-3), -1.28 * (1 - 2 ** -8), atol=1e-6)


@pytest.mark.parametrize("drift", [1e-3, -0.3e-3])
def test_hold_drift_acts_as_a_residue_offset(drift):
    # C1 samples the drifted OUT in H(k), so drift adds to residue k: codes move up for drift > 0
    assert np.allclose(transition_shift(drift_v=drift), -drift / LSB * (1 - 2 ** -8), atol=1e-6)


# missing codes and folds

def test_missing_codes_read_as_zero_width():
    p = params(c1a=200e-15, c1b=200e-15)
    result = dnl_of(p)
    dense = model.convert(np.linspace(1.35, 2.25, 200001), p)
    missing = 1023 - np.unique(dense).size
    assert missing > 100
    assert np.sum(result.dnl == -1) == missing
    assert result.dnl.min() == -1


def test_a_folded_transfer_keeps_rising_transitions():
    # (C1a - C1b)/C1 = 1.5/256 shifts the D(1) = 1 segment by 1.5 LSB, so the code falls
    # back at VIN = trip_lo. The last code before the fold is counted until the code
    # climbs past it again, 1 + 1.5 LSB wide. The later D = 1 stages shift both sides
    # by about 0.75 LSB, so that code is 382 rather than 383.
    share = 1.5 / 256
    p = params(c1a=250e-15 * (1 + share), c1b=250e-15 * (1 - share))
    codes = model.convert(np.linspace(1.69, 1.71, 20001), p)
    assert np.any(np.diff(codes) < 0)
    levels = model.transitions(p)
    assert np.all(np.isfinite(levels)) and np.all(np.diff(levels) >= 0)
    result = model.linearity(levels)
    assert code_dnl(result, 382) == pytest.approx(1.5, abs=0.02)
    assert result.dnl_max == code_dnl(result, 382)
    assert result.dnl.min() >= -1


def test_out_of_range_inputs_saturate_and_far_ones_are_refused():
    p = params(offset_f_v=5e-3)
    assert list(model.convert([1.4 - 0.5, 2.2 + 0.5], p)) == [0, 1022]
    with pytest.raises(model.ModelError):
        model.convert([2.75], p)
    with pytest.raises(model.ModelError):
        model.convert([np.nan], p)


def test_bisection_gives_the_same_codes_as_newton(monkeypatch):
    p = model.Params.from_dict(TYPICAL)
    inputs = np.linspace(1.38, 2.22, 2001)
    newton = model.run(inputs, p)
    monkeypatch.setattr(column, "NEWTON_STEPS", 1)
    bisected = model.run(inputs, p)
    assert np.array_equal(newton.code, bisected.code)
    assert np.max(np.abs(newton.out_hold - bisected.out_hold)) < 1e-12


def test_one_evaluation_is_fast_enough():
    start = time.process_time()
    model.evaluate(model.Params.from_dict(TYPICAL))
    assert time.process_time() - start < 5


# noise

def test_noise_parts_by_hand():
    p = params(temp_c=70.0, amp_noise_v=156e-6)
    noise = model.input_noise(p)
    kt = 1.380649e-23 * 343.15
    weight = (1 - 4 ** -8) / 3
    assert noise.sampling_v == pytest.approx(np.sqrt(kt / 1e-12), rel=1e-12)
    assert noise.sampling_v == pytest.approx(68.83e-6, rel=1e-3)
    assert noise.cycles_ktc_v == pytest.approx(np.sqrt(weight * 2 * kt / 500e-15), rel=1e-12)
    assert noise.amplifier_v == pytest.approx(156e-6 * np.sqrt(weight), rel=1e-12)
    assert noise.total_v == pytest.approx(np.sqrt(68.83e-6 ** 2 + 79.48e-6 ** 2 + 90.07e-6 ** 2), rel=1e-3)


def test_drawn_noise_matches_the_budget():
    p = params(c1a=1e-15, c1b=1e-15, c2=2e-15, temp_c=150.0, amp_noise_v=3e-3)
    expected = model.input_noise(p).total_v
    codes = model.convert(np.full(20000, 1.8), p, rng=np.random.default_rng(7))
    spread = np.std(codes) * LSB
    assert spread == pytest.approx(np.sqrt(expected ** 2 + LSB ** 2 / 12), rel=0.03)
    again = model.convert(np.full(20000, 1.8), p, rng=np.random.default_rng(7))
    assert np.array_equal(codes, again)
    assert np.all(model.convert(np.full(100, 1.8), p) == 511)


# parameter record

def test_record_has_exactly_the_measured_fields():
    assert NAMES == tuple(IDEAL)
    assert model.load_params(IDEAL) == params()


@pytest.mark.parametrize("changes", [
    {"c2": 1000e-15},
    {"vrh": 1.4, "vrl": 2.2, "trip_hi": 1.9, "trip_lo": 1.7},
    {"vrh": 1.4},
    {"c1a": 300e-15, "c1b": 200e-15},
    {"c1b": -250e-15},
    {"c2": 0.0},
    {"c2": 500.0},
    {"c1a": 250.0, "c1b": 250.0, "c2": 500.0},
    {"gain_out_v": [1.4, 2.2, 1.8]},
    {"gain_out_v": [1.4, 2.2]},
    {"gain_db": [80.0, 19.0, 80.0]},
    {"gain_db": []},
    {"trip_hi": 1.7, "trip_lo": 1.9},
    {"trip_hi": 2.3},
    {"vsum": 1.5},
    {"a1": 0.3, "a2": -0.5},
    {"offset_f_v": 1.0},
    {"amp_noise_v": -1e-6},
    {"vrh": "2.2"},
    {"vrh": True},
    {"a1": float("nan")},
    {"c_sum": float("inf")},
    {"gain_db": [80.0, "high", 80.0]},
    {"gain_db": 80.0},
])
def test_bad_values_are_refused(changes):
    with pytest.raises(model.ParameterError):
        params(**changes)


def test_a_doubled_c2_or_swapped_references_are_caught():
    good = params()
    with pytest.raises(model.ParameterError, match="C2/"):
        dataclasses.replace(good, c2=2 * good.c2)
    with pytest.raises(model.ParameterError, match="vrh"):
        dataclasses.replace(good, vrh=good.vrl, vrl=good.vrh)


def test_missing_and_unknown_names_are_refused():
    short = dict(IDEAL)
    del short["drift_v"]
    with pytest.raises(model.ParameterError, match="drift_v"):
        model.Params.from_dict(short)
    with pytest.raises(model.ParameterError, match="offset_v"):
        model.Params.from_dict(dict(IDEAL, offset_v=1e-3))
    with pytest.raises(model.ParameterError):
        model.Params.from_dict([1, 2])


@pytest.mark.parametrize("text", [
    '{"vrh": 2.2,',
    "",
    json.dumps(IDEAL).replace('"a1": 0.0', '"a1": NaN'),
    json.dumps(IDEAL).replace('"a1": 0.0', '"a1": 0.0, "a1": 0.1'),
    json.dumps(IDEAL).replace('"a1": 0.0', '"a1": "0.0"'),
    json.dumps(list(IDEAL)),
])
def test_garbled_files_are_refused(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError):
        model.load_params(path)
    assert command([str(path)]) == 1


# command line

def write(tmp_path, table):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table))
    return path


def test_command_prints_figures_and_writes_the_table(tmp_path, capsys):
    table = tmp_path / "linearity.csv"
    assert command([str(write(tmp_path, TYPICAL)), "--linearity", str(table),
                                "--convert", "1.8052,1.5"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    for name in ("dnl_max_lsb", "inl_max_lsb", "dnl_nonsplit_max_lsb", "nonsplit_ratio", "noise_in_mv"):
        assert np.isfinite(float(lines[name]))
    assert float(lines["nonsplit_ratio"]) == pytest.approx(
        float(lines["dnl_nonsplit_max_lsb"]) / float(lines["dnl_max_lsb"]), rel=1e-4)
    assert int(lines["code_0"]) == model.convert(1.8052, model.load_params(TYPICAL))
    assert int(lines["code_1"]) < int(lines["code_0"])

    rows = table.read_text().strip().split("\n")
    assert rows[0] == "code,dnl_split_lsb,inl_split_lsb,dnl_nonsplit_lsb,inl_nonsplit_lsb"
    assert len(rows) == 1022
    assert rows[1].split(",")[0] == "1" and rows[-1].split(",")[0] == "1021"


def test_command_floors_the_ideal_ratio(tmp_path, capsys):
    assert command([str(write(tmp_path, IDEAL))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["dnl_max_lsb"]) < 1e-6
    floored = float(lines["dnl_nonsplit_max_lsb"]) / 1e-6
    assert float(lines["nonsplit_ratio"]) == pytest.approx(floored, rel=1e-4)


def test_command_refuses_bad_input_with_a_message(tmp_path, capsys):
    short = dict(IDEAL)
    del short["temp_c"]
    assert command([str(write(tmp_path, short))]) == 1
    assert command([str(write(tmp_path, dict(IDEAL, spare=1.0)))]) == 1
    assert command([str(write(tmp_path, IDEAL)), "--convert", "1.8,x"]) == 1
    assert command([str(write(tmp_path, IDEAL)), "--convert", "3.5"]) == 1
    assert command([str(tmp_path / "absent.json")]) == 1
    error = capsys.readouterr().err
    assert error.count("Error: model:") == 5 and "temp_c" in error and "spare" in error


def test_command_exit_status(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"vrh": 2.2')
    run = subprocess.run([sys.executable, "-m", "model", str(path)], capture_output=True, text=True,
                         cwd=Path(__file__).resolve().parents[1])
    assert run.returncode == 1 and "Error: model:" in run.stderr and run.stdout == ""


# digital CDS

def test_cds_result_is_reset_less_signal():
    reset, signal = np.array([2.15, 1.45, 1.8052]), np.array([1.45, 2.15, 1.8052])
    assert list(model.convert_cds(reset, signal, params())) == [896, -896, 0]


def test_cds_spans_both_full_scales():
    assert list(model.convert_cds([2.3, 1.3], [1.3, 2.3], params())) == [1022, -1022]


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_cds_cancels_the_column_offset(offset):
    levels = np.linspace(1.45, 2.15, 29)
    shifted = params(offset_f_v=offset)
    moved = model.convert(levels, shifted) - model.convert(levels, params())
    assert np.all(np.abs(moved - offset / LSB) <= 1)
    assert np.all(model.convert_cds(levels, levels, shifted) == 0)
    assert np.all(np.abs(model.convert_cds(levels, levels[::-1], shifted)
                         - model.convert_cds(levels, levels[::-1], params())) <= 1)


def test_cds_keeps_the_bow():
    bowed = model.Params.from_dict(TYPICAL)
    single = model.convert([2.1, 1.8052], bowed) - model.convert([2.1, 1.8052], params())
    bow = int(single[0] - single[1])
    assert bow != 0
    assert abs(model.convert_cds([2.1], [1.8052], bowed)[0] - model.convert_cds([2.1], [1.8052], params())[0]
               - bow) <= 1


def test_cds_noise_adds_in_power():
    noisy = params(amp_noise_v=3e-3, temp_c=27.0)
    levels = np.full(4000, 1.8 + 0.37 * LSB)
    single = model.convert(levels, noisy, rng=np.random.default_rng(3)) - model.convert(levels[:1], noisy)[0]
    pairs = model.convert_cds(levels, levels, noisy, rng=np.random.default_rng(4))
    ratio = pairs.std() / single.std()
    assert 1.25 < ratio < 1.6


def test_cds_pairs_must_match():
    with pytest.raises(model.ModelError):
        model.convert_cds([1.8, 1.9], [1.8], params())


def test_command_prints_cds_results(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(IDEAL))
    assert command([str(path), "--cds", "2.15:1.45,1.45:2.15"]) == 0
    printed = capsys.readouterr().out
    assert "cds_0 = 896\n" in printed and "cds_1 = -896\n" in printed


@pytest.mark.parametrize("text", ["2.15", "2.15:1.45:1.8", "a:b", ""])
def test_command_refuses_garbled_cds_pairs(tmp_path, capsys, text):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(IDEAL))
    assert command([str(path), "--cds", text]) == 1
    assert "Error: model:" in capsys.readouterr().err


# oxide term

ARRAY = """* array
.subckt boucla_capdac vss sum sd1 ga gb g2
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=6
xc2_0 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566
+ as=1.566
xc1a_0 sd1 ga sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=3
xc1a_1 sd1 ga sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=3
* xc1b_9 sd1 gb sd1 vss sky130_fd_pr__nfet_01v8 w=99 l=99
xc1b_0 sd1 gb sd1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=12 m=2
xs1s sd1 s1s sum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xsmp vin smp_n ga vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends boucla_capdac
"""


def test_units_are_read_from_the_netlist():
    units = oxide.read_units(ARRAY)
    assert [(unit.name, unit.capacitor) for unit in units] == [
        ("xc2_0", "c2"), ("xc1a_0", "c1a"), ("xc1a_1", "c1a"), ("xc1b_0", "c1b")]
    assert units[0].area_um2 == pytest.approx(32.4)
    assert units[1].sigma == pytest.approx(3.443e-3 / np.sqrt(16.2))
    assert units[3].area_um2 == pytest.approx(64.8)


def test_units_of_the_drawn_array():
    units = oxide.read_netlist(ARRAY_NETLIST)
    counts = {name: sum(unit.capacitor == name for unit in units) for name in oxide.CAPACITORS}
    assert counts == {"c1a": 4, "c1b": 4, "c2": 8}
    assert {(unit.width_um, unit.length_um, unit.mult) for unit in units} == {(5.4, 6.0, 1.0)}


@pytest.mark.parametrize("text", [
    ARRAY.replace(".subckt boucla_capdac", ".subckt boucla_other"),
    ARRAY.replace(".ends boucla_capdac\n", ""),
    ARRAY.replace("xc1b_0 sd1 gb sd1", "xc1b_0 sd1 gb sum"),
    ARRAY.replace("xc1b_0 sd1 gb sd1", "xc1b_0 sd1 ga sd1"),
    ARRAY.replace("w=2.7 l=12", "w=2.7u l=12"),
    ARRAY.replace("w=2.7 l=12", "l=12"),
    ARRAY.replace("w=2.7 l=12", "w=0 l=12"),
    ARRAY.replace("m=2", "m=1.5"),
    ARRAY.replace("l=6 ad=1.566", "l=6 ad 1.566"),
    ARRAY.replace("xc1a_1 ", "xc1a_0 "),
    ARRAY.replace("ad=1.566\n+", "ad=\n+ junk"),
    ARRAY + ARRAY,
])
def test_a_garbled_netlist_is_refused(text):
    with pytest.raises(model.ParameterError):
        oxide.read_units(text)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(model.ParameterError):
        oxide.read_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("environment, seed", [
    ({"SIGNOFF_SEED": "7"}, 7), ({"SIGNOFF_SEED": "100004"}, 100004), ({"SIGNOFF_SEED": ""}, None)])
def test_seed_from_signoff(environment, seed):
    assert oxide.seed_from(environment) == seed


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_SEED": "7x"}, {"SIGNOFF_SEED": "0"}, {"SIGNOFF_SEED": "-3"}])
def test_a_missing_or_garbled_seed_is_refused(environment):
    with pytest.raises(model.ParameterError):
        oxide.seed_from(environment)


@pytest.mark.parametrize("seed", [0, -1, 2.0, True, "3"])
def test_a_draw_needs_a_whole_seed(seed):
    with pytest.raises(model.ParameterError):
        oxide.unit_errors(oxide.read_units(ARRAY), seed)


def test_the_draw_repeats_for_a_seed_and_differs_between_seeds():
    units = oxide.read_netlist(ARRAY_NETLIST)
    first, again, other = (oxide.draw(units, seed) for seed in (3, 3, 4))
    assert first == again
    assert all(first[name] != other[name] for name in oxide.CAPACITORS)
    assert oxide.draw(units, None) == {"c1a": 0.0, "c1b": 0.0, "c2": 0.0}


def test_unit_sigma_follows_the_kit_coefficient():
    small = oxide.Unit("small", "c2", 5.4, 3.0)
    large = oxide.Unit("large", "c2", 5.4, 12.0)
    errors = oxide.unit_errors([small, large] * 20000, seed=11)
    # 20000 draws each read a sigma to about 0.5 %, so 2 % catches a square root of 2
    assert np.std(errors[0::2]) == pytest.approx(3.443e-3 / np.sqrt(16.2), rel=0.02)
    assert np.std(errors[1::2]) == pytest.approx(3.443e-3 / np.sqrt(64.8), rel=0.02)
    assert abs(np.mean(errors[0::2])) < 3 * 3.443e-3 / np.sqrt(16.2) / np.sqrt(20000)


def test_capacitor_errors_average_their_units_by_area():
    units = [oxide.Unit("a0", "c1a", 5.4, 6.0), oxide.Unit("a1", "c1a", 5.4, 6.0),
             oxide.Unit("b0", "c1b", 5.4, 3.0), oxide.Unit("b1", "c1b", 5.4, 9.0), oxide.Unit("two", "c2", 5.4, 6.0)]
    result = oxide.capacitor_errors(units, [1e-3, 3e-3, 4e-3, -4e-3, -2e-3])
    assert result == pytest.approx({"c1a": 2e-3, "c1b": -2e-3, "c2": -2e-3})
    # four units of 5.4 x 6 together: sigma 3.443e-3 / sqrt(129.6)
    drawn = oxide.read_netlist(ARRAY_NETLIST)
    samples = np.array([oxide.draw(drawn, seed)["c1a"] for seed in range(1, 3001)])
    assert np.std(samples) == pytest.approx(3.443e-3 / np.sqrt(4 * 32.4), rel=0.05)


def test_oxide_figures_add_to_the_measured_ratios():
    measured = {"c1a": 1001e-15, "c1b": 1000e-15, "c2": 2000e-15, "vrh": 2.2}
    errors = {"c1a": 1e-3, "c1b": -1e-3, "c2": 0.5e-3}
    figures = oxide_figures(measured, errors, 16)
    assert figures["oxide_units"] == 16
    assert figures["c1a_c1b_pct"] == pytest.approx(0.1)
    assert figures["c1_c2_pct"] == pytest.approx(0.05)
    assert figures["oxide_c1a_c1b_pct"] == pytest.approx(0.2002, rel=1e-3)
    assert figures["oxide_c1_c2_pct"] == pytest.approx(-0.05, abs=2e-4)
    assert figures["total_c1a_c1b_pct"] == pytest.approx(0.3004, rel=1e-3)
    assert figures["total_c1_c2_pct"] == pytest.approx(0.0, abs=3e-4)
    assert oxide.apply(measured, errors)["vrh"] == 2.2

    bare = oxide_figures(measured, dict.fromkeys(errors, 0.0), 0)
    assert "oxide_c1a_c1b_pct" not in bare and bare["oxide_units"] == 0
    assert bare["total_c1a_c1b_pct"] == pytest.approx(bare["c1a_c1b_pct"])


def test_the_oxide_term_moves_the_dnl_as_a_ratio_error():
    units = oxide.read_netlist(ARRAY_NETLIST)
    errors = oxide.draw(units, 5)
    moved = model.load_params(oxide.apply(IDEAL, errors))
    # code 383 takes 256 (C1a - C1b)/(C1a + C1b) from the mid reference and 124 e from C1/C2 = 1 + e
    ratio = (1 + errors["c1a"]) / (1 + errors["c1b"])
    radix = (2 + errors["c1a"] + errors["c1b"]) / 2 / (1 + errors["c2"]) - 1
    hand = 256 * (ratio - 1) / (ratio + 1) + 124 * radix
    assert abs(hand) > 0.02
    assert code_dnl(dnl_of(moved), 383) == pytest.approx(hand, rel=0.02)
