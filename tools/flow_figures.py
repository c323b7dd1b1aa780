#!/usr/bin/env python3
"""Slacks and routing violations of the controller's routed layout, after a run of its OpenROAD flow."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "boucla_ctrl" / "base"
LIBRARY = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

# Must match SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
SLACKS = ("setup_slack_ns", "hold_slack_ns")
VIOLATIONS = "route_violations"

# OpenSTA gives 1e30 as the slack of a corner with no path
UNTIMED = 1e29

LINE = re.compile(r"^([a-z_]+) = (\S+)$")


class FlowError(RuntimeError):
    pass


def parse_report(text, names):
    """The figures of one report, in which every line must be NAME = NUMBER and every name must appear once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or match[1] not in names:
            raise FlowError(f"line {number} is not a known figure: {line.strip()!r}")
        name, value = match[1], match[2]
        if name in found:
            raise FlowError(f"{name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise FlowError(f"{name} = {value} is not finite, so nothing was timed")
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no value for {', '.join(missing)}")
    return found


def read_report(path, names):
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    try:
        return parse_report(text, names)
    except FlowError as error:
        raise FlowError(f"{path}: {error}") from None


def worst_corner(corners):
    """Each slack at the corner where it is smallest."""
    if not corners:
        raise FlowError("no corner was timed")
    return {name: min(figures[name] for figures in corners.values()) for name in SLACKS}


def figures(reports):
    """The three figures from the reports in one folder: a slack report for each corner and the route report."""
    corners = {corner: read_report(reports / f"{corner}.rpt", SLACKS) for corner in CORNERS}
    for corner, slacks in corners.items():
        for name, value in slacks.items():
            if abs(value) >= UNTIMED:
                raise FlowError(f"{name} = {value:g} at the {corner} corner, so no path was timed")
    result = worst_corner(corners)
    violations = read_report(reports / "route.rpt", (VIOLATIONS,))[VIOLATIONS]
    if violations < 0 or violations != int(violations):
        raise FlowError(f"{VIOLATIONS} = {violations} is not a count")
    result[VIOLATIONS] = int(violations)
    return result


def run(command, log, env=None):
    """Run a step with its output in log; a failure names the step and shows the end of the log."""
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {done.returncode} (log {log}):\n{tail}")


def openroad(script, out, **variables):
    env = dict(os.environ, TMPDIR="/tmp", FIGURES_RESULTS=str(RESULTS), FIGURES_OUT=str(out),
               **variables)
    command = ["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / script)]
    run(command, out.with_suffix(".log"), env)


def build():
    """Run the flow, then time the final database at each corner alone and check its routing."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set")
    reports = WORK / "figures"
    shutil.rmtree(reports, ignore_errors=True)
    reports.mkdir(parents=True)
    run([str(ROOT / "flow" / "run_flow.sh")], WORK / "flow.log")

    for corner, library in CORNERS.items():
        openroad("time_corner.tcl", reports / f"{corner}.rpt", FIGURES_LIB=str(Path(kit, LIBRARY, library)))
    openroad("check_route.tcl", reports / "route.rpt")
    return reports


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path,
                        help="read the reports in this folder and run nothing")
    arguments = parser.parse_args(argv)
    try:
        reports = arguments.reports or build()
        result = figures(reports)
    except (FlowError, OSError) as error:
        print(f"Error: flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result[VIOLATIONS]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
