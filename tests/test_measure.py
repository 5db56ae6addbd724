import numpy as np
import pytest

from octet import measure
from octet.measure import (
    UNRESOLVED,
    byte_bits,
    compare_bits,
    eye_opening,
    plot_eye,
    sampling_offset,
    supply_energy,
)
from octet.prbs import prbs7

VDD = 1.2
UI = 500e-12
T_BYTE = 8 * UI


def steps(time, changes, initial, edge=50e-12):
    """Piecewise-constant waveform with linear edges, sampled on `time`."""
    knot_t, knot_v = [time[0]], [initial]
    for when, level in changes:
        knot_t += [when - edge / 2, when + edge / 2]
        knot_v += [knot_v[-1], level]
    knot_t.append(time[-1])
    knot_v.append(knot_v[-1])
    return np.interp(time, knot_t, knot_v)


def retimer_output(stream, level=None):
    """rx0..rx7 and clk_byte for a bit stream: byte k changes at 1 ns + k T, clk_byte rises 2 ns later."""
    stream = np.asarray(stream)
    count = stream.size // 8
    time = np.arange(0, (count + 1) * T_BYTE, 20e-12)
    levels = VDD * stream[: 8 * count].reshape(count, 8).astype(float)
    if level is not None:
        for (byte, bit), value in level.items():
            levels[byte, bit] = value
    rx = [steps(time, [(1e-9 + k * T_BYTE, levels[k, i]) for k in range(count)], 0.0) for i in range(8)]
    clock = []
    for k in range(count):
        clock += [(3e-9 + k * T_BYTE, VDD), (5e-9 + k * T_BYTE, 0.0)]
    return time, rx, steps(time, clock, 0.0)


def delayed(sent, lag, count=560):
    """received[j] = sent[j - lag], zeros before the data arrives."""
    return np.array([sent[j - lag] if j >= lag else 0 for j in range(count)], dtype=np.int8)


SENT = prbs7(600)


def test_bytes_in_time_order_and_lag():
    stream = delayed(SENT, 37)
    bits = byte_bits(*retimer_output(stream), VDD)
    assert np.array_equal(bits, stream)
    assert compare_bits(bits, SENT, settle_bits=64, min_bits=254) == (496, 0, 37)


def test_three_flipped_bits():
    stream = delayed(SENT, 37)
    stream[[100, 250, 401]] ^= 1
    bits = byte_bits(*retimer_output(stream), VDD)
    assert compare_bits(bits, SENT, 64, 254) == (496, 3, 37)


def test_swapped_polarity_fails():
    stream = 1 - delayed(SENT, 37)
    # two whole periods: every wrong lag gives 126 errors, a tie
    with pytest.raises(ValueError, match="ambiguous"):
        compare_bits(stream[:318], SENT, 64, 254)
    compared, errors, _ = compare_bits(stream, SENT, 64, 254)
    assert errors > 0.4 * compared


def test_mid_level_is_unresolved():
    stream = delayed(SENT, 37)
    # 20 % band: 0.36..0.84 V unresolved; just outside it reads as the near level
    near = {(20, 3): (0.35, 0.85), (30, 3): (0.37, 0.83), (40, 3): (0.83, 0.37), (50, 3): (0.85, 0.35)}
    level = {key: pair[stream[8 * key[0] + key[1]]] for key, pair in near.items()}
    bits = byte_bits(*retimer_output(stream, level), VDD)
    assert list(np.nonzero(bits == UNRESOLVED)[0]) == [8 * 30 + 3, 8 * 40 + 3]
    assert bits[8 * 20 + 3] == stream[8 * 20 + 3] and bits[8 * 50 + 3] == 1 - stream[8 * 50 + 3]
    assert compare_bits(bits, SENT, 64, 254) == (496, 3, 37)


@pytest.mark.parametrize("better, worse", [(10, 20), (20, 10)])
def test_lag_with_fewest_errors_wins(better, worse):
    sent = np.random.default_rng(7).integers(0, 2, 800)
    received = np.array([sent[j - (better if j < 400 else worse)] for j in range(600)])
    expected = np.count_nonzero(sent[400 - better : 600 - better] != sent[400 - worse : 600 - worse])
    assert compare_bits(received, sent, 64, 254) == (536, expected, better)


