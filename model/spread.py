from dataclasses import dataclass, replace

import numpy as np

from .drift import Drift
from .taps import UNITS
from .trip import OutOfRange, THRESHOLDS, trimmed_errors

SAMPLES = 400
SEED = 1


@dataclass(frozen=True)
class Spread:
    """Mismatch spreads (rms): VBE and set offset at 85 C and their change to 125 C, in volts,
    and the relative spread of one string unit."""

    vbe_85: float
    vbe_drift: float
    unit: float
    offset_85: float
    offset_drift: float


def draw(part, spread, rng):
    """One mismatch sample of a fitted part."""
    vbe = rng.normal(0.0, spread.vbe_85)
    shift = Drift(vbe, vbe + rng.normal(0.0, spread.vbe_drift))
    taps = part.taps.with_units(1.0 + spread.unit * rng.standard_normal(UNITS))
    offset = rng.normal(0.0, spread.offset_85)
    extra = Drift(offset, offset + rng.normal(0.0, spread.offset_drift))
    return replace(part, vbe_shift=shift, taps=taps,
                   offset_set={supply: value.plus(extra) for supply, value in part.offset_set.items()},
                   offset_clear={supply: value.plus(extra) for supply, value in part.offset_clear.items()})


def trimmed_spread(part, spread, samples=SAMPLES, seed=SEED):
    """Trimmed errors (samples x ranges, C), trim codes and the count of parts out of trim range.

    Every decision, in the search and at the final trip, draws its own noise.
    """
    rng = np.random.default_rng(seed)
    errors, codes, out_of_range = [], [], 0
    for _ in range(samples):
        sample = draw(part, spread, rng)

        def noise(temperature):
            return rng.normal(0.0, sample.noise.at(temperature))
        try:
            code, error = trimmed_errors(sample, noise)
        except OutOfRange:
            out_of_range += 1
            continue
        codes.append(code)
        errors.append([error[threshold] for threshold in THRESHOLDS])
    return np.array(errors).reshape(-1, len(THRESHOLDS)), codes, out_of_range
