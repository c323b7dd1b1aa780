"""Figures and waveforms of one sign-off run folder, read for the datasheet's plots."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools.codes import ideal_code
from tools.measures import MeasureError, read_values as read_printed

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# A condition's value may be a list separated by spaces (inputs=1.4123 1.8052).
WHERE = re.compile(r"(?P<corner>\w+)(?P<at>(?: \w+=[^\s,=]+(?: (?!sample )[^\s,=]+)*)*)(?: sample (?P<sample>\d+))?")
CONDITION = re.compile(r"(\w+)=([^\s,=]+(?: (?!sample )[^\s,=]+)*)")

CODE_ROW = "convert_tt"
AGREE_ROW = "agree"
AGREE_INPUT = re.compile(r"^vin_(\d+)_v\s*=", re.MULTILINE)
DNL_ROW = "dnl"
DNL_FILE = "linearity.csv"
DNL_COLUMNS = ["code", "dnl_split_lsb", "inl_split_lsb", "dnl_nonsplit_lsb", "inl_nonsplit_lsb"]
LOOP_ROW = "amp_pm"
LOOP_PHASES = ("f", "a", "h")
SETTLE_ROW = "settle"
SETTLE_FILE = "settle_out.txt"
SETTLE_CASES = ("out_d2", "out_d0", "out_top")


class PlotDataError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str | None
    at: dict
    sample: int | None

    @property
    def folder(self):
        """The run's folder under spec/BENCH, as signoff names it (tt vin=1.5 sample 3 gives tt_vin_1.5_sample_3)."""
        return re.sub(r"[ =]", "_", self.where)


def read_table(path, columns, least):
    """The lines of a CSV file with exactly these columns and at least `least` lines, as dicts."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            header = reader.fieldnames
    except OSError as error:
        raise PlotDataError(f"{path}: {error.strerror}") from None
    if header != columns or len(lines) < least:
        raise PlotDataError(f"{path}: expected a header {','.join(columns)} and at least {least} line(s)")
    return lines


def read_values(path):
    """Every line of a run's spec/values.csv as a Figure."""
    path = Path(path)
    lines = read_table(path, VALUES_COLUMNS, 1)

    figures = []
    for line in lines:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise PlotDataError(f"{path}: row {line['row']} has the value {line['value']!r}") from None
        if not math.isfinite(value):
            raise PlotDataError(f"{path}: row {line['row']} at {line['where']} is {value}")
        where = line["where"] or ""
        parsed = WHERE.fullmatch(where)
        corner, at, sample = None, {}, None
        if parsed:
            corner = parsed["corner"]
            at = dict(CONDITION.findall(parsed["at"]))
            sample = int(parsed["sample"]) if parsed["sample"] else None
        figures.append(Figure(line["row"], where, value, line["unit"], line["netlist"], corner, at, sample))
    return figures


def of_row(figures, row):
    return [figure for figure in figures if figure.row == row]


def worst(figures, row, lowest=False):
    """The figure of a row with the largest magnitude, or the lowest value; on a tie, the first."""
    found = [figure for figure in of_row(figures, row) if figure.corner is not None]
    if not found:
        raise PlotDataError(f"the run has no figure of row {row}")
    if lowest:
        return min(found, key=lambda figure: figure.value)
    return max(found, key=lambda figure: abs(figure.value))


def input_volts(figure):
    try:
        return float(figure.at["vin"])
    except (KeyError, ValueError):
        raise PlotDataError(f"row {figure.row} at {figure.where!r} names no input level") from None


def by_corner(points):
    """{corner: (inputs, values)} from {(corner, vin): value}, in order of input."""
    result = {}
    for corner in dict.fromkeys(corner for corner, _ in points):
        inputs = sorted(vin for key_corner, vin in points if key_corner == corner)
        result[corner] = (np.array(inputs), np.array([points[corner, vin] for vin in inputs]))
    return result


def agree_codes(run, figures):
    """{(corner, vin): (transistor code, model code)} from the log of every agree run; empty when agree was not run."""
    points = {}
    for figure in of_row(figures, AGREE_ROW):
        log = Path(run, "spec", "agree", figure.folder, "command.log")
        try:
            text = log.read_text()
        except OSError as error:
            raise PlotDataError(f"{log}: {error.strerror}") from None
        indices = sorted(int(index) for index in AGREE_INPUT.findall(text))
        if not indices or indices != list(range(1, len(indices) + 1)):
            raise PlotDataError(f"{log}: the inputs are numbered {indices}, not from 1 on")
        names = [f"{stem}_{index}" for index in indices for stem in ("vin", "code_transistor", "code_model")]
        names = [name + "_v" if name.startswith("vin") else name for name in names]
        try:
            values = read_printed(text, names)
        except MeasureError as error:
            raise PlotDataError(f"{log}: {error}") from None
        for index in indices:
            points[figure.corner, values[f"vin_{index}_v"]] = (values[f"code_transistor_{index}"],
                                                               values[f"code_model_{index}"])
    return points


