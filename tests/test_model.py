import numpy as np
import pytest

from model import channel, ctle, eye, loop
from model import lane as lane_model
from model import ring as ring_model
from model import sampler as sampler_model
from octet import blocks

UI = 500e-12
STEP = 5e-12


class PulseRun:
    def __init__(self, time, value, zero_level=-0.3, code=2, one_level=0.3):
        self.time, self.value, self.zero_level, self.code = time, value, zero_level, code
        self.one_level = one_level


def arriving_pulse(peak, tau=150e-12, record=40 * UI):
    """A single-pole response to a one-UI bit, delayed so that its peak comes at `peak` after launch."""
    time = np.arange(0.0, record, STEP)
    shape = eye.single_pole_pulse(time, UI, tau)
    delay = peak - time[np.argmax(shape)]
    return time, 0.2 * np.interp(time - delay, time, shape, left=0.0)


# CTLE PULSE

def test_pulse_at_the_channels_latency_is_taken():
    expected = channel.pin_peak_time(UI) + 100e-12
    time, value = arriving_pulse(expected)
    result = ctle.pulse(PulseRun(time, value, zero_level=-0.29, one_level=0.31), UI)
    assert result.peak_time == pytest.approx(expected, abs=STEP)
    assert result.mean == pytest.approx(0.01)


def test_pulse_shifted_by_one_ui_is_caught():
    expected = channel.pin_peak_time(UI) + 100e-12
    for shift in (UI, -UI):
        time, value = arriving_pulse(expected + shift)
        with pytest.raises(ValueError, match="shifted"):
            ctle.pulse(PulseRun(time, value), UI)


def test_pulse_with_swapped_polarity_is_caught():
    time, value = arriving_pulse(channel.pin_peak_time(UI) + 100e-12)
    with pytest.raises(ValueError, match="polarity"):
        ctle.pulse(PulseRun(time, -value), UI)


def test_garbled_pulse_runs_fail():
    time, value = arriving_pulse(channel.pin_peak_time(UI) + 100e-12)
    broken = value.copy()
    broken[40] = np.nan
    for run in (PulseRun(time, broken), PulseRun(time[:-1], value), PulseRun(time[:3], value[:3]),
                PulseRun(time * 1.07, value), PulseRun(time, value, one_level=np.nan)):
        with pytest.raises(ValueError):
            ctle.pulse(run, UI)


def test_tail_continued_by_its_own_decay():
    per_ui = int(UI / STEP)
    time = np.arange(0.0, 20 * UI, STEP)
    value = 0.01 * np.exp(-time / (3 * UI))
    longer_time, longer = ctle.continue_tail(time, value, per_ui)
    reference = 0.01 * np.exp(-longer_time / (3 * UI))
    assert longer_time[-1] > 25 * UI and abs(longer[-1]) < ctle.TAIL_FLOOR
    assert np.max(np.abs(longer - reference)) < 1e-3 * 0.01
    # the midpoint of a balanced pattern: the whole tail's cursor sum, not the record's
    total = np.sum(longer[::per_ui])
    assert total == pytest.approx(0.01 / (1 - np.exp(-1 / 3)), rel=2e-3)


def test_growing_tail_fails():
    per_ui = int(UI / STEP)
    time = np.arange(0.0, 20 * UI, STEP)
    with pytest.raises(ValueError, match="decay"):
        ctle.continue_tail(time, 1e-3 * np.exp(time / (5 * UI)), per_ui)


# SAMPLERS

def test_sampler_phases_are_running_sums_of_gap_errors():
    gaps = np.full(8, 510e-12)
    gaps[2] += 40e-12
    gaps[5] -= 40e-12
    phases = np.array(sampler_model.phases_from_gaps(gaps, UI))
    # sampler 3 to 5 fire 40 ps late against 0-2 and 6-7
    expected = np.array([0, 0, 0, 40, 40, 40, 0, 0]) * 1e-12
    expected -= expected.mean()
    assert phases == pytest.approx(expected, abs=1e-15)
    assert sampler_model.phases_from_gaps(gaps[::-1], UI) != pytest.approx(expected, abs=1e-12)


def test_sampler_inputs_that_cannot_be_right_fail():
    with pytest.raises(ValueError):
        sampler_model.phases_from_gaps(np.full(7, UI), UI)
    with pytest.raises(ValueError):
        sampler_model.phases_from_gaps(np.full(8, 2 * UI), UI)
    with pytest.raises(ValueError):
        sampler_model.from_runs(np.full(8, UI), np.nan, 30e-12, UI)


# RING

class RingRun:
    band = 17
    vctrl = 0.61
    kvco = 150e6
    frequency = 250e6
    at_vmid = {16: 240e6, 17: 248e6, 19: 264e6}
    push = {"up": 248e6, "down": 251.5e6}
    drift = {27.0: 250e6, -40.0: 252e6, 125.0: 245e6}


def test_ring_figures():
    ring = ring_model.from_run(RingRun())
    assert ring.band_step == pytest.approx(248 / 240 - 1)
    assert ring.pushing_up == pytest.approx(-2e6 / 0.06)
    assert ring.pushing_down == pytest.approx(-1.5e6 / 0.06)
    assert ring.pushing == pytest.approx(2e6 / 0.06)
    assert dict(ring.drift)[125.0] == pytest.approx(0.98)


