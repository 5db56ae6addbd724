import numpy as np
import pytest

from model import eye
from model.eye import Pulse

UI = 500e-12
STEP = 1e-12
TARGET = 1e-12


def prbs7():
    """One period of PRBS-7, x^7 + x^6 + 1."""
    state = 0x7F
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


BITS = prbs7()
ONES = np.count_nonzero(BITS) / BITS.size


def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


def flat_top(amplitude, start, stop, record=2500e-12, mean=0.0):
    time = grid(record)
    value = np.where((time > start - STEP / 2) & (time < stop + STEP / 2), amplitude, 0.0)
    return Pulse(time, value, UI, mean)


def triangle(amplitude, peak, rise, fall, record=3000e-12, mean=0.0):
    time = grid(record)
    shape = np.where(time < peak, 1 - (peak - time) / rise, 1 - (time - peak) / fall)
    return Pulse(time, amplitude * np.clip(shape, 0.0, None), UI, mean)


def single_pole(tau, floor=1e-9):
    a = UI / tau
    stop = UI + tau * np.log((1 - np.exp(-a)) / floor)
    time = grid(stop)
    return Pulse(time, eye.single_pole_pulse(time, UI, tau), UI)


# GAUSSIAN TAIL

def test_q_tail_and_inverse():
    assert eye.q_tail(7.034) == pytest.approx(1e-12, rel=0.01)
    assert eye.q_inverse(1e-12) == pytest.approx(7.034, rel=1e-3)
    assert eye.q_tail(37.0) == pytest.approx(5.7255712e-300, rel=1e-6)
    assert eye.q_inverse(eye.q_tail(37.0)) == pytest.approx(37.0, rel=1e-9)
    assert eye.q_tail(-2.0) == pytest.approx(1 - eye.q_tail(2.0), rel=1e-12)


def test_noise_sigma_enters_as_sigma():
    narrow = eye.ber([0.7], [1.0], 0.0, 0.1)
    wide = eye.ber([0.7], [1.0], 0.0, 0.2)
    assert narrow == pytest.approx(eye.q_tail(7.0), rel=1e-9)
    assert wide == pytest.approx(eye.q_tail(3.5), rel=1e-9)
    assert wide / narrow > 1e7


def test_threshold_sign_in_ber():
    one = eye.ber([0.3], [1.0], [0.1, -0.1], 0.02)
    zero = eye.ber([-0.3], [-1.0], [0.1, -0.1], 0.02)
    assert one == pytest.approx([eye.q_tail(10.0), eye.q_tail(20.0)], rel=1e-9)
    assert zero == pytest.approx([eye.q_tail(20.0), eye.q_tail(10.0)], rel=1e-9)
    table = eye.ber([[0.3, -0.3], [0.2, -0.2]], [1.0, -1.0], [0.1, -0.1], 0.02)
    assert table.shape == (2, 2)
    assert table[1, 0] == pytest.approx(0.5 * (eye.q_tail(5.0) + eye.q_tail(15.0)), rel=1e-9)


# CURSORS AND PATTERN

def test_single_pole_cursors_and_worst_level():
    tau = UI / 1.5
    pulse = single_pole(tau)
    assert pulse.peak_time == pytest.approx(UI, abs=STEP / 10)
    matrix, main = eye.cursors(pulse, [0.0])
    post = np.exp(-UI / tau)
    assert matrix[0, main] == pytest.approx(1 - post, rel=1e-9)
    assert matrix[0, main + 1:].sum() == pytest.approx(post, rel=1e-8)
    assert np.all(np.abs(matrix[0, :main]) < 1e-12)
    levels, symbols = eye.pattern_levels(matrix[0], main, BITS)
    assert np.min(symbols * levels) == pytest.approx(1 - 2 * post, abs=1e-3)


def test_cursor_order_and_circular_pattern():
    pulse = triangle(1.0, 1000e-12, 625e-12, 1000e-12)
    matrix, main = eye.cursors(pulse, [0.0])
    assert matrix[0, main - 1] == pytest.approx(0.2, rel=1e-9)
    assert matrix[0, main] == pytest.approx(1.0, rel=1e-9)
    assert matrix[0, main + 1] == pytest.approx(0.5, rel=1e-9)
    assert matrix[0, main + 2] == 0
    levels, symbols = eye.pattern_levels([0.1, 1.0, 0.3], 1, [1, 0, 0, 0, 0])
    assert np.allclose(symbols, [1, -1, -1, -1, -1])
    assert np.allclose(levels, [0.6, -0.8, -1.4, -1.4, -1.2])


