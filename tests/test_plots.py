import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import plot_data
from tools.plot_data import PlotDataError

CASES = Path(__file__).parent / "cases"


def make_run(tmp_path):
    """A run folder laid out as signoff leaves it, from the typed-in cases."""
    spec = tmp_path / "run" / "spec"
    places = {
        "plots_values.csv": ["values.csv"],
        "plots_dnl.csv": ["model_dnl/ss_sample_2/linearity.csv"],
        "plots_agree.log": ["agree/tt_inputs_1.4123_1.8052/command.log"],
        "plots_agree_ss.log": ["agree/ss_inputs_1.4123_1.8052/command.log"],
        "plots_loop.txt": [f"amp_loop/ff/loop_{phase}_1p8.txt" for phase in "fah"],
        "plots_settle.txt": ["settle/ss/settle_out.txt"],
        "plots_settle_run.log": ["settle/ss/run.log"],
    }
    for case, targets in places.items():
        for target in targets:
            (spec / target).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, spec / target)
    return tmp_path / "run"


def figure(row, where, value):
    return plot_data.Figure(row, where, value, "LSB", "schematic", where.split()[0], {}, None)


# values.csv

def test_where_is_split_into_corner_inputs_and_sample():
    figures = plot_data.read_values(CASES / "plots_values.csv")
    assert len(figures) == 21
    convert = figures[8]
    assert (convert.row, convert.corner, convert.at, convert.sample) == ("convert_tt", "tt", {"vin": "1.8052"}, None)
    assert convert.folder == "tt_vin_1.8052"
    sample = next(item for item in figures if item.where == "ff vin=1.8052 sample 1")
    assert (sample.corner, sample.at, sample.sample, sample.folder) == ("ff", {"vin": "1.8052"}, 1, "ff_vin_1.8052_sample_1")
    listed = next(item for item in figures if item.row == "agree")
    assert (listed.corner, listed.at, listed.sample) == ("tt", {"inputs": "1.4123 1.8052"}, None)
    assert listed.folder == "tt_inputs_1.4123_1.8052"
    statistic = next(item for item in figures if item.row == "comp_offset_hi")
    assert statistic.corner is None and statistic.value == 5.69


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nsettle,tt,0.1\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nsettle,tt,low,LSB,schematic\n",
    "row,where,value,unit,netlist\nsettle,tt,nan,LSB,schematic\n",
    "row,where,value,unit,netlist\nsettle,tt\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(PlotDataError):
        plot_data.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(PlotDataError):
        plot_data.read_values(tmp_path / "values.csv")


# worst corner and seed

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    figures = [figure("settle", "tt", 0.02), figure("settle", "ss", -0.3), figure("settle", "ff", 0.25)][::order]
    assert plot_data.worst(figures, "settle").corner == "ss"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_is_the_lowest_in_either_order(order):
    figures = [figure("amp_pm", "tt", 78.8), figure("amp_pm", "ss", 79.8), figure("amp_pm", "ff", 76.8)][::order]
    assert plot_data.worst(figures, "amp_pm", lowest=True).corner == "ff"


def test_worst_of_an_absent_row_fails():
    with pytest.raises(PlotDataError):
        plot_data.worst([figure("settle", "tt", 0.1)], "amp_pm")


# code error against input

def test_code_errors_by_corner_in_input_order(tmp_path):
    run = make_run(tmp_path)
    errors = plot_data.code_errors(run, plot_data.read_values(run / "spec" / "values.csv"))
    assert list(errors) == ["tt", "ss"]
    inputs, values = errors["tt"]
    # convert_tt at three inputs, agree's conversions at 1.4123 V and again at 1.8052 V
    assert inputs.tolist() == [1.4036, 1.4123, 1.8052, 2.1952]
    assert values.tolist() == [0.0, 0.0, -5.0, 1.0]
    assert errors["ss"][0].tolist() == [1.4123, 1.8052]
    assert errors["ss"][1].tolist() == [-1.0, -4.0]


