import pathlib
from pathlib import Path
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402


def test_nodeset_lines_leave_out_held_and_internal_nodes():
    printed = "xlane.n0 = 1.0\nxlane.outp = 8.400000e-01\nvdd#branch = -1e-3\nxlane.xd#dint = 0.5\nrefclk = 0\n"
    assert lane.nodeset_lines(printed, {"xlane.n0"}) == [".nodeset v(xlane.outp)=0.84 v(refclk)=0"]


def test_nodeset_lines_eight_a_line():
    printed = "".join(f"n{k} = {k}\n" for k in range(10))
    lines = lane.nodeset_lines(printed, set())
    assert len(lines) == 2 and lines[1] == ".nodeset v(n8)=8 v(n9)=9"


def test_nodeset_lines_need_a_node():
    with pytest.raises(ValueError):
        lane.nodeset_lines("no operating point here\n", set())


def test_saved_vectors_split_expressions_and_keep_currents():
    vectors = ["v(xlane.outp)-v(xlane.outn)", "v(rx0)", "i(vam_fe)", "v(rx0)"]
    assert lane.saved_vectors(vectors) == ["v(xlane.outp)", "v(xlane.outn)", "v(rx0)", "i(vam_fe)"]


def test_saved_vectors_need_a_vector():
    with pytest.raises(ValueError):
        lane.saved_vectors(["time"])


