import numpy as np
import pytest

from tools import overrange
from tools.measures import MeasureError
from tests.test_capstress import LATE_IN_H, conversion, write

CODES = (1022, 498, 0, 499)


def log_text(codes=CODES, valid=(1.8, 1.8, 1.8, 1.8)):
    lines = []
    for index, code in enumerate(codes):
        lines += [f"bit{bit}_{index} = {1.8 if code >> bit & 1 else 0.0}" for bit in range(10)]
        lines.append(f"valid_{index} = {valid[index]}")
    lines += ["vddd_v = 1.8", "vin_over_v = 2.205", "vin_mid_v = 1.8052", "vin_under_v = 1.3", "out_max_v = 2.22"]
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, text, conversions=4):
    table = conversion(c2=[LATE_IN_H])
    # four made-up conversions end to end, 10 us apart
    tables = []
    for index in range(conversions):
        shifted = dict(table)
        shifted["time"] = table["time"] + index * 10e-6
        tables.append(shifted)
    merged = {name: np.concatenate([part[name] for part in tables]) for name in table}
    write(tmp_path / "caps.dat", merged)
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_codes_and_difference(tmp_path, capsys):
    assert overrange.main(["overrange", str(run_folder(tmp_path, log_text()))]) == 0
    out = capsys.readouterr().out
    assert "code_over = 1022" in out
    assert "code_under = 0" in out
    assert "mid_diff_lsb = 1" in out
    assert "cap_end_max_v = 1.84" in out


def test_difference_sign_follows_the_order(tmp_path, capsys):
    overrange.main(["overrange", str(run_folder(tmp_path, log_text(codes=(1022, 499, 0, 497))))])
    assert "mid_diff_lsb = -2" in capsys.readouterr().out


def test_a_conversion_read_without_valid_fails(tmp_path):
    with pytest.raises(MeasureError):
        overrange.main(["overrange", str(run_folder(tmp_path, log_text(valid=(1.8, 1.8, 0.0, 1.8))))])


def test_missing_bits_or_phase_ends_fail(tmp_path):
    text = "\n".join(line for line in log_text().split("\n") if not line.startswith("bit9_3"))
    with pytest.raises(MeasureError):
        overrange.main(["overrange", str(run_folder(tmp_path, text))])
    with pytest.raises(MeasureError):
        overrange.main(["overrange", str(run_folder(tmp_path, log_text(), conversions=1))])
