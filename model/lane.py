"""The lane at one corner: statistical eye, loop and lock point, from that corner's block runs."""

from dataclasses import dataclass

import numpy as np

from model import ctle, eye, loop
from model import ring as ring_model
from model import sampler as sampler_model
from octet import measure
from octet.prbs import prbs7

UI = 500e-12
TARGET_BER = 1e-12
BER_FLOOR = 1e-30                          # printed rates stop here: Gaussian tails below mean nothing
PPM = 300.0
SUPPLY_STEP = 0.060
VCTRL_STEP = 0.1                           # the Kvco run's step (octet.ring.VCTRL_STEP)
DENSE = 1 / 3                              # qualified edges a UI of 011011..., the densest pattern
VCTRL_RANGE = (0.35, 0.85)                 # the ring's control range at every band
PATTERN = prbs7(127)
ALTERNATING = np.array([1, 0], dtype=np.uint8)

FILTER = loop.LOOP_VALUES

# RUN LENGTHS, UI
STEP_SETTLE = 2000
STEP_RUN = 20000
OFFSET_RUN = 40000
HOLD_MAX = 2_000_000
RAMP_SECONDS = 100e-6                      # each way, a compressed time scale (loop.temperature_ramp)
RAMP_TEMPS = (-40.0, 125.0)

# STATISTICAL EYE GRID
PHASE_SPAN = 0.8 * UI
THRESHOLD_STEP = 1e-3
MAX_PHASE_STEP = 1e-12
SYNTH_STEP = 2e-12


@dataclass
class Inputs:
    pulses: dict                 # boost code -> octet.blocks.PulseRun
    ring: object                 # octet.blocks.RingRun
    ctle_noise: float            # V rms at the CTLE output
    stage_noise: float           # V rms at a ring stage's output
    sampler_offset: float        # V, signed, worst mismatch sample
    delay: object                # octet.blocks.DelayRun
    pfd: object                  # octet.blocks.PfdRun
    d1: object                   # octet.blocks.D1Run, D1 after its window clock on the ring's clocks
    leakage: float               # A into vctrl, pump held off
    aperture: float              # s, clock crossing to the sampler's decision
    vdd: float
    control: object = None       # octet.control.ControlRun, the stepped Kvco run; None: the ring answers at once


@dataclass
class Lane:
    code: int
    pulses: dict                 # code -> eye.Pulse
    ring: ring_model.Ring
    ring_values: loop.RingValues
    samplers: sampler_model.Samplers
    detector: loop.Detector
    lock: loop.LockPoint
    loop_figures: loop.LoopFigures
    noise: float                 # V rms
    rj: float                    # s rms
    crossing_jitter: float       # s rms, one stage crossing
    centre: float                # eye centre against the pulse's peak, s
    leakage: float               # A into vctrl with the pump held off
    response: object = None      # loop.ControlResponse, or None
    loop_delay: float = 0.0      # s, a qualified edge's sample to its charge: the D2 path less half a UI
    margins: dict = None         # qualified edges a UI -> loop.Margin


# CONSTRUCTION

def detector(delay_run, pfd_run, d1_run, aperture):
    """The PFD's measured charge curve and, for each gap class, the D2-D1 offset at zero sampling phase.

    A qualified edge crosses zero at the CTLE output at t_x; D2 reaches d2c at t_x + T(class). The sampler
    that took the bit after the edge fired at t_s = t_x + UI/2 + phi less its aperture, and D1's window
    clock (port c(n+1), the lane's C(n+2)) crosses 2 UI after that sampler's clock. D1 falls d1_run.delay after
    that crossing on the ring's clocks, later than on the pfd run's faster clocks by d1_run.delay -
    pfd_run.d1_delay, so D2 sits on D1 when d2c falls d2_align plus that difference after the crossing, and the
    offset D2 - D1 is T(class) + aperture - 2.5 UI - d2_align - (d1_run.delay - pfd_run.d1_delay) - phi.
    The one-shot's arm window takes the delay run's least margins with the clocks on time, and an edge that
    falls outside it leaves D1 alone: the pfd run's lone D1 edge gives that charge.
    """
    align = pfd_run.d2_align + d1_run.delay - pfd_run.d1_delay
    terms = {gap: delay_value + aperture - 2.5 * UI - align for gap, delay_value in delay_run.classes.items()}
    arm = (delay_run.arm_before, delay_run.arm_after)
    if not all(np.isfinite(arm)):
        raise ValueError("the delay run measured no arm margins")
    # the block run's curve reaches 0.7 UI, past the orphan limit: held from there to a UI (loop.Detector)
    return loop.Detector(pfd_run.offsets, pfd_run.charges, terms, UI, span=UI, arm=arm, orphan=pfd_run.orphan_d1)


