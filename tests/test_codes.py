import pytest

from tools import codes
from tools.measures import LSB, MeasureError
from tests.test_capstress import LATE_IN_H, conversion, write


@pytest.mark.parametrize("vin, code", [
    (1.8, 511), (1.8 + LSB, 512), (1.8 - LSB, 510), (1.8 + 0.49 * LSB, 511), (1.8 + 0.51 * LSB, 512),
    (1.4036, 4), (2.1952, 1017), (1.4, 0), (1.39, 0), (2.2, 1022), (2.5, 1022),
])
def test_ideal_code(vin, code):
    assert codes.ideal_code(vin) == code


def test_digits_shift_add():
    assert codes.digits_to_code([1] * 9) == 511
    assert codes.digits_to_code([2] * 9) == 1022
    assert codes.digits_to_code([0] * 9) == 0
    assert codes.digits_to_code([2, 0, 0, 0, 0, 0, 0, 0, 0]) == 512
    assert codes.digits_to_code([0, 0, 0, 0, 0, 0, 0, 0, 2]) == 2
    with pytest.raises(MeasureError):
        codes.digits_to_code([1, 3])


def test_bits_are_read_least_first():
    vddd = 1.8
    levels = [vddd, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    assert codes.code_from_levels(levels, vddd) == 1
    assert codes.code_from_levels(levels[::-1], vddd) == 512
    assert codes.code_from_levels([0.02, 1.79, 0.01, 1.81, 0, 0, 0, 0, 0, 0], vddd) == 10


@pytest.mark.parametrize("levels", [[0.9] + [0] * 9, [0] * 9, [0] * 11])
def test_bad_levels_are_refused(levels):
    with pytest.raises(MeasureError):
        codes.code_from_levels(levels, 1.8)


def test_power_counts_sourced_current_as_positive():
    assert codes.power_watts([(3.3, -30e-6)]) == pytest.approx(99e-6)
    assert codes.power_watts([(3.3, -30e-6), (2.2, -4e-6), (1.4, 4e-6)]) == pytest.approx(99e-6 + 8.8e-6 - 5.6e-6)


def log_text(code, vin=1.8, valid=True):
    lines = [f"bit{bit} = {1.8 if code >> bit & 1 else 0.0}" for bit in range(11)]
    lines.append(f"valid_level = {1.8 if valid != 'low' else 0.0}")
    lines += [f"vin_v = {vin}", "vdd_v = 3.3", "vddd_v = 1.8", "vrh_v = 2.2", "vrl_v = 1.4", "vsum_v = 0.4",
              "i_avdd = -3e-05", "i_vrh = -4e-06", "i_vrl = 4e-06", "i_vsum = 1e-07"]
    if valid is False:
        lines[3] = "bit3 = failed"
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, text):
    """A run's log with the capacitor waveforms beside it."""
    write(tmp_path / "caps.dat", conversion(c2=[LATE_IN_H]))
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_main_prints_error_and_power(tmp_path, capsys):
    path = run_folder(tmp_path, log_text(515, vin=1.8 + 3 * LSB))
    assert codes.main(["codes", str(path)]) == 0
    out = capsys.readouterr().out
    assert "code = 515" in out
    assert "error_lsb = 1" in out
    power = float(out.split("power_mw = ")[1].split()[0])
    assert power == pytest.approx((3.3 * 30e-6 + 2.2 * 4e-6 - 1.4 * 4e-6 - 0.4 * 1e-7) * 1e3)
    assert "cap_end_max_v = 1.84" in out
    assert "cap_peak_v = 1.84" in out


def test_main_fails_on_a_failed_or_missing_measure(tmp_path):
    path = run_folder(tmp_path, log_text(511, valid=False))
    with pytest.raises(MeasureError):
        codes.main(["codes", str(path)])
    path.write_text(log_text(511, valid="low"))
    with pytest.raises(MeasureError):
        codes.main(["codes", str(path)])
    path.write_text("bit0 = 0\n")
    with pytest.raises(MeasureError):
        codes.main(["codes", str(path)])


def test_main_fails_on_the_sign_bit_of_a_cds_result(tmp_path):
    path = run_folder(tmp_path, log_text(2048 - 5))
    with pytest.raises(MeasureError):
        codes.main(["codes", str(path)])


def test_main_fails_without_the_capacitor_waveforms(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(511))
    with pytest.raises(MeasureError):
        codes.main(["codes", str(path)])
