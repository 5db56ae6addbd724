import importlib.util

import pytest

from octet import ring

spec = importlib.util.spec_from_file_location("corners_extra", ring.ROOT / "benches" / "corners_extra.py")
corners_extra = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners_extra)

OUTPUT = """push ss_cold: band=17, vctrl_v=0.6064, freq_shift_pct=0.31, shift_up_pct=-0.31
row ring_pushing, met on the schematic: 0.31 % (at most 1) at ss_cold
ring ss_cold: spacing_error_ps=12.5
"""


def test_parse_figures_takes_the_bench_and_corner_asked_for():
    figures = corners_extra.parse_figures(OUTPUT, "push", "ss_cold")
    assert figures == {"band": 17, "vctrl_v": 0.6064, "freq_shift_pct": 0.31, "shift_up_pct": -0.31}
    assert corners_extra.parse_figures(OUTPUT, "ring", "ss_cold") == {"spacing_error_ps": 12.5}
    assert corners_extra.parse_figures(OUTPUT, "ring", "ff_hot") == {}


def test_parse_figures_drops_the_shortened_tail_only():
    line = "pfd ss_cold: zero_ps=24.65, orphan_ui=0.311, ref_dn_pulses=7 and 1 more\n"
    assert corners_extra.parse_figures(line, "pfd", "ss_cold") == {"zero_ps": 24.65, "orphan_ui": 0.311,
                                                                    "ref_dn_pulses": 7}
    with pytest.raises(ValueError):
        corners_extra.parse_figures("pfd ss_cold: zero_ps=24.65 and more\n", "pfd", "ss_cold")
    with pytest.raises(ValueError):
        corners_extra.parse_figures("pfd ss_cold: zero_ps=24.65 and 1 more, orphan_ui=0.3\n", "pfd", "ss_cold")


def test_parse_figures_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        corners_extra.parse_figures("ring ff_hot: spacing_error_ps=12.5ps\n", "ring", "ff_hot")


def test_judge_both_sides_and_a_missing_figure():
    row = {"min": 700, "max": 800}
    assert corners_extra.judge(750, row) == "met"
    assert corners_extra.judge(699, row) == "missed"
    assert corners_extra.judge(801, row) == "missed"
    assert corners_extra.judge(None, row) == "not printed"
    assert corners_extra.judge(1.01, {"max": 1}) == "missed"
    assert corners_extra.judge(0.99, {"max": 1}) == "met"


def test_the_configuration_adds_four_crossed_corners_and_names_the_short_benches():
    benches, corners, rows = corners_extra.load(corners_extra.CONFIG)
    assert benches == ["ring", "push", "delay", "pfd", "offset"]
    assert corners == ["ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs"]
    names = {row["name"] for row in rows}
    assert {"spacing_error", "ring_pushing", "pfd_zero"} <= names


def test_table_says_which_failed_or_could_not_run():
    rows = [{"name": "ring_pushing", "figure": "push.freq_shift_pct", "max": 1, "unit": "%"}]
    results = {("push", "ss_cold"): ({"freq_shift_pct": 1.2}, None),
               ("push", "ff_hot"): ({"freq_shift_pct": 0.2}, None),
               ("delay", "ss_cold"): ({}, "no such file benches/delay.py"),
               ("delay", "ff_hot"): ({}, "no such file benches/delay.py")}
    text, failed = corners_extra.table(results, rows, ["push", "delay"], ["ss_cold", "ff_hot"], "today", "abc")
    assert failed == ["push ss_cold: ring_pushing missed", "delay ss_cold: could not run",
                      "delay ff_hot: could not run"]
    assert "could not run: no such file benches/delay.py" in text
    assert "freq_shift_pct = 1.2" in text and "missed" in text and "met" in text


def test_log_figures_read_every_figure_line_and_skip_tables():
    text = "band = 16\n# a comment\noffset_ps charge_fc\n  -227.97   -0.3802\nedge_to_pump_ps = 170.69\n"
    assert corners_extra.log_figures(text) == {"band": 16.0, "edge_to_pump_ps": 170.69}
    with pytest.raises(ValueError, match="unreadable"):
        corners_extra.log_figures("zero_ps = 12ps\n")
    assert corners_extra.log_figures("") == {}
