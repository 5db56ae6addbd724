import json
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_negative_slack_reads_negative_and_worst_is_last():
    assert flow.corner_slacks(case("timing_slow.rpt"), "slow") == pytest.approx((-0.0210, 0.0835))


def test_worst_slack_is_first():
    assert flow.corner_slacks(case("timing_fast.rpt"), "fast") == pytest.approx((0.3010, -0.0420))


@pytest.mark.parametrize("order", [(0.4211, -0.0210, 1.5), (1.5, -0.0210, 0.4211), (-0.0210, 1.5, 0.4211)])
def test_worst_of_three_in_any_order(order):
    lines = [f"   {value:.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in order]
    assert flow.worst_slack("\n".join(lines)) == pytest.approx(-0.0210)


def test_corner_must_match():
    with pytest.raises(ValueError, match="slow corner"):
        flow.corner_slacks(case("timing_fast.rpt"), "slow")


def test_missing_section_fails():
    text = case("timing_slow.rpt").replace("==== hold slow", "==== hold")
    with pytest.raises(ValueError, match="hold slow"):
        flow.corner_slacks(text, "slow")


def test_section_without_path_fails():
    text = case("timing_fast.rpt")
    start, end = text.index("==== hold fast"), text.index("==== electrical fast")
    with pytest.raises(ValueError, match="no path"):
        flow.corner_slacks(text[:start] + "==== hold fast\nNo paths found.\n\n" + text[end:], "fast")


@pytest.mark.parametrize("garbled", ["-0.02l0   slack (VIOLATED)", "   slack (VIOLATED)", "-0.0210 slack (MET)",
                                     "0.0210   slack (VIOLATED)", "nan   slack (MET)", "-0.0000   slack (VIOLATED)",
                                     "-0.0000   slack (MET)"])
def test_garbled_slack_fails(garbled):
    text = case("timing_slow.rpt").replace("-0.0210   slack (VIOLATED)", garbled)
    with pytest.raises(ValueError):
        flow.corner_slacks(text, "slow")


def test_electrical_count():
    violations = ["clkbuf_0_clk_word/X   8   16   -8 (VIOLATED)", "_0412_/Y   0.3   0.41   -0.11 (VIOLATED)"]
    text = case("timing_slow.rpt") + "\n".join(violations) + "\n"
    assert flow.electrical_count(text, "slow") == 2
    assert flow.electrical_count(case("timing_fast.rpt"), "fast") == 0
    with pytest.raises(ValueError, match="electrical fast"):
        flow.electrical_count(case("timing_fast.rpt").replace("==== electrical fast", ""), "fast")


# ROUTE

def test_drc_count():
    assert flow.drc_count(case("route_drc.rpt")) == 2
    assert flow.drc_count("") == 0


def test_drc_unknown_line_fails():
    with pytest.raises(ValueError):
        flow.drc_count(case("route_drc.rpt") + "Total violations: 2\n")


def test_antenna_count_is_the_last():
    assert flow.antenna_count(case("route.log"), case("antennas.rpt")) == 3


def test_antenna_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        flow.antenna_count(case("route.log").replace("Found 3 net", "Found 3.0 net"), "")
    with pytest.raises(ValueError):
        flow.antenna_count("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ValueError, match="beside a count of 0"):
        flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n", case("antennas.rpt"))


# DERATE

def test_derate():
    assert flow.derate_percent(case("final.sdc")) == pytest.approx(5.0)


def test_derate_least_of_early_and_late():
    text = case("final.sdc").replace("-late 1.0500", "-late 1.0300")
    assert flow.derate_percent(text) == pytest.approx(3.0)
    text = case("final.sdc").replace("-early 0.9500", "-early 0.9800")
    assert flow.derate_percent(text) == pytest.approx(2.0)


def test_derate_on_cells_only_fails():
    text = case("final.sdc").replace("-late 1.0500", "-cell_delay -late 1.0500")
    with pytest.raises(ValueError, match="late derate on net"):
        flow.derate_percent(text)


def test_derate_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        flow.derate_percent(case("final.sdc").replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(ValueError):
        flow.derate_percent(case("final.sdc").replace("1.0500", "1,05"))


# A WHOLE RUN FOLDER

def run_folder(root):
    """A run's folder laid out as the flow writes it, from the cases."""
    reports = root / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    results = root / "results" / flow.PLATFORM / flow.DESIGN / "base"
    logs = root / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "timing_slow.rpt", reports / "6_timing_slow.rpt")
    shutil.copy(CASES / "timing_fast.rpt", reports / "6_timing_fast.rpt")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "antennas.rpt", reports / "drt_antennas.log")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "final.sdc", results / "6_1_fill.sdc")
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 2800,
                                                    "finish__design__core__area": 98000.5}))
    return reports, logs


def test_figures(tmp_path):
    run_folder(tmp_path)
    values = flow.figures(tmp_path)
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.0210)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0835)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.3010)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.0420)
    assert values["route_violations"] == 5
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["cell_count"] == 2800


@pytest.mark.parametrize("name", ["6_timing_fast.rpt", "5_route_drc.rpt", "drt_antennas.log"])
def test_missing_report_fails(tmp_path, name):
    reports, _ = run_folder(tmp_path)
    (reports / name).unlink()
    with pytest.raises(FileNotFoundError):
        flow.figures(tmp_path)


def test_missing_metric_fails(tmp_path):
    _, logs = run_folder(tmp_path)
    (logs / "6_report.json").write_text(json.dumps({"finish__design__core__area": 98000.5}))
    with pytest.raises(ValueError, match="instance__count"):
        flow.figures(tmp_path)


def test_bench_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        flow.main([])


def test_failing_flow_fails(tmp_path, monkeypatch):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo stopped\n\t@exit 3\n")
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: "/bin/true")
    with pytest.raises(RuntimeError, match="the flow failed"):
        flow.run_flow(tmp_path / "run")