def ring_values(ring, at_vmid, vdd, kvco=None):
    """The loop's ring: its frequency at VMID in the lock band, Kvco (the ring run's, or the one given), and the
    larger supply slope with its sign."""
    if ring.band not in at_vmid:
        raise ValueError(f"the lock band {ring.band} was not measured at VMID")
    pushing = ring.pushing_up if abs(ring.pushing_up) >= abs(ring.pushing_down) else ring.pushing_down
    return loop.RingValues(at_vmid[ring.band], vdd / 2, ring.kvco if kvco is None else kvco, pushing, *VCTRL_RANGE,
                           ring.band_step)


def control_response(run, step=VCTRL_STEP):
    """The ring's response to vctrl from the stepped Kvco run, and the Kvco that goes with it: the fitted settled
    change over the step, so that the response's gain is one."""
    if run is None:
        return None, None
    fit = run.response
    return loop.ControlResponse(fit.delay, fit.natural, fit.damping), fit.change / step


def loop_delay(delay_run, bits=PATTERN, ui=UI):
    """From a qualified edge's sample to its charge: the D2 path (CTLE crossing to the PFD's input) averaged over
    the pattern's qualified edges, less the half UI from the crossing to the sampling instant."""
    edges = loop.period_edges(bits)
    missing = sorted({name for _, name in edges} - set(delay_run.classes))
    if missing:
        raise ValueError(f"no D2 path delay for gap classes {missing}")
    return float(np.mean([delay_run.classes[name] for _, name in edges])) - ui / 2


def eye_centre(pulse, bits=PATTERN):
    """The CTLE output's eye centre against the pulse's peak, s, as the lane measures it (widest crossing gap)."""
    periods = 3
    sequence = np.tile(bits, periods)
    t_first = 0.0
    time = np.arange(0.0, (sequence.size + 4) * UI, SYNTH_STEP)
    wave = eye.synthesize(pulse, sequence, t_first, time)
    start, stop = bits.size * UI, 2 * bits.size * UI
    opening = measure.eye_opening(time, wave, UI, sequence, start, stop, t_sent=t_first)
    return float(np.mod(opening.centre - pulse.peak_time + UI / 2, UI) - UI / 2)


def build(inputs, code, ui=UI):
    pulses = {c: ctle.pulse(run, ui) for c, run in sorted(inputs.pulses.items())}
    if code not in pulses:
        raise ValueError(f"no pulse run at code {code}")
    ring = ring_model.from_run(inputs.ring)
    response, kvco = control_response(inputs.control)
    values = ring_values(ring, inputs.ring.at_vmid, inputs.vdd, kvco)
    samplers = sampler_model.from_runs(inputs.ring.gaps, inputs.sampler_offset, inputs.aperture, ui)
    pd = detector(inputs.delay, inputs.pfd, inputs.d1, inputs.aperture)
    lock = loop.lock_point(pd, PATTERN)
    if not lock.gain > 0:
        raise ValueError("the detector's gain at the lock point is not positive")
    figures = loop.loop_figures(FILTER, values, lock.gain, lock.density)
    delay = loop_delay(inputs.delay, ui=ui)
    margins = {density: loop.phase_margin(FILTER, values, lock.gain, density, ui, delay, response)
               for density in (lock.density, DENSE)}
    crossing = ring_model.crossing_jitter(inputs.stage_noise, inputs.ring.slope)
    rj = ring_model.tracked_jitter(crossing, ring.frequency, 2 * np.pi * figures.natural_frequency)
    return Lane(code, pulses, ring, values, samplers, pd, lock, figures, inputs.ctle_noise, rj, crossing,
                eye_centre(pulses[code]), inputs.leakage, response, delay, margins)


