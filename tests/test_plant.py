import numpy as np
import pytest

from model import loop, plant
from octet import delay

UI = 500e-12
VMID = 0.6
KVCO = 200e6
DETECTOR = loop.Detector([-240e-12, -200e-12, 0.0, 200e-12, 240e-12], [6.2e-15, 6.2e-15, 0.0, -6.2e-15, -6.2e-15],
                         {3: 0.0, 4: 0.0, 5: 0.0, 6: 0.0, 7: 0.0}, UI)


SIGNAL_DETECT = plant.typed_signal_detect(0.3, 160e-12, 0.06)


def ring(f0=250e6, kvco=KVCO, pushing=0.0, drift=None):
    return plant.RingPlant(plant.table([f0] * 32), lambda band: kvco, VMID, (0.35, 0.85), pushing, drift)


def model(f0=250e6, sel=0, preset=0, cp_en=1, name="prbs7", t_first=0.1e-9):
    lane = plant.Plant(ring(f0), DETECTOR, plant.Transmitter([(0.0, name)], stop=10e-6, t_first=t_first), SIGNAL_DETECT)
    lane.controls.sel, lane.controls.preset, lane.controls.cp_en = sel, preset, cp_en
    return lane


def run(lane, until):
    while lane.time < until:
        assert lane.step()
    return lane


# RING

def test_frequency_linear_inside_the_control_range():
    assert ring().frequency(16, VMID) == pytest.approx(250e6, rel=1e-12)
    assert ring().frequency(16, 0.7) == pytest.approx(270e6, rel=1e-12)
    assert ring().frequency(16, 0.5) == pytest.approx(230e6, rel=1e-12)


def test_frequency_flat_beyond_the_control_range():
    assert ring().frequency(16, 1.2) == pytest.approx(300e6, rel=1e-12)
    assert ring().frequency(16, 0.0) == pytest.approx(200e6, rel=1e-12)


def test_dead_band_reads_zero():
    bands = plant.table([0.0] + [250e6] * 31)
    dead = plant.RingPlant(bands, lambda band: KVCO, VMID, (0.35, 0.85), pushing=-36e6)
    assert dead.frequency(0, 0.85, dvdd=-0.06) == 0.0
    assert dead.frequency(1, VMID) == pytest.approx(250e6, rel=1e-12)


def test_frequency_never_negative():
    assert ring(f0=10e6, kvco=1e9).frequency(16, 0.35) == 0.0


def test_drift_scales_the_band_and_kvco_but_not_pushing():
    drifting = ring(pushing=-36e6, drift=lambda temperature: 0.01 * (temperature - 27) / 98)
    expected = (250e6 + KVCO * 0.1) * 1.01 - 36e6 * 0.06
    assert drifting.frequency(16, 0.7, dvdd=0.06, temperature=125) == pytest.approx(expected, rel=1e-12)
    # no temperature: no drift
    assert drifting.frequency(16, 0.7) == pytest.approx(270e6, rel=1e-12)


def test_pushing_sign():
    pushed = ring(pushing=-36e6)
    assert pushed.frequency(16, VMID, dvdd=0.06) == pytest.approx(250e6 - 2.16e6, rel=1e-12)
    assert pushed.frequency(16, VMID, dvdd=-0.06) == pytest.approx(250e6 + 2.16e6, rel=1e-12)


def test_table_needs_32_entries():
    bands = plant.table(np.arange(32) * 1e6)
    assert bands(0) == 0.0 and bands(17) == 17e6 and bands(31) == 31e6
    for count in (0, 31, 33):
        with pytest.raises(ValueError, match="32 entries"):
            plant.table([250e6] * count)


def test_interpolated_kvco():
    kvco = plant.interpolated_kvco({0: 150e6, 16: 190e6, 31: 230e6})
    assert kvco(8) == pytest.approx(170e6, rel=1e-12)
    assert kvco(16) == pytest.approx(190e6, rel=1e-12)
    assert kvco(-3) == pytest.approx(150e6, rel=1e-12)
    assert kvco(40) == pytest.approx(230e6, rel=1e-12)


@pytest.mark.parametrize("points", [{}, {0: 150e6, 16: 0.0}, {0: -150e6, 31: 230e6}])
def test_interpolated_kvco_rejects_missing_or_non_positive(points):
    with pytest.raises(ValueError):
        plant.interpolated_kvco(points)


# DATA

def test_qualified_edges_by_hand():
    tx = plant.Transmitter([(0.0, "prbs7")], stop=1e-6)
    assert "".join(map(str, tx.bits[:40])) == "0000001000001100001010001111001000101100"
    # falls at 7 (first, gap unknown), 19, 21, 31, 35 (one 1 before); qualified 14, 28, 38
    assert list(np.nonzero(tx.qualified[:40])[0]) == [14, 28, 38]
    assert [int(tx.gap_class[k]) for k in (14, 28, 38)] == [7, 7, 3]


