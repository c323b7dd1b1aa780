#!/usr/bin/env python3
"""The code of vin from the column on transistors and from the error model fed by block decks, at one corner."""

import json
import os
import sys
from pathlib import Path

from model import ModelError, ParameterError, convert
from tools.blockdecks import DeckError, Runner, conversion, gather
from tools.codes import ideal_code
from tools.measures import MeasureError


def vin_from(environment):
    text = environment.get("SIGNOFF_VIN")
    if text is None:
        raise MeasureError("SIGNOFF_VIN is not set, so there is no input to convert")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VIN = {text!r} is not a number") from None


def main():
    vin = vin_from(os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    transistor_code, conversion_seconds = conversion(folder, header, netlist, vin)
    runner = Runner(folder, header, netlist)
    params = gather(runner)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    model_code = int(convert(vin, params))

    print(f"code_transistor = {transistor_code}")
    print(f"code_model = {model_code}")
    print(f"code_ideal = {ideal_code(vin)}")
    print(f"code_diff_lsb = {model_code - transistor_code}")
    print(f"convert_cpu_s = {conversion_seconds:.4g}")
    print(f"decks_cpu_s = {sum(runner.cpu.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, MeasureError, ParameterError, ModelError, OSError, KeyError) as error:
        print(f"Error: agree: {error}", file=sys.stderr)
        sys.exit(1)
