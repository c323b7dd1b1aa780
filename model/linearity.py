"""Code transitions, DNL and INL of the modelled column."""

import math
from dataclasses import dataclass

import numpy as np

from model.column import ModelError, convert
from model.params import load_params

TOP_CODE = 1022
LEVELS = np.arange(1, TOP_CODE + 1)
SWEEP_MARGIN = 0.25
SWEEP_STEP_LSB = 0.25
RESOLUTION_LSB = 1e-8

# Below this, the split DAC's DNL is taken as zero when the non-split one is divided by it.
RATIO_FLOOR_LSB = 1e-6


def transitions(params, split=True, step_lsb=SWEEP_STEP_LSB, resolution_lsb=RESOLUTION_LSB):
    """T(k) for k = 1..1022, the lowest input in V at which the code reaches k, as an array of 1022.

    A sweep from VRL - 0.25 V to VRH + 0.25 V in steps of step_lsb finds the
    first point at which the code is k or more, and bisection between that
    point and the one before narrows it to resolution_lsb.

    A missing code k gives T(k) = T(k+1), a width of zero and a DNL of -1. Where
    the code falls back as the input rises, T(k) is still where k is first
    reached: a code that is only passed on the way up counts as narrow, and the
    codes seen again on the way back are not counted. The result is held in
    rising order, so that a fold narrower than one sweep step gives no
    negative width. A code that the sweep never reaches, or reaches already at
    its lowest input, is NaN.
    """
    params = load_params(params)
    lsb = params.lsb
    grid = np.arange(params.vrl - SWEEP_MARGIN, params.vrh + SWEEP_MARGIN + 0.5 * step_lsb * lsb,
                     step_lsb * lsb)
    reached = np.maximum.accumulate(convert(grid, params, split))
    first = np.searchsorted(reached, LEVELS, side="left")
    found = (first > 0) & (first < grid.size)

    levels = LEVELS[found]
    low, high = grid[first[found] - 1], grid[first[found]]
    for _ in range(math.ceil(math.log2(step_lsb / resolution_lsb))):
        middle = 0.5 * (low + high)
        up = convert(middle, params, split) >= levels
        low, high = np.where(up, low, middle), np.where(up, middle, high)

    result = np.full(LEVELS.size, np.nan)
    result[found] = 0.5 * (low + high)
    ordered = np.fmin.accumulate(result[::-1])[::-1]
    return np.where(found, ordered, np.nan)


@dataclass(frozen=True)
class Linearity:
    """DNL of codes 1..1021 and INL of codes 1..1022, in LSB of the average code width."""

    dnl: np.ndarray
    inl: np.ndarray
    width_v: float

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))


def linearity(levels):
    """DNL and INL from the 1022 transitions; the INL is taken from the line through T(1) and T(1022)."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TOP_CODE,):
        raise ModelError(f"expected {TOP_CODE} transitions, got {levels.size}")
    if not np.all(np.isfinite(levels)):
        missing = LEVELS[~np.isfinite(levels)]
        raise ModelError(f"{missing.size} code(s) from {missing[0]} are not reached within the sweep")
    width = (levels[-1] - levels[0]) / (TOP_CODE - 1)
    if not width > 0:
        raise ModelError("the transitions span no input range")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - (LEVELS - 1)
    return Linearity(dnl=dnl, inl=inl, width_v=float(width))


@dataclass(frozen=True)
class Evaluation:
    split: Linearity
    nonsplit: Linearity

    @property
    def nonsplit_ratio(self):
        """Non-split max |DNL| over split max |DNL|, the latter floored at 1e-6 LSB."""
        return self.nonsplit.dnl_max / max(self.split.dnl_max, RATIO_FLOOR_LSB)


def evaluate(params):
    """Linearity of the split and the non-split DAC, from one set of parameters."""
    params = load_params(params)
    return Evaluation(split=linearity(transitions(params, split=True)),
                      nonsplit=linearity(transitions(params, split=False)))
