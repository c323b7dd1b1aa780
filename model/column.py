"""Charge equations of one column: sample, transfer, eight amplify and hold cycles, nine digits."""

from dataclasses import dataclass

import numpy as np

from model.noise import cycle_sigma, sample_sigma
from model.params import load_params

CYCLES = 8
DIGITS = CYCLES + 1
WEIGHTS = 2 ** np.arange(CYCLES, -1, -1)
LN10_OVER_20 = np.log(10.0) / 20

# Inputs further than this outside VRL to VRH are refused, because the C-V fit
# means nothing there.
INPUT_MARGIN = 0.5

# A residue above VRH or below VRL runs away, as it does in the circuit without
# its over-range hold, and every later digit is 2 or 0. We hold it at this margin
# beyond the reference so that the polynomial is never asked about tens of volts.
# That changes no digit while the trip points lie between VRL and VRH.
RUNAWAY_MARGIN = 0.2

NEWTON_STEPS = 40
NEWTON_TOLERANCE = 1e-13
BISECTION_STEPS = 80


class ModelError(ValueError):
    pass


class Amplifier:
    """Static transfer of the residue amplifier: SUM = vsum - integral from VRM to OUT of dv / A(v).

    The gain is interpolated linearly in dB between the measured output levels
    and held flat outside them, so 1/A is an exponential on each segment and
    its integral is exact.
    """

    def __init__(self, params):
        self.vsum = params.vsum
        self.levels = np.array(params.gain_out_v)
        self.loss = np.exp(-LN10_OVER_20 * np.array(params.gain_db))
        widths = np.diff(self.levels)
        self.rates = LN10_OVER_20 * np.diff(params.gain_db) / widths if len(widths) else np.zeros(0)
        areas = self.loss[:-1] * widths * _relative_area(self.rates * widths)
        self.area = np.concatenate(([0.0], np.cumsum(areas)))
        self.origin = float(self._integral(np.array([params.vrm]))[0])

    def _segment(self, out):
        inside = np.clip(out, self.levels[0], self.levels[-1])
        if len(self.levels) == 1:
            return inside, np.zeros(out.shape, dtype=int), np.zeros(out.shape)
        index = np.clip(np.searchsorted(self.levels, inside, side="right") - 1, 0, len(self.levels) - 2)
        return inside, index, inside - self.levels[index]

    def _integral(self, out):
        """Integral of 1/A from the lowest measured level to OUT."""
        inside, index, offset = self._segment(out)
        if len(self.levels) == 1:
            within = np.zeros(out.shape)
        else:
            rate = self.rates[index]
            within = self.area[index] + self.loss[index] * offset * _relative_area(rate * offset)
        beyond = (out - inside) * np.where(out < self.levels[0], self.loss[0], self.loss[-1])
        return within + beyond

    def inverse_gain(self, out):
        _, index, offset = self._segment(out)
        if len(self.levels) == 1:
            return np.full(out.shape, self.loss[0])
        return self.loss[index] * np.exp(-self.rates[index] * offset)

    def sum_level(self, out):
        return self.vsum - (self._integral(out) - self.origin)


def _relative_area(z):
    """(1 - exp(-z)) / z, with its limit 1 at z = 0."""
    small = np.abs(z) < 1e-8
    safe = np.where(small, 1.0, z)
    return np.where(small, 1.0 - 0.5 * z, -np.expm1(-safe) / safe)