def code_errors(run, figures):
    """Transistor code less ideal code, {corner: (inputs, errors)}, from convert_tt and agree's conversions.

    Mismatch samples are left out. A typical input that both carry is kept
    once, and the two must agree, because they run the same deck.
    """
    points = {}
    for figure in of_row(figures, CODE_ROW):
        if figure.sample is None:
            points[figure.corner, input_volts(figure)] = figure.value
    for (corner, vin), (transistor, _) in agree_codes(run, figures).items():
        error = transistor - ideal_code(vin)
        if (corner, vin) in points and points[corner, vin] != error:
            raise PlotDataError(f"convert and agree give code errors of {points[corner, vin]:g} and {error:g} "
                                f"at {corner}, {vin} V")
        points[corner, vin] = error
    if not points:
        raise PlotDataError(f"the run has no figure of row {CODE_ROW} and no agree run")
    return by_corner(points)


def model_code_errors(run, figures):
    """Model code less ideal code from the agree runs, {corner: (inputs, errors)}; empty when agree was not run."""
    points = {key: model - ideal_code(key[1]) for key, (_, model) in agree_codes(run, figures).items()}
    return by_corner(points)


def read_columns(path, names):
    """Named columns of an ngspice wrdata file with a header line (wr_vecnames, wr_singlescale)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotDataError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise PlotDataError(f"{path}: a header and at least two lines are needed")
    header, body = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotDataError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    if any(len(line) != len(header) for line in body):
        raise PlotDataError(f"{path}: a line does not have {len(header)} fields")
    try:
        table = np.array(body, dtype=float)
    except ValueError:
        raise PlotDataError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(table)):
        raise PlotDataError(f"{path}: a field is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotDataError(f"{path}: the scale {header[0]} does not rise")
    return {name: table[:, header.index(name)] for name in names}


def loop_response(run, corner):
    """{phase: (hertz, gain_db, phase_deg)} of the loop at OUT = 1.8 V, from amp_loop's files."""
    result = {}
    for phase in LOOP_PHASES:
        columns = read_columns(Path(run, "spec", "amp_loop", corner, f"loop_{phase}_1p8.txt"),
                               ["frequency", "magnitude", "phase_deg"])
        if np.any(columns["magnitude"] <= 0):
            raise PlotDataError(f"amp_loop {corner} phase {phase}: a loop gain is not positive")
        result[phase] = (columns["frequency"], 20 * np.log10(columns["magnitude"]), columns["phase_deg"])
    return result


def settle_waveforms(run, corner):
    """Time in us, each case's OUT, and the time at which settle reads the end of the phase."""
    folder = Path(run, "spec", "settle", corner)
    columns = read_columns(folder / SETTLE_FILE, ["time", *SETTLE_CASES])
    try:
        end = read_printed((folder / "run.log").read_text(), ["t_end_us"])["t_end_us"]
    except OSError as error:
        raise PlotDataError(f"{folder / 'run.log'}: {error.strerror}") from None
    except MeasureError as error:
        raise PlotDataError(f"{folder / 'run.log'}: {error}") from None
    return columns["time"] * 1e6, {case: columns[case] for case in SETTLE_CASES}, end


def read_dnl(path):
    """The model's DNL and INL against code, split and non-split, as arrays."""
    path = Path(path)
    lines = read_table(path, DNL_COLUMNS, 2)
    try:
        table = np.array([[float(line[name]) for name in DNL_COLUMNS] for line in lines])
    except (TypeError, ValueError):
        raise PlotDataError(f"{path}: a field is empty or not a number") from None
    if not np.all(np.isfinite(table)):
        raise PlotDataError(f"{path}: a field is not finite")
    codes = table[:, 0]
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0):
        raise PlotDataError(f"{path}: the codes are not whole numbers in rising order")
    return {name: table[:, index] for index, name in enumerate(DNL_COLUMNS)}


def worst_dnl(run, figures):
    """The dnl figure of the worst corner and seed, and the model's curves from its run folder."""
    figure = worst(figures, DNL_ROW)
    return figure, read_dnl(Path(run, "spec", "model_dnl", figure.folder, DNL_FILE))
