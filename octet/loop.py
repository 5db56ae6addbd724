"""Data-loop measurements on the lane: sampling phase over time, pump activity, the phase detector's curve."""

from dataclasses import dataclass

import numpy as np

from octet.measure import _like, _signal, _time, _window
from octet.wave import crossings

MIN_CURVE_POINTS = 8
SIGN_RANGE_UI = 0.35
GAIN_RANGE_UI = 0.25


def wrap(phase, ui):
    """Phase wrapped into [-UI/2, UI/2)."""
    return np.mod(np.asarray(phase, dtype=float) + ui / 2, ui) - ui / 2


def sampling_phase(edges, centre, ui):
    """Sampling instants against the eye centre: (times, phase), phase unwrapped, positive = late.

    edges: sampling instants (clock edge plus aperture) of all samplers; centre: the eye centre on
    the grid t = 0, UI, 2 UI ... The first instant is wrapped into [-UI/2, UI/2); later ones follow
    it without jumps, so a slip shows as a phase beyond half a UI.
    """
    ui = float(ui)
    if not np.isfinite(ui) or ui <= 0 or not np.isfinite(centre):
        raise ValueError("ui must be positive and centre finite")
    if isinstance(edges, np.ndarray) and edges.ndim == 1:
        edges = [edges]
    parts = [np.ravel(np.asarray(part, dtype=float)) for part in edges]
    if not parts:
        raise ValueError("edges: empty")
    times = np.sort(_signal(np.concatenate(parts), "edges"))
    if times.size < 2:
        raise ValueError("edges: need at least two sampling instants")
    angle = 2 * np.pi * (times - centre) / ui
    phase = np.unwrap(angle) * ui / (2 * np.pi)
    phase = phase - ui * np.round((phase[0] - wrap(phase[0], ui)) / ui)
    return times, phase


@dataclass(frozen=True)
class PhaseSummary:
    start_ui: float
    end_ui: float
    excursion_ui: float


def phase_summary(times, phase, ui, t_start, t_stop, average=8):
    """Phase at the start and end of [t_start, t_stop] (mean of `average` instants) and its largest magnitude."""
    times = _signal(times, "times")
    phase = _signal(phase, "phase")
    if times.shape != phase.shape:
        raise ValueError("times and phase differ in length")
    keep = (times >= t_start) & (times <= t_stop)
    if np.count_nonzero(keep) < 2 * average:
        raise ValueError(f"{np.count_nonzero(keep)} sampling instants in the window, {2 * average} needed")
    inside = phase[keep] / ui
    return PhaseSummary(float(np.mean(inside[:average])), float(np.mean(inside[-average:])),
                        float(np.max(np.abs(inside))))


def byte_phase(instants, phase, strobes, count=8):
    """The common phase at each strobe: the mean of the `count` sampling instants' phases at or before it (one
    ring period, every sampler once, so the clocks' spacing errors average out). Strobes with fewer instants
    before them are left out: (strobes kept, phase)."""
    instants = _signal(instants, "instants")
    phase = _like(instants, phase, "phase")
    strobes = _signal(strobes, "strobes")
    if np.any(np.diff(instants) <= 0):
        raise ValueError("instants must ascend")
    last = np.searchsorted(instants, strobes, side="right")
    keep = last >= count
    cumulative = np.concatenate(([0.0], np.cumsum(phase)))
    means = (cumulative[last[keep]] - cumulative[last[keep] - count]) / count
    return strobes[keep], means


def rms_difference(first, second):
    """Root mean square of first - second, two traces on the same instants."""
    first = _signal(first, "first trace")
    second = _like(first, second, "second trace")
    return float(np.sqrt(np.mean((first - second) ** 2)))


def pulses(time, value, level, t_start, t_stop):
    """Number of rising crossings of `level` in [t_start, t_stop]."""
    time = _time(time)
    value = _like(time, value, "value")
    t_start, t_stop = _window(time, t_start, t_stop)
    edges = crossings(time, value, level, "rise")
    return int(np.count_nonzero((edges >= t_start) & (edges <= t_stop)))


def charge_per_edge(time, current, edges, before, after):
    """Charge of `current` from `before` ahead of each edge to `after` past it, in coulombs."""
    time = _time(time)
    current = _like(time, current, "current")
    edges = _signal(edges, "edges")
    if not (before >= 0 and after > 0):
        raise ValueError("the span around each edge must be positive")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    low, high = edges - before, edges + after
    if low.min() < time[0] or high.max() > time[-1]:
        raise ValueError("an edge's span leaves the waveform")
    return np.interp(high, time, charge) - np.interp(low, time, charge)


@dataclass(frozen=True)
class Curve:
    zero: float
    gain: float
    wrong_sign_ui: float
    points: int


def pd_curve(phase, charge, ui, sign_range=SIGN_RANGE_UI, gain_range=GAIN_RANGE_UI):
    """Zero, gain and wrong-sign width of a phase detector's charge against the sampling phase.

    phase: sampling phase of each qualified edge (positive = late), charge: the pump's charge for it
    (positive = UP, which speeds the ring). A working detector pumps UP when late, so charge follows
    phase minus the zero. The zero is the rising crossing whose neighbourhood of +-sign_range UI agrees
    best with that rule; it is interpolated between the two points around it. wrong_sign_ui adds up,
    within +-sign_range UI of the zero, the share of the UI nearest each point whose charge has the
    wrong sign or none; gain (C per UI) is the least-squares slope within +-gain_range UI.
    """
    phase = _signal(phase, "phase")
    charge = _signal(charge, "charge")
    if phase.shape != charge.shape:
        raise ValueError("phase and charge differ in length")
    if phase.size < MIN_CURVE_POINTS:
        raise ValueError(f"{phase.size} points, {MIN_CURVE_POINTS} needed")
    ui = float(ui)
    order = np.argsort(wrap(phase, ui))
    x = wrap(phase, ui)[order]
    q = charge[order]

    def agreement(zero):
        offset = wrap(x - zero, ui)
        near = np.abs(offset) <= sign_range * ui
        return int(np.count_nonzero(near & (np.sign(q) == np.sign(offset))))

    candidates = []
    pumping = np.nonzero(q)[0]
    for index, following in zip(pumping, np.roll(pumping, -1)):
        if q[index] < 0 < q[following]:
            step = wrap(x[following] - x[index], ui)
            zero = x[index] + step * (-q[index]) / (q[following] - q[index])
            candidates.append(float(wrap(zero, ui)))
    if not candidates:
        raise ValueError("the charge never changes from DN to UP: no working zero")
    scores = [agreement(zero) for zero in candidates]
    zero = candidates[int(np.argmax(scores))]

    offset = wrap(x - zero, ui)
    rank = np.argsort(offset)
    ordered = offset[rank]
    bounds = np.concatenate(([ordered[0]], (ordered[1:] + ordered[:-1]) / 2, [ordered[-1]]))
    share = np.empty_like(offset)
    share[rank] = np.diff(bounds)
    bad = (np.abs(offset) <= sign_range * ui) & (np.sign(q) != np.sign(offset))
    wrong = float(np.sum(share[bad]))
    near = np.abs(offset) <= gain_range * ui
    if np.count_nonzero(near) < 2 or np.ptp(offset[near]) == 0:
        raise ValueError("too few points near the zero for a gain")
    gain = float(np.polyfit(offset[near] / ui, q[near], 1)[0])
    return Curve(zero=zero, gain=gain, wrong_sign_ui=wrong / ui, points=int(x.size))
