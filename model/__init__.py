"""Error and noise model of the Boucla column, by charge conservation on SUM."""

from model.column import Conversion, ModelError, convert, convert_cds, reference_charges, run
from model.linearity import Evaluation, Linearity, evaluate, linearity, transitions
from model.noise import Noise, input_noise
from model.params import ParameterError, Params, load_params

__all__ = [
    "Conversion", "Evaluation", "Linearity", "ModelError", "Noise", "ParameterError", "Params",
    "convert", "convert_cds", "evaluate", "input_noise", "linearity", "load_params", "reference_charges", "run",
    "transitions",
]
