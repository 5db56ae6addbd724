import pathlib
import sys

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
