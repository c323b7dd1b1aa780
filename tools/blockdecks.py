"""Block decks that feed the error model, run at signoff's corner and sample."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import load_params
from model import run as run_model
from tools import cap_ratio, capstress, codes, cvfit
from tools.measures import MeasureError, read_values

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
LIST_PARAM = re.compile(r"^\s*\.param\s+\w+\s*=\s*[^\s'{=]+(?:\s+[^\s=]+)+\s*$", re.IGNORECASE)

# The SPICE settings that signoff gives its own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Comparator search: the trips deck's strobes, and the widest bracket of a trip
# point that the search may leave. Its last steps are under 1 mV, so a wider
# bracket means that it never came near the trip point. With OUT settled the
# bracket is 0.4 to 0.8 mV, and an amplifier that settles ten times too slowly
# leaves 2.4 mV.
TRIP_RUNS = 9
TRIP_BRACKET_V = 5e-3

# Decisions within this of each other may come out in either order, because
# OUT still moves by a few uV/ns at a strobe
TRIP_OVERLAP_V = 0.5e-3
# The trips deck prints OUT in mV from these nominal taps
TAP_HIGH, TAP_LOW = 1.9, 1.7
TRIP_RUN = re.compile(r"^run (\d+): comp_hi at (\S+) mV gives (\S+), comp_lo at (\S+) mV gives (\S+)$", re.MULTILINE)

# cap_ratio and sum_cap hold the gates at 1.8 V and SUM at 0.4 V
CAP_BIAS_V = 1.4

# Length of a hold phase, from s1v closing to its opening
HOLD_US = 1.0

GAIN_LEVELS = {"1p4": 1.4, "1p5": 1.5, "1p6": 1.6, "1p8": 1.8, "2p0": 2.0, "2p1": 2.1, "2p2": 2.2}
STEP_NAMES = ["vin_v", "out_f_v", "out_h1_v", "out_h2_v", "vrh_v", "vrl_v", "vsum_v", "start_v", "raw_v", "drift_v",
              "settled_v", "t_end_us", "t_middle_us", "t_settled_us"]


class DeckError(RuntimeError):
    pass


def spice_header(text):
    """signoff's header without the .param lines of a condition that is a list, such as inputs.

    Such a list is meant for the command (SIGNOFF_INPUTS), and ngspice refuses
    it as a parameter.
    """
    lines = text.split("\n")
    return "\n".join(line for line in lines if not (PARAM.match(line) and LIST_PARAM.match(line)))


def compose(deck, header, netlist, params=None):
    """A deck ready to run: its title, signoff's header and netlist, its body, then the header's parameters again.

    The body's own .param defaults come after the header, so the header's
    parameters are repeated at the end, where the last value wins, and params
    overrides both. The deck's .include lines are made absolute.
    """
    deck = Path(deck)
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            line = f".include {(deck.parent / match[1]).resolve()}"
        body.append(line)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    header_text = spice_header(Path(header).read_text())
    again = [line for line in header_text.split("\n") if PARAM.match(line)]
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], header_text, f".include {netlist}", *body, *again, *extra, ".end", ""])


def run(name, text, folder):
    """Runs one deck with ngspice in its own folder and returns its log and the CPU seconds it took."""
    folder = Path(folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}; see {folder / (name + '.log')}")
    for line in log.split("\n"):
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise DeckError(f"{name}: {line.strip()}; see {folder / (name + '.log')}")
    return log, seconds


class Runner:
    """Runs the block decks at one corner and sample, and gathers the model's parameters."""

    def __init__(self, folder, header, netlist, report=print):
        self.folder, self.header, self.netlist, self.report = Path(folder), header, netlist, report
        self.cpu = {}

    def deck(self, name, path, params=None):
        log, seconds = run(name, compose(ROOT / path, self.header, self.netlist, params), self.folder)
        self.cpu[name] = seconds
        return log

    def capacitor_curve(self):
        self.deck("cv", "benches/cv.sp")
        volts, caps = cvfit.read_sweep(self.folder / "cv" / "cv.dat")
        c0, a1, a2 = cvfit.fit(volts, caps)
        return {"a1": a1, "a2": a2, "unit_c0": c0}

    def capacitors(self):
        log = self.deck("caps", "benches/cap_ratio.sp")
        caps = cap_ratio.capacitances(read_values(log, cap_ratio.NAMES))
        cap_ratio.ratio_errors(caps)
        values = read_values(self.deck("sum_cap", "benches/model/sum_cap.sp"), ["q_sum_pc", "sum_step_v"])
        return sum_capacitance(values, caps)

    def gain(self):
        log = self.deck("gain", "benches/amp_dc.sp")
        values = read_values(log, [f"gain_{tag}_db" for tag in GAIN_LEVELS])
        return {"gain_out_v": list(GAIN_LEVELS.values()), "gain_db": [values[f"gain_{tag}_db"] for tag in GAIN_LEVELS]}

    def trips(self):
        return trip_points(self.deck("trips", "benches/model/trips.sp"))

    def step(self):
        return read_values(self.deck("step", "benches/model/step.sp"), [name.lower() for name in STEP_NAMES])

    def noise(self):
        values = read_values(self.deck("noise", "benches/noise.sp"), ["amp_out_uv", "temperature_k"])
        return {"amp_noise_v": values["amp_out_uv"] * 1e-6, "temp_c": values["temperature_k"] - 273.15}


