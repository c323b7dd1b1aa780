#!/usr/bin/env python3
"""Codes of a list of inputs from the column on transistors and from the error model fed by block decks, at one corner."""

import json
import math
import os
import sys
from pathlib import Path

from model import ModelError, ParameterError, convert, convert_cds
from tools.blockdecks import DeckError, Runner, conversion, gather
from tools.codes import ideal_code
from tools.measures import MeasureError, worst


def inputs_from(environment):
    """The input levels of SIGNOFF_INPUTS, one string of numbers separated by spaces."""
    text = environment.get("SIGNOFF_INPUTS")
    if text is None:
        raise MeasureError("SIGNOFF_INPUTS is not set, so there is no input to convert")
    try:
        levels = [float(word) for word in text.split()]
    except ValueError:
        raise MeasureError(f"SIGNOFF_INPUTS = {text!r} is not a list of numbers separated by spaces") from None
    if not levels:
        raise MeasureError("SIGNOFF_INPUTS is empty")
    if not all(math.isfinite(level) for level in levels):
        raise MeasureError(f"SIGNOFF_INPUTS = {text!r} holds a level that is not finite")
    return levels


# The cds bench's full swing, a bright pixel: reset level, then signal level
CDS_SWING = (2.15, 1.45)


def cds_swing(params, reset=CDS_SWING[0], signal=CDS_SWING[1]):
    """The model's CDS result for one reset and signal level, and that result less the ideal difference."""
    result = int(convert_cds([reset], [signal], params)[0])
    return result, result - (ideal_code(reset) - ideal_code(signal))


def summary(results):
    """The figures over every input, from (vin, transistor code, model code, end max, peak) tuples.

    code_diff_lsb is the model's code less the transistors' and error_lsb the
    transistors' code less the ideal one, each the signed value of largest
    magnitude.
    """
    if not results:
        raise MeasureError("no input was converted")
    return {
        "code_diff_lsb": worst(model - transistor for _, transistor, model, _, _ in results),
        "error_lsb": worst(transistor - ideal_code(vin) for vin, transistor, _, _, _ in results),
        "cap_end_max_v": max(end_max for *_, end_max, _ in results),
        "cap_peak_v": max(peak for *_, peak in results),
    }


def main():
    levels = inputs_from(os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Transistor conversions, one after another
    conversions, convert_seconds = [], 0.0
    for index, vin in enumerate(levels, 1):
        code, end_max, peak, seconds = conversion(folder, header, netlist, vin, f"convert_{index}")
        conversions.append((vin, code, end_max, peak))
        convert_seconds += seconds

    # Model from the block decks
    runner = Runner(folder, header, netlist)
    params = gather(runner)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    results = [(vin, code, int(convert(vin, params)), end_max, peak) for vin, code, end_max, peak in conversions]

    for index, (vin, transistor, model, end_max, peak) in enumerate(results, 1):
        print(f"vin_{index}_v = {vin:.6g}")
        print(f"code_transistor_{index} = {transistor}")
        print(f"code_model_{index} = {model}")
        print(f"code_ideal_{index} = {ideal_code(vin)}")
        print(f"cap_end_max_{index}_v = {end_max:.6g}")
        print(f"cap_peak_{index}_v = {peak:.6g}")
    figures = summary(results)
    swing, swing_error = cds_swing(params)
    print(f"cds_swing_model = {swing}")
    print(f"cds_swing_model_error_lsb = {swing_error}")
    print(f"code_diff_lsb = {figures['code_diff_lsb']}")
    print(f"error_lsb = {figures['error_lsb']}")
    print(f"cap_end_max_v = {figures['cap_end_max_v']:.6g}")
    print(f"cap_peak_v = {figures['cap_peak_v']:.6g}")
    print(f"convert_cpu_s = {convert_seconds:.4g}")
    for name, seconds in runner.cpu.items():
        print(f"{name}_cpu_s = {seconds:.4g}")
    print(f"decks_cpu_s = {sum(runner.cpu.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, MeasureError, ParameterError, ModelError, OSError, KeyError) as error:
        print(f"Error: agree: {error}", file=sys.stderr)
        sys.exit(1)
