"""Statistical eye of the lane: pulse response, pattern, slicer threshold, Gaussian noise and random jitter."""

from dataclasses import dataclass

import numpy as np
import scipy.special

UNIFORM_TOLERANCE = 1e-6     # relative, on time and phase steps
MIN_SAMPLES_PER_UI = 4
MIN_RECORD_UI = 4
JITTER_SPAN = 10             # jitter sigmas kept each side; 0.5 Q(10) = 4e-24
MAX_STEP_PER_JITTER = 0.25   # phase step over jitter sigma
BER_FLOOR = 1e-300           # log10 BER held here


# GAUSSIAN TAIL

def q_tail(x):
    """Q(x) = P(N(0, 1) > x)."""
    return 0.5 * scipy.special.erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def q_inverse(p):
    """x such that Q(x) = p, for 0 < p < 1."""
    p = np.asarray(p, dtype=float)
    if not np.all((p > 0) & (p < 1)):
        raise ValueError("probability must lie strictly between 0 and 1")
    return np.sqrt(2) * scipy.special.erfcinv(2 * p)


# INPUT CHECKS

def _vector(values, name):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: need a non-empty 1-D array")
    if not np.isfinite(array).all():
        raise ValueError(f"{name}: non-finite values")
    return array


def _uniform_step(values, name):
    if values.size < 2:
        raise ValueError(f"{name}: need at least two points")
    step = (values[-1] - values[0]) / (values.size - 1)
    if not step > 0:
        raise ValueError(f"{name}: must increase")
    if np.max(np.abs(np.diff(values) - step)) > UNIFORM_TOLERANCE * step:
        raise ValueError(f"{name}: step not uniform")
    return step


def _positive(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name}: must be positive and finite, got {value}")
    return value


def _bits(bits):
    bits = _vector(bits, "bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits: values other than 0 and 1")
    return bits


def _target(target):
    target = float(target)
    if not 0 < target < 1:
        raise ValueError(f"target BER {target} outside (0, 1)")
    return target


def _log_ber(ber):
    return np.log10(np.maximum(ber, BER_FLOOR))


def _bracket(grid, x, name):
    """(lower index, upper index, fraction) of x on an increasing grid; outside the grid raises."""
    x = float(x)
    if grid.size == 1:
        if not np.isclose(x, grid[0], rtol=1e-9, atol=0.0):
            raise ValueError(f"{name} {x:g} is not the grid's only point {grid[0]:g}")
        return 0, 0, 0.0
    slack = 1e-9 * (grid[-1] - grid[0])
    if not grid[0] - slack <= x <= grid[-1] + slack:
        raise ValueError(f"{name} {x:g} outside the grid [{grid[0]:g}, {grid[-1]:g}]")
    low = int(np.clip(np.searchsorted(grid, x, side="right") - 1, 0, grid.size - 2))
    fraction = float(np.clip((x - grid[low]) / (grid[low + 1] - grid[low]), 0.0, 1.0))
    return low, low + 1, fraction


# PULSE

@dataclass(frozen=True)
class Pulse:
    """Response at the slicer to one +1 symbol one UI long.

    time: s, measured from the launch of the symbol (it may start at 0 and peak later); uniform step.
    value: V, about `mean`: half the difference between a lone 1 in zeros and all zeros.
    mean: V, the level with no symbol, about which a balanced pattern swings; 0 for a differential signal.
    A symbol s = +-1 launched at t0 adds s * value(t - t0); outside the record it adds nothing.
    """

    time: np.ndarray
    value: np.ndarray
    ui: float
    mean: float = 0.0

    def __post_init__(self):
        time = _vector(self.time, "time")
        value = _vector(self.value, "value")
        if time.size != value.size:
            raise ValueError(f"time has {time.size} samples, value {value.size}")
        ui = _positive(self.ui, "ui")
        mean = float(self.mean)
        if not np.isfinite(mean):
            raise ValueError("mean: non-finite")
        step = _uniform_step(time, "time")
        if ui / step < MIN_SAMPLES_PER_UI * (1 - 1e-9):
            raise ValueError(f"{ui / step:.3g} samples per UI, {MIN_SAMPLES_PER_UI} needed")
        if time[-1] - time[0] < MIN_RECORD_UI * ui * (1 - 1e-9):
            raise ValueError(f"record {(time[-1] - time[0]) / ui:.3g} UI long, {MIN_RECORD_UI} needed")
        main = value[np.argmax(np.abs(value))]
        if main == 0:
            raise ValueError("pulse is zero everywhere")
        if main < 0:
            raise ValueError(f"main cursor {main:.4g} V is negative: polarity swapped")
        time.flags.writeable = False
        value.flags.writeable = False
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "value", value)
        object.__setattr__(self, "ui", ui)
        object.__setattr__(self, "mean", mean)

    @property
    def peak_time(self):
        return float(self.time[np.argmax(self.value)])


