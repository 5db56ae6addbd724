import shutil
import subprocess

import numpy as np
import pytest

from octet import sigdet

VDD = 1.2
PERIOD = sigdet.PERIOD


# BISECTION RECORD

def bisect(threshold, low, high, steps, hit_above):
    """The deck's bisection against an ideal comparator: (inputs, hits)."""
    inputs, hits = [], []
    for _ in range(steps):
        mid = (low + high) / 2
        hit = mid > threshold if hit_above else mid < threshold
        inputs.append(mid)
        hits.append(int(hit))
        if hit == hit_above:
            high = mid
        else:
            low = mid
    return np.array(inputs), np.array(hits)


def test_edge_known_answer_both_sides():
    inputs, hits = bisect(0.0612, *sigdet.RANGE_P, sigdet.STEPS, True)
    assert sigdet.edge(inputs, hits, True) == pytest.approx(0.0612, abs=1e-4)
    inputs, hits = bisect(-0.0587, *sigdet.RANGE_N, sigdet.STEPS, False)
    assert sigdet.edge(inputs, hits, False) == pytest.approx(-0.0587, abs=1e-4)


def test_edge_midway_between_nearest_decisions():
    assert sigdet.edge([0.04, 0.08, 0.05, 0.07], [0, 1, 0, 1], True) == pytest.approx(0.06)
    assert sigdet.edge([-0.04, -0.08, -0.05, -0.07], [0, 1, 0, 1], False) == pytest.approx(-0.06)


def test_edge_with_swapped_sense_fails():
    # hit_n's record read as hit_p's: the hits lie below the misses
    with pytest.raises(ValueError):
        sigdet.edge([-0.04, -0.08, -0.05, -0.07], [0, 1, 0, 1], True)


@pytest.mark.parametrize("inputs, hits", [
    ([0.05, 0.06, 0.07], [1, 0, 1]),          # not monotonic
    ([0.05, 0.06], [1, 1]),                   # no input without a hit
    ([0.05, 0.06], [0, 0]),                   # no input with a hit
    ([0.05, 0.06], [0, 1, 1]),                # lengths differ
    ([0.05, np.nan], [0, 1]),                 # not finite
    ([0.05, 0.06], [0, 2]),                   # not a decision
    ([], []),
])
def test_edge_rejects_bad_records(inputs, hits):
    with pytest.raises(ValueError):
        sigdet.edge(inputs, hits, True)


def log_of(rows):
    return "\n".join(["Circuit: sigdet", "sigdet_cm 0.862 0.862"]
                     + [f"sigdet_step {k} {vp} {lp} {vn} {ln}" for k, vp, lp, vn, ln in rows] + ["done"])


def deck_log(threshold_p, threshold_n, count=sigdet.STEPS):
    p_in, p_hit = bisect(threshold_p, *sigdet.RANGE_P, count, True)
    n_in, n_hit = bisect(threshold_n, *sigdet.RANGE_N, count, False)
    return log_of([(k, p_in[k], VDD * p_hit[k] + 1e-6, n_in[k], VDD * n_hit[k] - 2e-6) for k in range(count)])


def test_thresholds_from_a_log():
    steps = sigdet.parse_steps(deck_log(0.0605, -0.0553), sigdet.STEPS)
    p, n = sigdet.thresholds(steps, VDD)
    assert p == pytest.approx(0.0605, abs=1e-4)
    assert n == pytest.approx(-0.0553, abs=1e-4)


def test_parse_steps_rejects_missing_and_garbled_steps():
    with pytest.raises(ValueError):
        sigdet.parse_steps(deck_log(0.06, -0.06, sigdet.STEPS - 1), sigdet.STEPS)
    with pytest.raises(ValueError):
        sigdet.parse_steps(deck_log(0.06, -0.06).replace("sigdet_step 3 ", "sigdet_step 3 x"), sigdet.STEPS)
    with pytest.raises(ValueError):
        sigdet.parse_steps(log_of([(1, 0.1, 1.2, -0.1, 1.2), (0, 0.02, 0, -0.02, 0)]), 2)
    with pytest.raises(ValueError):
        sigdet.parse_steps("sigdet_step 0 0.1 1.2 -0.1\n", 1)


def test_thresholds_reject_a_level_between_the_rails():
    steps = sigdet.parse_steps(deck_log(0.06, -0.06), sigdet.STEPS)
    steps[4, 2] = 0.55
    with pytest.raises(ValueError):
        sigdet.thresholds(steps, VDD)