# STATISTICAL EYE

def statistical_eye(lane, code=None):
    pulse = lane.pulses[lane.code if code is None else code]
    step = min(MAX_PHASE_STEP, lane.rj / 4)
    phases = lane.centre + np.arange(-PHASE_SPAN, PHASE_SPAN + step / 2, step)
    reach = 1.2 * float(np.max(pulse.value)) + 8 * lane.noise
    thresholds = pulse.mean + np.arange(-reach, reach + THRESHOLD_STEP / 2, THRESHOLD_STEP)
    return eye.statistical_eye(pulse, PATTERN, phases, thresholds, lane.noise, lane.rj)


def sampler_points(lane, tracking):
    """(phase against the pulse's peak, threshold) of each sampler, for either sign of the offset."""
    mean = lane.pulses[lane.code].mean
    points = {}
    for sign in (+1, -1):
        points[sign] = [(lane.centre + lane.lock.phase + phase + tracking, mean + sign * lane.samplers.offset)
                        for phase in lane.samplers.phase]
    return points


def ber(eye_grid, points):
    """Mean BER of the eight samplers, each taking one bit in eight.

    A sampler whose instant or threshold lies off the grid (beyond 0.8 UI from the eye centre, or past the
    signal's swing) decides a neighbouring bit or noise: one half.
    """
    rates = []
    for phase, threshold in points:
        inside = (eye_grid.phases[0] <= phase <= eye_grid.phases[-1]
                  and eye_grid.thresholds[0] <= threshold <= eye_grid.thresholds[-1])
        rates.append(eye_grid.at(phase, threshold) if inside else 0.5)
    return float(np.mean(rates))


def margin(eye_grid, points, target=TARGET_BER):
    """Smallest distance from a sampler's instant to its eye's edge at target, s (negative outside).

    A threshold at which no phase reaches target leaves no eye: minus half a UI.
    """
    distances = []
    for phase, threshold in points:
        try:
            left, right = eye_grid.width(target, threshold)
        except ValueError:
            distances.append(-UI / 2)
            continue
        distances.append(min(phase - left, right - phase))
    return float(min(distances))


def estimate_300ppm(lane, eye_grid, tracking_results):
    """Worst BER and margin at 1e-12 (s) over both signs of the offset, the tracking ripple's two ends and
    either sign of the sampler offset. A loop that slipped loses bits whatever the eye: BER one half and
    minus half a UI of margin.
    """
    worst_ber, worst_margin = 0.0, np.inf
    for result in tracking_results:
        if not result.locked:
            worst_ber, worst_margin = 0.5, -UI / 2
            continue
        for side in (+0.5, -0.5):
            for chosen in sampler_points(lane, result.error + side * result.ripple).values():
                worst_ber = max(worst_ber, ber(eye_grid, chosen))
                worst_margin = min(worst_margin, margin(eye_grid, chosen))
    if not np.isfinite(worst_margin):
        raise ValueError("no tracking result to estimate from")
    return worst_ber, worst_margin


# LOOP STUDIES

def delays(lane):
    """The loop's own delays as loop.simulate takes them."""
    return dict(delay=lane.loop_delay, response=lane.response)


def supply_step(lane):
    return loop.supply_step(lane.detector, FILTER, lane.ring_values, PATTERN, SUPPLY_STEP, STEP_SETTLE, STEP_RUN,
                            **delays(lane))


