"""The delay bench's arm measurements on waves with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import delay as bench  # noqa: E402

UI = bench.UI
VDD = 1.2


def square(time, bits, t0, level_low, level_high, edge=40e-12):
    """Bit k from t0 + k UI, linear edges `edge` long centred on the boundaries."""
    out = np.full(time.shape, level_high if bits[0] else level_low, dtype=float)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        a, b = (level_low, level_high) if bits[k] else (level_high, level_low)
        start = t0 + k * UI - edge / 2
        ramp = np.clip((time - start) / edge, 0, 1)
        out = np.where(time >= start, a + (b - a) * ramp, out)
    return out


def arm_waves(x_edges, arm_changes, stop=20e-9):
    """x falling at each time of x_edges (high again 1 UI later), armn toggling at each time of arm_changes."""
    time = np.arange(0, stop, 1e-12)
    x = np.full(time.shape, VDD)
    for edge in x_edges:
        x = np.where((time >= edge) & (time < edge + UI), 0.0, x)
    armn = np.zeros(time.shape)
    for k, change in enumerate(sorted(arm_changes)):
        armn = np.where(time >= change, VDD if k % 2 == 0 else 0.0, armn)
    return {"time": time, "x": x, "armn": armn}


def test_arm_margins_known_answer_and_lag_sign():
    waves = arm_waves([5e-9, 9e-9], [4.8e-9, 5.3e-9, 8.85e-9, 9.2e-9])
    before, after, edges = bench.arm_margins(waves, VDD, None, 0.0)
    assert edges == 2
    assert before == pytest.approx(150e-12, abs=2e-12)       # 9.0 - 8.85
    assert after == pytest.approx(200e-12, abs=2e-12)        # 9.2 - 9.0
    # clocks 30 ps late put the windows 30 ps late: the lane's margin before is longer, after shorter
    before, after, _ = bench.arm_margins(waves, VDD, None, 30e-12)
    assert before == pytest.approx(180e-12, abs=2e-12)
    assert after == pytest.approx(170e-12, abs=2e-12)


def test_arm_margins_fail_without_arm_changes():
    waves = arm_waves([5e-9], [])
    with pytest.raises(ValueError):
        bench.arm_margins(waves, VDD, None, 0.0)


def test_one_bit_fires_counts_only_one_bit_runs_that_fire():
    bits = np.array([0, 0, 0, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0], dtype=np.uint8)
    time = np.arange(0, 20e-9, 1e-12)
    latency = 3e-9
    ctle = square(time, bits, bench.T0 + latency, -0.2, 0.2)
    lim = square(time, bits, bench.T0 + latency + 140e-12, -0.4, 0.4)
    x = square(time, bits, bench.T0 + latency + 400e-12, 0.0, VDD)
    # the one-shot fires on the qualified edge (bit 6) and, wrongly, on the one-bit run ending at bit 13
    fired = [6, 13]
    oneshot = np.full(time.shape, 0.5)
    for k in fired:
        start = bench.T0 + latency + k * UI + 600e-12
        oneshot = np.where((time >= start) & (time < start + 1.2 * UI), -0.5, oneshot)
    waves = {"time": time, "ctle": ctle, "lim": lim, "x": x, "oneshot": oneshot}
    count, single = bench.one_bit_fires(waves, VDD, bits)
    assert single == 3                                       # bits 9, 13 and 15 end one-bit runs
    assert count == 1


def test_clock_lag_known_answer_and_sign():
    time = np.arange(0, 12e-9, 1e-12)
    centre, aperture = 2e-9, 30e-12
    intended = centre + UI - aperture
    for lag in (40e-12, -25e-12):
        rises = intended + lag + np.arange(2) * 4e-9
        c0 = np.zeros(time.shape)
        for rise in rises:
            c0 = np.where((time >= rise) & (time < rise + 2e-9), VDD, c0)
        assert bench.clock_lag({"time": time, "c0": c0}, VDD, centre, aperture) == pytest.approx(lag, abs=2e-12)
