"""The eight samplers: each one's timing offset from its clock's spacing and the worst sample's input offset."""

from dataclasses import dataclass

import numpy as np

SAMPLERS = 8


@dataclass(frozen=True)
class Samplers:
    phase: tuple                 # each sampler's instant against the mean of the eight, s
    offset: float                # input offset of the worst mismatch sample, V, applied with either sign
    aperture: float              # clock crossing to decision instant, s


def phases_from_gaps(gaps, ui):
    """Sampler k's instant against the ideal grid k UI, mean removed: the running sum of gap errors."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.shape != (SAMPLERS,) or not np.all(np.isfinite(gaps)) or np.any(gaps <= 0):
        raise ValueError(f"need {SAMPLERS} positive clock gaps")
    if abs(gaps.sum() / (SAMPLERS * ui) - 1) > 0.1:
        raise ValueError("the gaps do not add up to one ring period at this UI")
    errors = np.concatenate(([0.0], np.cumsum(gaps[:-1] - gaps.mean())))
    return tuple(errors - errors.mean())


def from_runs(gaps, offset, aperture, ui):
    if not np.isfinite(offset) or abs(offset) > 0.45:
        raise ValueError(f"sampler offset {offset} V is not a plausible offset")
    return Samplers(phases_from_gaps(gaps, ui), abs(float(offset)), float(aperture))