def single_pole_pulse(time, ui, tau):
    """One-UI rectangular +1 symbol launched at t = 0 through a single pole of time constant tau, unit DC gain."""
    time = np.asarray(time, dtype=float)
    if not np.isfinite(time).all():
        raise ValueError("time: non-finite values")
    ui = _positive(ui, "ui")
    tau = _positive(tau, "tau")
    value = np.zeros_like(time)
    during = (time >= 0) & (time < ui)
    after = time >= ui
    value[during] = 1 - np.exp(-time[during] / tau)
    value[after] = (1 - np.exp(-ui / tau)) * np.exp(-(time[after] - ui) / tau)
    return value


# CURSORS AND PATTERN

def cursors(pulse, phases):
    """Cursors c[i, j] = value(peak_time + phases[i] + k_j UI), k_j ascending; returns (c, j of k = 0).

    phases: s, sampling phase against the pulse peak, positive = late. k > 0 are post-cursors (earlier
    symbols), k < 0 pre-cursors. Instants outside the record give 0.
    """
    phases = _vector(phases, "phases")
    instant = pulse.peak_time + phases
    first = min(int(np.ceil((pulse.time[0] - instant.max()) / pulse.ui - 1e-9)), 0)
    last = max(int(np.floor((pulse.time[-1] - instant.min()) / pulse.ui + 1e-9)), 0)
    k = np.arange(first, last + 1)
    matrix = np.interp(instant[:, None] + k * pulse.ui, pulse.time, pulse.value, left=0.0, right=0.0)
    return matrix, -first


def pattern_levels(cursor_row, main_index, bits):
    """Levels about the mean at each bit's sampling instant of the periodic pattern `bits`: (levels, symbols).

    s[n] = 2 b[n] - 1, level[n] = sum_k c_k s[(n - k) mod N]. cursor_row may hold one row per phase,
    giving levels [phases, N].
    """
    symbols = 2 * _bits(bits) - 1
    row = np.asarray(cursor_row, dtype=float)
    if row.ndim not in (1, 2) or row.shape[-1] == 0:
        raise ValueError("cursor_row: need a non-empty 1-D or 2-D array")
    if not np.isfinite(row).all():
        raise ValueError("cursor_row: non-finite values")
    if not (int(main_index) == main_index and 0 <= main_index < row.shape[-1]):
        raise ValueError(f"main_index {main_index} outside the {row.shape[-1]} cursors")
    k = np.arange(row.shape[-1]) - int(main_index)
    n = np.arange(symbols.size)
    delayed = symbols[(n[None, :] - k[:, None]) % symbols.size]
    return row @ delayed, symbols


# BIT ERROR RATE

def ber(levels, symbols, threshold, noise_sigma):
    """Mean over the pattern of Q(s[n] (level[n] - threshold) / noise_sigma).

    levels [..., N] and threshold in one frame (V). A scalar threshold gives [...]; a 1-D one
    gives [..., thresholds].
    """
    noise_sigma = _positive(noise_sigma, "noise_sigma")
    symbols = _vector(symbols, "symbols")
    if not np.all(np.abs(symbols) == 1):
        raise ValueError("symbols: values other than +1 and -1")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim == 0 or levels.shape[-1] != symbols.size:
        raise ValueError(f"levels: last axis must hold the {symbols.size} symbols")
    if not np.isfinite(levels).all():
        raise ValueError("levels: non-finite values")
    threshold = np.asarray(threshold, dtype=float)
    if threshold.ndim > 1 or not np.isfinite(threshold).all():
        raise ValueError("threshold: need a finite scalar or 1-D array")
    margin = symbols * (levels[..., None, :] - np.atleast_1d(threshold)[:, None]) / noise_sigma
    rate = np.mean(q_tail(margin), axis=-1)
    return rate[..., 0] if threshold.ndim == 0 else rate


# EYE

@dataclass(frozen=True)
class Eye:
    """BER on the grid [phase, threshold]; phases in s against the pulse peak, thresholds in V.

    Edges are interpolated in log10 BER; on a tie for least BER the point nearest zero is the centre.
    """

    phases: np.ndarray
    thresholds: np.ndarray
    ber: np.ndarray

    def __post_init__(self):
        phases = _vector(self.phases, "phases")
        thresholds = _vector(self.thresholds, "thresholds")
        rate = np.array(self.ber, dtype=float)
        if rate.shape != (phases.size, thresholds.size):
            raise ValueError(f"ber has shape {rate.shape}, grid {(phases.size, thresholds.size)}")
        if not (np.isfinite(rate).all() and np.all((rate >= 0) & (rate <= 1))):
            raise ValueError("ber: values outside [0, 1]")
        for grid, name in ((phases, "phases"), (thresholds, "thresholds")):
            if np.any(np.diff(grid) <= 0):
                raise ValueError(f"{name}: must increase")
        object.__setattr__(self, "phases", phases)
        object.__setattr__(self, "thresholds", thresholds)
        object.__setattr__(self, "ber", rate)

    def bathtub(self, threshold=0.0):
        low, high, fraction = _bracket(self.thresholds, threshold, "threshold")
        log = _log_ber(self.ber)
        return self.phases.copy(), 10 ** ((1 - fraction) * log[:, low] + fraction * log[:, high])

    def column(self, phase):
        """(thresholds, BER) at one phase."""
        low, high, fraction = _bracket(self.phases, phase, "phase")
        log = _log_ber(self.ber)
        return self.thresholds.copy(), 10 ** ((1 - fraction) * log[low] + fraction * log[high])

    def width(self, target, threshold=0.0):
        """(left, right) phases, s, bounding BER <= target around the least BER at `threshold`."""
        return _open_region(*self.bathtub(threshold), target, "phase")

    def height(self, target, phase):
        """(low, high) thresholds, V, bounding BER <= target around the least BER at `phase`."""
        return _open_region(*self.column(phase), target, "threshold")

    def at(self, phase, threshold):
        phase_low, phase_high, along_phase = _bracket(self.phases, phase, "phase")
        low, high, along_threshold = _bracket(self.thresholds, threshold, "threshold")
        log = _log_ber(self.ber)
        near = (1 - along_threshold) * log[phase_low, low] + along_threshold * log[phase_low, high]
        far = (1 - along_threshold) * log[phase_high, low] + along_threshold * log[phase_high, high]
        return float(10 ** ((1 - along_phase) * near + along_phase * far))


