"""The ring's answer to a vctrl step: its phase against a delay and two poles, and the bias lines' settling."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from octet import ring
from octet.measure import _like, _signal, _time

SETTLE_SHARE = 0.05          # settled: within this share of the line's whole change
OVERSHOOT_SHARE = 0.05       # ringing: past the final value by more than this share of the change
FINAL_SPAN = 2e-9            # the final value: mean over the run's last span
FIT_STARTS = ((0.3e-9, 2e9, 0.7), (1e-9, 1e9, 1.0), (0.2e-9, 4e9, 0.4), (2e-9, 0.5e9, 1.5), (0.5e-9, 6e8, 0.25),
              (1e-9, 3e8, 0.5))
MIN_FIT_EDGES = 24
DAMPING_RANGE = (0.05, 5.0)


# STEP RESPONSE OF A DELAY AND TWO POLES

def _roots(natural, damping):
    """Poles of s^2 + 2 zeta w s + w^2, nudged apart at critical damping so the partial fractions hold."""
    if abs(damping - 1.0) < 1e-4:
        damping = 1.0 + 1e-4
    root = np.sqrt(complex(damping * damping - 1.0))
    return natural * (-damping + root), natural * (-damping - root)


def step_response(tau, delay, natural, damping):
    """Unit step response h(t) of exp(-s delay) w^2 / (s^2 + 2 zeta w s + w^2) at times tau after the step."""
    tau = np.asarray(tau, dtype=float) - delay
    r1, r2 = _roots(natural, damping)
    late = np.maximum(tau, 0.0)
    value = 1.0 + (r2 * np.exp(r1 * late) - r1 * np.exp(r2 * late)) / (r1 - r2)
    return np.where(tau > 0, value.real, 0.0)


def integrated_response(tau, delay, natural, damping):
    """Integral of step_response from the step to tau (s): the phase that a unit frequency step adds."""
    tau = np.asarray(tau, dtype=float) - delay
    r1, r2 = _roots(natural, damping)
    late = np.maximum(tau, 0.0)
    value = late + (r2 / r1 * np.expm1(r1 * late) - r1 / r2 * np.expm1(r2 * late)) / (r1 - r2)
    return np.where(tau > 0, value.real, 0.0)


@dataclass(frozen=True)
class Response:
    """The ring's frequency after a vctrl step: before + change h(t - t_step), h a delay and two poles."""
    t_step: float            # s
    before: float            # Hz
    change: float            # Hz
    delay: float             # s
    natural: float           # rad/s
    damping: float
    residual: float          # s rms, the clock edges against the fit

    def frequency(self, time):
        return self.before + self.change * step_response(np.asarray(time) - self.t_step, self.delay, self.natural,
                                                         self.damping)

    @property
    def lag(self):
        """Delay plus the poles' own mean delay 2 zeta / w: where a ramp's answer sits behind the ramp, s."""
        return self.delay + 2 * self.damping / self.natural