def test_convert_and_agree_disagreeing_on_one_input_fail(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "agree" / "tt_inputs_1.4123_1.8052" / "command.log"
    log.write_text(log.read_text().replace("code_transistor_2 = 513", "code_transistor_2 = 514"))
    with pytest.raises(PlotDataError):
        plot_data.code_errors(run, plot_data.read_values(run / "spec" / "values.csv"))


def test_model_codes_come_from_the_agree_runs(tmp_path):
    run = make_run(tmp_path)
    model = plot_data.model_code_errors(run, plot_data.read_values(run / "spec" / "values.csv"))
    assert list(model) == ["tt", "ss"]
    # 514 against the ideal 518 at 1.8052 V
    assert model["tt"][0].tolist() == [1.4123, 1.8052]
    assert model["tt"][1].tolist() == [0.0, -4.0]
    assert model["ss"][1].tolist() == [-1.0, -4.0]


def test_no_agree_rows_give_no_model_series(tmp_path):
    figures = [item for item in plot_data.read_values(CASES / "plots_values.csv") if item.row != "agree"]
    assert plot_data.model_code_errors(tmp_path, figures) == {}


@pytest.mark.parametrize("log", [None, "code_diff_lsb = 1\n", "vin_1_v = 1.4123\ncode_transistor_1 = 15\n",
                                 "vin_1_v = 1.4123\ncode_transistor_1 = 15\ncode_model_1 = failed\n",
                                 "vin_2_v = 1.8052\ncode_transistor_2 = 513\ncode_model_2 = 514\n"])
def test_an_agree_run_without_its_codes_fails(tmp_path, log):
    run = make_run(tmp_path)
    path = run / "spec" / "agree" / "tt_inputs_1.4123_1.8052" / "command.log"
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
    with pytest.raises(PlotDataError):
        plot_data.model_code_errors(run, plot_data.read_values(run / "spec" / "values.csv"))


# waveforms written by the benches

def test_loop_response_in_db(tmp_path):
    response = plot_data.loop_response(make_run(tmp_path), "ff")
    assert list(response) == ["f", "a", "h"]
    hertz, gain_db, phase_deg = response["a"]
    assert hertz[0] == 1e3
    assert gain_db.tolist() == pytest.approx([60.0, 20.0, 0.0, -20.0])
    assert phase_deg[-1] == -120.0


def test_settle_waveforms_in_microseconds(tmp_path):
    time_us, outputs, end_us = plot_data.settle_waveforms(make_run(tmp_path), "ss")
    assert time_us.tolist() == pytest.approx([1.55, 1.7, 2.55])
    assert outputs["out_d2"][-1] == 1.48
    assert outputs["out_top"][1] == 1.95
    assert end_us == 2.55


@pytest.mark.parametrize("text", [
    "",
    " time out_d2\n 1e-6 1.8\n 2e-6 1.5\n",
    " time out_d2 out_d0 out_top\n 1e-6 1.8 1.7 1.8\n",
    " time out_d2 out_d0 out_top\n 1e-6 1.8 1.7 1.8\n 2e-6 1.5 2.1\n",
    " time out_d2 out_d0 out_top\n 1e-6 1.8 1.7 1.8\n 2e-6 1.5 2.1 x\n",
    " time out_d2 out_d0 out_top\n 2e-6 1.8 1.7 1.8\n 1e-6 1.5 2.1 2.2\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    run = make_run(tmp_path)
    (run / "spec" / "settle" / "ss" / "settle_out.txt").write_text(text)
    with pytest.raises(PlotDataError):
        plot_data.settle_waveforms(run, "ss")


def test_missing_loop_file_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "amp_loop" / "ff" / "loop_h_1p8.txt").unlink()
    with pytest.raises(PlotDataError):
        plot_data.loop_response(run, "ff")


# DNL and INL from the model

def test_dnl_file_reads_back():
    curves = plot_data.read_dnl(CASES / "plots_dnl.csv")
    assert curves["code"].tolist() == [1, 2, 3, 4, 5, 6]
    assert np.max(np.abs(curves["dnl_split_lsb"])) == 0.34
    assert curves["code"][np.argmax(np.abs(curves["dnl_split_lsb"]))] == 4
    assert np.max(np.abs(curves["dnl_nonsplit_lsb"])) == 0.33
    assert curves["inl_split_lsb"][4] == -0.30


def test_dnl_is_read_from_the_worst_corner_and_seed(tmp_path):
    run = make_run(tmp_path)
    worst, curves = plot_data.worst_dnl(run, plot_data.read_values(run / "spec" / "values.csv"))
    assert (worst.corner, worst.sample, worst.value) == ("ss", 2, 0.34)
    assert len(curves["code"]) == 6


@pytest.mark.parametrize("text", [
    "",
    "code,dnl_split_lsb,inl_split_lsb\n1,0.1,0.0\n2,0.1,0.1\n",
    "code,dnl_split_lsb,inl_split_lsb,dnl_nonsplit_lsb,inl_nonsplit_lsb\n1,0.1,0,0.2,0\n",
    "code,dnl_split_lsb,inl_split_lsb,dnl_nonsplit_lsb,inl_nonsplit_lsb\n1,0.1,0,0.2,0\n2,,0,0.2,0\n",
    "code,dnl_split_lsb,inl_split_lsb,dnl_nonsplit_lsb,inl_nonsplit_lsb\n1,0.1,0,0.2,0\n2,inf,0,0.2,0\n",
    "code,dnl_split_lsb,inl_split_lsb,dnl_nonsplit_lsb,inl_nonsplit_lsb\n2,0.1,0,0.2,0\n1,0.1,0,0.2,0\n",
    "code,dnl_split_lsb,inl_split_lsb,dnl_nonsplit_lsb,inl_nonsplit_lsb\n1,0.1,0,0.2,0\n1.5,0.1,0,0.2,0\n",
])
def test_garbled_dnl_fails(tmp_path, text):
    path = tmp_path / "linearity.csv"
    path.write_text(text)
    with pytest.raises(PlotDataError):
        plot_data.read_dnl(path)


def test_missing_dnl_file_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "model_dnl" / "ss_sample_2" / "linearity.csv").unlink()
    with pytest.raises(PlotDataError):
        plot_data.worst_dnl(run, plot_data.read_values(run / "spec" / "values.csv"))