def test_cursors_outside_the_record_are_zero():
    pulse = flat_top(1.0, 100e-12, 400e-12)
    matrix, main = eye.cursors(pulse, [-250e-12, 150e-12, 2600e-12])
    assert matrix[0, main] == 0.0
    assert matrix[0, main + 1] == 1.0
    assert matrix[1, main] == 1.0
    assert matrix[2, main] == 0.0
    assert matrix[2, main - 4] == 0.0
    assert matrix[2, main - 5] == 1.0


# EYE

def test_triangle_eye_matches_closed_form():
    amplitude, sigma = 0.3, 0.05
    pulse = triangle(amplitude, 1000e-12, UI, UI)
    phases = np.arange(-50, 51) * 5e-12
    result = eye.statistical_eye(pulse, BITS, phases, [-0.03, 0.0, 0.03], sigma, 0.0)
    assert result.at(0.0, 0.0) == pytest.approx(eye.q_tail(6.0), rel=1e-6)
    offset = ONES * eye.q_tail(5.4) + (1 - ONES) * eye.q_tail(6.6)
    assert result.at(0.0, 0.03) == pytest.approx(offset, rel=1e-6)
    transitions = np.count_nonzero(BITS != np.roll(BITS, -1)) / BITS.size
    late = transitions * eye.q_tail(3.0) + (1 - transitions) * eye.q_tail(6.0)
    assert result.at(125e-12, 0.0) == pytest.approx(late, rel=1e-6)
    assert result.at(-125e-12, 0.0) == pytest.approx(late, rel=1e-6)


@pytest.mark.parametrize("mean", [0.03, -0.03])
def test_height_of_a_flat_top(mean):
    amplitude, sigma = 0.3, 0.3 / 40
    pulse = flat_top(amplitude, 200e-12, 500e-12, mean=mean)
    phases = np.arange(0, 31) * 10e-12
    thresholds = mean + np.linspace(-1.2, 1.2, 481) * amplitude
    result = eye.statistical_eye(pulse, BITS, phases, thresholds, sigma, 0.0)
    low, high = result.height(TARGET, 150e-12)
    assert high == pytest.approx(mean + amplitude - sigma * eye.q_inverse(TARGET / ONES), abs=1e-4)
    assert low == pytest.approx(mean - amplitude + sigma * eye.q_inverse(TARGET / (1 - ONES)), abs=1e-4)
    assert high - low == pytest.approx(2 * (amplitude - 7.034 * sigma), rel=0.01)


def test_height_of_a_lone_zero():
    amplitude, sigma = 0.3, 0.01
    pulse = triangle(amplitude, 1000e-12, 1.5 * UI, 1.5 * UI)
    phases = np.arange(-10, 11) * 5e-12
    thresholds = np.linspace(-0.2, 0.4, 601)
    result = eye.statistical_eye(pulse, [1, 1, 1, 0], phases, thresholds, sigma, 0.0)
    low, high = result.height(TARGET, 0.0)
    assert low == pytest.approx(-amplitude / 3 + sigma * eye.q_inverse(4 * TARGET), abs=1e-4)
    assert high == pytest.approx(amplitude - sigma * eye.q_inverse(2 * TARGET), abs=1e-4)


@pytest.mark.parametrize("mean", [0.02, -0.02])
def test_width_with_threshold_offsets(mean):
    amplitude, sigma, rise, fall = 0.3, 0.01, 150e-12, 200e-12
    pulse = triangle(amplitude, 400e-12, rise, fall, mean=mean)
    phases = np.arange(-160, 211) * STEP
    result = eye.statistical_eye(pulse, BITS, phases, [-0.06, 0.0, 0.06], sigma, 0.0)
    widths = {}
    for threshold in (0.06, -0.06):
        offset = threshold - mean
        weak = ONES if offset > 0 else 1 - ONES
        opening = (abs(offset) + sigma * eye.q_inverse(TARGET / weak)) / amplitude
        left, right = result.width(TARGET, threshold)
        assert left == pytest.approx(-rise * (1 - opening), abs=0.3e-12)
        assert right == pytest.approx(fall * (1 - opening), abs=0.3e-12)
        widths[threshold] = right - left
    assert (widths[0.06] > widths[-0.06] + 20e-12) == (mean > 0)
    assert (widths[-0.06] > widths[0.06] + 20e-12) == (mean < 0)


def test_jitter_on_a_step():
    rj = 20e-12
    pulse = flat_top(1.0, 100e-12, 400e-12)
    phases = np.arange(150, 301) * STEP
    result = eye.statistical_eye(pulse, BITS, phases, [0.0], 0.01, rj)
    free = eye.statistical_eye(pulse, BITS, phases + 1e-12, [0.0], 0.01, 0.0)
    assert free.ber[-1, 0] == pytest.approx(0.5, abs=1e-9)
    assert free.ber[-2, 0] < 1e-300
    edge = 300.5e-12
    for distance in (60.5e-12, 80.5e-12, 100.5e-12, 120.5e-12, 138.5e-12):
        expected = 0.5 * eye.q_tail(distance / rj)
        assert 1e-12 < expected < 1e-3
        assert result.at(edge - distance, 0.0) == pytest.approx(expected, rel=0.05)


