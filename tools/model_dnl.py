#!/usr/bin/env python3
"""DNL, INL and the non-split ratio of the error model, fed by block decks at signoff's corner and sample, with the oxide term drawn for that sample."""

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

from model import ModelError, ParameterError, evaluate, input_noise, linearity, load_params, transitions
from model import oxide
from model.__main__ import summary, write_linearity
from tools.blockdecks import ROOT, DeckError, Runner, gather
from tools.measures import MeasureError

ARRAY_NETLIST = ROOT / "cells" / "boucla_capdac.spice"


def input_offset(column):
    """The input-referred offset in V: how far the offsets and drift move the code edges down, on average over every edge."""
    bare = dataclasses.replace(column, offset_f_v=0.0, offset_a1_v=0.0, offset_a_v=0.0, drift_v=0.0)
    return float((transitions(bare) - transitions(column)).mean())


def oxide_figures(measured, errors, drawn):
    """Ratio errors as measured, as drawn from the oxide term alone, and the two together, in percent."""
    figures = {"oxide_units": drawn}
    moved = oxide.apply(measured, errors)
    ratios = {"": oxide.ratio_errors(*(measured[name] for name in oxide.CAPACITORS)),
              "total_": oxide.ratio_errors(*(moved[name] for name in oxide.CAPACITORS))}
    if drawn:
        weights = {name: measured[name] for name in ("c1a", "c1b")}
        c1 = sum(weights.values())
        ratios["oxide_"] = {
            "c1a_c1b_pct": ((1 + errors["c1a"]) / (1 + errors["c1b"]) - 1) * 100,
            "c1_c2_pct": (sum(weight * (1 + errors[name]) for name, weight in weights.items()) / c1
                          / (1 + errors["c2"]) - 1) * 100,
        }
    for prefix, values in ratios.items():
        figures.update({prefix + name: value for name, value in values.items()})
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = oxide.seed_from(os.environ)
    units = oxide.read_netlist(ARRAY_NETLIST)
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    measured = gather(runner)

    # oxide term, one draw per unit
    errors = oxide.draw(units, seed)
    params = oxide.apply(measured, errors)
    (folder / "params_decks.json").write_text(json.dumps(measured, indent=1) + "\n")
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    start = time.process_time()
    column = load_params(params)
    evaluation = evaluate(column)
    write_linearity(folder / "linearity.csv", evaluation)
    noise = input_noise(column)
    offset = input_offset(column)
    bare = linearity(transitions(load_params(measured))).dnl_max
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
        "dnl_no_oxide_lsb": bare,
        **oxide_figures(measured, errors, len(units) if seed is not None else 0),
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
