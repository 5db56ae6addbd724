import numpy as np
import pytest

from octet import pd

UI = 500e-12
ICP = 25e-6


def ideal_curve(offsets, zero=0.0, clip=None):
    """Charge of an ideal PFD: Icp times the lead of D2, clipped to +-clip."""
    q = -ICP * (np.asarray(offsets) - zero)
    if clip is not None:
        q = np.clip(q, -ICP * clip, ICP * clip)
    return q


SWEEP = np.arange(-9, 10) * 25e-12


def test_charge_of_a_rectangle():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.1e-9), ICP, 0.0) + 1e-9
    q = pd.charge(time, current, 0.5e-9, 2.5e-9, baseline=1e-9)
    assert q == pytest.approx(ICP * 100e-12, rel=0.02)
    assert pd.charge(time, -current, 0.5e-9, 2.5e-9, baseline=-1e-9) == pytest.approx(-ICP * 100e-12, rel=0.02)


def test_charge_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pd.charge(time, np.zeros(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        pd.charge(time, np.full(11, np.nan), 0.1e-9, 0.5e-9)


def test_pulses_and_delays():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(((time > 1e-9) & (time < 1.2e-9)) | ((time > 5e-9) & (time < 5.05e-9)), 1.2, 0.0)
    found = pd.pulses(time, value, 0.6)
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(200e-12, abs=2e-12)
    assert found[1][1] - found[1][0] == pytest.approx(50e-12, abs=2e-12)
    d = pd.delays([0.95e-9, 4.0e-9], [r for r, _ in found], 100e-12)
    assert d == pytest.approx([50e-12])


def test_ideal_curve_figures():
    c = pd.curve(SWEEP, ideal_curve(SWEEP), 10e-12, 0.2 * UI)
    assert c.zero == pytest.approx(0.0, abs=1e-13)
    assert c.gain == pytest.approx(ICP, rel=1e-6)
    assert c.sign_range == pytest.approx(225e-12)
    assert c.monotonic_range == pytest.approx(225e-12)
    assert c.wrong_sign_width == 0


def test_zero_offset_and_sign():
    c = pd.curve(SWEEP, ideal_curve(SWEEP, zero=12e-12), 10e-12, 0.2 * UI)
    assert c.zero == pytest.approx(12e-12, abs=1e-13)
    # the point at +25 ps is beyond the zero: right sign; no point between 10 and 12 ps
    assert c.sign_range == pytest.approx(225e-12)
    c = pd.curve(SWEEP, ideal_curve(SWEEP, zero=30e-12), 10e-12, 0.2 * UI)
    assert c.sign_range == pytest.approx(25e-12)
    assert c.wrong_sign_width == pytest.approx(25e-12)


def test_swapped_sign_fails():
    with pytest.raises(ValueError):
        pd.curve(SWEEP, -ideal_curve(SWEEP), 10e-12, 0.2 * UI)


def test_wrong_sign_at_the_ends_in_both_orders():
    q = ideal_curve(SWEEP)
    q[0] = -q[0]          # -225 ps pumps DN
    c = pd.curve(SWEEP, q, 10e-12, 0.2 * UI)
    assert c.sign_range == pytest.approx(225e-12)
    assert c.monotonic_range == pytest.approx(200e-12)
    q = ideal_curve(SWEEP)
    q[-2] = -q[-2]        # +200 ps pumps UP
    c = pd.curve(SWEEP, q, 10e-12, 0.2 * UI)
    assert c.sign_range == pytest.approx(200e-12)
    assert c.monotonic_range == pytest.approx(175e-12)
    assert c.wrong_sign_width == pytest.approx(25e-12)


def test_plateau_ends_monotonic_range():
    c = pd.curve(SWEEP, ideal_curve(SWEEP, clip=100e-12), 10e-12, 0.15 * UI)
    assert c.monotonic_range == pytest.approx(100e-12)
    assert c.sign_range == pytest.approx(225e-12)
    assert c.gain == pytest.approx(ICP, rel=1e-6)


def test_unsorted_input_gives_the_same_figures():
    order = np.random.default_rng(1).permutation(SWEEP.size)
    a = pd.curve(SWEEP, ideal_curve(SWEEP, zero=5e-12), 10e-12, 0.2 * UI)
    b = pd.curve(SWEEP[order], ideal_curve(SWEEP, zero=5e-12)[order], 10e-12, 0.2 * UI)
    assert a == b


@pytest.mark.parametrize("offsets, charges", [
    (SWEEP[:4], ideal_curve(SWEEP[:4])),                       # too few
    (SWEEP[SWEEP < 0], ideal_curve(SWEEP[SWEEP < 0])),         # one side only
    (SWEEP, np.full(SWEEP.size, np.nan)),                      # garbled
    (SWEEP, ideal_curve(SWEEP)[:-1]),                          # lengths differ
    (np.zeros(SWEEP.size), ideal_curve(SWEEP)),                # repeated offsets
    (SWEEP, np.zeros(SWEEP.size)),                             # dead detector
])
def test_bad_input_fails(offsets, charges):
    with pytest.raises(ValueError):
        pd.curve(offsets, charges, 10e-12, 0.2 * UI)


def test_farthest_from_picks_the_worst_in_both_orders():
    assert pd.farthest_from([0.55, 0.72], 0.6) == pytest.approx(0.72)
    assert pd.farthest_from([0.72, 0.55], 0.6) == pytest.approx(0.72)
    assert pd.farthest_from([0.48, 0.65], 0.6) == pytest.approx(0.48)
    assert pd.farthest_from([0.65, 0.48], 0.6) == pytest.approx(0.48)
    with pytest.raises(ValueError):
        pd.farthest_from([], 0.6)
    with pytest.raises(ValueError):
        pd.farthest_from([0.6, float("nan")], 0.6)
