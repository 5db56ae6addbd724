"""Supply ripple on the ring: the data loop's phase error and the margin left at 1e-12."""

from dataclasses import dataclass

import numpy as np

from model import lane as lane_model
from model import loop
from octet.prbs import prbs7

FREQUENCIES = np.geomspace(1e6, 200e6, 12)                       # Hz
AMPLITUDES = np.array([0.010, 0.020, 0.030, 0.040, 0.050, 0.060])  # V peak to peak
SETTLE_UI = 4000               # about 120 loop time constants at 11.6 MHz, damping 0.88
SETTLE_PERIODS = 2
WINDOW_UI = 128 * 127          # many ripple-pattern alignments
WINDOW_PERIODS = 3

# THE LANE BENCH'S RUN (benches/lane.py)
LANE_BITS = 368
LANE_SETTLE_BITS = 24
LANE_PFD_RELEASE = 10e-9
LANE_TAIL_UI = 4
LANE_STOP_UI = 2               # the comparison stops two UI before the run's end
SUMMARY_INSTANTS = 8           # start and end are means of eight sampling instants


def ripple(vpp, frequency):
    """dvdd(t) = vpp / 2 sin(2 pi f t), V.

    loop.simulate turns it into the ring's frequency alone, f0 + pushing dvdd, with the one signed slope of the
    model (lane.ring_values: the larger measured one) on both halves of the sine; the CTLE, samplers, replica
    delay, PFD and pump see a clean supply.
    """
    vpp, frequency = float(vpp), float(frequency)
    if not (np.isfinite(vpp) and vpp >= 0):
        raise ValueError(f"ripple amplitude must be 0 or more, got {vpp!r}")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"ripple frequency must be positive, got {frequency!r}")

    def dvdd(t):
        return 0.5 * vpp * np.sin(2 * np.pi * frequency * np.asarray(t, dtype=float))

    return dvdd


def sine_component(time, signal, frequency):
    """(a, b) of signal = a sin(2 pi f t) + b cos(2 pi f t) + c, least squares."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise ValueError("time and signal must be 1-D, equal in length, 4 points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time and signal must be finite")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(time)])
    (a, b, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(a), float(b)


def sine_amplitude(time, signal, frequency):
    """Peak amplitude of the component of `signal` at `frequency`."""
    return float(np.hypot(*sine_component(time, signal, frequency)))


def run_lengths(frequency, ui):
    """(settle, window) in UI: the window holds whole-enough ripple periods and PRBS-7 periods."""
    period = 1.0 / (frequency * ui)
    settle = max(SETTLE_UI, int(np.ceil(SETTLE_PERIODS * period)))
    window = max(WINDOW_UI, int(np.ceil(WINDOW_PERIODS * period)))
    return settle, window


# SETTLED EXCURSION

@dataclass(frozen=True)
class Excursion:
    low: float                  # s, smallest phi - lock over the settled window
    high: float                 # s, largest
    sine: float                 # s, phi's component at the ripple frequency: sine sin(2 pi f t)
    cosine: float               #    + cosine cos(2 pi f t), for dvdd = vpp / 2 sin(2 pi f t)
    locked: bool                # |phi - lock| stayed below UI/2 over the whole run

    @property
    def amplitude(self):
        return float(np.hypot(self.sine, self.cosine))

    @property
    def peak(self):
        return max(abs(self.low), abs(self.high))

    @property
    def ptp(self):
        return self.high - self.low

    def tracking(self):
        """As a tracking result: error +- ripple / 2 are the excursion's two ends (lane_model.estimate_300ppm)."""
        return loop.FrequencyOffset(0.5 * (self.high + self.low), self.ptp, self.locked)


