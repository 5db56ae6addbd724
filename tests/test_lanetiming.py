import numpy as np
import pytest

from octet import lanetiming

UI = lanetiming.UI


def test_window_margins_measure_each_side():
    edges = np.array([1.0e-9, 3.0e-9])
    transitions = np.array([0.85e-9, 1.30e-9, 2.9e-9, 3.05e-9])
    before, after = lanetiming.window_margins(edges, transitions)
    assert before == pytest.approx([150e-12, 100e-12])
    assert after == pytest.approx([300e-12, 50e-12])
    # the same transitions in another order give the same margins
    before2, after2 = lanetiming.window_margins(edges, transitions[::-1])
    assert before2 == pytest.approx(before) and after2 == pytest.approx(after)


def test_window_margins_leave_far_transitions_out():
    before, after = lanetiming.window_margins(np.array([5e-9]), np.array([1e-9, 9e-9]))
    assert np.isnan(before[0]) and np.isnan(after[0])


def test_clock_rises_follow_the_eye_centres():
    rises = lanetiming.clock_rises(5e-9, 30e-12)
    assert rises[0] == pytest.approx(5e-9 - 30e-12)
    assert np.diff(rises) == pytest.approx([UI] * 7)


def test_corner_figures_need_a_typed_corner():
    assert lanetiming.corner_figures("ss")[0] > lanetiming.corner_figures("ff")[0]
    with pytest.raises(ValueError):
        lanetiming.corner_figures("nokit")


def test_bit_lines_change_each_sampler_at_its_clock_plus_delay():
    bits = [0] * 8 + [1] * 8 + [1, 0, 0, 0, 0, 0, 0, 0]
    lines = lanetiming.bit_lines(bits, 10e-9, 30e-12, 200e-12, 1.2, edge=50e-12)
    q0 = next(line for line in lines if line.startswith("Vsq0 "))
    # sampler 0 holds bit 0 (input 1.2 V, inverted) and changes to bit 8 at 10 ns + 8 UI - 30 ps + 200 ps
    change = 10e-9 + 8 * UI - 30e-12 + 200e-12
    assert f"{(change - 25e-12) * 1e12:.3f}p 1.2" in q0 and f"{(change + 25e-12) * 1e12:.3f}p 0" in q0
    q1 = next(line for line in lines if line.startswith("Vsq1 "))
    assert q1.count("p ") == 5            # bit 1 is 0, bit 9 is 1, bit 17 is 0: two changes, four corners and the start
    with pytest.raises(ValueError):
        lanetiming.bit_lines([1, 0, 1], 10e-9, 30e-12, 200e-12, 1.2)
