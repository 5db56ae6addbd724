import numpy as np
import pytest

from model import loop
from octet import delay
from octet.prbs import prbs7

UI = 500e-12
GAIN = 3e-5                     # C per s of phase, 15 fC/UI
FILTER = loop.FilterValues(icp=25e-6, r=12e3, c1=8e-12, c2=0.8e-12)
RING = loop.RingValues(f0=250e6, v0=0.6, kvco=150e6, pushing=3.6e7, vmin=0.45, vmax=0.75, band_step=0.03)
RINGING = loop.FilterValues(icp=25e-6, r=2e3, c1=8e-12, c2=0.08e-12)      # damping 0.27, C2's pole far out
PRBS = prbs7(127)


def bits_of(text):
    return np.array([int(c) for c in text], dtype=np.uint8)


def linear(zero=0.0, terms=None, gain=GAIN, points=21):
    offsets = np.linspace(-0.5, 0.5, points) * UI
    terms = {name: 0.0 for name in delay.CLASSES} if terms is None else terms
    return loop.Detector(offsets, -gain * (offsets - zero), terms, UI)


def bent(early_gain, late_gain):
    """Curve through zero, slope early_gain at negative offset and late_gain at positive."""
    offsets = np.linspace(-0.5, 0.5, 21) * UI
    charges = np.where(offsets < 0, -early_gain * offsets, -late_gain * offsets)
    return loop.Detector(offsets, charges, {4: 0.0}, UI)


def ringing(error, time):
    """Damped natural frequency (rad/s) and decay rate (1/s) from zero crossings and the peaks between them."""
    sign = np.sign(error)
    k = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    crossings = time[k] - error[k] * (time[k + 1] - time[k]) / (error[k + 1] - error[k])
    half = np.diff(crossings)
    peaks = np.array([np.max(np.abs(error[(time > a) & (time < b)])) for a, b in zip(crossings[:-1], crossings[1:])])
    return np.pi / half.mean(), -np.log(peaks[1:] / peaks[:-1]).mean() / half.mean()


# DRIFT WITHOUT EDGES

@pytest.mark.parametrize("ring_ppm, data_ppm", [(1000, 0), (0, 1000), (-1000, 0)])
def test_phase_drifts_at_the_frequency_error(ring_ppm, data_ppm):
    v2 = RING.vctrl_for(RING.f0 * (1 + ring_ppm * 1e-6))
    trace = loop.simulate(linear(), FILTER, RING, bits_of("10"), 20001, 0.0, v2, ppm=data_ppm)
    assert trace.edges.size == 0 and not np.any(trace.charge)
    per_sample = 1 / (8 * RING.f0 * (1 + ring_ppm * 1e-6)) - UI / (1 + data_ppm * 1e-6)
    assert (trace.phi[-1] - trace.phi[0]) / 20000 == pytest.approx(per_sample, rel=0.01, abs=0.0)


def test_faster_ring_samples_earlier():
    trace = loop.simulate(linear(), FILTER, RING, bits_of("10"), 100, 0.0, RING.vctrl_for(1.001 * RING.f0))
    assert np.all(np.diff(trace.phi) < 0)


def test_leak_raises_vctrl_and_pulls_the_phase_early():
    leak = 1e-9
    trace = loop.simulate(linear(), FILTER, RING, bits_of("10"), 4001, 0.0, RING.v0, leak=leak)
    c1, c2, r = FILTER.c1, FILTER.c2, FILTER.r
    t = trace.time[-1]
    tau = r * c1 * c2 / (c1 + c2)
    across = leak * r * c1 / (c1 + c2)
    rise = leak * t / (c1 + c2) + c1 / (c1 + c2) * across * (1 - np.exp(-t / tau))
    assert trace.v2[-1] - RING.v0 == pytest.approx(rise, rel=0.01, abs=0.0)
    area = leak * t ** 2 / (2 * (c1 + c2)) + c1 / (c1 + c2) * across * (t - tau * (1 - np.exp(-t / tau)))
    assert trace.phi[-1] == pytest.approx(-8 * UI * RING.kvco * area, rel=0.01, abs=0.0)


