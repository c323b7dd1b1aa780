import re
from pathlib import Path

from tools import duty_power

ROOT = Path(__file__).resolve().parent.parent


def rtl_wake_clocks():
    match = re.search(r"localparam int WakeClocks = (\d+);", (ROOT / "rtl" / "boucla_ctrl.sv").read_text())
    assert match, "the controller no longer declares WakeClocks"
    return int(match[1])


def test_benches_wait_as_long_as_the_controller():
    clocks = rtl_wake_clocks()
    for deck in ("convert.sp", "overrange.sp"):
        match = re.search(r"^\.param wake_clocks=(\d+)$", (ROOT / "benches" / deck).read_text(), re.MULTILINE)
        assert match, f"{deck} has no wake_clocks"
        assert int(match[1]) == clocks, deck
    assert duty_power.WAKE_CLOCKS == clocks
