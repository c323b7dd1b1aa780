import pytest

from tools import duty_power
from tools.measures import MeasureError


def test_row_times_by_hand():
    # wake 41 clocks, park 2, and 385 or 770 clocks of conversion, at 50 ns
    assert duty_power.row_time(cds=False) == pytest.approx(428 * 50e-9)
    assert duty_power.row_time(cds=True) == pytest.approx(813 * 50e-9)


def test_average_power_by_hand():
    # 320 rows at 2 frames a second in single mode: 320 * 2 * 21.4 us = 13.696 ms awake a second
    awake = 320 * 2 * 428 * 50e-9
    expected = 160e-6 * awake + 0.3e-6 * (1 - awake)
    assert duty_power.average_power(160e-6, 0.3e-6, 320, 2, cds=False) == pytest.approx(expected)
    assert expected == pytest.approx(2.487e-6, rel=0.001)


def test_cds_and_frame_rate_raise_the_power():
    single = duty_power.average_power(160e-6, 0.3e-6, 320, 2, cds=False)
    assert duty_power.average_power(160e-6, 0.3e-6, 320, 2, cds=True) > 1.7 * single
    assert duty_power.average_power(160e-6, 0.3e-6, 320, 6, cds=False) > 2.5 * single


def test_active_and_standby_are_not_taken_for_each_other():
    with pytest.raises(MeasureError):
        duty_power.average_power(0.3e-6, 160e-6, 320, 2, cds=False)


@pytest.mark.parametrize("active, standby", [(float("nan"), 0.3e-6), (160e-6, -1e-9), (float("inf"), 0.0)])
def test_bad_figures_are_refused(active, standby):
    with pytest.raises(MeasureError):
        duty_power.average_power(active, standby, 320, 2, cds=False)


def test_too_many_rows_for_the_frame_are_refused():
    with pytest.raises(MeasureError):
        duty_power.average_power(160e-6, 0.3e-6, 320, 100, cds=True)


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_the_largest_figure_at_tt_is_read(tmp_path):
    path = write(tmp_path, "power,tt vin=1.5,0.159,mW,extracted\npower,tt vin=2.1,0.161,mW,extracted\n"
                           "power,ss vin=2.1,0.3,mW,extracted\nstandby,tt,0.21,uA,extracted\n")
    assert duty_power.read_figure(path, "power") == 0.161
    assert duty_power.read_figure(path, "standby") == 0.21


def test_a_missing_or_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        duty_power.read_figure(write(tmp_path, "power,tt vin=1.5,0.159,mW,extracted\n"), "standby")
    with pytest.raises(MeasureError):
        duty_power.read_figure(write(tmp_path, "standby,tt,n/a,uA,extracted\n"), "standby")


def test_the_command_prints_four_lines(tmp_path, capsys):
    path = write(tmp_path, "power,tt vin=1.5,0.16,mW,extracted\nstandby,tt,0.2,uA,extracted\n")
    assert duty_power.main([str(path)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert len(lines) == 6 and lines[2].startswith("| 2 | single |")