def test_temperature_drift_moves_the_ring():
    drift = loop.drift_from_points([27, 125], [1.0, 1.001])
    trace = loop.simulate(linear(), FILTER, RING, bits_of("10"), 20001, 0.0, RING.v0,
                          temperature=lambda t: np.full_like(t, 125.0), drift=drift)
    per_sample = 1 / (8 * RING.f0 * 1.001) - UI
    assert (trace.phi[-1] - trace.phi[0]) / 20000 == pytest.approx(per_sample, rel=0.01, abs=0.0)


def test_drift_from_points():
    line = loop.drift_from_points([27, 125], [1.0, 0.95])
    assert line(27) == pytest.approx(0.0, abs=1e-12)
    assert line(76) == pytest.approx(-0.025, rel=1e-9, abs=0.0)
    curve = loop.drift_from_points([-40, 27, 125], [1.02, 1.0, 0.97])
    assert np.allclose(curve(np.array([-40, 27, 125])), [0.02, 0.0, -0.03], atol=1e-12)


# FILTER AND ONE IMPULSE

def test_one_impulse_through_filter_and_ring():
    bits = np.zeros(400, dtype=np.uint8)
    bits[[1, 2, 5, 6]] = 1                          # edges at 3 (no gap) and 7 (gap 4)
    charge = GAIN * 100e-12
    trace = loop.simulate(linear(terms={4: -100e-12}), FILTER, RING, bits, 400, 0.0, RING.v0)
    assert list(trace.edges) == [7]
    assert trace.charge[7] == pytest.approx(charge, rel=1e-9, abs=0.0)
    assert np.count_nonzero(trace.charge) == 1

    c1, c2, r = FILTER.c1, FILTER.c2, FILTER.r
    settled = charge / (c1 + c2)
    tau = r * c1 * c2 / (c1 + c2)
    for k in (10, 40):
        t = k * UI
        assert trace.v2[7 + k] - RING.v0 == pytest.approx(settled + (charge / c2 - settled) * np.exp(-t / tau),
                                                          rel=0.01, abs=0.0)
    assert trace.v2[-1] - RING.v0 == pytest.approx(settled, rel=0.01, abs=0.0)

    t = trace.time[-1] - trace.time[7]
    area = settled * t + (charge / c2 - settled) * tau * (1 - np.exp(-t / tau))
    assert trace.phi[-1] - trace.phi[7] == pytest.approx(-8 * UI * RING.kvco * area, rel=0.02, abs=0.0)


def test_pump_held_off_pumps_nothing():
    trace = loop.simulate(linear(), FILTER, RING, PRBS, 2000, 40e-12, RING.v0, pump=lambda n: n >= 1000)
    assert trace.edges.size > 100
    assert not np.any(trace.charge[:1000]) and np.count_nonzero(trace.charge[1000:]) > 10
    assert np.all(trace.v2[:1001] == RING.v0)


def test_curve_holds_its_ends_and_stops_at_half_a_ui():
    offsets = np.linspace(-0.3, 0.3, 7) * UI
    detector = loop.Detector(offsets, -GAIN * offsets, {4: 0.0}, UI)
    x = np.array([-0.6, -0.5, -0.4, -0.05, 0.0, 0.2, 0.4, 0.5, 0.6]) * UI
    held = GAIN * 0.3 * UI
    expected = [0.0, held, held, GAIN * 0.05 * UI, 0.0, -GAIN * 0.2 * UI, -held, -held, 0.0]
    assert np.allclose(detector.charge(x), expected, rtol=1e-12, atol=1e-30)
    bits = np.zeros(20, dtype=np.uint8)
    bits[[1, 2, 5, 6]] = 1
    for offset, charge in zip(x, expected):
        if abs(offset) != UI / 2:
            trace = loop.simulate(detector, FILTER, RING, bits, 20, -offset, RING.v0)
            assert trace.charge[7] == pytest.approx(charge, rel=1e-9, abs=1e-24)


# LOCK POINT AND TRACKING

def test_lock_point_of_a_linear_curve():
    detector = linear(zero=-10e-12, terms={name: 30e-12 for name in delay.CLASSES})
    for bits, density in ((bits_of("1100"), 0.25), (PRBS, None)):
        lock = loop.lock_point(detector, bits)
        assert lock.phase == pytest.approx(40e-12, abs=1e-15)
        assert lock.gain == pytest.approx(GAIN, rel=1e-6, abs=0.0)
        if density is not None:
            assert lock.density == pytest.approx(density)


