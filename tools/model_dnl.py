#!/usr/bin/env python3
"""DNL, INL and the non-split ratio of the error model, fed by block decks at signoff's corner and sample."""

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

from model import ModelError, ParameterError, evaluate, input_noise, load_params, transitions
from model.__main__ import summary, write_linearity
from tools.blockdecks import DeckError, Runner, gather
from tools.measures import MeasureError


def input_offset(column):
    """The input-referred offset in V: how far the offsets and drift move the code edges down, on average over every edge."""
    bare = dataclasses.replace(column, offset_f_v=0.0, offset_a1_v=0.0, offset_a_v=0.0, drift_v=0.0)
    return float((transitions(bare) - transitions(column)).mean())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    params = gather(runner)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    start = time.process_time()
    column = load_params(params)
    evaluation = evaluate(column)
    write_linearity(folder / "linearity.csv", evaluation)
    noise = input_noise(column)
    offset = input_offset(column)
    model_seconds = time.process_time() - start

    figures = {
        **summary(evaluation, noise),
        "trip_hi_mv": (column.trip_hi - column.vrm) * 1e3,
        "trip_lo_mv": (column.trip_lo - column.vrm) * 1e3,
        "offset_in_mv": offset * 1e3,
        "offset_f_mv": column.offset_f_v * 1e3,
        "offset_a1_mv": column.offset_a1_v * 1e3,
        "offset_a_mv": column.offset_a_v * 1e3,
        "settle_share": column.settle_share,
        "drift_mv": column.drift_v * 1e3,
        "c1a_c1b_pct": (column.c1a / column.c1b - 1) * 100,
        "c1_c2_pct": (column.c1 / column.c2 - 1) * 100,
        "c_sum_ff": column.c_sum * 1e15,
        "gain_min_db": min(column.gain_db),
        "decks_cpu_s": sum(runner.cpu.values()),
        "model_cpu_s": model_seconds,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, MeasureError, ParameterError, ModelError, OSError, KeyError) as error:
        print(f"Error: model_dnl: {error}", file=sys.stderr)
        sys.exit(1)
