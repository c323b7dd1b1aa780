#!/usr/bin/env python3
"""Datasheet plots of one sign-off run folder, written as small PNGs."""

import argparse
import io
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from tools import plot_data, results_table  # noqa: E402

SIZE = (6, 4)
DPI = 100
CORNER_STYLE = {"tt": ("tab:blue", "o"), "ss": ("tab:green", "s"), "ff": ("tab:red", "^")}
PHASE_NAMES = {"f": "F", "a": "A", "h": "H"}
CASE_NAMES = {"out_d2": "1.84 V, D = 2", "out_d0": "1.76 V, D = 0", "out_top": "1.80 V, D = 0"}


# How the titles name the run, from --name
RUN_NAME = {}


def source(figure, drawn):
    """Where a figure comes from, in the words of the results table."""
    if figure.row in (plot_data.DNL_ROW, plot_data.AGREE_ROW):
        return "model"
    if figure.row in drawn and figure.netlist == "schematic":
        return "extracted array, other blocks schematic"
    return figure.netlist


def finish(figure, axes, title, run, kind, path):
    source_line = textwrap.fill(f"{RUN_NAME.get('name') or 'run ' + str(run)}, {kind}", 75)
    axes[0].set_title(f"{title}\n{source_line}", fontsize=9)
    for each in axes:
        each.grid(True, linewidth=0.4, alpha=0.6)
        each.tick_params(labelsize=8)
    figure.tight_layout()

    # Every plot is written with a 64-colour palette, because a full-colour DNL
    # trace over a thousand codes comes out above 60 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path}")


def plot_loop(run, figures, drawn, out):
    corner_figure = plot_data.worst(figures, plot_data.LOOP_ROW, lowest=True)
    corner = corner_figure.corner
    response = plot_data.loop_response(run, corner)
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)

    for name, (hertz, gain_db, phase_deg) in response.items():
        gain.semilogx(hertz, gain_db, label=f"phase {PHASE_NAMES[name]}", linewidth=1)
        phase.semilogx(hertz, phase_deg, linewidth=1)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=7)

    title = f"Residue amplifier loop at OUT = 1.8 V, {corner} (lowest margin {corner_figure.value:.1f} deg)"
    finish(figure, (gain, phase), title, run, source(corner_figure, drawn), out / "boucla_loop.png")


def plot_settle(run, figures, drawn, out):
    corner_figure = plot_data.worst(figures, plot_data.SETTLE_ROW)
    corner = corner_figure.corner
    time_us, outputs, end_us = plot_data.settle_waveforms(run, corner)
    figure, axes = plt.subplots(figsize=SIZE)

    for case, volts in outputs.items():
        axes.plot(time_us, volts, label=CASE_NAMES[case], linewidth=1)
    axes.axvline(end_us, color="black", linestyle="--", linewidth=0.7, label="read as end of phase")
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("OUT (V)", fontsize=8)
    axes.legend(fontsize=7)

    title = f"OUT in the amplify phase, {corner} (worst error {corner_figure.value:.3g} LSB)"
    finish(figure, [axes], title, run, source(corner_figure, drawn), out / "boucla_settle.png")


def plot_code_error(run, figures, drawn, out):
    transistor = plot_data.code_errors(run, figures)
    model = plot_data.model_code_errors(run, figures)
    figure, axes = plt.subplots(figsize=SIZE)

    for corner, (inputs, errors) in transistor.items():
        color, marker = CORNER_STYLE.get(corner, ("tab:gray", "o"))
        axes.plot(inputs, errors, marker=marker, color=color, linewidth=0.8, markersize=4, label=f"transistors, {corner}")
    for corner, (inputs, errors) in model.items():
        color, marker = CORNER_STYLE.get(corner, ("tab:gray", "o"))
        axes.plot(inputs, errors, marker=marker, color=color, linestyle="none", markersize=7, fillstyle="none",
                  label=f"model, {corner}")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("VIN (V)", fontsize=8)
    axes.set_ylabel("code less ideal code (LSB)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)

    first = plot_data.of_row(figures, plot_data.CODE_ROW)[0]
    kind = source(first, drawn)
    kind += ", with the model's codes" if model else ", no model codes in this run"
    finish(figure, [axes], "Code error against input", run, kind, out / "boucla_code_error.png")


def plot_dnl(run, figures, out):
    worst, curves = plot_data.worst_dnl(run, figures)
    figure, (dnl, inl) = plt.subplots(2, 1, sharex=True, figsize=SIZE)

    codes = curves["code"]
    dnl.plot(codes, curves["dnl_nonsplit_lsb"], color="tab:orange", linewidth=0.6, label="non-split")
    dnl.plot(codes, curves["dnl_split_lsb"], color="tab:blue", linewidth=0.6, label="split")
    inl.plot(codes, curves["inl_nonsplit_lsb"], color="tab:orange", linewidth=0.8)
    inl.plot(codes, curves["inl_split_lsb"], color="tab:blue", linewidth=0.8)
    dnl.set_ylabel("DNL (LSB)", fontsize=8)
    inl.set_ylabel("INL (LSB)", fontsize=8)
    inl.set_xlabel("code", fontsize=8)
    dnl.legend(fontsize=7)

    seed = f" seed {worst.sample}" if worst.sample is not None else ""
    title = f"DNL and INL, split and non-split, {worst.corner}{seed} (largest |DNL| {worst.value:.3g} LSB)"
    finish(figure, (dnl, inl), title, run, "model", out / "boucla_dnl.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/boucla")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--name", help="how the titles name the run, such as 'CI run of 1b968c8' (default: its folder)")
    parser.add_argument("--config", nargs="+", default=["signoff/boucla.limits.toml", "signoff/boucla.toml"])
    options = parser.parse_args(argv[1:])
    RUN_NAME["name"] = options.name

    figures = plot_data.read_values(options.run / "spec" / "values.csv")
    drawn = results_table.drawn_rows(options.config)
    options.out.mkdir(parents=True, exist_ok=True)

    plot_loop(options.run, figures, drawn, options.out)
    plot_settle(options.run, figures, drawn, options.out)
    plot_code_error(options.run, figures, drawn, options.out)
    if plot_data.of_row(figures, plot_data.DNL_ROW):
        plot_dnl(options.run, figures, options.out)
    else:
        print(f"no DNL plot: {options.run} has no figure of row {plot_data.DNL_ROW}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (plot_data.PlotDataError, results_table.TableError, OSError) as error:
        print(f"Error: plots: {error}", file=sys.stderr)
        sys.exit(1)