def test_lock_point_weighs_the_classes_by_their_edges():
    # 110011000 repeated: the edge at 6 has gap 4, the edge at 2 gap 5
    detector = linear(zero=-10e-12, terms={4: 20e-12, 5: 60e-12})
    assert loop.lock_point(detector, bits_of("110011000")).phase == pytest.approx(50e-12, abs=1e-15)
    assert loop.lock_point(detector, bits_of("1100110001100")).phase == pytest.approx(
        (20e-12 + 20e-12 + 60e-12) / 3 + 10e-12, abs=1e-15)


@pytest.mark.parametrize("ppm", [0, 300])
def test_leak_moves_the_lock_point_early(ppm):
    # the pump must pull the leak out: mean charge -leak x 4 UI_data a qualified edge of 1100
    leak = 100e-9
    lock = loop.lock_point(linear(zero=-10e-12, terms={4: 30e-12}), bits_of("1100"), leak=leak, ppm=ppm)
    assert lock.phase == pytest.approx(40e-12 - leak * 4 * UI / (1 + ppm * 1e-6) / GAIN, abs=1e-15)


def test_loop_pulls_in_to_the_lock_point():
    detector = linear(zero=-10e-12, terms={name: 30e-12 for name in delay.CLASSES})
    trace = loop.simulate(detector, FILTER, RING, PRBS, 20000, -60e-12, RING.v0)
    assert np.mean(trace.phi[-5000:]) == pytest.approx(40e-12, abs=0.2e-12)
    assert trace.phi[0] == -60e-12


@pytest.mark.parametrize("ppm", [300, -300])
def test_frequency_offset_leaves_no_mean_phase_error(ppm):
    # type 2: the steady error is zero, here within 0.2 ps against the 300 ppm drift of 0.15 ps a UI
    detector = linear(zero=-10e-12, terms={name: 30e-12 for name in delay.CLASSES})
    found = loop.frequency_offset(detector, FILTER, RING, PRBS, ppm, 20000)
    assert found.locked
    assert found.error == pytest.approx(0.0, abs=0.2e-12)
    assert found.ripple < 1e-12
    trace = loop.simulate(detector, FILTER, RING, PRBS, 20000, 40e-12, RING.v0, ppm=ppm)
    assert np.mean(trace.v2[-5000:]) == pytest.approx(RING.vctrl_for(RING.f0 * (1 + ppm * 1e-6)), abs=1e-5)


def test_large_frequency_offset_slips():
    found = loop.frequency_offset(linear(), FILTER, RING, PRBS, 20000, 5000)
    assert not found.locked


# LOOP FIGURES

def test_loop_figures_formula():
    figures = loop.loop_figures(FILTER, RING, GAIN, 0.25)
    natural = np.sqrt(8 * 150e6 * 0.25 * GAIN / 8.8e-12)
    assert figures.natural_frequency == pytest.approx(natural / (2 * np.pi), rel=1e-9, abs=0.0)
    assert figures.damping == pytest.approx(natural * 12e3 * 8e-12 / 2, rel=1e-9, abs=0.0)


def test_loop_figures_match_the_ringing_of_a_phase_step():
    bits = bits_of("1100")
    lock = loop.lock_point(linear(), bits)
    figures = loop.loop_figures(RINGING, RING, lock.gain, lock.density)
    assert 0.2 < figures.damping < 0.35
    trace = loop.simulate(linear(), RINGING, RING, bits, 2000, lock.phase + 40e-12, RING.v0)
    damped, decay = ringing(trace.phi - lock.phase, trace.time)
    natural = np.hypot(damped, decay)
    assert natural / (2 * np.pi) == pytest.approx(figures.natural_frequency, rel=0.1, abs=0.0)
    assert decay / natural == pytest.approx(figures.damping, rel=0.1, abs=0.0)


# SUPPLY STEP

def test_supply_step_matches_the_second_order_response():
    bits = bits_of("1100")
    lock = loop.lock_point(linear(), bits)
    figures = loop.loop_figures(RINGING, RING, lock.gain, lock.density)
    natural = 2 * np.pi * figures.natural_frequency
    decay = figures.damping * natural
    damped = natural * np.sqrt(1 - figures.damping ** 2)
    peak_time = np.arctan2(damped, decay) / damped
    rate = 8 * UI * RING.pushing * 0.06
    found = loop.supply_step(linear(), RINGING, RING, bits, 0.06, 200, 1000)
    assert found.up.peak == pytest.approx(rate / damped * np.exp(-decay * peak_time) * np.sin(damped * peak_time),
                                          rel=0.05, abs=0.0)
    assert found.up.time == pytest.approx(peak_time, rel=0.05, abs=0.0)
    assert found.down.peak == pytest.approx(found.up.peak, rel=1e-6, abs=0.0)
    assert (found.up.step_v, found.down.step_v) == (0.06, -0.06)