class Column:
    """Capacitors, references and amplifier of one column.

    Each capacitor holds the gate charge Q(V) = C0 (V + a1 V^2/2 + a2 V^3/3) for
    V = Vgate - Vsd, and its source/drain plate holds -Q. Each phase conserves
    the charge on the island at SUM, which gives one equation in OUT for every
    input. Charges are kept in units of C2 times one volt.
    """

    def __init__(self, params):
        self.params = params
        self.ka = params.c1a / params.c2
        self.kb = params.c1b / params.c2
        self.ks = params.c_sum / params.c2
        self.a1, self.a2 = params.a1, params.a2
        self.vsum = params.vsum
        self.amplifier = Amplifier(params)

    def q(self, volts):
        return volts * (1 + volts * (0.5 * self.a1 + volts * self.a2 / 3))

    def dq(self, volts):
        return 1 + volts * (self.a1 + volts * self.a2)

    def gates(self, digit, split):
        p = self.params
        if split:
            return np.where(digit >= 1, p.vrh, p.vrl), np.where(digit == 2, p.vrh, p.vrl)
        level = np.choose(digit, (p.vrl, p.vrm, p.vrh))
        return level, level

    def decide(self, out):
        p = self.params
        return np.where(out > p.trip_hi, 2, np.where(out < p.trip_lo, 0, 1))

    # island charges

    def sample_charge(self, vin):
        return -(1 + self.ka + self.kb) * self.q(vin - self.vsum) + self.ks * self.vsum

    def transfer_charge(self, out):
        sum_level = self.amplifier.sum_level(out)
        return -(1 + self.ka + self.kb) * self.q(out - sum_level) + self.ks * sum_level

    def hold_charge(self, out):
        """What the next amplify phase starts from: C2 and c_sum as held, and C1 as sampled against vsum."""
        sum_level = self.amplifier.sum_level(out)
        held = -self.q(out - sum_level) + self.ks * sum_level
        return held - (self.ka + self.kb) * self.q(out - self.vsum)

    # charge error and slope of each phase

    def transfer_equation(self, out, charge):
        sum_level = self.amplifier.sum_level(out)
        inverse = self.amplifier.inverse_gain(out)
        total = 1 + self.ka + self.kb
        error = -total * self.q(out - sum_level) + self.ks * sum_level - charge
        slope = -total * self.dq(out - sum_level) * (1 + inverse) - self.ks * inverse
        return error, slope

    def amplify_equation(self, out, charge, gate_a, gate_b):
        sum_level = self.amplifier.sum_level(out)
        inverse = self.amplifier.inverse_gain(out)
        error = (-self.q(out - sum_level) - self.ka * self.q(gate_a - sum_level)
                 - self.kb * self.q(gate_b - sum_level) + self.ks * sum_level - charge)
        slope = (-self.dq(out - sum_level) * (1 + inverse)
                 - (self.ka * self.dq(gate_a - sum_level) + self.kb * self.dq(gate_b - sum_level)
                    + self.ks) * inverse)
        return error, slope

    def amplify_guess(self, start, gate_a, gate_b):
        """OUT for linear capacitors and an ideal amplifier."""
        return (start + (self.ka + self.kb) * (start - self.vsum)
                - self.ka * (gate_a - self.vsum) - self.kb * (gate_b - self.vsum))


def solve(equation, guess, *args):
    """Root in OUT of equation(out, *args), by Newton, with bisection for any input that does not converge.

    Every phase equation falls steadily with OUT while C(V) stays positive, so
    its root is unique and a bracket found around the guess holds it.
    """
    out = np.array(guess, dtype=float)
    step = np.full(out.shape, np.inf)
    for _ in range(NEWTON_STEPS):
        error, slope = equation(out, *args)
        step = error / slope
        out = out - step
        if np.all(np.abs(step) < NEWTON_TOLERANCE):
            break
    stuck = ~np.isfinite(out) | ~(np.abs(step) < 1e3 * NEWTON_TOLERANCE)
    if np.any(stuck):
        out[stuck] = _bisect(equation, np.asarray(guess, dtype=float)[stuck],
                             *(arg[stuck] for arg in args))
    return out


def _bisect(equation, guess, *args):
    width = np.full(guess.shape, 0.5)
    for _ in range(8):
        low, high = guess - width, guess + width
        below, _ = equation(low, *args)
        above, _ = equation(high, *args)
        unbracketed = ~((below >= 0) & (above <= 0))
        if not np.any(unbracketed):
            break
        width = np.where(unbracketed, 2 * width, width)
    if np.any(unbracketed):
        raise ModelError("a charge equation has no root near its first guess")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        error, _ = equation(middle, *args)
        low, high = np.where(error > 0, middle, low), np.where(error > 0, high, middle)
    return 0.5 * (low + high)


