"""Phase-detector measurements: pump charge per edge pair, the charge-against-offset curve, pulses and delays.

Sign convention: offset = t(D2 falling) - t(D1 falling). D2 early (negative offset) means the ring is late, so
the detector must pump UP, which is positive charge into vctrl. A correct curve falls through zero.
"""

from dataclasses import dataclass

import numpy as np


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of one length, at least two points")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, value


def charge(time, current, start, stop, baseline=0.0):
    """Integral of `current` from `start` to `stop` (trapezoids, ends interpolated), less baseline x duration."""
    time, current = _series(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g}..{stop:g} outside the waveform {time[0]:g}..{time[-1]:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))) - baseline * (stop - start)


def pulses(time, value, level):
    """(rise, fall) times of every complete high pulse of `value` through `level`."""
    time, value = _series(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index] - level, value[index + 1] - level
    cross = t0 + (t1 - t0) * (-v0) / (v1 - v0)
    rising = above[index + 1]
    result = []
    rise = None
    for when, up in zip(cross, rising):
        if up:
            rise = when
        elif rise is not None:
            result.append((rise, when))
            rise = None
    return result


def delays(starts, ends, longest):
    """For each time in `starts`, the delay to the first time in `ends` after it, if within `longest`."""
    ends = np.sort(np.asarray(ends, dtype=float))
    result = []
    for start in np.asarray(starts, dtype=float):
        later = ends[ends > start]
        if later.size and later[0] - start <= longest:
            result.append(later[0] - start)
    return np.asarray(result)


def farthest_from(values, centre):
    """The value farthest from centre (the first on a tie); none, or one not finite, raises."""
    values = [float(v) for v in values]
    if not values or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return max(values, key=lambda value: abs(value - centre))


@dataclass
class Curve:
    zero: float              # offset of the zero crossing nearest 0, s
    gain: float              # -d(charge)/d(offset) near zero, A (the pump current a correct detector shows)
    sign_range: float        # smallest |offset| with the wrong sign, or the sweep's end, s
    monotonic_range: float   # |offset| up to which the curve falls on both sides of zero, s
    wrong_sign_width: float  # width of offsets outside the dead band with the wrong sign, s


def curve(offsets, charges, dead_band, fit_span):
    """Figures of a charge-against-offset curve. Points within `dead_band` of 0 are not judged for sign."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != q.shape or x.size < 5:
        raise ValueError("need at least five (offset, charge) points of one length")
    if not (np.isfinite(x).all() and np.isfinite(q).all()):
        raise ValueError("non-finite offsets or charges")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("repeated offsets")
    if x[0] >= 0 or x[-1] <= 0:
        raise ValueError("the sweep must span both signs of offset")

    # ZERO: falling crossings (charge + to -), the one nearest 0
    falling = [k for k in range(x.size - 1) if q[k] > 0 >= q[k + 1]]
    if not falling:
        raise ValueError("the charge never falls through zero")
    zeros = [x[k] + (x[k + 1] - x[k]) * q[k] / (q[k] - q[k + 1]) for k in falling]
    zero = min(zeros, key=abs)

    near = np.abs(x) <= fit_span
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than three points within the fit span")
    gain = -np.polyfit(x[near], q[near], 1)[0]

    # SIGN: correct is charge opposite to offset
    judged = np.abs(x) > dead_band
    wrong = judged & (q * x >= 0)
    extent = min(-x[0], x[-1])
    sign_range = min([extent] + list(np.abs(x[wrong])))
    edges = np.concatenate([[x[0]], 0.5 * (x[1:] + x[:-1]), [x[-1]]])
    wrong_sign_width = float(np.sum((edges[1:] - edges[:-1])[wrong]))

    # MONOTONIC: from the point nearest zero outward, the charge must keep falling with offset
    centre = int(np.argmin(np.abs(x - zero)))
    right = centre
    while right + 1 < x.size and q[right + 1] < q[right]:
        right += 1
    left = centre
    while left > 0 and q[left - 1] > q[left]:
        left -= 1
    monotonic_range = min(abs(x[right]), abs(x[left]))
    if x[right] <= 0 or x[left] >= 0:
        monotonic_range = 0.0
    return Curve(zero, gain, sign_range, monotonic_range, wrong_sign_width)