def test_lag_modulo_period_and_ties():
    received = np.array([SENT[(j + 5) % 127] for j in range(560)])
    assert compare_bits(received, SENT, 64, 254) == (496, 0, 122)
    stuck = np.ones(318, dtype=int)
    with pytest.raises(ValueError, match="ambiguous"):
        compare_bits(stuck, SENT, 64, 254)
    # two lags only, equal errors
    with pytest.raises(ValueError, match="ambiguous"):
        compare_bits(np.ones(300, dtype=int), np.tile([0, 1], 400), 0, 254)


def test_bad_bit_inputs_fail():
    stream = delayed(SENT, 37)
    time, rx, clock = retimer_output(stream[:64])
    with pytest.raises(ValueError):
        compare_bits(stream, SENT, 400, 254)
    with pytest.raises(ValueError):
        compare_bits([], SENT, 0, 1)
    with pytest.raises(ValueError):
        compare_bits(stream, np.where(SENT == 1, np.nan, 0), 64, 254)
    with pytest.raises(ValueError):
        compare_bits(stream * 2, SENT, 64, 254)
    with pytest.raises(ValueError):
        byte_bits(time, rx, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        byte_bits(time, rx, clock[:-1], VDD)
    with pytest.raises(ValueError):
        byte_bits(time, [rx[0]] + [np.full_like(time, np.nan)] * 7, clock, VDD)
    with pytest.raises(ValueError):
        byte_bits(time, [], clock, VDD)
    with pytest.raises(ValueError):
        byte_bits([], rx, clock, VDD)


def nrz(bits, t_bit0, jitter, rise=100e-12, dips=None):
    """Piecewise-linear NRZ: ones at 200 mV after a change, 250 after a one; zeros at -150 and -200.

    Bit boundary k sits at t_bit0 + k UI + jitter[k % 2]; a change crosses 0 V exactly there.
    dips: bit index -> level reached for 10 ps at the middle of that bit.
    """
    dips = dips or {}
    level = np.where(bits == 1, 0.200, -0.150)
    level[1:] += np.where(bits[1:] == bits[:-1], np.where(bits[1:] == 1, 0.050, -0.050), 0.0)
    knot_t, knot_v = [0.0], [level[0]]
    for k in range(1, bits.size):
        edge = t_bit0 + k * UI + jitter[k % 2]
        a, b = level[k - 1], level[k]
        if a * b < 0:
            knot_t += [edge - rise * abs(a) / 0.4, edge, edge + rise * abs(b) / 0.4]
            knot_v += [a, 0.0, b]
        elif a != b:
            knot_t += [edge - 10e-12, edge + 10e-12]
            knot_v += [a, b]
        if k in dips:
            middle = t_bit0 + (k + 0.5) * UI
            knot_t += [middle - 5e-12, middle, middle + 5e-12]
            knot_v += [b, dips[k], b]
    knot_t.append(t_bit0 + (bits.size + 1) * UI)
    knot_v.append(level[-1])
    return np.array(knot_t), np.array(knot_v)


@pytest.mark.parametrize("jitter, shift", [((25e-12, -25e-12), 0.0), ((40e-12, -10e-12), 15e-12), ((-10e-12, 40e-12), 15e-12)])
def test_eye_known_width_height_centre(jitter, shift):
    t_bit0 = 1.13e-9
    time, v = nrz(SENT, t_bit0, jitter)
    window = (t_bit0 + 100 * UI, t_bit0 + 500 * UI)
    eye = eye_opening(time, v, UI, SENT, *window, t_bit0=t_bit0)
    assert eye.width_ui == pytest.approx(0.9, abs=1e-9)
    assert eye.centre == pytest.approx((t_bit0 + shift + UI / 2) % UI, abs=1e-15)
    assert eye.height_mv == pytest.approx(350.0, abs=1e-6)
    assert eye.one_min_mv == pytest.approx(200.0) and eye.zero_max_mv == pytest.approx(-150.0)
    assert eye.samples == 400
    fitted = eye_opening(time, v, UI, SENT, *window)
    assert fitted.t_bit0 == pytest.approx(t_bit0 + shift, abs=1e-15)
    assert fitted.height_mv == pytest.approx(350.0, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.020, 0.060), (0.060, 0.020)])
