import pytest

from octet import blocks

UI = 500e-12


def test_sweep_windows_stretch_far_pairs_and_keep_their_quiet_groups_out_of_the_idle():
    plan = [("pair", 0.0), ("quiet", 0.0), ("pair", -50e-12), ("quiet", 0.0),
            ("pair", blocks.PFD_FAR[0]), ("quiet", 0.0), ("pair", blocks.PFD_FAR[-1]), ("quiet", 0.0),
            ("orphan_d1", 0.0), ("quiet", 0.0)]
    windows = [(g * 4 * UI - UI, g * 4 * UI + 3 * UI) for g in range(len(plan))]
    found, quiet, far = blocks.sweep_windows(plan, windows)
    assert far == [4, 6, 8]
    assert quiet == [1, 3]
    assert found[8][1] - found[8][0] == pytest.approx(7 * UI)
    assert found[4] == (windows[4][0], windows[4][0] + 7 * UI) and found[6][1] - found[6][0] == pytest.approx(7 * UI)
    assert found[2] == windows[2] and found[5] == windows[5]
    # the stretched window ends before the next pair's window starts
    assert found[4][1] <= windows[6][0]


def test_sweep_windows_refuse_a_far_pair_without_its_quiet_group_and_a_plan_without_idle():
    windows = [(0.0, 2e-9)] * 3
    with pytest.raises(ValueError):
        blocks.sweep_windows([("quiet", 0.0), ("pair", blocks.PFD_FAR[1]), ("pair", 0.0)], windows)
    with pytest.raises(ValueError):
        blocks.sweep_windows([("pair", 0.0), ("pair", blocks.PFD_FAR[1]), ("quiet", 0.0)], windows)
    with pytest.raises(ValueError):
        blocks.sweep_windows([("pair", 0.0), ("quiet", 0.0)], windows)
