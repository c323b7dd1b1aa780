"""Input-referred thermal noise of one conversion: kT/C of every sample and the amplifier."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
CYCLES = 8


@dataclass(frozen=True)
class Noise:
    """Input-referred rms voltages, in V."""

    sampling_v: float
    cycles_ktc_v: float
    amplifier_v: float

    @property
    def total_v(self):
        return float(np.sqrt(self.sampling_v ** 2 + self.cycles_ktc_v ** 2 + self.amplifier_v ** 2))


def kt(params):
    return BOLTZMANN * (params.temp_c + ZERO_CELSIUS)


def sample_sigma(params):
    """rms of the charge frozen on SUM at the end of S, as a voltage at the input."""
    return float(np.sqrt(kt(params) / (params.c1 + params.c2)))


def cycle_sigma(params):
    """rms added to the held residue in each cycle: C1 and C2 sampling and the amplifier at OUT."""
    return float(np.sqrt(kt(params) / params.c1 + kt(params) / params.c2 + params.amp_noise_v ** 2))


def input_noise(params):
    """Cycle k's noise reaches the input divided by 2^k, so its power carries a weight of 4^-k."""
    weight = sum(4.0 ** -cycle for cycle in range(1, CYCLES + 1))
    switched = kt(params) / params.c1 + kt(params) / params.c2
    return Noise(
        sampling_v=sample_sigma(params),
        cycles_ktc_v=float(np.sqrt(weight * switched)),
        amplifier_v=float(np.sqrt(weight) * params.amp_noise_v),
    )