def tracking(lane, ppm):
    return loop.frequency_offset(lane.detector, FILTER, lane.ring_values, PATTERN, ppm, OFFSET_RUN, **delays(lane))


def hold_1010(lane, limit, ppm=PPM):
    return loop.hold_time(lane.detector, FILTER, lane.ring_values, PATTERN, ALTERNATING, ppm, lane.leakage,
                          limit, HOLD_MAX, **delays(lane))


def temperature_ramps(lane):
    """Ramps from either end of the range and back, the band half a step off on the side that ramp eats."""
    values = lane.ring_values
    drift = loop.drift_from_points(*zip(*lane.ring.drift))
    half_step = 0.5 * values.band_step * values.f0 / values.kvco
    results = {}
    for start, end in (RAMP_TEMPS, RAMP_TEMPS[::-1]):
        # the frequency falls as it warms where drift falls with temperature: vctrl must then rise
        rising = float(drift(end)) < float(drift(start))
        v_start = values.v0 + (half_step if rising else -half_step)
        results[(start, end)] = loop.temperature_ramp(lane.detector, FILTER, values, PATTERN, start, end,
                                                      RAMP_SECONDS, v_start, drift, **delays(lane))
    return results


# THE MODEL BESIDE THE TRANSISTOR LANE

def lane_ring(frequency, vctrl, kvco, pushing, at_vmid, band):
    """The loop's ring as the transistor lane starts it: frequency (Hz) at its start vctrl, which stands for v0."""
    low, high = min(VCTRL_RANGE[0], vctrl - 0.05), max(VCTRL_RANGE[1], vctrl + 0.05)
    return loop.RingValues(frequency, vctrl, kvco, pushing, low, high, ring_model.band_step_at(at_vmid, band))


def lane_trace(detector, values, bits, first_centre, t_release, phi0, stop, ripple, delay=0.0, response=None,
               pumping=True, filter=FILTER):
    """The model over the transistor lane's run from the pump's start: (sampling instants in the lane's time, phi).

    bits: the bits sent, bit k's eye centre at first_centre + k UI at the CTLE output; step n samples bit k0 + n,
    k0 the bit whose centre is nearest t_release, starting at phase phi0 (s) with v1 = v2 = values.v0. ripple:
    (V peak to peak, Hz) of the lane's supply sine from its time 0. The run ends at stop (s, the lane's time).
    """
    ui = detector.ui
    k0 = int(round((t_release - first_centre) / ui))
    n_ui = int((stop - t_release) / ui)
    if k0 < 0 or n_ui < 8:
        raise ValueError("the release lies before the first bit or too near the run's end")
    data = np.zeros(n_ui, dtype=np.uint8)
    sent = np.asarray(bits, dtype=np.uint8)[k0:k0 + n_ui]
    data[:sent.size] = sent
    origin = first_centre + k0 * ui
    vpp, hz = ripple

    def dvdd(t):
        return 0.5 * vpp * np.sin(2 * np.pi * hz * (np.asarray(t, dtype=float) + origin))

    trace = loop.simulate(detector, filter, values, data, n_ui, phi0, values.v0, dvdd=dvdd,
                          pump=None if pumping else (lambda n: False), delay=delay, response=response)
    return origin + trace.time + trace.phi, trace.phi


# AGREEMENT

def pattern_eye_width(lane, bits, t_first, time, t_start, t_stop):
    """Eye width at the CTLE output of the noise-free model on a bit sequence, as the lane measures it, UI."""
    wave = eye.synthesize(lane.pulses[lane.code], bits, t_first, time)
    return measure.eye_opening(time, wave, UI, bits, t_start, t_stop, t_sent=t_first).width_ui


def agreement_pct(model_width, transistor_width):
    if not (np.isfinite(model_width) and np.isfinite(transistor_width)) or transistor_width <= 0:
        raise ValueError("eye widths must be finite and the transistors' positive")
    return 100.0 * abs(model_width - transistor_width) / transistor_width
