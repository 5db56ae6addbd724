import numpy as np
import pytest

from octet import delay

UI = delay.UI
T0 = 1e-9


def bits_of(text):
    return np.array([int(c) for c in text], dtype=np.uint8)


# EDGES AND CLASSES

def test_falling_edges_known_answer():
    # edges at 3 (after 11), 5 (after a lone 1), 10 (after 111)
    assert delay.falling_edges(bits_of("01101001110")) == [(3, 2, None), (5, 1, 2), (10, 3, 5)]


def test_qualified_edges_skip_one_bit_runs_and_the_first_edge():
    assert delay.qualified_edges(bits_of("01101001110")) == [(10, 5)]
    assert delay.qualified_edges(bits_of("110110110")) == [(5, 3), (8, 3)]
    assert delay.qualified_edges(bits_of("1100" * 3)) == [(6, 4), (10, 4)]


def test_long_gaps_share_the_last_class():
    assert delay.qualified_edges(bits_of("110000000000110")) == [(14, 7)]
    assert delay.gap_class(7) == 7 and delay.gap_class(30) == 7 and delay.gap_class(3) == 3


@pytest.mark.parametrize("bad", [None, 0, 2.5])
def test_gap_class_rejects_bad_gaps(bad):
    with pytest.raises(ValueError):
        delay.gap_class(bad)


@pytest.mark.parametrize("bad", ["", "1", "0120"])
def test_falling_edges_rejects_garbled_bits(bad):
    with pytest.raises(ValueError):
        delay.falling_edges([int(c) for c in bad])


# INPUT MATCHING

def test_match_input_pairs_in_order():
    bits = bits_of("0110011100110")
    latency = 130e-12
    sent = [T0 + k * UI for k, _, _ in delay.falling_edges(bits)]
    received = delay.match_input(bits, T0, np.array(sent) + latency)
    assert sorted(received) == [3, 8, 12]
    assert received[8] == pytest.approx(T0 + 8 * UI + latency)


def test_match_input_fails_on_a_missing_or_extra_crossing():
    bits = bits_of("0110011100110")
    sent = np.array([T0 + k * UI for k, _, _ in delay.falling_edges(bits)])
    with pytest.raises(ValueError):
        delay.match_input(bits, T0, sent[:-1])
    with pytest.raises(ValueError):
        delay.match_input(bits, T0, np.append(sent, sent[-1] + 3 * UI))


def test_match_input_fails_on_a_crossing_out_of_place():
    bits = bits_of("0110011100110")
    sent = np.array([T0 + k * UI for k, _, _ in delay.falling_edges(bits)])
    sent[1] += 0.6 * UI
    with pytest.raises(ValueError):
        delay.match_input(bits, T0, sent)


# TRACING A CHAIN OF WAVEFORMS

def chain_waves(bits, steps, dt=1e-12, swing=0.6, edge=100e-12):
    """Received signal (ramps of `edge` on each boundary) and stages, each a copy of the last `steps[i]` later."""
    stop = T0 + (len(bits) + 6) * UI
    time = np.arange(0, stop, dt)
    level = bits.astype(float) * 2 - 1
    boundaries = T0 + np.arange(1, len(bits)) * UI
    received = np.full_like(time, level[0])
    for k, boundary in enumerate(boundaries, start=1):
        received += (level[k] - level[k - 1]) / 2 * (1 + np.clip((time - boundary) / (edge / 2), -1, 1))
    signals = {"rx": swing / 2 * received}
    total = 0.0
    for index, step in enumerate(steps):
        total += step
        signals[f"s{index}"] = np.interp(time - total, time, signals["rx"])
    return time, signals


def test_edge_table_known_delays():
    bits = bits_of("0000" + "110" * 3 + "1100" * 2 + "11000000" * 2 + "1100")
    steps = [400e-12, 250e-12, 260e-12]
    time, signals = chain_waves(bits, steps)
    chain = [(f"s{i}", 0.0, 1.2 * UI) for i in range(3)]
    table = delay.edge_table(time, signals, bits, T0, "rx", chain)
    assert {gap for gap, _ in table} == {3, 4, 7}
    for _, times in table:
        assert times["s0"] - times["rx"] == pytest.approx(400e-12, abs=2e-12)
        assert times["s2"] - times["s0"] == pytest.approx(510e-12, abs=2e-12)


def test_edge_table_does_not_take_a_rising_edge():
    # an inverted stage has its falling edge at the input's rising edge, half a run away: no match
    bits = bits_of("0000" + "11000000" * 3)
    time, signals = chain_waves(bits, [250e-12])
    signals["s0"] = -signals["s0"]
    table = delay.edge_table(time, signals, bits, T0, "rx", [("s0", 0.0, 1.2 * UI)])
    assert table and all(np.isnan(times["s0"]) for _, times in table)


def test_trace_stops_at_a_missing_stage():
    chain = [("a", [1.3e-9], 0.6e-9), ("b", [], 0.6e-9), ("c", [1.9e-9], 0.6e-9)]
    times = delay.trace(1.0e-9, chain)
    assert times["a"] == pytest.approx(1.3e-9)
    assert np.isnan(times["b"]) and np.isnan(times["c"])


def test_trace_ignores_an_edge_outside_its_window():
    times = delay.trace(1.0e-9, [("a", [0.9e-9, 1.9e-9], 0.6e-9)])
    assert np.isnan(times["a"])


# FIGURES

def test_class_means_known_answer_and_missing_class():
    delays = [700e-12, 720e-12, 750e-12, 760e-12, 770e-12, 780e-12, np.nan]
    classes = [3, 3, 4, 5, 6, 7, 7]
    means = delay.class_means(delays, classes)
    assert means[3] == pytest.approx(710e-12) and means[7] == pytest.approx(780e-12)
    with pytest.raises(ValueError):
        delay.class_means(delays[2:], classes[2:])


@pytest.mark.parametrize("means, worst", [
    ({3: 720e-12, 4: 775e-12}, 720e-12),
    ({4: 775e-12, 3: 720e-12}, 720e-12),
    ({3: 760e-12, 4: 735e-12}, 735e-12),
    ({4: 735e-12, 3: 760e-12}, 735e-12),
])
def test_farthest_from_centre_in_both_orders(means, worst):
    assert delay.farthest(means) == pytest.approx(worst)


def test_farthest_fails_on_nothing_or_nan():
    with pytest.raises(ValueError):
        delay.farthest({})
    with pytest.raises(ValueError):
        delay.farthest({3: np.nan, 4: 750e-12})


def test_spread_known_answer_and_missing_edge():
    assert delay.spread([1.50e-9, 1.53e-9, 1.51e-9]) == pytest.approx(30e-12)
    with pytest.raises(ValueError):
        delay.spread([1.5e-9, np.nan])
    with pytest.raises(ValueError):
        delay.spread([])