def test_eye_height_takes_the_worst_one_and_zero(early, late):
    ones = np.nonzero(SENT == 1)[0]
    zeros = np.nonzero(SENT == 0)[0]
    one_a, one_b = ones[(ones > 150)][0], ones[(ones > 400)][0]
    zero_a, zero_b = zeros[(zeros > 150)][0], zeros[(zeros > 400)][0]
    dips = {one_a: early, one_b: late, zero_a: -early - 0.040, zero_b: -late - 0.040}
    t_bit0 = 1.13e-9
    time, v = nrz(SENT, t_bit0, (0.0, 0.0), dips=dips)
    eye = eye_opening(time, v, UI, SENT, t_bit0 + 100 * UI, t_bit0 + 500 * UI, t_bit0=t_bit0)
    assert eye.width_ui == pytest.approx(1.0)
    assert eye.one_min_mv == pytest.approx(20.0) and eye.zero_max_mv == pytest.approx(-60.0)
    assert eye.height_mv == pytest.approx(80.0)


def test_eye_plot(tmp_path):
    time, v = nrz(SENT, 1.13e-9, (25e-12, -25e-12))
    window = (1.13e-9 + 100 * UI, 1.13e-9 + 300 * UI)
    eye = eye_opening(time, v, UI, SENT, *window, t_bit0=1.13e-9)
    path = tmp_path / "eye.png"
    plot_eye(time, v, UI, eye, *window, path, "lane tt")
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 640 and int.from_bytes(header[20:24], "big") == 400


def test_bad_eye_inputs_fail():
    time, v = nrz(SENT, 1.13e-9, (0.0, 0.0))
    window = (1.13e-9 + 100 * UI, 1.13e-9 + 500 * UI)
    with pytest.raises(ValueError):
        eye_opening(time, np.full_like(v, 0.2), UI, SENT, *window)
    with pytest.raises(ValueError):
        eye_opening(time, np.where(time > 100e-9, np.nan, v), UI, SENT, *window)
    with pytest.raises(ValueError):
        eye_opening(time, v[:-1], UI, SENT, *window)
    with pytest.raises(ValueError):
        eye_opening(time, v, UI, SENT, window[0], time[-1] + 1e-9)
    with pytest.raises(ValueError):
        eye_opening(time, v, UI, SENT[:300], *window, t_bit0=1.13e-9)
    with pytest.raises(ValueError):
        eye_opening(time, v, UI, np.ones(600), *window, t_bit0=1.13e-9)
    with pytest.raises(ValueError):
        eye_opening(time, v, 0.0, SENT, *window)


def test_sampling_offset_sign_and_spread():
    centre = 395e-12
    grid = centre + UI * np.arange(8 * 40)
    assert sampling_offset(grid + 40e-12, centre, UI) == pytest.approx((40.0, 0.0), abs=1e-6)
    assert sampling_offset(grid - 40e-12, centre, UI) == pytest.approx((-40.0, 0.0), abs=1e-6)
    late_first = [grid[::2] + 30e-12, grid[1::2] - 50e-12]
    assert sampling_offset(late_first, centre, UI) == pytest.approx((-10.0, 80.0), abs=1e-6)
    assert sampling_offset(late_first[::-1], centre, UI) == pytest.approx((-10.0, 80.0), abs=1e-6)
    assert sampling_offset(grid + 260e-12, centre, UI) == pytest.approx((-240.0, 0.0), abs=1e-6)
    early = np.where(np.arange(grid.size) < 100, grid + 200e-12, grid + 10e-12)
    assert sampling_offset(early, centre, UI, t_start=grid[100])[0] == pytest.approx(10.0, abs=1e-6)


def test_bad_offset_inputs_fail():
    with pytest.raises(ValueError):
        sampling_offset([], 0.0, UI)
    with pytest.raises(ValueError):
        sampling_offset([1e-9, np.nan], 0.0, UI)
    with pytest.raises(ValueError):
        sampling_offset([1e-9], 0.0, UI, t_start=2e-9)