def test_supply_rise_with_positive_pushing_pulls_the_phase_early():
    lock = loop.lock_point(linear(), bits_of("1100"))
    trace = loop.simulate(linear(), FILTER, RING, bits_of("1100"), 400, lock.phase, RING.v0,
                          dvdd=lambda t: np.where(t >= 100 * UI, 0.06, 0.0))
    assert np.max(np.abs(trace.phi[:101] - lock.phase)) < 1e-20
    assert np.min(trace.phi[100:]) < lock.phase - 1e-12
    assert np.max(trace.phi[100:]) < lock.phase + 1e-20


@pytest.mark.parametrize("early_gain, late_gain, worse", [(4 * GAIN, GAIN, 0.06), (GAIN, 4 * GAIN, -0.06)])
def test_supply_step_worst_sign(early_gain, late_gain, worse):
    # a rise speeds the ring: phi falls, x = term - phi rises, onto the late side of the curve
    found = loop.supply_step(bent(early_gain, late_gain), FILTER, RING, bits_of("1100"), 0.06, 200, 1000)
    assert found.up.peak != pytest.approx(found.down.peak, rel=0.2, abs=0.0)
    assert found.worst.step_v == worse
    assert found.worst.peak == max(found.up.peak, found.down.peak)


# HOLD

@pytest.mark.parametrize("ppm", [0, 300])
def test_hold_time_follows_the_quadratic_drift(ppm):
    leak = 10e-12
    limit = 50e-12
    ui_data = UI / (1 + ppm * 1e-6)
    acceleration = 8 * ui_data * RING.kvco * leak / (FILTER.c1 + FILTER.c2)
    found = loop.hold_time(linear(), FILTER, RING, bits_of("1100"), bits_of("10"), ppm, leak, limit, 40000)
    assert found == pytest.approx(np.sqrt(2 * limit / acceleration), rel=0.05, abs=0.0)


def test_hold_time_none_when_the_limit_is_not_reached():
    assert loop.hold_time(linear(), FILTER, RING, bits_of("1100"), bits_of("10"), 0, 10e-12, 50e-12, 5000) is None


# TEMPERATURE RAMP

RAMP_RING = loop.RingValues(f0=250e6, v0=0.6, kvco=150e6, pushing=0.0, vmin=0.45, vmax=0.75, band_step=0.09)


def test_temperature_ramp_beyond_the_control_range_re_searches():
    # +-9 % of control range, bands 9 % apart, v2 starts half a band (4.5 %) above VMID; hot runs 15 % slow.
    # Heating needs 19.5 % above the start band's VMID: band up at 9 and 18 %; cooling back to 4.5 %: down at 9 %
    drift = loop.drift_from_points([-40, 125], [1.0, 0.85])
    v_start = RAMP_RING.v0 + 0.5 * RAMP_RING.band_step * RAMP_RING.f0 / RAMP_RING.kvco
    found = loop.temperature_ramp(linear(), FILTER, RAMP_RING, PRBS, -40, 125, 20e-6, v_start, drift)
    assert found.researches == 3
    assert found.v2_max == pytest.approx(RAMP_RING.vmax, abs=1e-3)
    assert found.v2_min == pytest.approx(RAMP_RING.vmin, abs=1e-3)
    assert found.peak < UI / 4


def test_temperature_ramp_within_the_control_range_is_tracked():
    # 5 % over the ramp: v2 follows by 5 % of f0 over kvco; the phase lags by the frequency ramp's
    # acceleration over wn^2, plus the pattern's ripple
    drift = loop.drift_from_points([-40, 125], [1.0, 0.95])
    found = loop.temperature_ramp(linear(), FILTER, RAMP_RING, PRBS, -40, 125, 20e-6, RAMP_RING.v0, drift)
    assert found.researches == 0
    assert found.v2_max == pytest.approx(RAMP_RING.v0 + 0.05 * RAMP_RING.f0 / RAMP_RING.kvco, abs=1e-3)
    lock = loop.lock_point(linear(), PRBS)
    natural = 2 * np.pi * loop.loop_figures(FILTER, RAMP_RING, lock.gain, lock.density).natural_frequency
    lag = 8 * UI * 0.05 * RAMP_RING.f0 / 20e-6 / natural ** 2
    assert lag < found.peak < 1.3 * lag


