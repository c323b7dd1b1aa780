"""Linearity, noise and codes of the modelled column, printed as `name = number`.

nonsplit_ratio is the non-split DAC's max |DNL| over the split DAC's. When the
split DAC's max |DNL| is below 1e-6 LSB (an ideal column), it is divided by
1e-6 LSB instead, so the ratio stays finite.
"""

import argparse
import csv
import sys

import numpy as np

from model.column import ModelError, convert, convert_cds
from model.linearity import LEVELS, evaluate
from model.noise import input_noise
from model.params import ParameterError, load_params


def parse_inputs(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise ModelError(f"--convert {text!r} is not a list of numbers") from None
    if not values:
        raise ModelError("--convert has no input")
    return np.array(values)


def parse_pairs(text):
    """RESET:SIGNAL pairs separated by commas, as two arrays."""
    try:
        pairs = [[float(level) for level in item.split(":")] for item in text.split(",")]
    except ValueError:
        raise ModelError(f"--cds {text!r} is not a list of RESET:SIGNAL pairs") from None
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise ModelError(f"--cds {text!r} is not a list of RESET:SIGNAL pairs")
    reset, signal = np.array(pairs).T
    return reset, signal


def write_linearity(path, evaluation):
    split, nonsplit = evaluation.split, evaluation.nonsplit
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("code", "dnl_split_lsb", "inl_split_lsb", "dnl_nonsplit_lsb", "inl_nonsplit_lsb"))
        for index, code in enumerate(LEVELS[:-1]):
            writer.writerow((int(code), f"{split.dnl[index]:.6g}", f"{split.inl[index]:.6g}",
                             f"{nonsplit.dnl[index]:.6g}", f"{nonsplit.inl[index]:.6g}"))


def summary(evaluation, noise):
    """The printed figures of one evaluation and its noise, by name."""
    return {
        "dnl_max_lsb": evaluation.split.dnl_max,
        "inl_max_lsb": evaluation.split.inl_max,
        "dnl_nonsplit_max_lsb": evaluation.nonsplit.dnl_max,
        "nonsplit_ratio": evaluation.nonsplit_ratio,
        "noise_in_mv": noise.total_v * 1e3,
        "noise_sampling_mv": noise.sampling_v * 1e3,
        "noise_cycles_mv": noise.cycles_ktc_v * 1e3,
        "noise_amp_mv": noise.amplifier_v * 1e3,
    }


def report(args):
    params = load_params(args.params)
    codes = convert(parse_inputs(args.convert), params) if args.convert is not None else None
    results = convert_cds(*parse_pairs(args.cds), params) if args.cds is not None else None
    evaluation = evaluate(params)
    noise = input_noise(params)

    for name, value in summary(evaluation, noise).items():
        print(f"{name} = {value:.6g}")
    if codes is not None:
        for index, code in enumerate(codes):
            print(f"code_{index} = {int(code)}")
    if results is not None:
        for index, result in enumerate(results):
            print(f"cds_{index} = {int(result)}")
    if args.linearity:
        write_linearity(args.linearity, evaluation)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.split("\n")[0])
    parser.add_argument("params", help="JSON file of the model parameters")
    parser.add_argument("--linearity", metavar="FILE.csv", help="write DNL and INL of every code")
    parser.add_argument("--convert", metavar="V1,V2,...",
                        help="also print the split DAC's code of each input")
    parser.add_argument("--cds", metavar="R1:S1,R2:S2,...",
                        help="also print the CDS result, reset code less signal code, of each pair")
    args = parser.parse_args(argv)
    try:
        report(args)
    except (ParameterError, ModelError, OSError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
