import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import ref_lock  # noqa: E402
from model import ref_loop  # noqa: E402
from octet.wave import read_wrdata  # noqa: E402

T = 4e-9
VDD = 1.2


def edges(phase, first=2e-9):
    """Reference edges on a 4 ns grid and clock edges `phase` after them."""
    phase = np.asarray(phase, dtype=float)
    reference = first + T * np.arange(phase.size)
    return reference, reference + phase


def square(time, rises, width):
    """VDD during [rise, rise + width) for each rise, 0 otherwise, edges 10 ps long."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / 10e-12, 0, 1) - np.clip((time - rise - width) / 10e-12, 0, 1)
    return VDD * wave


# PHASE

def test_phase_is_clock_minus_nearest_reference():
    reference, clock = edges([30e-12, -20e-12, 1.5e-9])
    times, phase = ref_lock.phases(reference, clock)
    assert np.allclose(phase, [30e-12, -20e-12, 1.5e-9], atol=1e-18)
    assert np.allclose(times, clock)


def test_swapped_reference_and_clock_flip_the_sign():
    reference, clock = edges([30e-12, 40e-12, 50e-12])
    _, right = ref_lock.phases(reference, clock)
    _, swapped = ref_lock.phases(clock, reference)
    assert np.all(right > 0) and np.allclose(swapped, -right, atol=1e-18)


def test_phase_wraps_to_the_nearest_reference_edge():
    reference, clock = edges([0.0, 2.5e-9, 0.0])
    _, phase = ref_lock.phases(reference, clock)
    # 2.5 ns after the second reference edge is 1.5 ns before the third
    assert np.allclose(phase, [0.0, -1.5e-9, 0.0], atol=1e-18)


@pytest.mark.parametrize("reference, clock", [([], [1e-9]), ([1e-9], []), ([1e-9, np.nan], [1e-9])])
def test_phase_needs_finite_edges_on_both_sides(reference, clock):
    with pytest.raises(ValueError):
        ref_lock.phases(reference, clock)


# LOCK TIME

def known_sequence(late_edge=None):
    """Phase 300 ps for the first 12 edges, 10 ps after; one edge at 300 ps again at late_edge."""
    phase = np.full(50, 10e-12)
    phase[:12] = 300e-12
    if late_edge is not None:
        phase[late_edge] = 300e-12
    return edges(phase)


def test_lock_time_of_a_known_sequence():
    reference, clock = known_sequence()
    found = ref_lock.lock_figures(reference, clock, reference[-1] + T / 2, span=40e-9)
    # edge 12 is the first within 200 ps, and its period (from edge 11) is 290 ps short: 7 % off; the four
    # periods ending at edges 12 to 15 hold that short one
    assert found.lock_time_period == pytest.approx(clock[13], abs=1e-15)
    assert found.lock_time == pytest.approx(clock[16], abs=1e-15)
    assert found.period_spread == pytest.approx(0.0, abs=1e-9)
    assert found.settled_phase == pytest.approx(10e-12, abs=1e-18)
    assert found.first_phase == pytest.approx(300e-12, abs=1e-18)
    assert found.peak_phase == pytest.approx(300e-12, abs=1e-18)
    assert found.frequency_end == pytest.approx(250e6, rel=1e-9)


def test_lock_time_moves_with_a_late_crossing():
    reference, clock = known_sequence(late_edge=30)
    found = ref_lock.lock_figures(reference, clock, reference[-1] + T / 2, span=40e-9)
    assert found.lock_time_period == pytest.approx(clock[32], abs=1e-15)
    # over four periods edge 30's delay shows only where it ends or starts the span: at edges 30 and 34
    assert found.lock_time == pytest.approx(clock[35], abs=1e-15)


def test_no_lock_when_the_bound_is_crossed_inside_the_last_span():
    reference, clock = known_sequence(late_edge=45)
    found = ref_lock.lock_figures(reference, clock, reference[-1] + T / 2, span=40e-9)
    assert found.lock_time is None and found.lock_time_period is None and found.settle_time is None


def test_frequency_over_several_periods():
    clock = np.cumsum([0.0, 4e-9, 4e-9, 4.4e-9, 4e-9, 3.6e-9])
    ends, frequency = ref_lock.frequencies(clock, periods=2)
    assert np.allclose(ends, clock[2:])
    assert np.allclose(frequency, 2 / np.array([8e-9, 8.4e-9, 8.4e-9, 7.6e-9]))
    with pytest.raises(ValueError):
        ref_lock.frequencies(clock[:2], periods=2)
    with pytest.raises(ValueError):
        ref_lock.frequencies([0.0, 4e-9, 4e-9])


def test_period_spread_of_a_jittered_clock():
    reference = 2e-9 + T * np.arange(60)
    clock = reference + np.where(np.arange(60) % 2, 2e-12, -2e-12)
    found = ref_lock.lock_figures(reference, clock, reference[-1] + T / 2, span=80e-9)
    # periods alternate 4 ns +- 4 ps: 0.1 % rms
    assert found.period_spread == pytest.approx(1e-3, rel=1e-3)
    assert found.lock_time_period is None and found.lock_time is not None


def test_no_lock_when_the_last_edge_is_out():
    times = np.arange(10) * T
    phase = np.zeros(10)
    phase[-1] = 300e-12
    assert ref_lock.lock_time(times, phase, np.full(10, 250e6), 250e6, 200e-12, 1e-3, times[-1], 8e-9) is None


def test_frequency_bound_holds_the_lock_back():
    times = np.arange(40) * T
    frequency = np.full(40, 250e6)
    frequency[20] = 250e6 * 1.0015
    frequency[25] = 250e6 * (1 - 0.0015)
    found = ref_lock.lock_time(times, np.zeros(40), frequency, 250e6, 200e-12, 1e-3, times[-1], 40e-9)
    assert found == pytest.approx(times[26])
    frequency[25] = 250e6 * (1 - 0.0009)
    assert ref_lock.lock_time(times, np.zeros(40), frequency, 250e6, 200e-12, 1e-3, times[-1], 40e-9) == \
        pytest.approx(times[21])


def test_settle_time_against_the_settled_phase():
    times = np.arange(40) * T
    phase = np.full(40, -20e-12)
    phase[:7] = np.linspace(60e-12, -30e-12, 7)
    assert ref_lock.settle_time(times, phase, -20e-12, 5e-12, times[-1], 40e-9) == pytest.approx(times[7])


def test_lock_time_needs_one_value_an_edge():
    with pytest.raises(ValueError):
        ref_lock.lock_time(np.arange(3), np.zeros(2), np.ones(3), 1.0, 1.0, 1.0, 3.0, 1.0)


# PUMP PULSES

def test_pump_pulse_counts_and_widths_in_both_orders():
    time = np.arange(0, 60e-9, 2e-12)
    reference = 2e-9 + T * np.arange(10)
    up = square(time, np.concatenate([reference, reference + 1e-9]), 100e-12)
    dn = square(time, reference + 50e-12, 50e-12)
    figures = ref_lock.pump_figures({"time": time, "up": up, "dn": dn}, VDD, reference, "start", count=10)
    assert figures["start_up_pulses_per_edge"] == 2.0
    assert figures["start_dn_pulses_per_edge"] == 1.0
    assert figures["start_up_width_ps"] == pytest.approx(100, abs=0.5)
    assert figures["start_dn_width_ps"] == pytest.approx(50, abs=0.5)
    swapped = ref_lock.pump_figures({"time": time, "up": dn, "dn": up}, VDD, reference, "start", count=10)
    assert swapped["start_up_pulses_per_edge"] == 1.0 and swapped["start_dn_pulses_per_edge"] == 2.0


def test_a_dead_pump_shows_no_pulse():
    time = np.arange(0, 60e-9, 2e-12)
    reference = 2e-9 + T * np.arange(10)
    figures = ref_lock.pump_figures({"time": time, "up": np.zeros_like(time), "dn": np.zeros_like(time)}, VDD,
                                    reference, "end", count=10)
    assert figures == {"end_up_pulses_per_edge": 0.0, "end_up_width_ps": 0.0, "end_dn_pulses_per_edge": 0.0,
                       "end_dn_width_ps": 0.0}


def test_a_pulse_still_high_at_the_end_fails():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(ValueError):
        ref_lock.pulses(time, square(time, [9e-9], 5e-9), VDD, 0.0, 10e-9)


def test_pump_figures_need_enough_reference_edges():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(ValueError):
        ref_lock.pump_figures({"time": time, "up": time * 0, "dn": time * 0}, VDD, [2e-9, 6e-9], "start", count=10)


# WAVEFORMS

def test_falling_edges_of_a_flat_wave_fail():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(ValueError):
        ref_lock.falling_edges(time, np.full_like(time, VDD), VDD)


def test_falling_edges_of_a_wave_with_nan_fail():
    time = np.arange(0, 10e-9, 2e-12)
    wave = VDD * (np.sin(2 * np.pi * 250e6 * time) > 0)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        ref_lock.falling_edges(time, wave, VDD)


def test_missing_and_garbled_wave_files_fail(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "missing.txt", list(ref_lock.VECTORS))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 0 1.2\n1e-12 1.2 1e-12\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled, list(ref_lock.VECTORS))
    short = tmp_path / "short.txt"
    short.write_text("0 1.2 0 0.6\n1e-12 1.2 1e-12 0.6\n")
    with pytest.raises(ValueError):
        read_wrdata(short, list(ref_lock.VECTORS))


def test_reference_start_continues_c0s_falling_edge():
    time = np.arange(0, 12e-9, 1e-12)
    # c0 falls at 1, 5 and 9 ns
    c0 = VDD * (np.mod(time - 1e-9, T) >= T / 2)
    when = 10.5e-9
    # the fall at 9 ns continues at 9 - 10.5 + 4 k ns: the first after 2 ns is 2.5 ns
    assert ref_lock.reference_start({"time": time, "c0": c0}, when, VDD) == pytest.approx(2.5e-9, abs=2e-12)
    with pytest.raises(ValueError):
        ref_lock.reference_start({"time": time, "c0": np.zeros_like(time)}, when, VDD)


# REPORT

def test_read_figures_takes_name_value_lines():
    text = "band = 18\n# a comment = 3\nslow_lock_time_ns = 41.5\nnot a figure\n"
    assert ref_lock.read_figures(text) == {"band": 18.0, "slow_lock_time_ns": 41.5}


def test_read_figures_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        ref_lock.read_figures("slow_lock_time_ns = 4x1\n")


# DECK

def test_deck_is_the_lane_in_ref_mode_with_the_reference_on_time():
    root = pathlib.Path(__file__).resolve().parents[1]
    state = {f"n{k}": 0.9 for k in range(16)}
    deck, names = ref_lock.ref_deck("header.spice", "cells.spice", VDD, 18, 2, 0.61, state, 2.5e-9, 1.5e-9, 100e-9,
                                    "x.txt", channel="channel.spice")
    lines = deck.splitlines()
    assert "Vc_sel src_sel 0 0.0" in lines and "Vc_preset src_preset 0 0.0" in lines
    assert f"Vc_cp_en src_cp_en 0 {VDD}" in lines and f"Vc_b1 src_b1 0 {VDD}" in lines
    assert any(line.startswith("Vref refsrc 0 PULSE(1.2 0 2.475e-09 5e-11 5e-11 1.95e-09 4e-09)") for line in lines)
    assert "Vc_pfd_rst src_pfd_rst 0 PWL(0 1.2 1.5e-09 1.2 1.55e-09 0)" in lines
    # band 18 = 10010
    assert "Vc_band4 src_band4 0 1.2" in lines and "Vc_band3 src_band3 0 0.0" in lines
    # the lane itself, on its current ports
    ports = (root / "analog/lane.spice").read_text().split(".ends")[0].replace("\n+", " ").splitlines()[0].split()[2:]
    instance = [line.split() for line in lines if line.startswith("Xlane ")]
    assert len(instance) == 1 and instance[0][-1] == "lane" and len(instance[0]) == len(ports) + 2
    assert any(str(root / "analog/lane.spice") in line for line in lines)
    # the start holds the ring, vctrl and the cleared PFD, as the lane deck's, and the operating point's guide finds
    # the PFD there
    ic = [line for line in lines if line.startswith(".ic ")]
    assert len(ic) == 1 and "v(vctrl)=0.610000" in ic[0] and "v(xlane.n15)=0.900000" in ic[0]
    assert "v(xlane.xpfd.qbu)=1.200000" in ic[0] and "v(xlane.up)=0.000000" in ic[0]
    assert set(ref_lock.lane.pfd_guide(ic[0])) == {f"xlane.{node}" for node in ref_lock.lane.PFD_CLEARED}
    assert ref_lock.lane.op_arrangements(ic[0], None, vctrl_held=False)[0][-1] == ".ic v(vctrl)=0.610000"
    assert names == list(ref_lock.VECTORS)
    assert any(line.startswith("wrdata x.txt v(xlane.pa) v(xlane.pb)") for line in lines)


# PHASE EXTREMES

def damped(ratio, times, centre=0.0, amplitude=130e-12, period=72e-9):
    """A damped sine about centre whose extremes fall by `ratio` each half period."""
    decay = -np.log(ratio) / (period / 2)
    return centre + amplitude * np.exp(-decay * times) * np.sin(2 * np.pi * times / period + 0.6)


def test_extremes_of_a_damped_sine_fall_by_its_ratio():
    times = np.arange(0, 360e-9, 0.1e-9)
    found = ref_lock.phase_extremes(times, damped(0.55, times, centre=3e-12), 3e-12, floor=5e-12)
    # 130 ps falls below 5 ps after six extremes at 0.55 each
    assert found.times.size == 6
    assert np.allclose(found.ratios, 0.55, rtol=2e-3)
    assert np.all(np.diff(np.sign(found.phases - 3e-12)) != 0)
    assert ref_lock.ratio_max(found) == pytest.approx(0.55, rel=2e-3)
    # on the 4 ns edge grid, within 4 %
    edges = np.arange(0, 360e-9, 4e-9)
    assert np.allclose(ref_lock.phase_extremes(edges, damped(0.55, edges), 0.0).ratios, 0.55, rtol=0.04)


def test_extremes_of_the_sign_swapped_trace_swap_sign_and_keep_their_ratios():
    times = np.arange(0, 360e-9, 0.1e-9)
    found = ref_lock.phase_extremes(times, damped(0.3, times), 0.0, floor=1e-12)
    swapped = ref_lock.phase_extremes(times, -damped(0.3, times), 0.0, floor=1e-12)
    assert np.allclose(swapped.phases, -found.phases) and np.allclose(swapped.times, found.times)
    assert np.allclose(swapped.ratios, 0.3, rtol=2e-3) and np.allclose(found.ratios, 0.3, rtol=2e-3)


def test_jitter_within_the_floor_adds_no_extreme():
    edges = np.arange(0, 360e-9, 4e-9)
    clean = ref_lock.phase_extremes(edges, damped(0.55, edges), 0.0)
    jittered = ref_lock.phase_extremes(edges, damped(0.55, edges) + np.where(np.arange(edges.size) % 2, 2e-12, -2e-12),
                                       0.0)
    assert jittered.times.size == clean.times.size


def test_a_single_extreme_gives_the_floors_bound():
    times = np.arange(0, 100e-9, 4e-9)
    found = ref_lock.phase_extremes(times, 100e-12 * np.exp(-times / 10e-9), 0.0, floor=5e-12)
    assert found.ratios.size == 0 and ref_lock.ratio_max(found, floor=5e-12) == pytest.approx(0.05)


@pytest.mark.parametrize("times, phase", [
    ([], []),                                          # missing
    (None, None),
    ([0, 4e-9, 8e-9], [1e-11, -1e-11]),                # one value short
    ([0, 4e-9, 8e-9], [1e-11, np.nan, 1e-12]),         # garbled
    ([0, 8e-9, 4e-9], [1e-11, -2e-11, 1e-12]),         # out of order
    ([0, 4e-9, 8e-9], [1e-12, -1e-12, 0.0]),           # never leaves the floor
    ([0, 4e-9, 8e-9], [1e-12, 2e-11, 4e-11]),          # still growing at the end
])
def test_a_missing_or_garbled_trace_fails(times, phase):
    with pytest.raises(ValueError):
        ref_lock.phase_extremes(times, phase, 0.0, floor=5e-12)


# MODEL

def test_model_locks_from_either_side_to_zero_phase():
    for sign in (-1, 1):
        start = 0.62 + sign * 0.005 * 250e6 / 193e6
        trace = ref_loop.simulate(193e6, 0.62, start, 2e-9, 2e-9, 400e-9)
        found = ref_lock.lock_figures(trace.reference, trace.clock, 400e-9, span=80e-9)
        assert found.lock_time is not None and found.lock_time < 200e-9
        assert abs(found.settled_phase) < 0.1e-12
        assert trace.vctrl_end == pytest.approx(0.62, abs=1e-4)


def test_model_ring_slow_falls_behind_then_pumps_up():
    start = 0.62 - 0.005 * 250e6 / 193e6
    trace = ref_loop.simulate(193e6, 0.62, start, 2e-9, 2e-9, 40e-9)
    _, phase = ref_lock.phases(trace.reference, trace.clock)
    assert phase[2] > 0 and trace.vctrl[3] > start


def test_model_first_edges_where_asked():
    trace = ref_loop.simulate(193e6, 0.62, 0.62, 2.3e-9, 2.35e-9, 20e-9)
    assert trace.reference[0] == pytest.approx(2.3e-9) and trace.clock[0] == pytest.approx(2.35e-9, abs=1e-15)


def test_model_never_asks_the_data_detector():
    with pytest.raises(RuntimeError):
        ref_loop._NoDataDetector()._scalar()(0.0)


# CONTROL LAG

def lagged_ring(lag, kvco=187e6, periods=60):
    """Clock edges of a ring whose frequency in period k follows vctrl in period k - lag, vctrl held in each."""
    levels = 0.61 + 0.005 * np.random.default_rng(3).standard_normal(periods)
    frequency = 250e6 + kvco * (np.roll(levels, lag) - 0.61)
    frequency[:lag] = 250e6
    edges = np.concatenate(([0.0], np.cumsum(1 / frequency)))
    time = np.ravel(np.column_stack([edges[:-1] + 1e-15, edges[1:] - 1e-15]))
    time = np.concatenate(([0.0], time, [edges[-1]]))
    vctrl = np.concatenate(([levels[0]], np.repeat(levels, 2), [levels[-1]]))
    return edges, time, vctrl


@pytest.mark.parametrize("lag", [0, 1, 2])
def test_control_lag_finds_the_delay_and_the_slope(lag):
    edges, time, vctrl = lagged_ring(lag)
    found, slope, residuals = ref_lock.control_lag(edges, time, vctrl)
    assert found == lag
    assert slope == pytest.approx(187e6, rel=1e-6)
    assert residuals[lag] < 0.1 * max(residuals)


def test_control_lag_needs_the_waveform_under_its_edges():
    edges, time, vctrl = lagged_ring(1)
    with pytest.raises(ValueError):
        ref_lock.control_lag(edges + 1e-6, time, vctrl)
    with pytest.raises(ValueError):
        ref_lock.control_lag(edges[:5], time, vctrl)