def test_temperature_ramp_without_drift_stays_put():
    v_start = RAMP_RING.v0 + 0.5 * RAMP_RING.band_step * RAMP_RING.f0 / RAMP_RING.kvco
    flat = loop.drift_from_points([-40, 125], [1.0, 1.0])
    found = loop.temperature_ramp(linear(), FILTER, RAMP_RING, PRBS, -40, 125, 20e-6, v_start, flat)
    assert found.researches == 0
    assert found.v2_min == pytest.approx(v_start, abs=1e-6) and found.v2_max == pytest.approx(v_start, abs=1e-6)
    assert found.peak < 0.1e-12


# GARBLED INPUTS

def test_swapped_curve_raises():
    offsets = np.linspace(-0.5, 0.5, 11) * UI
    with pytest.raises(ValueError, match="swapped"):
        loop.Detector(offsets, GAIN * offsets, {4: 0.0}, UI)


@pytest.mark.parametrize("offsets, charges", [
    ([-2e-10, -1e-10, np.nan, 1e-10, 2e-10], [1e-15, 5e-16, 0.0, -5e-16, -1e-15]),
    ([-2e-10, -1e-10, 0.0, 1e-10, 2e-10], [1e-15, np.nan, 0.0, -5e-16, -1e-15]),
    ([-2e-10, 1e-10, 0.0, -1e-10, 2e-10], [1e-15, 5e-16, 0.0, -5e-16, -1e-15]),
    ([-1e-10, 0.0, 1e-10, 2e-10], [5e-16, 0.0, -5e-16, -1e-15]),
    ([-2e-10, -1e-10, 0.0, 1e-10, 3e-10], [1e-15, 5e-16, 0.0, -5e-16, -1e-15]),
    ([1e-11, 1e-10, 1.5e-10, 2e-10, 2.5e-10], [1e-15, 5e-16, 0.0, -5e-16, -1e-15]),
    ([-2e-10, -1e-10, 0.0, 1e-10, 2e-10], [1e-15, 5e-16, 1e-16, 5e-16, 1e-15]),
])
def test_garbled_curve_raises(offsets, charges):
    with pytest.raises(ValueError):
        loop.Detector(offsets, charges, {4: 0.0}, UI)


def test_missing_class_term_raises():
    detector = linear(terms={4: 0.0})
    with pytest.raises(ValueError, match="gap class 5"):
        loop.lock_point(detector, bits_of("110011000"))
    with pytest.raises(ValueError, match="gap class"):
        loop.simulate(detector, FILTER, RING, PRBS, 500, 0.0, RING.v0)
    with pytest.raises(ValueError):
        linear(terms={2: 0.0})


def test_other_garbled_inputs_raise():
    with pytest.raises(ValueError, match="no qualified edge"):
        loop.lock_point(linear(), bits_of("10"))
    with pytest.raises(ValueError):
        loop.simulate(linear(), FILTER, RING, bits_of("1120"), 100, 0.0, RING.v0)
    with pytest.raises(ValueError):
        loop.simulate(linear(), FILTER, RING, PRBS, 100, 0.0, RING.v0)
    with pytest.raises(ValueError):
        loop.simulate(linear(), FILTER, RING, PRBS, 500, np.nan, RING.v0)
    with pytest.raises(ValueError):
        loop.simulate(linear(), FILTER, RING, PRBS, 500, 0.0, RING.v0, dvdd=lambda t: np.where(t > 1e-8, np.nan, 0))
    with pytest.raises(ValueError):
        loop.simulate(linear(), FILTER, RING, PRBS, 500, 0.0, RING.v0, temperature=lambda t: 27.0)
    with pytest.raises(ValueError):
        loop.FilterValues(25e-6, 12e3, -8e-12, 0.8e-12)
    with pytest.raises(ValueError):
        loop.RingValues(250e6, 0.8, 150e6, 0.0, 0.45, 0.75, 0.03)
    with pytest.raises(ValueError):
        loop.drift_from_points([27, 27], [1.0, 0.9])
    with pytest.raises(ValueError):
        loop.loop_figures(FILTER, RING, -GAIN, 0.25)