@dataclass
class Conversion:
    """Codes of a set of inputs, with the digits and OUT levels behind them, each row one input.

    out_amplify holds OUT at the end of each A(k), settling and offset included,
    and out_hold OUT in each H(k) as C1 samples it and the comparators read it.
    A residue that ran away shows as held at the runaway margin.
    """

    vin: np.ndarray
    code: np.ndarray
    digits: np.ndarray
    out_transfer: np.ndarray
    out_amplify: np.ndarray
    out_hold: np.ndarray


def run(vin, params, split=True, rng=None):
    """One conversion of every input in vin, in the split DAC or, with split=False, the non-split one.

    With a numpy Generator as rng, the thermal noise is drawn as one sample on
    the input in S and one on the held residue in each H(k). Without it the
    conversion is noiseless.
    """
    params = load_params(params)
    column = Column(params)
    vin = np.atleast_1d(np.asarray(vin, dtype=float)).ravel()
    if not np.all(np.isfinite(vin)):
        raise ModelError("an input is not finite")
    low, high = params.vrl - INPUT_MARGIN, params.vrh + INPUT_MARGIN
    if np.any((vin < low) | (vin > high)):
        raise ModelError(f"inputs must lie between {low:g} and {high:g} V")
    count = vin.size
    floor, ceiling = params.vrl - RUNAWAY_MARGIN, params.vrh + RUNAWAY_MARGIN

    digits = np.zeros((count, DIGITS), dtype=int)
    out_amplify = np.zeros((count, CYCLES))
    out_hold = np.zeros((count, CYCLES))

    # S
    sampled = vin if rng is None else vin + rng.normal(0.0, sample_sigma(params), count)
    charge = column.sample_charge(sampled)

    # F
    out = solve(column.transfer_equation, sampled, charge)
    out = np.clip(out + params.offset_f_v, floor, ceiling)
    out_transfer = out.copy()
    digits[:, 0] = column.decide(out)
    charge = column.transfer_charge(out)

    for cycle in range(CYCLES):
        # A(k)
        start = out
        gate_a, gate_b = column.gates(digits[:, cycle], split)
        guess = column.amplify_guess(start, gate_a, gate_b)
        settled = solve(column.amplify_equation, guess, charge, gate_a, gate_b)
        offset = params.offset_a1_v if cycle == 0 else params.offset_a_v
        out = settled + params.settle_share * (settled - start) + offset
        out_amplify[:, cycle] = out

        # H(k)
        out = out + params.drift_v
        if rng is not None:
            out = out + rng.normal(0.0, cycle_sigma(params), count)
        out = np.clip(out, floor, ceiling)
        out_hold[:, cycle] = out
        digits[:, cycle + 1] = column.decide(out)
        charge = column.hold_charge(out)

    return Conversion(vin=vin, code=digits @ WEIGHTS, digits=digits, out_transfer=out_transfer,
                      out_amplify=out_amplify, out_hold=out_hold)


def convert(vin, params, split=True, rng=None):
    """Codes 0 to 1022 of the inputs in vin, as an integer array of vin's shape."""
    shape = np.shape(vin)
    return run(vin, params, split, rng).code.reshape(shape)


def convert_cds(reset, signal, params, split=True, rng=None):
    """Digital CDS: the reset level's code less the signal level's, two conversions for each pair.

    The result runs from -1022 to +1022, as the controller's two's-complement
    output does. With a numpy Generator as rng each conversion draws its own
    noise, so the uncorrelated parts add in power.
    """
    reset, signal = np.asarray(reset, dtype=float), np.asarray(signal, dtype=float)
    if reset.shape != signal.shape:
        raise ModelError(f"{reset.size} reset levels against {signal.size} signal levels")
    return convert(reset, params, split, rng) - convert(signal, params, split, rng)


def reference_charges(params, split=True):
    """Gate charge of C1 in C at D = 0, 1 and 2, with SUM at vsum: what each reference setting draws."""
    params = load_params(params)
    column = Column(params)
    digit = np.arange(3)
    gate_a, gate_b = column.gates(digit, split)
    across_a, across_b = gate_a - params.vsum, gate_b - params.vsum
    return params.c2 * (column.ka * column.q(across_a) + column.kb * column.q(across_b))
