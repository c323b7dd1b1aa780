import pytest

from tools import flow_figures
from tools.flow_figures import FlowError, figures, main, parse_report, worst_corner


def write_reports(folder, slow, fast, route="route_violations = 0\n"):
    (folder / "slow.rpt").write_text(slow)
    (folder / "fast.rpt").write_text(fast)
    (folder / "route.rpt").write_text(route)
    return folder


SLOW = "setup_slack_ns = 21.7902\nhold_slack_ns = 0.4123\n"
FAST = "setup_slack_ns = 27.2499\nhold_slack_ns = 0.1067\n"


def test_a_known_report():
    assert parse_report("setup_slack_ns = 21.79\n\nhold_slack_ns = -0.25\n", flow_figures.SLACKS) == {
        "setup_slack_ns": 21.79, "hold_slack_ns": -0.25}


def test_setup_from_the_slow_corner_and_hold_from_the_fast_one(tmp_path):
    result = figures(write_reports(tmp_path, SLOW, FAST))
    assert result == {"setup_slack_ns": 21.7902, "hold_slack_ns": 0.1067, "route_violations": 0}


def test_the_worst_corner_whichever_order():
    small = {"setup_slack_ns": 1.0, "hold_slack_ns": 0.3}
    large = {"setup_slack_ns": 2.0, "hold_slack_ns": 0.6}
    expected = {"setup_slack_ns": 1.0, "hold_slack_ns": 0.3}
    assert worst_corner({"slow": small, "fast": large}) == expected
    assert worst_corner({"slow": large, "fast": small}) == expected
    with pytest.raises(FlowError):
        worst_corner({})


def test_printed_figures(tmp_path, capsys):
    reports = write_reports(tmp_path, SLOW, FAST, "route_violations = 3\n")
    assert main(["--reports", str(reports)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 21.7902", "hold_slack_ns = 0.1067", "route_violations = 3"]


@pytest.mark.parametrize("slow, route", [
    ("setup_slack_ns = 21.79\n", "route_violations = 0\n"),
    ("setup_slack_ns = 21.79\nhold_slack_ns = INF\n", "route_violations = 0\n"),
    ("setup_slack_ns = 21.79\nhold_slack_ns = 1e+30\n", "route_violations = 0\n"),
    ("setup_slack_ns = 21.79\nhold_slack_ns = 0.41 ns\n", "route_violations = 0\n"),
    ("setup_slack_ns = 21.79\nhold_slack_ns = 0.41\nhold_slack_ns = 0.5\n", "route_violations = 0\n"),
    (SLOW + "Error: STA-0001 cannot read\n", "route_violations = 0\n"),
    (SLOW, "route_violations = 1.5\n"),
    (SLOW, ""),
])
def test_a_garbled_report_fails(tmp_path, capsys, slow, route):
    reports = write_reports(tmp_path, slow, FAST, route)
    assert main(["--reports", str(reports)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Error: flow_figures:" in captured.err


def test_a_missing_report_fails(tmp_path, capsys):
    reports = write_reports(tmp_path, SLOW, FAST)
    (reports / "fast.rpt").unlink()
    assert main(["--reports", str(reports)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "fast.rpt" in captured.err


def test_a_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = tmp_path / "flow.sh"
    script.write_text("#!/bin/sh\necho routing failed\nexit 2\n")
    script.chmod(0o755)

    def failed_build():
        flow_figures.run([str(script)], tmp_path / "flow.log")

    monkeypatch.setattr(flow_figures, "build", failed_build)
    assert main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited with 2" in captured.err
    assert "routing failed" in captured.err