# SAMPLED LOOP WITH ITS DELAYS

def continuous_margin(filter, ring, gain, density, delay=0.0):
    """Phase margin of the continuous loop 8 rho G kvco Z(s) exp(-s delay) / s, Z the filter's impedance."""
    omegas = np.geomspace(1e5, 1e11, 200001)
    s = 1j * omegas
    total = filter.c1 + filter.c2
    impedance = (1 + s * filter.r * filter.c1) / (s * total * (1 + s * filter.r * filter.c1 * filter.c2 / total))
    value = 8 * density * gain * ring.kvco * impedance * np.exp(-s * delay) / s
    k = np.nonzero(np.abs(value) < 1)[0][0]
    phase = np.unwrap(np.angle(value))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    return omegas[k], 180 + np.degrees(phase[k])


def test_dense_sampling_gives_the_continuous_margin():
    # one edge a UI and a crossover near 20 Mrad/s: the sampling's own share is under a degree
    filter = loop.FilterValues(icp=25e-6, r=24e3, c1=4e-12, c2=0.1e-12)
    found = loop.phase_margin(filter, RING, GAIN / 40, 1.0, UI)
    omega, margin = continuous_margin(filter, RING, GAIN / 40, 1.0)
    assert found.crossover == pytest.approx(omega, rel=0.02)
    assert found.phase_margin == pytest.approx(margin, abs=1.0)


@pytest.mark.parametrize("intervals", [1, 2])
def test_a_delay_of_whole_edge_intervals_costs_its_phase(intervals):
    filter = loop.FilterValues(icp=25e-6, r=24e3, c1=1e-12, c2=0.1e-12)
    interval = 8 * UI
    plain = loop.phase_margin(filter, RING, GAIN, 1 / 8, UI)
    late = loop.phase_margin(filter, RING, GAIN, 1 / 8, UI, delay=intervals * interval)
    assert late.crossover == pytest.approx(plain.crossover, rel=1e-6)
    expected = plain.phase_margin - np.degrees(plain.crossover * intervals * interval)
    assert late.phase_margin == pytest.approx(expected, abs=0.2)
    assert plain.phase_margin - late.phase_margin > 10


def test_a_slow_ring_response_costs_margin():
    filter = loop.FilterValues(icp=25e-6, r=24e3, c1=1e-12, c2=0.1e-12)
    plain = loop.phase_margin(filter, RING, GAIN, 0.126, UI)
    lagging = loop.phase_margin(filter, RING, GAIN, 0.126, UI,
                                response=loop.ControlResponse(1e-9, 2 * np.pi * 83e6, 0.3))
    fast = loop.phase_margin(filter, RING, GAIN, 0.126, UI, response=loop.ControlResponse(0.0, 1e12, 1.0))
    assert fast.phase_margin == pytest.approx(plain.phase_margin, abs=0.2)
    assert lagging.phase_margin < plain.phase_margin - 8


def test_sampled_step_response_follows_the_continuous_loop():
    from scipy.integrate import solve_ivp

    filter = loop.FilterValues(icp=25e-6, r=24e3, c1=4e-12, c2=0.1e-12)
    gain, density = GAIN / 10, 1 / 3
    detector = linear(gain=gain)
    v2 = RING.vctrl_for(1 / (8 * UI))
    step = 0.1 * UI
    trace = loop.simulate(detector, filter, RING, bits_of("110"), 3000, step, v2)

    def slope(_, x):
        v1, vc, phi = x
        current = density * gain * phi / UI
        return [(vc - v1) / (filter.r * filter.c1), (v1 - vc) / (filter.r * filter.c2) + current / filter.c2,
                -8 * UI * RING.kvco * (vc - v2)]

    reference = solve_ivp(slope, (0, trace.time[-1]), [v2, v2, step], t_eval=trace.time, rtol=1e-9, atol=1e-15,
                          method="LSODA")
    difference = trace.phi - reference.y[2]
    assert np.sqrt(np.mean(difference ** 2)) < 0.03 * step
    assert np.min(reference.y[2]) < -0.05 * step        # the reference overshoots: the comparison sees the ringing