def test_ring_run_missing_a_part_fails():
    run = RingRun()
    run.push = {"up": 248e6}
    with pytest.raises(ValueError):
        ring_model.from_run(run)
    run = RingRun()
    run.at_vmid = {17: 248e6}
    with pytest.raises(ValueError):
        ring_model.from_run(run)


def test_tracked_jitter():
    # 16 crossings of 0.5 ps a period at 250 MHz: kappa^2 = 1e-15 s; a 1e7 rad/s loop leaves sqrt(5e-23) s
    assert ring_model.tracked_jitter(0.5e-12, 250e6, 1e7) == pytest.approx(np.sqrt(5e-23), rel=1e-9)
    assert ring_model.crossing_jitter(1e-3, 2e9) == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        ring_model.tracked_jitter(0.5e-12, 250e6, 0.0)


# LOCK POINT FROM THE BLOCK DELAYS

class DelayRun:
    classes = {3: 1.70e-9, 4: 1.70e-9, 5: 1.70e-9, 7: 1.70e-9}
    arm_before, arm_after = 150e-12, 160e-12


class PfdRun:
    offsets = np.array([-200, -100, -50, 0, 50, 100, 200]) * 1e-12 + 10e-12
    charges = -np.array([-200, -100, -50, 0, 50, 100, 200]) * 1e-12 * 30e-6
    d2_align = 540e-12
    d1_delay = 700e-12
    orphan_d1 = -1e-15


class D1Run:
    delay = 700e-12


def test_lock_point_from_block_delays():
    # D2 path 1.70 ns, aperture 30 ps, D1's window 2 UI after the sampler's clock, aligned at 540 ps,
    # curve's zero at +10 ps: sampling sits 1700 + 30 - 1250 - 540 - 10 = -70 ps from the eye centre
    detector = lane_model.detector(DelayRun(), PfdRun(), D1Run(), 30e-12)
    lock = loop.lock_point(detector, lane_model.PATTERN)
    assert lock.phase == pytest.approx(-70e-12, abs=0.5e-12)
    later = DelayRun()
    later.classes = {gap: value + 20e-12 for gap, value in DelayRun.classes.items()}
    assert loop.lock_point(lane_model.detector(later, PfdRun(), D1Run(), 30e-12), lane_model.PATTERN).phase == \
        pytest.approx(-50e-12, abs=0.5e-12)


def test_lock_point_moves_early_by_d1_lateness_on_the_ring_clocks():
    # D1 26 ps later on the ring's clocks than on the pfd run's: D2 meets it 26 ps later, so the loop samples
    # 26 ps earlier; 26 ps earlier D1 moves it 26 ps later
    late, early = D1Run(), D1Run()
    late.delay, early.delay = 726e-12, 674e-12
    for d1, expected in ((late, -96e-12), (early, -44e-12)):
        detector = lane_model.detector(DelayRun(), PfdRun(), d1, 30e-12)
        assert loop.lock_point(detector, lane_model.PATTERN).phase == pytest.approx(expected, abs=0.5e-12)


def test_detector_takes_the_arm_window_and_the_lone_d1_charge():
    detector = lane_model.detector(DelayRun(), PfdRun(), D1Run(), 30e-12)
    assert detector.arm == (150e-12, 160e-12) and detector.orphan == -1e-15 and detector.span == lane_model.UI
    term = detector.term(4)
    # inside the window the curve; outside it, on either side, the lone D1 edge's charge
    assert detector.edge_charge(term, 100e-12) == pytest.approx(float(detector.charge(term - 100e-12)))
    assert detector.edge_charge(term, -150e-12) == pytest.approx(float(detector.charge(term + 150e-12)))
    assert detector.edge_charge(term, 170e-12) == -1e-15 and detector.edge_charge(term, -170e-12) == -1e-15
    unmeasured = DelayRun()
    unmeasured.arm_before = float("nan")
    with pytest.raises(ValueError):
        lane_model.detector(unmeasured, PfdRun(), D1Run(), 30e-12)


# AGREEMENT

def test_agreement_figure():
    assert lane_model.agreement_pct(0.8, 1.0) == pytest.approx(20.0)
    assert lane_model.agreement_pct(1.0, 0.8) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        lane_model.agreement_pct(0.9, 0.0)
    with pytest.raises(ValueError):
        lane_model.agreement_pct(np.nan, 0.9)


def test_eye_centre_of_a_symmetric_pulse_is_its_peak():
    time = np.arange(0.0, 12 * UI, 1e-12)
    triangle = np.clip(1 - np.abs(time - 4 * UI) / UI, 0, None)
    pulse = eye.Pulse(time, 0.1 * triangle, UI)
    assert lane_model.eye_centre(pulse) == pytest.approx(0.0, abs=3e-12)
    skewed = eye.Pulse(time, 0.1 * triangle + 0.03 * np.clip(1 - np.abs(time - 5 * UI) / UI, 0, None), UI)
    # a post-cursor pulls the crossings late on one side: the centre moves late
    assert lane_model.eye_centre(skewed) > 5e-12


