import pytest

from tools import demo_table
from tools.measures import MeasureError

HEADER = "row,where,value,unit,netlist\n"
RUN = HEADER + (
    "power,tt vin=2.1,0.1401,mW,schematic\n"
    "convert_tt,tt vin=2.1,1.0,LSB,schematic\n"
    "convert_all,tt vin=2.1,1.0,LSB,schematic\n"
    "convert_tt,tt vin=1.5,-3.0,LSB,schematic\n"
    "convert_tt,tt vin=1.8052,0.0,LSB,schematic\n"
)


def test_codes_of_a_known_run():
    # 1.5 V is 384 LSB under 1.8 V, so its ideal code is 511 - 384 = 127
    assert demo_table.conversions(RUN) == [
        (1.5, 124, 127, -3),
        (1.8052, 518, 518, 0),
        (2.1, 896, 895, 1),
    ]


def test_printed_table(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(RUN)
    assert demo_table.main(["demo_table", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[1].split() == ["1.5000", "124", "127", "-3"]
    assert lines[3].split() == ["2.1000", "896", "895", "+1"]


@pytest.mark.parametrize("text", [
    "",
    "row;where;value\nconvert_tt;tt vin=1.5;-3.0\n",
    HEADER + "power,tt vin=1.5,0.14,mW,schematic\n",
    HEADER + "convert_tt,tt vin=1.5,failed,LSB,schematic\n",
    HEADER + "convert_tt,tt vin=1.5,-2.5,LSB,schematic\n",
    HEADER + "convert_tt,tt vin=1.5,nan,LSB,schematic\n",
    HEADER + "convert_tt,tt,-3.0,LSB,schematic\n",
    HEADER + "convert_tt,tt vin=x,-3.0,LSB,schematic\n",
    HEADER + "convert_tt,tt vin=1.5\n",
])
def test_garbled_input_fails(text):
    with pytest.raises(MeasureError):
        demo_table.conversions(text)


def test_every_input_asked_for_must_be_there(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(RUN)
    assert demo_table.main(["demo_table", str(path), "1.5,1.8052,2.1"]) == 0
    capsys.readouterr()
    with pytest.raises(MeasureError):
        demo_table.main(["demo_table", str(path), "1.5,1.8,2.1"])
    with pytest.raises(MeasureError):
        demo_table.main(["demo_table", str(path), "1.5,,2.1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        demo_table.main(["demo_table", str(tmp_path / "values.csv")])