def fit_response(times, t_step):
    """The delay and poles whose frequency step best places the clock edges (times, s, every ring clock's rising
    edge in turn, eight a period) around a vctrl step at t_step.

    Edge k sits at k / 8 cycles; the cycles are fitted as c0 + f1 (t - t_step) + df G(t - t_step), G the
    integrated step response, with c0, f1 and df solved by least squares for each trial delay and poles.
    """
    times = _signal(times, "edge times")
    if times.size < MIN_FIT_EDGES:
        raise ValueError(f"{times.size} clock edges, {MIN_FIT_EDGES} needed for the fit")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times must ascend")
    before, after = np.count_nonzero(times < t_step), np.count_nonzero(times > t_step)
    if before < 9 or after < 16:
        raise ValueError(f"{before} edges before and {after} after the step, 9 and 16 needed")
    cycles = np.arange(times.size) / 8.0
    tau = times - t_step
    period = (times[8] - times[0])
    scale = 1.0 / period

    def columns(delay, natural, damping):
        return np.column_stack([np.ones_like(tau), tau * scale,
                                integrated_response(tau, delay, natural, damping) * scale])

    def residual(parameters):
        delay, log_natural, damping = parameters
        matrix = columns(delay, np.exp(log_natural), damping)
        solution, *_ = np.linalg.lstsq(matrix, cycles, rcond=None)
        return matrix @ solution - cycles

    best = None
    bounds = ([0.0, np.log(1e7), DAMPING_RANGE[0]], [0.5 * tau[-1], np.log(1e11), DAMPING_RANGE[1]])
    for delay, natural, damping in FIT_STARTS:
        start = [min(delay, 0.4 * tau[-1]), np.log(natural), damping]
        found = least_squares(residual, start, bounds=bounds, x_scale=[1e-10, 1.0, 0.1])
        if best is None or found.cost < best.cost:
            best = found
    delay, log_natural, damping = best.x
    natural = float(np.exp(log_natural))
    matrix = columns(delay, natural, damping)
    (c0, f1, df), *_ = np.linalg.lstsq(matrix, cycles, rcond=None)
    f1, df = f1 * scale, df * scale
    error = (matrix @ np.array([c0, f1 / scale, df / scale]) - cycles) / (f1 + df)
    return Response(float(t_step), float(f1), float(df), float(delay), natural, float(damping),
                    float(np.sqrt(np.mean(error ** 2))))


def period_frequency(times):
    """Frequency over each whole period of eight edges, at the period's midpoint: (times, Hz)."""
    times = _signal(times, "edge times")
    if times.size < 9:
        raise ValueError("a period needs nine edges")
    span = times[8:] - times[:-8]
    return 0.5 * (times[8:] + times[:-8]), 1.0 / span


# BIAS LINES

@dataclass(frozen=True)
class Settling:
    change: float            # V, final less the value at the step
    time: float              # s after the step until the line stays within SETTLE_SHARE of its change
    overshoot: float         # share of the change past the final value, 0 when none


def settling(time, value, t_step, smooth, final_span=FINAL_SPAN):
    """A bias line's settling after a step at t_step: averaged over `smooth` (s, a node interval of the ring,
    to take out its switching), the time after which it stays within SETTLE_SHARE of its whole change and its
    overshoot past the final value, as a share of the change."""
    time = _time(time)
    value = _like(time, value, "value")
    if not (time[0] < t_step < time[-1] - final_span):
        raise ValueError("the step must leave the final span after it inside the run")
    if not smooth > 0:
        raise ValueError("the smoothing span must be positive")
    grid = np.arange(time[0] + smooth, time[-1], smooth / 10)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    mean = (np.interp(grid, time, cumulative) - np.interp(grid - smooth, time, cumulative)) / smooth
    initial = float(np.interp(t_step, grid, mean))
    final = float(np.mean(mean[grid >= time[-1] - final_span]))
    change = final - initial
    if abs(change) < 1e-6:
        raise ValueError("the line does not move with the step")
    after = grid >= t_step
    outside = np.nonzero(after & (np.abs(mean - final) > SETTLE_SHARE * abs(change)))[0]
    settled = float(grid[outside[-1]] - t_step) if outside.size else 0.0
    past = (mean[after] - final) * np.sign(change)
    return Settling(change, settled, float(max(0.0, past.max()) / abs(change)))


# THE STEPPED RING RUN

@dataclass(frozen=True)
class ControlRun:
    response: Response
    vbn: Settling
    vbp: Settling
    frequency: tuple         # (times, Hz) a period at a time


def control_run(waves, vdd, t_step, start=0.5e-9):
    """The stepped ring run's figures: the fit of the clock edges after start, and vbn's and vbp's settling
    averaged over a node interval (one sixteenth of the period before the step)."""
    times, _ = ring.ordered_edges(waves, vdd, start)
    response = fit_response(times, t_step)
    smooth = 1.0 / (16 * response.before)
    return ControlRun(response, settling(waves["time"], waves["vbn"], t_step, smooth),
                      settling(waves["time"], waves["vbp"], t_step, smooth), period_frequency(times))