def _open_region(axis, rate, target, name):
    goal = np.log10(_target(target))
    log = _log_ber(rate)
    least = log.min()
    if least > goal:
        raise ValueError(f"no {name} reaches BER {target:g}; least is {10 ** least:.3g}")
    tied = np.flatnonzero(log == least)
    centre = tied[np.argmin(np.abs(axis[tied]))]
    left = centre
    while left > 0 and log[left - 1] <= goal:
        left -= 1
    right = centre
    while right < axis.size - 1 and log[right + 1] <= goal:
        right += 1
    if left == 0 or right == axis.size - 1:
        raise ValueError(f"BER stays below {target:g} to the end of the {name} grid")

    def edge(inside, outside):
        fraction = (goal - log[inside]) / (log[outside] - log[inside])
        return float(axis[inside] + fraction * (axis[outside] - axis[inside]))

    return edge(left, left - 1), edge(right, right + 1)


def statistical_eye(pulse, bits, phases, thresholds, noise_sigma, rj_sigma):
    """BER over [phase, threshold] for the periodic pattern `bits` with Gaussian noise and random jitter.

    phases: s, uniform, against pulse.peak_time, positive = late. thresholds: V, the slicer's decision
    level in the frame of pulse.mean (so 0 is the midpoint of a differential signal and a slicer offset
    adds to it). Random jitter of sigma rj_sigma (s, 0 for none) moves the sampling instant:
    BER(tau) = integral of BER_0(tau + t) pdf(t) dt, summed on the phase grid widened internally by
    JITTER_SPAN sigmas; the phase step must not exceed MAX_STEP_PER_JITTER sigma.
    """
    if not isinstance(pulse, Pulse):
        raise TypeError("pulse: need a Pulse")
    phases = _vector(phases, "phases")
    step = _uniform_step(phases, "phases")
    thresholds = _vector(thresholds, "thresholds")
    if np.any(np.diff(thresholds) <= 0):
        raise ValueError("thresholds: must increase")
    rj_sigma = float(rj_sigma)
    if not (np.isfinite(rj_sigma) and rj_sigma >= 0):
        raise ValueError(f"rj_sigma: must be finite and not negative, got {rj_sigma}")
    reach = 0
    if rj_sigma > 0:
        if step > MAX_STEP_PER_JITTER * rj_sigma * (1 + 1e-9):
            raise ValueError(f"phase step {step:.3g} s too coarse for jitter sigma {rj_sigma:.3g} s")
        reach = int(np.ceil(JITTER_SPAN * rj_sigma / step))

    # JITTER-FREE BER ON THE WIDENED GRID
    widened = phases[0] + step * np.arange(-reach, phases.size + reach)
    matrix, main = cursors(pulse, widened)
    levels, symbols = pattern_levels(matrix, main, bits)
    free = np.stack([ber(levels, symbols, threshold - pulse.mean, noise_sigma) for threshold in thresholds],
                    axis=1)

    # RANDOM JITTER
    shift = step * np.arange(-reach, reach + 1)
    weight = np.exp(-0.5 * (shift / rj_sigma) ** 2) if reach else np.ones(1)
    weight /= weight.sum()
    rate = sum(w * free[j:j + phases.size] for j, w in enumerate(weight))
    return Eye(phases, thresholds, np.clip(rate, 0.0, 1.0))


# WAVEFORM

def synthesize(pulse, bits, t_first, time):
    """Noise-free waveform, V, on `time` (s) of the bit sequence `bits`, bit n launched at t_first + n UI.

    v(t) = mean + sum_n s[n] value(t - t_first - n UI); before the first launch v = mean, the midpoint,
    not the all-zeros level mean - sum(value).
    """
    symbols = 2 * _bits(bits) - 1
    time = _vector(time, "time")
    t_first = float(t_first)
    if not np.isfinite(t_first):
        raise ValueError("t_first: non-finite")
    wave = np.full(time.shape, pulse.mean)
    for n, symbol in enumerate(symbols):
        wave += symbol * np.interp(time - (t_first + n * pulse.ui), pulse.time, pulse.value, left=0.0, right=0.0)
    return wave