def small_lane_deck(tmp_path, **options):
    """A lane deck of three bits on stand-in header and cell files."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    initial = {f"n{k}": 0.6 for k in range(16)}
    initial["vctrl"] = 0.6
    deck, _ = lane.lane_deck(header, netlist, 1.2, 17, 2, 0.6, np.array([1, 0, 1]), 2e-9, 4e-9, initial,
                             pumping=True, data_name="lane.txt", **options)
    return deck


def test_lane_deck_saves_what_it_writes_and_the_operating_point_prints_all(tmp_path, monkeypatch):
    deck = small_lane_deck(tmp_path, probes=("up",))
    lines = deck.splitlines()
    saves = [line for line in lines if line.startswith(".save ")]
    written = next(line for line in lines if line.startswith("wrdata "))
    assert len(saves) == 1 and lines.index(saves[0]) < next(i for i, l in enumerate(lines) if l.startswith(".tran"))
    assert "v(xlane.outp)" in saves[0] and "i(vam_pd)" in saves[0] and "v(xlane.up)" in saves[0]
    assert "v(xlane.outp)-v(xlane.outn)" in written
    captured = {}

    def fake_run(text, folder, name):
        captured["text"] = text
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "nodes.txt").write_text("xlane.c0 = 1.2\nvctrl = 0.6\n")

    monkeypatch.setattr(lane.spice, "run", fake_run)
    guessed = lane.guessed(deck, tmp_path, "lane")
    assert ".save" not in captured["text"] and "print all" in captured["text"]
    assert ".save " in guessed and ".nodeset v(xlane.c0)=1.2" in guessed


def test_guessed_tries_the_transient_operating_point_in_both_arrangements_before_stepping(tmp_path, monkeypatch):
    deck = small_lane_deck(tmp_path)
    tried = []

    def fake_run(text, folder, name):
        lines = text.splitlines()
        control = lines[lines.index(".control") + 1]
        pfd_held = any(line.startswith(".ic ") and "xlane.xpfd.qu" in line for line in lines)
        tried.append((control, pfd_held))
        if len(tried) < 3:
            raise RuntimeError("no convergence")
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "nodes.txt").write_text("xlane.c0 = 1.2\nvctrl = 0.6\n")

    monkeypatch.setattr(lane.spice, "run", fake_run)
    lane.guessed(deck, tmp_path, "lane")
    # vctrl free: the PFD as a node set first; the transient alone in both arrangements, then Newton and stepping
    assert tried == [("optran 0 0 0 10p 3n 0", False), ("optran 0 0 0 10p 3n 0", True), ("op", False)]


def test_guessed_fails_when_every_method_fails(tmp_path, monkeypatch):
    deck = small_lane_deck(tmp_path)
    calls = []

    def failing_run(text, folder, name):
        calls.append(name)
        raise RuntimeError("no convergence")

    monkeypatch.setattr(lane.spice, "run", failing_run)
    with pytest.raises(RuntimeError, match="every arrangement"):
        lane.guessed(deck, tmp_path, "lane")
    assert len(calls) == 4


def test_lane_clock_nodes_map_the_ring_decks_converters_onto_the_lanes():
    ring_nodes = {"xcc4.a": 1.1, "xcc3.x": 0.2, "c2": 1.2, "co1": 0.0, "xring.x0.t": 0.3, "vbp": 0.5,
                  "vdd_src": 1.2, "ib": 0.7, "xcb5.m": 0.1}
    assert lane.lane_clock_nodes(ring_nodes) == {"xlane.xcc2.a": 1.1, "xlane.xco1.x": 0.2, "xlane.c2": 1.2,
                                                 "xlane.co1": 0.0, "xlane.xring.x0.t": 0.3, "xlane.vbp": 0.5,
                                                 "xlane.xcb5.m": 0.1}


def test_lane_clock_nodes_refuse_a_converter_out_of_range_and_a_deck_without_clock_nodes():
    with pytest.raises(ValueError):
        lane.lane_clock_nodes({"xcc16.a": 1.0})
    with pytest.raises(ValueError):
        lane.lane_clock_nodes({"vdd_src": 1.2, "ib": 0.7})


def test_nodeset_override_takes_the_held_value_and_drops_unknown_nodes():
    printed = "xlane.c0 = 0.6\nxlane.outp = 0.84\n"
    lines = lane.nodeset_lines(printed, set(), {"xlane.c0": 1.2, "xlane.nowhere": 0.3})
    assert lines == [".nodeset v(xlane.c0)=1.2 v(xlane.outp)=0.84"]


def _pulses(time, spans, level=1.2):
    wave = np.zeros(time.shape)
    for start, stop in spans:
        wave = np.where((time >= start) & (time < stop), level, wave)
    return wave


def test_detector_edges_count_armed_d1_and_every_d2():
    time = np.arange(0, 12e-9, 1e-12)
    pb = 1.2 - _pulses(time, [(2e-9, 3e-9), (5e-9, 6e-9), (8e-9, 9e-9)])
    pa = 1.2 - _pulses(time, [(2.05e-9, 3e-9), (8.05e-9, 9e-9)])
    pmaskb = 1.2 - _pulses(time, [(4.8e-9, 5.2e-9)])          # the D1 edge at 5 ns ends a one-bit run
    d1, d2 = lane.detector_edges({"time": time, "pa": pa, "pb": pb, "pmaskb": pmaskb}, 1.2, 1e-9, 11e-9)
    assert d1 == pytest.approx([2e-9, 8e-9], abs=2e-12)
    assert d2 == pytest.approx([2.05e-9, 8.05e-9], abs=2e-12)
    d1, d2 = lane.detector_edges({"time": time, "pa": pa, "pb": pb, "pmaskb": pmaskb}, 1.2, 3e-9, 11e-9)
    assert d1.size == 1 and d2.size == 1


def test_q_delay_known_answer():
    time = np.arange(0, 40e-9, 1e-12)
    waves = {"time": time}
    for i in range(8):
        rises = 1e-9 + i * lane.UI + np.arange(8) * lane.PERIOD
        waves[f"c{i}"] = _pulses(time, [(r, r + 2e-9) for r in rises])
        # sampler i changes 180 ps after every other clock
        changes = rises[::2] + 180e-12
        level = np.zeros(time.shape)
        for k, change in enumerate(changes):
            level = np.where(time >= change, 1.2 * ((k + 1) % 2), level)
        waves[f"q{i}"] = level
    assert lane.q_delay(waves, 1.2, 0, 40e-9) == pytest.approx(180e-12, abs=2e-12)
    for i in range(8):
        waves[f"q{i}"] = np.zeros(time.shape)
    with pytest.raises(ValueError):
        lane.q_delay(waves, 1.2, 0, 40e-9)


def test_pfd_guide_takes_the_pfd_and_its_output_nets_only():
    line = (".ic v(xlane.c0)=1.2 v(vctrl)=0.6 v(xlane.up)=0 v(xlane.upb)=1.2 v(xlane.dn)=0.000000 "
            "v(xlane.dnb)=1.2 v(xlane.xpfd.qu)=0 v(xlane.xpfd.ca_u)=1.2 v(xlane.upx)=0.3 v(xlane.xpdmux.pa)=1.2")
    guide = lane.pfd_guide(line)
    assert guide == {"xlane.up": 0.0, "xlane.upb": 1.2, "xlane.dn": 0.0, "xlane.dnb": 1.2,
                     "xlane.xpfd.qu": 0.0, "xlane.xpfd.ca_u": 1.2}


def test_pfd_cleared_holds_the_pfd_ports_by_their_lane_names():
    # up and dn are ports of the PFD: inside it they have no node of their own, so the .ic names the lane's nets
    assert {"up", "dn", "upb", "dnb"} <= set(lane.PFD_CLEARED)
    assert not any(node in ("xpfd.up", "xpfd.dn") for node in lane.PFD_CLEARED)
    pfd = (Path(__file__).resolve().parents[1] / "analog/pfd.spice").read_text()
    for node in (n.split(".", 1)[1] for n in lane.PFD_CLEARED if n.startswith("xpfd.")):
        assert re.search(rf"\s{re.escape(node)}\s", pfd), node


IC_LINE = ".ic v(xlane.c0)=1.2 v(vctrl)=0.611700 v(xlane.up)=0 v(xlane.dn)=0 v(xlane.xpfd.qbu)=1.2"


def test_op_arrangements_free_vctrl_sets_the_pfd_and_holds_vctrl_first():
    first, second = lane.op_arrangements(IC_LINE, {"xlane.c0": 1.2}, vctrl_held=False)
    assert first[-1] == ".ic v(vctrl)=0.611700"
    assert "v(xlane.xpfd.qbu)=1.200000" in " ".join(first[:-1]) and "v(xlane.c0)=1.200000" in first[0]
    assert second[-1].startswith(".ic ") and "v(xlane.up)=0.000000" in second[-1]
    assert "vctrl" not in " ".join(second) and "xpfd" not in " ".join(second[:-1])


def test_op_arrangements_held_vctrl_holds_the_pfd_first():
    first, second = lane.op_arrangements(IC_LINE, {"xlane.c0": 1.2}, vctrl_held=True)
    assert first[-1] == ".ic v(xlane.dn)=0.000000 v(xlane.up)=0.000000 v(xlane.xpfd.qbu)=1.200000"
    assert not any(line.startswith(".ic") for line in second)
    assert "v(xlane.xpfd.qbu)=1.200000" in " ".join(second) and "vctrl" not in " ".join(first + second)


def test_op_arrangements_need_the_pfd_and_a_free_vctrl_value():
    with pytest.raises(ValueError):
        lane.op_arrangements(".ic v(xlane.c0)=1.2 v(vctrl)=0.6", None, vctrl_held=False)
    with pytest.raises(ValueError):
        lane.op_arrangements(".ic v(xlane.up)=0", None, vctrl_held=False)


def test_prefixed_names_figures_and_comments_and_refuses_other_lines():
    out = lane.Prefixed("pdcurve_")
    out("pd_zero_ps = -58.5")
    out("# edge   12.000 ns  phase +0.100 UI")
    assert out.lines == ["pdcurve_pd_zero_ps = -58.5", "# pdcurve edge   12.000 ns  phase +0.100 UI"]
    for garbled in ("pd_zero_ps=-58.5", "Pd_zero = 1", ""):
        with pytest.raises(ValueError):
            out(garbled)
    with pytest.raises(ValueError):
        lane.Prefixed("pdcurve")


def test_beside_prints_its_lines_after_the_main_ones_and_hands_on_its_error(capsys):
    def work(value, out=print):
        out(f"zero_ps = {value}")
        return 2 * value

    part = lane.Beside("pdcurve_", work, 3)
    print("bit_errors = 0")
    assert part.report() == (6, None)
    assert capsys.readouterr().out.splitlines() == ["bit_errors = 0", "pdcurve_zero_ps = 3"]

    def broken(out=print):
        out("gain = 1")
        raise ValueError("no qualified D1 edge")

    part = lane.Beside("pdcurve_", broken)
    result, error = part.report()
    assert result is None and isinstance(error, ValueError) and "no qualified D1 edge" in str(error)
    assert capsys.readouterr().out.splitlines() == ["pdcurve_gain = 1"]


def _lane_with(monkeypatch, tmp_path, sweep, lane_part):
    monkeypatch.setattr(lane.spice, "environment", lambda with_corner: ("h", "n", tmp_path, 1.2, "tt"))
    monkeypatch.setattr(lane, "calibration", lambda *args: (18, 2, 0.6, 1e8, {}, None))
    monkeypatch.setattr(lane, "pdcurve_sweep", sweep)
    monkeypatch.setattr(lane, "lane_from_lock", lane_part)


def test_a_failed_sweep_leaves_the_lane_figures_and_prints_its_failure(monkeypatch, tmp_path, capsys):
    def sweep(*args, out=print):
        out("gain = 1")
        raise RuntimeError("operating point failed")

    def lane_part(*args):
        print("bit_errors = 0")
        return None

    _lane_with(monkeypatch, tmp_path, sweep, lane_part)
    lane.lane_run(pdcurve=True)
    lines = capsys.readouterr().out.splitlines()
    assert "bit_errors = 0" in lines and "pdcurve_gain = 1" in lines
    assert lines.index("bit_errors = 0") < lines.index("pdcurve_gain = 1")
    assert any(line.startswith("# pdcurve: the held-vctrl sweep failed (RuntimeError") for line in lines)
    assert not any(line.startswith("pdcurve_model") for line in lines)


def test_a_failed_lane_still_prints_the_sweep_and_raises(monkeypatch, tmp_path, capsys):
    def sweep(*args, out=print):
        out("zero_ps = -51.7")
        return None

    def lane_part(*args):
        raise RuntimeError("timestep too small")

    _lane_with(monkeypatch, tmp_path, sweep, lane_part)
    with pytest.raises(RuntimeError, match="timestep too small"):
        lane.lane_run(pdcurve=True)
    assert "pdcurve_zero_ps = -51.7" in capsys.readouterr().out.splitlines()


def test_pdcurve_rides_on_the_lane_mode_alone():
    assert lane.arguments(["lane", "--pdcurve"]).pdcurve
    assert not lane.arguments(["lane"]).pdcurve
    for mode in ("open", "model", "pdcurve"):
        with pytest.raises(SystemExit):
            lane.arguments([mode, "--pdcurve"])


def test_side_by_side_returns_each_result_by_name_and_prints_its_time(capsys):
    results = lane.side_by_side({"slow": lambda: 2, "fast": lambda: 3}, workers=2)
    assert results == {"slow": 2, "fast": 3}
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == ["block_slow_s", "block_fast_s"]


def test_side_by_side_raises_a_failed_runs_error_after_the_others_end():
    import threading
    import time

    ended = threading.Event()

    def later():
        time.sleep(0.2)
        ended.set()
        return 1

    def failing():
        raise ValueError("deck failed")

    with pytest.raises(ValueError, match="deck failed"):
        lane.side_by_side({"failing": failing, "later": later}, workers=2)
    assert ended.is_set()