def sum_capacitance(values, caps):
    """C1a, C1b and C2 in F from the cap_ratio figures (fF), and c_sum, SUM's charge per volt less theirs.

    SUM rising draws charge from its holding source, the opposite sign to a gate step.
    """
    step = values["sum_step_v"]
    if not 5e-3 < step < 0.05:
        raise MeasureError(f"SUM stepped {step * 1e3:.4g} mV, not the bench's 20 mV")
    total = -values["q_sum_pc"] / step * 1e-12
    array = {name: caps[name] * 1e-15 for name in ("c1a", "c1b", "c2")}
    c_sum = total - sum(array.values())
    if not 0 <= c_sum < total / 2:
        raise MeasureError(f"SUM's own capacitance came out at {c_sum * 1e15:.4g} fF of {total * 1e15:.4g} fF")
    return {**array, "c_sum": c_sum}


def trip_points(log):
    """Both comparators' trip points at OUT from the trips deck's log, which must show every strobe of the search.

    Each trip point lies halfway between the highest level that gave 0 and
    the lowest that gave 1. The two may overlap by TRIP_OVERLAP_V at most.
    """
    runs = TRIP_RUN.findall(log)
    if [int(run[0]) for run in runs] != list(range(TRIP_RUNS)):
        raise MeasureError(f"the comparator search made runs {[run[0] for run in runs]}, not 0 to {TRIP_RUNS - 1}")
    trips = {}
    for name, tap, level_at, decision_at in (("trip_hi", TAP_HIGH, 1, 2), ("trip_lo", TAP_LOW, 3, 4)):
        levels = {"0": [], "1": []}
        for run in runs:
            if run[decision_at] not in levels:
                raise MeasureError(f"{name}: run {run[0]} gave {run[decision_at]}, not a clean 0 or 1")
            try:
                level = tap + float(run[level_at]) * 1e-3
            except ValueError:
                raise MeasureError(f"{name}: run {run[0]} read OUT as {run[level_at]}") from None
            if not math.isfinite(level):
                raise MeasureError(f"{name}: run {run[0]} read OUT as {run[level_at]}")
            levels[run[decision_at]].append(level)
        if not levels["0"] or not levels["1"]:
            raise MeasureError(f"{name}: every strobe gave the same decision, so the trip point is outside the search")
        below, above = max(levels["0"]), min(levels["1"])
        if below - above > TRIP_OVERLAP_V:
            raise MeasureError(f"{name}: OUT at {below:.6f} V gave 0 but {above:.6f} V gave 1")
        if above - below > TRIP_BRACKET_V:
            raise MeasureError(f"{name}: the search left {(above - below) * 1e3:.3g} mV between 0 and 1")
        trips[name] = (below + above) / 2
    return trips