# BLOCK-RUN RESULTS

def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1\n.temp 125\n.param vdd=1.14\n")
    text = blocks.header_variant(header, tmp_path / "out.spice", seed=22).read_text()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "dio_ss\n" in text
    assert text.count("seed") == 1 and ".option seed=22" in text
    text = blocks.header_variant(header, tmp_path / "hot.spice", temp=-40).read_text()
    assert ".temp -40" in text and ".temp 125" not in text
    assert blocks.header_temperature(header) == 125.0


def test_header_without_a_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(ValueError):
        blocks.header_variant(header, tmp_path / "out.spice", temp=27)
    with pytest.raises(ValueError):
        blocks.header_temperature(header)


@pytest.mark.parametrize("log", ["", "onoise_total = nan\n", "onoise_total = 1e-3\nonoise_total = 2e-3\n",
                                 "onoise_total = -1e-3\n"])
def test_garbled_noise_result_fails(log):
    with pytest.raises(ValueError):
        blocks._printed(log, "onoise_total")


def test_noise_result_read():
    assert blocks._printed("x\n  onoise_total = 4.061405e-04\n", "onoise_total") == pytest.approx(4.061405e-4)


# LOOP VALUES AGAINST THE NETLIST

def test_filter_netlist_follows_the_models_loop_values():
    import re
    from pathlib import Path

    text = (Path(__file__).resolve().parents[1] / "analog" / "lpf.spice").read_text()
    sizes = {name: (float(w), float(length)) for name, kind, w, length in
             re.findall(r"^(X\w+) (?:\S+ )+?(rppd|cap_cmim) w=([\d.]+)u l=([\d.]+)u", text, re.MULTILINE)}
    sheet, area = 260.0, 1.5e-3          # rppd ohm/square, cap_cmim F/m^2 (1.5 fF/um^2)
    w, length = sizes["Xr"]
    assert sheet * length / w == pytest.approx(lane_model.FILTER.r, rel=0.02)
    assert area * np.prod(sizes["Xc1"]) * 1e-12 == pytest.approx(lane_model.FILTER.c1, rel=0.02)
    assert area * np.prod(sizes["Xc2"]) * 1e-12 == pytest.approx(lane_model.FILTER.c2, rel=0.05)


# ESTIMATES AT THE SAMPLERS

def small_eye():
    phases = np.arange(-100, 101, 1) * 1e-12
    thresholds = np.arange(-50, 51, 1) * 1e-3
    open_phase = np.abs(phases) < 60e-12
    open_threshold = np.abs(thresholds) < 30e-3
    rate = np.where(open_phase[:, None] & open_threshold[None, :], 1e-20, 0.5)
    return eye.Eye(phases, thresholds, rate)


def test_samplers_inside_and_outside_the_eye():
    grid = small_eye()
    inside = [(10e-12, 0.0)] * 8
    assert lane_model.ber(grid, inside) == pytest.approx(1e-20, rel=1e-6)
    # one of eight samplers off the grid decides another bit
    off = inside[:7] + [(150e-12, 0.0)]
    assert lane_model.ber(grid, off) == pytest.approx(0.5 / 8, rel=1e-3)
    assert lane_model.margin(grid, inside) == pytest.approx(50e-12, abs=1.5e-12)
    # the worst sampler sets the margin, in either order
    mixed = [(40e-12, 0.0), (-10e-12, 0.0)]
    assert lane_model.margin(grid, mixed) == pytest.approx(20e-12, abs=1.5e-12)
    assert lane_model.margin(grid, mixed[::-1]) == pytest.approx(20e-12, abs=1.5e-12)


def test_threshold_beyond_the_eye_leaves_no_margin():
    assert lane_model.margin(small_eye(), [(0.0, 40e-3)]) == -UI / 2


def test_estimate_takes_the_worst_tracking_end_in_either_order():
    from types import SimpleNamespace

    fake = SimpleNamespace(code=2, centre=0.0, lock=SimpleNamespace(phase=0.0),
                           pulses={2: SimpleNamespace(mean=0.0)},
                           samplers=SimpleNamespace(phase=(0.0, 5e-12), offset=10e-3))
    calm = SimpleNamespace(locked=True, error=0.0, ripple=0.0)
    late = SimpleNamespace(locked=True, error=30e-12, ripple=10e-12)
    slipped = SimpleNamespace(locked=False, error=0.0, ripple=0.0)
    grid = small_eye()
    # worst: sampler 2 at 5 ps, tracking 30 + 5 ps late, 60 ps edge: 20 ps left
    for order in ([calm, late], [late, calm]):
        rate, left = lane_model.estimate_300ppm(fake, grid, order)
        assert left == pytest.approx(20e-12, abs=1.5e-12)
        assert rate == pytest.approx(1e-20, rel=1e-6)
    for order in ([calm, slipped], [slipped, calm]):
        assert lane_model.estimate_300ppm(fake, grid, order) == (0.5, -UI / 2)
    with pytest.raises(ValueError):
        lane_model.estimate_300ppm(fake, grid, [])