def excursion(lane, vpp, frequency, ppm=0.0, filter=lane_model.FILTER, bits=lane_model.PATTERN):
    """phi - lock once the loop has settled on the ripple, data off by ppm.

    The loop starts at the lock point with v1 = v2 at the ring's frequency for the data; the ripple starts at
    t = 0 and the window begins after the settling run.
    """
    ui = lane.detector.ui
    settle, window = run_lengths(frequency, ui)
    ui_data = ui / (1 + ppm * 1e-6)
    trace = loop.simulate(lane.detector, filter, lane.ring_values, bits, settle + window, lane.lock.phase,
                          lane.ring_values.vctrl_for(1 / (8 * ui_data)), ppm=ppm, dvdd=ripple(vpp, frequency),
                          **lane_model.delays(lane))
    error = trace.phi - lane.lock.phase
    settled = error[settle:]
    sine, cosine = sine_component(trace.time[settle:], settled, frequency)
    return Excursion(float(settled.min()), float(settled.max()), sine, cosine,
                     bool(np.all(np.abs(error) < ui / 2)))


# THEORY

def transfer(lane, frequency, filter=lane_model.FILTER):
    """|phi / dvdd| of the linearised loop, s per V, at each frequency (Hz).

    A phase error e pumps rho G e / UI on average (G the detector's gain, rho its edge density); vctrl is
    that current through Z(s) = (1 + s r c1) / (s (c1 + c2 + s r c1 c2)); the ring turns vctrl and the supply
    into phase: s phi = -8 UI (kvco v2 + pushing dvdd). So
        phi / dvdd = -8 UI pushing / (s + 8 kvco rho G Z(s)),
    a band-pass peaking near the loop's natural frequency at about 8 UI pushing / (2 zeta wn).
    """
    values = lane.ring_values
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = (1 + s * filter.r * filter.c1) / (s * (filter.c1 + filter.c2 + s * filter.r * filter.c1 * filter.c2))
    gain = 8 * values.kvco * lane.lock.density * lane.lock.gain
    return np.abs(-8 * lane.detector.ui * values.pushing / (s + gain * impedance))


# MARGIN

def margin(lane, grid, vpp, frequency, ppm=lane_model.PPM):
    """(BER, margin at 1e-12 in s, locked): the worst sampler as estimate_300ppm takes it, with the ripple's settled
    excursion at +ppm and at -ppm taken off at both its ends; locked is False if either run slipped."""
    ends = [excursion(lane, vpp, frequency, sign * ppm) for sign in (+1, -1)]
    ber, worst = lane_model.estimate_300ppm(lane, grid, [end.tracking() for end in ends])
    return ber, worst, all(end.locked for end in ends)


@dataclass(frozen=True)
class Point:
    vpp: float                  # V peak to peak
    frequency: float            # Hz
    phase: Excursion            # at ppm 0
    theory: float               # s per V, the linearised loop
    margin: float               # s, at 1e-12, worst sampler, +-300 ppm
    ber: float
    locked: bool                # no slip at 0 or +-300 ppm

    def row(self, ui):
        return {"frequency_mhz": self.frequency / 1e6, "vpp_mv": 1e3 * self.vpp,
                "phase_peak_ps": 1e12 * self.phase.peak, "phase_ptp_ps": 1e12 * self.phase.ptp,
                "phase_peak_ui": self.phase.peak / ui,
                "transfer_ps_per_mv": 1e9 * self.phase.amplitude / (self.vpp / 2),
                "theory_ps_per_mv": 1e9 * self.theory, "margin_ui": self.margin / ui,
                "log10_ber": float(np.log10(max(self.ber, lane_model.BER_FLOOR))), "locked": self.locked}


def point(lane, grid, vpp, frequency):
    if not vpp > 0:
        raise ValueError("a sweep point needs ripple")
    ber, worst, locked = margin(lane, grid, vpp, frequency)
    phase = excursion(lane, vpp, frequency)
    return Point(float(vpp), float(frequency), phase, float(transfer(lane, frequency)), worst, ber,
                 locked and phase.locked)