def test_first_fall_has_no_gap_and_is_not_qualified():
    tx = plant.Transmitter([(0.0, "prbs31")], stop=1e-6)
    assert "".join(map(str, tx.bits[:33])) == "0" * 28 + "11100"
    assert not tx.qualified[31]
    assert np.nonzero(tx.qualified)[0][0] == 62 and tx.gap_class[62] == 7


def test_qualified_edges_agree_with_delay():
    tx = plant.Transmitter([(0.0, "prbs7")], stop=2e-6)
    found = [(int(k), int(tx.gap_class[k])) for k in np.nonzero(tx.qualified)[0]]
    assert found == delay.qualified_edges(tx.bits)
    assert len(found) > 100


def test_alternating_and_zeros_have_no_qualified_edge():
    tx = plant.Transmitter([(0.0, "zeros"), (1e-6, "alternating")], stop=2e-6)
    assert not tx.bits[:1990].any() and tx.bits[2001:].any()
    assert not tx.qualified.any()


def test_dropouts_and_settling():
    tx = plant.Transmitter([(0.0, "prbs7")], stop=10e-6, dropouts=[(2e-6, 3e-6)], t_settled=1e-6)
    assert tx.driving(0.5e-6) and not tx.detectable(0.5e-6)
    assert tx.driving(1.5e-6) and tx.detectable(1.5e-6)
    assert not tx.driving(2e-6) and not tx.detectable(2.5e-6)
    assert tx.driving(3e-6) and tx.detectable(3e-6)


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_ppm_sets_the_ui(ppm):
    tx = plant.Transmitter([(0.0, "prbs7")], ppm=ppm, stop=1e-6)
    assert tx.ui == pytest.approx(UI / (1 + ppm * 1e-6), rel=1e-12)
    assert (tx.ui < UI) == (ppm > 0)


def test_unknown_pattern_fails():
    with pytest.raises(ValueError, match="prbs9"):
        plant.pattern("prbs9", 100)
    with pytest.raises(ValueError):
        plant.Transmitter([(0.0, "prbs9")], stop=1e-6)


# PLANT

def test_preset_holds_vctrl_at_vmid():
    lane = run(model(f0=0.97 * 250e6, preset=1), 1e-6)
    assert lane.v1 == VMID and lane.v2 == VMID
    assert lane.frequency == pytest.approx(0.97 * 250e6, rel=1e-12)


def test_ring_at_rate_steps_one_ui():
    lane = model(preset=1)
    start = lane.time
    for _ in range(8):
        lane.step()
    assert lane.time - start == pytest.approx(8 * UI, rel=1e-9)


@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_reference_pulls_the_ring_to_250_mhz(scale):
    lane = model(f0=scale * 250e6)
    lane.step()
    assert lane.frequency == pytest.approx(scale * 250e6, rel=1e-9)
    run(lane, 3e-6)
    assert lane.frequency == pytest.approx(250e6, rel=1e-4)
    # slow ring: v2 rises; fast ring: v2 falls
    assert lane.v2 - VMID == pytest.approx((1 - scale) * 250e6 / KVCO, rel=1e-3)


def test_data_mode_ignores_the_reference():
    lane = run(model(f0=0.97 * 250e6, sel=1, name="zeros"), 1e-6)
    assert lane.v2 == pytest.approx(VMID, abs=1e-12)


@pytest.mark.parametrize("offset", [100e-12, -100e-12])
def test_data_detector_pulls_the_phase_to_zero(offset):
    # the ring at the data rate; the first sample (at 0.2 us + 1 UI) sits offset from an eye centre
    lane = model(sel=1, t_first=0.2e-6 + UI - offset)
    lane.step()
    assert lane.phase == pytest.approx(offset, rel=1e-6)
    for _ in range(30):
        lane.step()
    # moving toward 0 from its own side
    assert 0 < lane.phase / offset < 0.5
    for _ in range(970):
        lane.step()
    assert abs(lane.phase) < 0.01 * abs(offset)
    assert lane.lost == 0


def test_dead_ring_does_not_step():
    lane = plant.Plant(plant.RingPlant(plant.table([0.0] * 32), lambda band: KVCO, VMID, (0.35, 0.85)), DETECTOR,
                       plant.Transmitter([(0.0, "prbs7")], stop=1e-6), SIGNAL_DETECT)
    start = lane.time
    assert lane.step() is False
    assert lane.time == start and lane.count == 0 and lane.frequency == 0.0