def test_threshold_figures_in_both_orders_and_a_wrong_side():
    assert sigdet.threshold_figures(0.055, -0.065) == pytest.approx((0.055, 0.065))
    assert sigdet.threshold_figures(0.065, -0.055) == pytest.approx((0.055, 0.065))
    # hit_p's threshold below zero stays negative: hit_p fires on a quiet input
    low, high = sigdet.threshold_figures(-0.01, -0.06)
    assert low == pytest.approx(-0.01) and high == pytest.approx(0.06)
    with pytest.raises(ValueError):
        sigdet.threshold_figures(np.nan, -0.06)


def test_deck_input_is_the_set_differential(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not installed"
    # the bisection's alter lines against the deck's input sources: sign and size of the differential
    lines = ["input polarity", "Vcm cm 0 0.86"] + sigdet.input_lines("p", "cm") + [
        ".control", "let vp = 0.037"] + sigdet.set_input_lines("p", "vp") + [
        "op", "print v(ipp)-v(inp)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    found = [line for line in result.stdout.splitlines() if line.startswith("v(ipp)-v(inp)")]
    assert len(found) == 1
    assert float(found[0].split("=")[1]) == pytest.approx(0.037, rel=1e-6)


# STROBES

def strobe_waves(decisions_p, decisions_n, delay=80e-12, duty=0.3, edge=40e-12, step=10e-12):
    """clk rising at 1 ns + k PERIOD (high for duty of the period); each output takes strobe k's decision
    `delay` after its rise and holds it until the next one's."""
    count = len(decisions_p)
    time = np.arange(0.0, 1e-9 + (count + 0.5) * PERIOD, step)
    rises = 1e-9 + PERIOD * np.arange(count + 1)
    phase = time[:, None] - rises[None, :]
    high = np.any((phase >= 0) & (phase < duty * PERIOD), axis=1)
    clk = VDD * high.astype(float)
    clk = np.convolve(clk, np.ones(int(edge / step)) / int(edge / step), mode="same")

    def output(decisions):
        value = np.zeros_like(time)
        for k, level in enumerate(decisions):
            value[time >= rises[k] + delay] = VDD * level
        return value
    return time, clk, output(decisions_p), output(decisions_n), rises


def test_strobe_decisions_known_answer():
    p = [0, 1, 1, 0, 0, 1, 0]
    n = [1, 0, 0, 0, 1, 0, 0]
    time, clk, hp, hn, rises = strobe_waves(p, n)
    strobes, got_p, got_n = sigdet.strobe_decisions(time, clk, hp, hn, VDD)
    # every strobe but the last crossing is judged, each by its own decision
    assert strobes.size == len(p)
    assert np.allclose(strobes, rises[:-1], atol=15e-12)
    assert got_p.tolist() == p and got_n.tolist() == n
    assert sigdet.misses(got_p, got_n) == 2
    assert sigdet.quiet_hits(got_p, got_n) == 5


def test_strobe_decisions_reads_the_rising_edge_and_the_window():
    p = [0, 1, 0, 1, 1, 0]
    time, clk, hp, hn, rises = strobe_waves(p, [0] * len(p), duty=0.3)
    # decisions come 80 ps after the rise: read at the falling edge or the rise itself they would be shifted
    strobes, got_p, _ = sigdet.strobe_decisions(time, clk, hp, hn, VDD, t_start=rises[2] - 1e-12)
    assert got_p.tolist() == p[2:]
    assert np.allclose(strobes, rises[2:-1], atol=15e-12)


def test_strobe_decisions_rejects_bad_waveforms():
    time, clk, hp, hn, rises = strobe_waves([0, 1, 0], [1, 0, 0])
    garbled = hp.copy()
    garbled[(time > rises[1] + 0.5e-9)] = 0.6           # mid-rail while strobe 1 holds
    with pytest.raises(ValueError):
        sigdet.strobe_decisions(time, clk, garbled, hn, VDD)
    with pytest.raises(ValueError):
        sigdet.strobe_decisions(time, clk, hp[:-3], hn, VDD)
    broken = hn.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        sigdet.strobe_decisions(time, clk, hp, broken, VDD)
    with pytest.raises(ValueError):
        sigdet.strobe_decisions(time, np.zeros_like(time), hp, hn, VDD)      # no strobe
    with pytest.raises(ValueError):
        sigdet.strobe_decisions(time, clk, hp, hn, VDD, t_start=time[-1])    # none left to judge


def test_misses_and_wrong_sign_counts():
    hit_p = np.array([1, 0, 0, 1, 0, 1])
    hit_n = np.array([0, 1, 0, 0, 0, 1])
    level = np.array([0.2, -0.2, 0.01, -0.15, -0.03, 0.2])
    assert sigdet.misses(hit_p, hit_n) == 2
    # strobe 3 (hit_p on a negative input) and strobe 5 (both at once)
    assert sigdet.wrong_sign(hit_p, hit_n, level) == 2
    assert sigdet.wrong_sign(hit_n, hit_p, -level) == 2
    with pytest.raises(ValueError):
        sigdet.misses(hit_p, hit_n[:-1])
    with pytest.raises(ValueError):
        sigdet.wrong_sign(hit_p, hit_n, level[:-1])


def test_logic_levels():
    assert sigdet.logic_levels([0.01, 1.19, 0.2, 1.0], VDD).tolist() == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        sigdet.logic_levels([0.01, 0.6], VDD)
    with pytest.raises(ValueError):
        sigdet.logic_levels([], VDD)


def test_window_hits_known_answer_both_orders():
    # hits (either side) 1 1 0 1 0 0 0 1: windows of 4 hold 3, 2, 1, 1, 1
    hit_p = np.array([1, 0, 0, 1, 0, 0, 0, 0])
    hit_n = np.array([0, 1, 0, 0, 0, 0, 0, 1])
    assert sigdet.window_hits(hit_p, hit_n, 4) == 1
    assert sigdet.window_hits(hit_n, hit_p, 4) == 1
    assert sigdet.window_hits(hit_p, hit_n, 2) == 0
    assert sigdet.window_hits(hit_p, hit_n, 8) == 4
    # the sparse stretch first, then the dense one: the fewest is found wherever it stands
    assert sigdet.window_hits(hit_p[::-1], hit_n[::-1], 4) == 1
    # both at once count as one hit
    assert sigdet.window_hits(np.ones(5, int), np.ones(5, int), 5) == 5


def test_window_hits_rejects_short_or_garbled_records():
    with pytest.raises(ValueError):
        sigdet.window_hits(np.ones(3, int), np.ones(3, int), 4)
    with pytest.raises(ValueError):
        sigdet.window_hits(np.ones(4, int), np.ones(3, int), 2)
    with pytest.raises(ValueError):
        sigdet.window_hits(np.ones(4, int), np.ones(4, int), 0)


def test_longest_hit_run():
    hit_p = np.array([1, 0, 1, 1, 0, 0, 1, 1, 1, 0])
    hit_n = np.array([0, 0, 0, 0, 0, 1, 0, 0, 0, 0])
    # 1 0 1 1 0 1 1 1 1 0: the run of four from strobe 5
    assert sigdet.longest_hit_run(hit_p, hit_n) == 4
    assert sigdet.longest_hit_run(hit_n, hit_p) == 4
    assert sigdet.longest_hit_run(np.zeros(3, int), np.zeros(3, int)) == 0
    with pytest.raises(ValueError):
        sigdet.longest_hit_run(np.array([]), np.array([]))


def test_decision_delay_finds_a_known_delay_both_ways():
    # a 1 GHz sine of 0.2 V, strobes every 8.0625 ns (sweeping its phase), decisions taken 123 ps after each strobe
    time = np.arange(0.0, 700e-9, 1e-12)
    level = 0.2 * np.sin(2 * np.pi * 1e9 * time)
    strobes = 1e-9 + np.arange(80) * 8.0625e-9
    for true in (123e-12, 377e-12):
        at = 0.2 * np.sin(2 * np.pi * 1e9 * (strobes + true))
        hit_p, hit_n = (at > 0.05).astype(int), (at < -0.06).astype(int)
        found, wrong = sigdet.decision_delay(strobes, hit_p, hit_n, time, level, 0.05, -0.06,
                                             np.arange(0.0, 500e-12, 2e-12))
        assert wrong == 0
        assert found == pytest.approx(true, abs=6e-12)
        # hit_p and hit_n swapped: the best delay moves by half the sine's period, and some strobes disagree
        found, wrong = sigdet.decision_delay(strobes, hit_n, hit_p, time, level, 0.05, -0.06,
                                             np.arange(0.0, 1000e-12, 2e-12))
        assert abs(found - true) == pytest.approx(500e-12, abs=30e-12)


def test_decision_delay_rejects_garbled_inputs():
    time = np.arange(0.0, 100e-9, 1e-12)
    level = np.zeros_like(time)
    strobes = np.array([10e-9, 20e-9])
    ones = np.ones(2, int)
    delays = np.arange(0.0, 500e-12, 10e-12)
    with pytest.raises(ValueError):
        sigdet.decision_delay(strobes, ones, ones[:1], time, level, 0.05, -0.05, delays)
    with pytest.raises(ValueError):
        sigdet.decision_delay(strobes, ones, ones, time, level, -0.05, 0.05, delays)
    with pytest.raises(ValueError):
        sigdet.decision_delay(strobes, ones, ones, time, level, 0.05, -0.05, delays[::-1])
    with pytest.raises(ValueError):
        sigdet.decision_delay(np.array([99.9e-9]), ones[:1], ones[:1], time, level, 0.05, -0.05, delays)
