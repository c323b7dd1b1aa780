import shutil

import pytest

from model import convert
from tests.test_blockdecks import IDEAL
from tests.test_model import IDEAL as BARE
from tests.test_capstress import LATE_IN_H, conversion as made_up_conversion, write
from tools import agree, blockdecks
from tools.codes import ideal_code
from tools.measures import MeasureError, read_values

INPUTS = "1.4123 1.5377 1.6931 1.8052 1.9468 2.1706"


# Input list

def test_inputs_come_from_one_string():
    assert agree.inputs_from({"SIGNOFF_INPUTS": INPUTS}) == [1.4123, 1.5377, 1.6931, 1.8052, 1.9468, 2.1706]
    assert agree.inputs_from({"SIGNOFF_INPUTS": " 1.8052 "}) == [1.8052]


@pytest.mark.parametrize("environment", [
    {}, {"SIGNOFF_INPUTS": ""}, {"SIGNOFF_INPUTS": "   "}, {"SIGNOFF_INPUTS": "1.4123,1.5377"},
    {"SIGNOFF_INPUTS": "1.4123 1.5x"}, {"SIGNOFF_INPUTS": "1.4123 nan"}, {"SIGNOFF_VIN": "1.8052"},
])
def test_a_missing_empty_or_garbled_input_list_fails(environment):
    with pytest.raises(MeasureError):
        agree.inputs_from(environment)


# Figures over the inputs

def results(pairs):
    """(vin, transistor, model, end max, peak) with the transistor code offset from the ideal one."""
    return [(vin, ideal_code(vin) + error, ideal_code(vin) + error + diff, 1.79, 1.81) for vin, error, diff in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_the_signed_largest_magnitude_is_picked_in_either_order(order):
    # differences +1 and -2, errors -5 and +3: the picks are -2 and -5
    figures = agree.summary(results([(1.8052, -5, 1), (2.1706, 3, -2)])[::order])
    assert figures["code_diff_lsb"] == -2
    assert figures["error_lsb"] == -5
    # and with the signs the other way round
    figures = agree.summary(results([(1.8052, 5, -1), (2.1706, -3, 2)])[::order])
    assert figures["code_diff_lsb"] == 2
    assert figures["error_lsb"] == 5


@pytest.mark.parametrize("order", [1, -1])
def test_capacitor_voltages_are_the_largest_over_the_inputs(order):
    pairs = [(1.4123, 0, 0, 1.7996, 1.8168), (2.1706, 0, 0, 1.7991, 1.8282)][::order]
    figures = agree.summary(pairs)
    assert figures["cap_end_max_v"] == 1.7996
    assert figures["cap_peak_v"] == 1.8282


def test_no_conversion_gives_no_figure():
    with pytest.raises(MeasureError):
        agree.summary([])


# The model's CDS result beside the cds bench

def test_cds_swing_of_an_ideal_column():
    assert agree.cds_swing(BARE) == (896, 0)
    assert agree.cds_swing(BARE, reset=1.45, signal=2.15) == (-896, 0)


def test_cds_swing_keeps_the_bow():
    result, error = agree.cds_swing(dict(BARE, a1=0.3, a2=-0.08, c_sum=400e-15))
    assert error == result - 896 and error != 0


# One conversion, with ngspice stood in for

def bench_copy(tmp_path):
    """A project root with the convert deck, the controller wrapper and a stand-in for the compiled controller."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "build").mkdir()
    for name in ("convert.sp", "ctrl_cosim.inc"):
        shutil.copy(blockdecks.ROOT / "benches" / name, root / "benches" / name)
    (root / "build" / "boucla_ctrl_cosim.vvp").write_text("stand-in\n")
    (tmp_path / "header.spice").write_text("* corner\n.param vddd=1.8\n")
    return root


def conversion_log(code, valid=1.8):
    lines = [f"bit{bit} = {1.8 if code >> bit & 1 else 0.0}" for bit in range(11)]
    return "\n".join(lines + [f"valid_level = {valid}", "vddd_v = 1.8"]) + "\n"


def fake_run(log):
    def run(name, text, folder):
        assert ".param vin=1.8052" in text and ".include ctrl_cosim.inc" in text
        write(folder / name / "caps.dat", made_up_conversion(c2=[LATE_IN_H]))
        return log, 50.0
    return run


def test_a_conversion_reads_its_code_and_capacitor_voltages(tmp_path, monkeypatch):
    monkeypatch.setattr(blockdecks, "ROOT", bench_copy(tmp_path))
    monkeypatch.setattr(blockdecks, "run", fake_run(conversion_log(513)))
    code, end_max, peak, seconds = blockdecks.conversion(tmp_path, tmp_path / "header.spice", "cells.spice", 1.8052,
                                                         "convert_4")
    assert (code, seconds) == (513, 50.0)
    assert end_max == pytest.approx(1.84) and peak == pytest.approx(1.84)
    assert (tmp_path / "convert_4" / "ctrl.vvp").read_text() == "stand-in\n"


@pytest.mark.parametrize("log", [conversion_log(513, valid=0.0), conversion_log(513, valid=0.9),
                                 conversion_log(513).replace("bit3 = 0.0", "bit3 = failed")])
def test_a_conversion_with_valid_low_or_a_failed_bit_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(blockdecks, "ROOT", bench_copy(tmp_path))
    monkeypatch.setattr(blockdecks, "run", fake_run(log))
    with pytest.raises(MeasureError):
        blockdecks.conversion(tmp_path, tmp_path / "header.spice", "cells.spice", 1.8052)


# The whole bench, with the conversions and the block decks stood in for

def test_main_converts_every_input_in_turn_and_prints_its_codes(tmp_path, monkeypatch, capsys):
    errors = {1.8052: -5, 1.5377: -3, 2.1706: 2}
    transistor = {vin: ideal_code(vin) + error for vin, error in errors.items()}
    folders = []

    def stand_in(folder, header, netlist, vin, name):
        folders.append(name)
        return transistor[vin], 1.7996, 1.8168 + (vin > 2), 40.0

    monkeypatch.setattr(agree, "conversion", stand_in)
    monkeypatch.setattr(agree, "gather", lambda runner: dict(IDEAL))
    monkeypatch.setenv("SIGNOFF_INPUTS", "1.8052 1.5377 2.1706")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert agree.main() == 0
    assert folders == ["convert_1", "convert_2", "convert_3"]

    names = [f"{stem}_{index}" for index in (1, 2, 3) for stem in ("code_transistor", "code_model", "code_ideal")]
    printed = read_values(capsys.readouterr().out, names + ["vin_2_v", "code_diff_lsb", "error_lsb", "cap_peak_v"])
    assert printed["vin_2_v"] == 1.5377
    assert printed["code_transistor_2"] == ideal_code(1.5377) - 3
    assert printed["code_ideal_3"] == ideal_code(2.1706)
    model = {vin: int(convert(vin, IDEAL)) for vin in transistor}
    assert [printed[f"code_model_{index}"] for index in (1, 2, 3)] == [model[1.8052], model[1.5377], model[2.1706]]
    assert printed["error_lsb"] == -5
    assert printed["code_diff_lsb"] == max((model[vin] - transistor[vin] for vin in (1.8052, 1.5377, 2.1706)), key=abs)
    assert printed["cap_peak_v"] == pytest.approx(2.8168)
    assert (tmp_path / "params.json").is_file()


def test_main_without_its_inputs_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_INPUTS", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        agree.main()