def test_energy_both_sign_conventions():
    time = np.linspace(0, 100e-9, 1001)
    drawn = np.full_like(time, 1e-3)
    power, total, pj = supply_energy(time, VDD, {"fe": drawn}, 10e-9, 90e-9, sign=+1)
    assert (power["fe"], total, pj) == pytest.approx((1.2, 1.2, 0.6))
    power, total, pj = supply_energy(time, VDD, {"fe": -drawn}, 10e-9, 90e-9, sign=-1)
    assert (power["fe"], total, pj) == pytest.approx((1.2, 1.2, 0.6))
    with pytest.raises(ValueError, match="sign"):
        supply_energy(time, VDD, {"fe": -drawn}, 10e-9, 90e-9, sign=+1)
    with pytest.raises(ValueError, match="sign"):
        supply_energy(time, VDD, {"fe": drawn, "ring": -3 * drawn}, 10e-9, 90e-9, sign=-1)


@pytest.mark.parametrize("names", [("fe", "ring"), ("ring", "fe")])
def test_energy_groups_window_and_ripple(names):
    time = np.linspace(0, 100e-9, 10001)
    supply = VDD + 0.015 * np.sin(2 * np.pi * 40e6 * time)
    ring = np.where(time < 50e-9, 0.0, 6e-3)
    currents = {"fe": np.full_like(time, 1e-3), "ring": ring}
    currents = {name: currents[name] for name in names}
    # 25 ns of ring current in a 50 ns window, ripple over two whole periods
    power, total, pj = supply_energy(time, supply, currents, 25e-9, 75e-9, sign=1)
    assert power["fe"] == pytest.approx(1.2, rel=1e-4)
    assert power["ring"] == pytest.approx(3.6, rel=2e-3)
    assert total == pytest.approx(4.8, rel=2e-3) and pj == pytest.approx(2.4, rel=2e-3)


def test_bad_energy_inputs_fail():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, 1e-3)
    with pytest.raises(ValueError):
        supply_energy(time, VDD, {}, 10e-9, 90e-9, sign=1)
    with pytest.raises(ValueError):
        supply_energy(time, VDD, {"fe": current[:-1]}, 10e-9, 90e-9, sign=1)
    with pytest.raises(ValueError):
        supply_energy(time, VDD, {"fe": np.where(time > 50e-9, np.nan, current)}, 10e-9, 90e-9, sign=1)
    with pytest.raises(ValueError):
        supply_energy(time, VDD, {"fe": current}, 90e-9, 10e-9, sign=1)
    with pytest.raises(ValueError):
        supply_energy(time, VDD, {"fe": current}, 10e-9, 90e-9, sign=0)
    with pytest.raises(ValueError):
        supply_energy(time, np.full(100, VDD), {"fe": current}, 10e-9, 90e-9, sign=1)


def test_start_delay_puts_eye_centres_on_sampling_instants():
    ui = 500e-12
    # clocks of the snapshot run sample 30 ps after 12.1 ns + k UI; the snapshot is taken at 10 ns
    edges = 12.1e-9 + ui * np.arange(20) + np.tile([-2e-12, 2e-12], 10)
    # data sent from 2 ns had its eye centres at 180 ps on the UI grid
    start = measure.start_delay(edges, 30e-12, 10e-9, 180e-12, 2e-9, ui, 2e-9)
    # new run: sampling at 2.1 ns + 30 ps + k UI, eye centres at start + (180 ps - 2 ns) + k UI
    assert start >= 2e-9 and start < 2e-9 + ui
    offset = np.mod(start + 180e-12 - 2e-9 - (2.1e-9 + 30e-12) + ui / 2, ui) - ui / 2
    assert abs(offset) < 1e-15
    # a later snapshot moves the start by the same amount, modulo one UI
    later = measure.start_delay(edges, 30e-12, 10.04e-9, 180e-12, 2e-9, ui, 2e-9)
    assert np.mod(start - later + ui / 2, ui) - ui / 2 == pytest.approx(40e-12, abs=1e-15)


def test_start_delay_bad_input():
    ui = 500e-12
    with pytest.raises(ValueError):
        measure.start_delay([], 0, 0, 0, 0, ui, 0)
    with pytest.raises(ValueError):
        measure.start_delay([1e-9, np.nan], 0, 0, 0, 0, ui, 0)
    with pytest.raises(ValueError):
        measure.start_delay([0, 125e-12, 250e-12, 375e-12], 0, 0, 0, 0, ui, 0)
    with pytest.raises(ValueError):
        measure.start_delay([1e-9], 0, 0, 0, 0, -ui, 0)