def sweep(lane, grid, frequencies=FREQUENCIES, amplitudes=AMPLITUDES):
    return [point(lane, grid, vpp, frequency) for vpp in amplitudes for frequency in frequencies]


def worst(points):
    """The point of least margin; the first of equals."""
    if not points:
        raise ValueError("no sweep point")
    return min(points, key=lambda item: item.margin)


# THE LANE BENCH'S WINDOW

@dataclass(frozen=True)
class Window:
    start: float                # s, phi at the compared bits' start (mean of eight instants)
    end: float                  # s, at their end
    excursion: float            # s, largest |phi| over them
    ptp: float                  # s
    sine: float                 # s, phi's component at the ripple frequency over them, as Excursion's
    cosine: float               # s


def lane_phase(lane, vpp, frequency, t_sent, filter=lane_model.FILTER):
    """(time, phi) of the model over the lane bench's own run, at the compared bits: the ring from its lock state
    at the sampling instants of the eye centre (phi 0), the ripple from t = 0, the pump from LANE_PFD_RELEASE,
    PRBS-7 sent from t_sent. phi is the loop's common phase, without the samplers' spacing."""
    ui = lane.detector.ui
    lead = int(np.ceil(t_sent / ui))
    data = np.concatenate([np.zeros(lead, dtype=np.uint8), prbs7(LANE_BITS), np.zeros(LANE_TAIL_UI, dtype=np.uint8)])
    release = int(np.ceil(LANE_PFD_RELEASE / ui))
    trace = loop.simulate(lane.detector, filter, lane.ring_values, data, data.size, 0.0,
                          lane.ring_values.vctrl_for(1 / (8 * ui)), dvdd=ripple(vpp, frequency),
                          pump=lambda n: n >= release, **lane_model.delays(lane))
    window = slice(lead + LANE_SETTLE_BITS, data.size - LANE_STOP_UI)
    if trace.phi[window].size < 2 * SUMMARY_INSTANTS:
        raise ValueError("the lane's window holds too few instants")
    return trace.time[window], trace.phi[window]


def lane_window(lane, vpp, frequency, t_sent, filter=lane_model.FILTER):
    """The model over the lane bench's run (lane_phase), read as the lane reads its phase."""
    time, phi = lane_phase(lane, vpp, frequency, t_sent, filter)
    sine, cosine = sine_component(time, phi, frequency)
    return Window(float(np.mean(phi[:SUMMARY_INSTANTS])), float(np.mean(phi[-SUMMARY_INSTANTS:])),
                  float(np.max(np.abs(phi))), float(np.ptp(phi)), sine, cosine)


@dataclass(frozen=True)
class RipplePart:
    low: float                  # s, least of phase with ripple minus phase without
    high: float                 # s, largest
    sine: float                 # s, its component at the ripple frequency, as Excursion's
    cosine: float               # s

    @property
    def ptp(self):
        return self.high - self.low


def ripple_part(time, phase, reference_time, reference_phase, frequency, ui):
    """The ripple's own part of a phase: the run with ripple minus the same run without, instant by instant.

    Both runs must hold the same sampling instants in the same bits: equal counts, and each pair of instants
    apart by their phase difference within a quarter UI.
    """
    time, phase = np.asarray(time, dtype=float), np.asarray(phase, dtype=float)
    reference_time, reference_phase = np.asarray(reference_time, dtype=float), np.asarray(reference_phase, dtype=float)
    if not (time.shape == phase.shape == reference_time.shape == reference_phase.shape and time.ndim == 1):
        raise ValueError(f"{time.size} and {reference_time.size} instants: the runs do not pair")
    difference = phase - reference_phase
    if np.any(np.abs(time - reference_time - difference) > ui / 4):
        raise ValueError("the runs' instants fall in different bits")
    sine, cosine = sine_component(time, difference, frequency)
    return RipplePart(float(difference.min()), float(difference.max()), sine, cosine)