def settling(step):
    """Settling share and drift over one phase from the step deck, read as the settle bench reads its cases.

    The drift over the last 2 us is carried back to the end of the phase as a
    straight line, so the step ends at the drift-corrected final value.
    """
    t_end, t_middle, t_settled = step["t_end_us"], step["t_middle_us"], step["t_settled_us"]
    if not t_end < t_middle < t_settled:
        raise MeasureError(f"read times {t_end}, {t_middle}, {t_settled} us are out of order")
    rate = step["drift_v"] / (t_settled - t_middle)
    back = rate * (t_settled - t_end)
    size = step["settled_v"] - back - step["start_v"]
    if abs(size) < 0.1:
        raise MeasureError(f"the A(2) step is only {size * 1e3:.1f} mV")
    if not all(math.isfinite(value) for value in (rate, size)):
        raise MeasureError("the step is not finite")
    return {"settle_share": (step["raw_v"] + back) / size, "drift_v": rate * HOLD_US}



def conversion(folder, header, netlist, vin, name="convert"):
    """One conversion of vin by the column and its controller, as the convert bench runs it, in folder/name.

    Returns the code, the largest capacitor voltage at a phase end and at its
    transient peak, and the CPU seconds.
    """
    folder = Path(folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    program = ROOT / "build" / "boucla_ctrl_cosim.vvp"
    if not program.is_file():
        raise DeckError(f"{program} is missing, so make rtl has not run")

    # d_cosim gets a short relative path to its own copy of the program
    (folder / "ctrl.vvp").write_bytes(program.read_bytes())
    cosim = (ROOT / "benches/ctrl_cosim.inc").read_text()
    (folder / "ctrl_cosim.inc").write_text(cosim.replace("$ROOT/build/boucla_ctrl_cosim.vvp", "./ctrl.vvp"))
    text = compose(ROOT / "benches/convert.sp", header, netlist, {"vin": vin})
    text = text.replace(f".include {ROOT / 'benches/ctrl_cosim.inc'}", ".include ctrl_cosim.inc")

    log, seconds = run(name, text, folder.parent)
    values = read_values(log, [f"bit{bit}" for bit in range(codes.BITS + 1)] + ["valid_level", "vddd_v"])
    code, end_max, peak = codes.read_conversion(values, capstress.read_table(folder / "caps.dat"))
    return code, end_max, peak, seconds


def unit_scale(a1, a2):
    """C(V) / C0 at the cap_ratio and sum_cap bias, 1.4 V across each capacitor."""
    volts = CAP_BIAS_V
    return 1 + a1 * volts + a2 * volts ** 2


def fit_offsets(params, step):
    """offset_f_v, offset_a1_v and offset_a_v that make the model's residues equal the step deck's.

    The deck samples VRM, so D(1) = D(2) = 1. Each offset is the deck's OUT less
    the model's where the comparators read it, at the end of F, in H(1) and in
    H(2), taken in that order with the offsets found so far.
    """
    vin = np.array([step["vin_v"]])
    found = {"offset_f_v": 0.0, "offset_a1_v": 0.0, "offset_a_v": 0.0}
    readings = (("offset_f_v", "out_f_v"), ("offset_a1_v", "out_h1_v"), ("offset_a_v", "out_h2_v"))
    for index, (name, reading) in enumerate(readings):
        conversion = run_model(vin, load_params({**params, **found}))
        residues = np.concatenate((conversion.out_transfer, conversion.out_hold[0]))
        if index and conversion.digits[0, index - 1] != 1:
            raise MeasureError(f"the model takes D({index}) = {conversion.digits[0, index - 1]} at VRM, "
                               "where the deck uses 1")
        found[name] = step[reading] - residues[index]
    return {name: float(value) for name, value in found.items()}


def gather(runner):
    """Every parameter of the model from the block decks, at the runner's corner and sample."""
    curve = runner.capacitor_curve()
    scale = unit_scale(curve["a1"], curve["a2"])
    caps = runner.capacitors()
    step = runner.step()
    params = {
        "vrh": step["vrh_v"], "vrl": step["vrl_v"], "vsum": step["vsum_v"],
        "c1a": caps["c1a"] / scale, "c1b": caps["c1b"] / scale, "c2": caps["c2"] / scale,
        "a1": curve["a1"], "a2": curve["a2"], "c_sum": caps["c_sum"],
        **runner.gain(), **runner.trips(), **settling(step), **runner.noise(),
        "offset_f_v": 0.0, "offset_a1_v": 0.0, "offset_a_v": 0.0,
    }
    params.update(fit_offsets(params, step))
    return {name: float(value) if not isinstance(value, list) else [float(item) for item in value]
            for name, value in params.items()}
