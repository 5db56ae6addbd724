import pathlib
from pathlib import Path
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


def test_lane_deck_saves_what_it_writes_and_the_operating_point_prints_all(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    initial = {f"n{k}": 0.6 for k in range(16)}
    initial["vctrl"] = 0.6
    deck, names = lane.lane_deck(header, netlist, 1.2, 17, 2, 0.6, np.array([1, 0, 1]), 2e-9, 4e-9, initial,
                                 pumping=True, data_name="lane.txt", probes=("up",))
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
