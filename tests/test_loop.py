import numpy as np
import pytest

from octet import loop

UI = 500e-12


def sawtooth(phase, zero, gain):
    return gain * loop.wrap(phase - zero, UI) / UI


@pytest.mark.parametrize("zero", [-40e-12, 0.0, 65e-12])
def test_curve_zero_and_gain(zero):
    phase = np.linspace(-0.6 * UI, 0.9 * UI, 61)
    curve = loop.pd_curve(phase, sawtooth(phase, zero, 10e-15), UI)
    assert curve.zero == pytest.approx(zero, abs=1e-12)
    assert curve.gain == pytest.approx(10e-15, rel=0.02)
    assert curve.wrong_sign_ui == pytest.approx(0.0, abs=1e-9)


def test_curve_with_swapped_sign_locks_half_a_ui_away():
    phase = np.linspace(-0.5 * UI, 0.5 * UI, 41)
    curve = loop.pd_curve(phase, -sawtooth(phase, 20e-12, 10e-15), UI)
    assert abs(loop.wrap(curve.zero - (20e-12 - UI / 2), UI)) < 15e-12


def test_dead_region_counts_as_wrong_sign():
    phase = np.linspace(-0.5 * UI, 0.5 * UI, 101)
    charge = sawtooth(phase, 0.0, 10e-15)
    dead = (phase > 0.1 * UI) & (phase < 0.2 * UI)
    charge[dead] = 0.0
    curve = loop.pd_curve(phase, charge, UI)
    assert curve.wrong_sign_ui == pytest.approx(0.1, abs=0.02)
    assert curve.zero == pytest.approx(0.0, abs=6e-12)


def test_wrong_sign_pocket_on_either_side():
    phase = np.linspace(-0.5 * UI, 0.5 * UI, 101)
    for low, high in ((-0.3, -0.2), (0.2, 0.3)):
        charge = sawtooth(phase, 0.0, 10e-15)
        pocket = (phase > low * UI) & (phase < high * UI)
        charge[pocket] *= -1
        curve = loop.pd_curve(phase, charge, UI)
        assert curve.wrong_sign_ui == pytest.approx(0.1, abs=0.02)


def test_curve_bad_inputs_fail():
    phase = np.linspace(-0.5 * UI, 0.5 * UI, 20)
    with pytest.raises(ValueError):
        loop.pd_curve(phase[:5], phase[:5], UI)
    with pytest.raises(ValueError):
        loop.pd_curve(phase, phase[:-1], UI)
    bad = sawtooth(phase, 0, 1e-15)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        loop.pd_curve(phase, bad, UI)
    with pytest.raises(ValueError):
        loop.pd_curve(phase, np.zeros_like(phase), UI)


def test_sampling_phase_unwraps_a_slow_drift():
    ui = UI
    true = np.linspace(-0.3, 1.4, 400) * ui
    times = np.arange(400) * ui + true + 37e-12
    got_times, phase = loop.sampling_phase(times, 37e-12, ui)
    assert np.allclose(got_times, times)
    assert np.allclose(phase, true, atol=1e-15)


def test_sampling_phase_sign_late_is_positive():
    times = np.arange(50) * UI + 100e-12 + 30e-12
    _, phase = loop.sampling_phase([times[::2], times[1::2]], 100e-12, UI)
    assert np.allclose(phase, 30e-12)


def test_phase_summary_start_end_and_worst_either_sign():
    times = np.arange(100) * UI
    for sign in (1, -1):
        phase = sign * np.linspace(0, 0.2, 100) * UI
        phase[50] = -sign * 0.3 * UI
        summary = loop.phase_summary(times, phase, UI, 0, times[-1], average=4)
        assert summary.start_ui == pytest.approx(sign * 0.003, abs=0.002)
        assert summary.end_ui == pytest.approx(sign * 0.198, abs=0.002)
        assert summary.excursion_ui == pytest.approx(0.3)
    with pytest.raises(ValueError):
        loop.phase_summary(times[:5], phase[:5], UI, 0, 1, average=4)


def test_pulses():
    time = np.linspace(0, 10e-9, 10001)
    clear = ((np.mod(time, UI) > 200e-12) & (np.mod(time, UI) < 260e-12)).astype(float)
    assert loop.pulses(time, clear, 0.5, 0, 10e-9) == 20
    assert loop.pulses(time, clear, 0.5, 0, 5e-9) == 10


def test_charge_per_edge():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time > 0.9995e-9) & (time < 1.0995e-9), 25e-6, 0.0)
    current -= np.where((time > 2.9995e-9) & (time < 3.0495e-9), 25e-6, 0.0)
    charge = loop.charge_per_edge(time, current, np.array([1.05e-9, 3.0e-9, 2.0e-9]), UI / 2, UI / 2)
    assert charge == pytest.approx([2.5e-15, -1.25e-15, 0.0], abs=0.02e-15)
    # a doublet 0.3 to 0.6 ns after its edge counts with the span after the edge, not with the one before
    late = np.where((time > 1.2995e-9) & (time < 1.5995e-9), -25e-6, 0.0)
    assert loop.charge_per_edge(time, late, np.array([1.0e-9]), UI, 2 * UI) == pytest.approx([-7.5e-15], abs=0.03e-15)
    assert loop.charge_per_edge(time, late, np.array([1.0e-9]), 2 * UI, 0.2e-9) == pytest.approx([0.0], abs=0.03e-15)
    with pytest.raises(ValueError):
        loop.charge_per_edge(time, current, np.array([0.1e-9]), UI / 2, UI / 2)
    with pytest.raises(ValueError):
        loop.charge_per_edge(time, current, np.array([1.0e-9]), UI, 0.0)




# BYTE PHASE AND AGREEMENT

def test_byte_phase_averages_one_period_of_instants():
    instants = np.arange(40) * 0.5e-9
    spacing = np.tile([3, -1, 2, -4, 1, 0, -2, 1], 5) * 1e-12      # sums to zero over a period
    phase = 10e-12 + 1e-12 * np.arange(40) + spacing
    strobes = np.array([1.0e-9, 3.75e-9, 7.6e-9, 19.6e-9])
    kept, mean = loop.byte_phase(instants, phase, strobes)
    assert list(kept) == [3.75e-9, 7.6e-9, 19.6e-9]
    # instants 0..7 at 3.75 ns: mean of 10 + k ps
    assert mean[0] == pytest.approx(13.5e-12, abs=1e-15)
    assert mean[1] == pytest.approx(10e-12 + 11.5e-12, abs=1e-15)
    assert mean[2] == pytest.approx(10e-12 + 35.5e-12, abs=1e-15)


def test_byte_phase_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.byte_phase(np.arange(10.0)[::-1], np.zeros(10), np.array([5.0]))
    with pytest.raises(ValueError):
        loop.byte_phase(np.arange(10.0), np.zeros(9), np.array([5.0]))
    with pytest.raises(ValueError):
        loop.byte_phase(np.arange(10.0), np.zeros(10), np.array([]))


def test_rms_difference_of_known_traces():
    first = np.array([0.1, -0.1, 0.1, -0.1])
    assert loop.rms_difference(first, np.zeros(4)) == pytest.approx(0.1)
    assert loop.rms_difference(np.zeros(4), first) == pytest.approx(0.1)
    assert loop.rms_difference(first, 2 * first) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        loop.rms_difference(first, np.zeros(3))
    with pytest.raises(ValueError):
        loop.rms_difference(first, np.array([0.0, np.nan, 0.0, 0.0]))