def test_eye_without_an_open_point_raises():
    pulse = flat_top(0.1, 100e-12, 400e-12)
    phases = np.arange(0, 31) * 10e-12
    result = eye.statistical_eye(pulse, BITS, phases, [-0.05, 0.0, 0.05], 0.05, 0.0)
    with pytest.raises(ValueError):
        result.width(TARGET)
    with pytest.raises(ValueError):
        result.height(TARGET, 150e-12)
    wide = eye.statistical_eye(pulse, BITS, phases, [-0.05, 0.0, 0.05], 0.001, 0.0)
    with pytest.raises(ValueError):
        wide.width(TARGET)
    with pytest.raises(ValueError):
        wide.at(400e-12, 0.0)


# INPUT CHECKS

def test_swapped_polarity_raises():
    time = grid(2500e-12)
    with pytest.raises(ValueError, match="polarity swapped"):
        Pulse(time, -eye.single_pole_pulse(time, UI, 200e-12), UI)


def _garbled_pulses():
    time = grid(2500e-12)
    value = eye.single_pole_pulse(time, UI, 200e-12)
    with_nan = value.copy()
    with_nan[40] = np.nan
    uneven = time.copy()
    uneven[40] += 0.1 * STEP
    coarse = np.arange(20) * 150e-12
    return [
        (time, with_nan),
        (uneven, value),
        (time[:1800], value[:1800]),
        (coarse, eye.single_pole_pulse(coarse, UI, 200e-12)),
        (time, value[:-1]),
        (time, np.zeros_like(time)),
        ([], []),
    ]


@pytest.mark.parametrize("time, value", _garbled_pulses())
def test_garbled_pulse_raises(time, value):
    with pytest.raises(ValueError):
        Pulse(time, value, UI)


def test_garbled_inputs_raise():
    pulse = single_pole(200e-12)
    matrix, main = eye.cursors(pulse, [0.0])
    phases = np.arange(-10, 11) * 5e-12
    for bits in ([], [0, 1, 2], [0, 0.5, 1], [0, np.nan, 1]):
        with pytest.raises(ValueError):
            eye.pattern_levels(matrix[0], main, bits)
        with pytest.raises(ValueError):
            eye.synthesize(pulse, bits, 0.0, phases)
    with pytest.raises(ValueError):
        eye.pattern_levels(matrix[0], matrix.shape[1], BITS)
    for sigma in (0.0, -0.01, np.nan):
        with pytest.raises(ValueError):
            eye.ber([0.5], [1.0], 0.0, sigma)
    with pytest.raises(ValueError):
        eye.ber([0.5], [0.0], 0.0, 0.01)
    with pytest.raises(ValueError):
        eye.ber([0.5, 0.5], [1.0], 0.0, 0.01)
    uneven = phases.copy()
    uneven[3] += 1e-12
    with pytest.raises(ValueError):
        eye.statistical_eye(pulse, BITS, uneven, [0.0], 0.01, 0.0)
    with pytest.raises(ValueError):
        eye.statistical_eye(pulse, BITS, phases, [0.0], 0.01, 10e-12)
    with pytest.raises(ValueError):
        eye.statistical_eye(pulse, BITS, phases, [0.0], 0.01, -1e-12)
    for p in (0.0, 1.0, np.nan):
        with pytest.raises(ValueError):
            eye.q_inverse(p)


# WAVEFORM

def test_synthesize_is_the_sum_of_launched_pulses():
    tau, mean, t_first = 200e-12, 0.4, 300e-12
    time = grid(9000e-12)
    pulse = Pulse(time, eye.single_pole_pulse(time, UI, tau), UI, mean)
    bits = [0, 1, 1, 0]
    wave = eye.synthesize(pulse, bits, t_first, time)
    direct = mean + sum((2 * bit - 1) * eye.single_pole_pulse(time - t_first - n * UI, UI, tau)
                        for n, bit in enumerate(bits))
    assert np.allclose(wave, direct, rtol=0, atol=1e-9)
    later = eye.synthesize(pulse, bits, t_first + UI, time + UI)
    assert np.allclose(later, wave, rtol=0, atol=1e-9)
    assert np.all(wave[time < t_first] == mean)
    zeros = eye.synthesize(pulse, np.zeros(16), 0.0, time)
    assert zeros[int(round(7800e-12 / STEP))] == pytest.approx(mean - 1, abs=1e-6)