def test_a_delayed_loop_rings_longer():
    filter = loop.FilterValues(icp=25e-6, r=24e3, c1=1e-12, c2=0.1e-12)
    v2 = RING.vctrl_for(1 / (8 * UI))
    plain = loop.simulate(linear(), filter, RING, PRBS, 4000, 0.1 * UI, v2)
    late = loop.simulate(linear(), filter, RING, PRBS, 4000, 0.1 * UI, v2, delay=4e-9)
    # overshoot of a 0.1 UI phase step: 0.025 UI at once, 0.042 UI 4 ns late
    assert -plain.phi.min() == pytest.approx(0.025 * UI, rel=0.1)
    assert -late.phi.min() > 1.5 * -plain.phi.min()


def test_negative_delay_or_response_values_raise():
    with pytest.raises(ValueError):
        loop.simulate(linear(), FILTER, RING, PRBS, 100, 0.0, 0.6, delay=-1e-9)
    with pytest.raises(ValueError):
        loop.ControlResponse(-1e-9, 1e9, 0.5)
    with pytest.raises(ValueError):
        loop.ControlResponse(1e-9, 0.0, 0.5)
    with pytest.raises(ValueError):
        loop.phase_margin(FILTER, RING, GAIN, 0.0, UI)


# A CURVE MEASURED PAST HALF A UI

def test_span_holds_a_far_curve_to_a_ui_and_the_default_clears_at_half():
    offsets = np.array([-0.7, -0.6, -0.4, -0.1, 0.0, 0.1, 0.4, 0.6, 0.7]) * UI
    charges = np.array([0.5, 4.0, 3.0, 1.0, 0.0, -1.0, -3.0, -4.0, -0.5]) * 1e-15
    far = loop.Detector(offsets, charges, {4: 0.0}, UI, span=UI)
    # between half a UI and the last sample the measured curve stands; past it the end value, to a UI
    assert far.charge(0.55 * UI) == pytest.approx(-3.5e-15)
    assert far.charge(-0.65 * UI) == pytest.approx(2.25e-15)
    assert far.charge(0.9 * UI) == pytest.approx(-0.5e-15) and far.charge(-0.9 * UI) == pytest.approx(0.5e-15)
    assert far.charge(1.1 * UI) == 0.0
    assert far._scalar()(0.55 * UI) == pytest.approx(-3.5e-15) and far._scalar()(1.1 * UI) == 0.0
    near = loop.Detector(offsets[2:-2], charges[2:-2], {4: 0.0}, UI)
    assert near.span == UI / 2
    assert near.charge(0.45 * UI) == pytest.approx(-3e-15) and near.charge(0.55 * UI) == 0.0
    # samples past the span, or a span outside half a UI to a UI, are refused
    with pytest.raises(ValueError):
        loop.Detector(offsets, charges, {4: 0.0}, UI)
    for span in (0.4 * UI, 1.2 * UI):
        with pytest.raises(ValueError):
            loop.Detector(offsets[2:-2], charges[2:-2], {4: 0.0}, UI, span=span)


def test_arm_window_gives_the_lone_d1_charge_outside_it_in_both_directions():
    offsets = np.linspace(-0.4, 0.4, 9) * UI
    detector = loop.Detector(offsets, -GAIN * offsets, {4: 20e-12}, UI, arm=(100e-12, 150e-12), orphan=-2e-15)
    fast = detector._scalar_edge()
    for phi in (-140e-12, 0.0, 90e-12):
        assert detector.edge_charge(20e-12, phi) == pytest.approx(-GAIN * (20e-12 - phi))
        assert fast(20e-12, phi) == pytest.approx(-GAIN * (20e-12 - phi))
    # late past `before`, early past `after`, and a whole UI away (wrapped) alike
    for phi in (110e-12, -160e-12, 110e-12 - UI, 240e-12):
        assert detector.edge_charge(20e-12, phi) == -2e-15 and fast(20e-12, phi) == -2e-15
    # the window is not the other way round: 120 ps early is inside, 120 ps late is not
    assert detector.edge_charge(20e-12, -120e-12) != -2e-15 and detector.edge_charge(20e-12, 120e-12) == -2e-15
    with pytest.raises(ValueError):
        loop.Detector(offsets, -GAIN * offsets, {4: 0.0}, UI, arm=(300e-12, 300e-12))
    with pytest.raises(ValueError):
        loop.Detector(offsets, -GAIN * offsets, {4: 0.0}, UI, arm=(-1e-12, 100e-12))
    with pytest.raises(ValueError):
        loop.Detector(offsets, -GAIN * offsets, {4: 0.0}, UI, arm=(100e-12,))