def test_bits_before_the_data_arrives_are_left_out():
    # ones before the data's arrival at bit 37 and a window from bit 16: those 21 bits are not data
    stream = np.array([SENT[j - 37] if j >= 37 else 1 for j in range(560)], dtype=np.int8)
    garbage = int(np.count_nonzero(stream[16:37] != SENT[(np.arange(16, 37) - 37) % 127]))
    assert garbage > 5
    assert compare_bits(stream, SENT, 16, 254, arrival=True) == (523, 0, 37)
    assert compare_bits(stream, SENT, 16, 254) == (544, garbage, 37)
    # an error after the arrival still counts, and one at the arrival's first bit
    stream[[37, 300]] ^= 1
    assert compare_bits(stream, SENT, 16, 254, arrival=True) == (523, 2, 37)
    # a window that starts after the arrival is unchanged
    assert compare_bits(stream, SENT, 64, 254, arrival=True) == compare_bits(stream, SENT, 64, 254)


def test_too_few_bits_after_the_arrival_fail():
    stream = np.array([SENT[j - 60] if j >= 60 else 0 for j in range(300)], dtype=np.int8)
    assert compare_bits(stream, SENT, 0, 200)[0] == 300
    with pytest.raises(ValueError, match="arrival"):
        compare_bits(stream, SENT, 0, 254, arrival=True)


# BYTE TIMING AND REPLAY EVENTS

def _clock_and_lines(delays, period=4e-9, cycles=6, step=1e-12):
    """clk_byte rising at k * period + 1 ns, and one rx line a delay, each toggling that long after every rise."""
    time = np.arange(0, cycles * period, step)
    phase = (time - 1e-9) % period
    clk = np.where((time >= 1e-9) & (phase < period / 2), 1.2, 0.0)
    lines = []
    for delay in delays:
        count = np.floor((time - 1e-9 - delay) / period) + 1
        count[time < 1e-9 + delay] = 0
        lines.append(np.where(count % 2 == 1, 1.2, 0.0))
    return time, clk, lines


def test_byte_margins_known_setup_and_hold():
    time, clk, lines = _clock_and_lines([2.1e-9])
    setup, hold = measure.byte_margins(time, lines, clk, 1.2)
    assert setup == pytest.approx(1.9e-9, abs=3e-12)
    assert hold == pytest.approx(2.1e-9, abs=3e-12)


@pytest.mark.parametrize("delays", [[1.0e-9, 3.5e-9], [3.5e-9, 1.0e-9]])
def test_byte_margins_take_the_least_of_each_side_in_either_order(delays):
    time, clk, lines = _clock_and_lines(delays)
    setup, hold = measure.byte_margins(time, lines, clk, 1.2)
    assert setup == pytest.approx(0.5e-9, abs=3e-12)     # the line 3.5 ns after a rise, 0.5 ns before the next
    assert hold == pytest.approx(1.0e-9, abs=3e-12)      # the line 1 ns after a rise


def test_byte_margins_refuse_missing_inputs():
    time, clk, lines = _clock_and_lines([2.1e-9])
    with pytest.raises(ValueError):
        measure.byte_margins(time, [], clk, 1.2)
    with pytest.raises(ValueError, match="fewer than twice"):
        measure.byte_margins(time, lines, np.zeros_like(time), 1.2)
    with pytest.raises(ValueError, match="no rx line"):
        measure.byte_margins(time, [np.zeros_like(time)], clk, 1.2)


def test_byte_events_order_and_byte_values():
    time, clk, lines = _clock_and_lines([2.1e-9, 1.0e-9])
    events = measure.byte_events(time, lines, clk, 1.2)
    assert events[0] == (0.0, "rx", 0)
    times = [t for t, _, _ in events]
    assert times == sorted(times)
    clocks = [(t, level) for t, kind, level in events if kind == "clk"]
    assert clocks[0][1] == 1 and clocks[0][0] == pytest.approx(1e-9, abs=2e-12)
    assert [level for _, level in clocks[:4]] == [1, 0, 1, 0]
    bytes_seen = [value for t, kind, value in events if kind == "rx"]
    # rx1 (bit 1) rises first, 1 ns after the first edge, then rx0 at 2.1 ns: 0b10, then 0b11
    assert bytes_seen[1:3] == [0b10, 0b11]