def test_ring_stops_when_ring_on_turns_false():
    lane = plant.Plant(ring(250e6), DETECTOR, plant.Transmitter([(0.0, "prbs7")], stop=2e-6), SIGNAL_DETECT,
                       ring_on=lambda t: t < 0.5e-6)
    lane.controls.preset = 1
    while lane.step():
        pass
    # the first step that starts at or after 0.5 us finds the ring stopped
    stopped = lane.time
    assert 0.5e-6 - 1e-15 <= stopped < 0.5e-6 + 1.01 * UI
    assert lane.step() is False and lane.time == stopped and lane.frequency == 0.0


def test_ring_control_response_delays_and_settles():
    from model import loop

    ring = plant.RingPlant(plant.table([250e6] * 32), lambda band: 100e6, 0.6, (0.35, 0.85))
    quiet = plant.Transmitter([(0.0, "zeros")], stop=1e-6)
    response = loop.ControlResponse(2e-9, 2 * np.pi * 200e6, 0.7)
    model = plant.Plant(ring, DETECTOR, quiet, None, t_ring=1e-9, response=response)
    model.controls = plant.Controls(band=0, sel=0, preset=0, cp_en=0, pfd_rst=0)
    model.v2 = model.v1 = 0.7            # a step from the ring's view at 0.6 V
    seen = []
    while model.time < 30e-9:
        model.step()
        seen.append((model.time, model.frequency))
    time, frequency = np.array(seen).T
    early = frequency[time < 1e-9 + 2e-9]
    assert np.allclose(early, 250e6)                         # nothing moves within the delay
    assert frequency[-1] == pytest.approx(260e6, rel=1e-4)   # then 100 MHz/V of the 0.1 V step
    assert frequency.max() < 261e6                           # 0.7 damping: under 5 % overshoot


# SIGNAL DETECT

def test_signal_detect_long_runs_hit_their_own_side():
    bits = np.array([0] * 30 + [1] * 30, dtype=np.uint8)
    # the middle of each run, at the eye centre and a quarter UI either side
    for phase in (-UI / 4, 0.0, UI / 4):
        assert SIGNAL_DETECT.level(bits, 45, phase) == pytest.approx(0.3, rel=0.01)
        assert SIGNAL_DETECT.level(bits, 15, phase) == pytest.approx(-0.3, rel=0.01)
        assert SIGNAL_DETECT.decide(bits, 45, phase) == (1, 0)
        assert SIGNAL_DETECT.decide(bits, 15, phase) == (0, 1)


def test_signal_detect_crossing_between_unlike_bits_misses():
    bits = np.array([0] * 30 + [1] * 30, dtype=np.uint8)
    # half a UI after the last 0's centre the single pole has crossed zero: tau ln 2 after the boundary, at the
    # eye centres' midpoint
    assert abs(SIGNAL_DETECT.level(bits, 29, UI / 2)) < 0.01
    assert SIGNAL_DETECT.decide(bits, 29, UI / 2) == (0, 0)
    assert SIGNAL_DETECT.decide(bits, 30, -UI / 2) == (0, 0)
    # the same instant between like bits hits
    assert SIGNAL_DETECT.decide(bits, 40, UI / 2) == (1, 0)


def test_signal_detect_bits_before_the_first_add_nothing():
    bits = np.array([1] * 40, dtype=np.uint8)
    # bit 0 alone has settled only partly: one symbol's pulse, not a run's
    assert 0 < SIGNAL_DETECT.level(bits, 0, 0.0) < SIGNAL_DETECT.level(bits, 20, 0.0)


def test_signal_detect_rejects_bad_thresholds_and_phases():
    pulse = SIGNAL_DETECT.pulse
    with pytest.raises(ValueError):
        plant.SignalDetect(pulse, SIGNAL_DETECT.centre, -0.06, 0.06)
    with pytest.raises(ValueError):
        plant.SignalDetect(pulse, SIGNAL_DETECT.centre, 0.06, 0.06)
    with pytest.raises(ValueError):
        SIGNAL_DETECT.level(np.ones(10, dtype=np.uint8), 5, 0.6 * UI)


@pytest.mark.parametrize("t_first, hit_share", [(0.0, (1.0, 1.0)), (UI / 2, (0.4, 0.6))])
def test_reference_loop_strobes_at_the_phase_t_first_sets(t_first, hit_share):
    # locked to the reference, the strobe stands t_first before an eye centre: at it every strobe hits, on a
    # crossing about half of PRBS-7's miss
    lane = model(t_first=t_first)
    hits, phases = [], []
    while lane.time < 4e-6:
        lane.step()
        if lane.time > 3e-6 and lane.count % 8 == 4:
            hits.append(sum(lane.hits))
            phases.append(abs(lane.phase) / UI)
    assert len(hits) > 200
    assert hit_share[0] <= np.mean(hits) <= hit_share[1]
    assert np.min(phases) == pytest.approx(abs(t_first) / UI, abs=0.01)
