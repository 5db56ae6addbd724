"""The drawn ring stage (layout/ring_stage.py) and the finger merge of its extraction (layout/merge_fingers.py)."""

import re
from pathlib import Path

import pytest

from layout import merge_fingers, ring_stage

CASES = Path(__file__).parent / "cases" / "merge_fingers"


def instances(text):
    """name -> (nets, params) of every instance line."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nets = [w for w in words[1:] if "=" not in w]
            out[words[0]] = (nets, params)
    return out


def test_fingers_merge_with_their_junctions_on_the_right_nets():
    merged = instances(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    nets, p = merged["X0"]
    assert nets[:5] == ["y", "a", "t", "vss", "sg13_lv_nmos"]
    assert p["m"] == "3"
    # y carries 0.1 + 0.2 + 0.5 um2 of junction over three fingers, t 0.4 + 0.3 + 0.6 um2
    assert float(p["ad"]) == pytest.approx(0.8e-12 / 3, rel=1e-5)
    assert float(p["as"]) == pytest.approx(1.3e-12 / 3, rel=1e-5)
    assert float(p["pd"]) == pytest.approx(8e-6 / 3, rel=1e-5)
    assert float(p["ps"]) == pytest.approx(13e-6 / 3, rel=1e-5)
    assert "X1" not in merged and "X2" not in merged
    # another gate stays its own device
    assert merged["X3"][1]["m"] == "1"
    # the diode: drain y and source vdd, whichever way each finger was drawn
    nets, p = merged["X4"]
    assert nets[:4] == ["y", "y", "vdd", "vdd"] and p["m"] == "2"
    assert float(p["ad"]) == pytest.approx(0.6e-12, rel=1e-5)
    assert float(p["as"]) == pytest.approx(0.5e-12, rel=1e-5)
    assert float(p["pd"]) == pytest.approx(6e-6, rel=1e-5)
    assert float(p["ps"]) == pytest.approx(5e-6, rel=1e-5)
    assert "X5" not in merged
    # the capacitor and the wire capacitance pass through
    assert merged["X6"][0] == ["y", "vdd", "cap_cmim"]
    assert merged["Cw0"][0] == ["y", "vss", "1.5e-15"]


def test_total_junction_area_is_kept():
    text = (CASES / "fingers.spice").read_text()
    before = sum(merge_fingers.value(v) for v in re.findall(r"\ba[sd]=(\S+)", text))
    after_text = merge_fingers.merge(text)
    after = 0.0
    for nets, p in instances(after_text).values():
        if "ad" in p:
            after += (merge_fingers.value(p["ad"]) + merge_fingers.value(p["as"])) * int(p["m"])
    assert after == pytest.approx(before, rel=1e-5)


@pytest.mark.parametrize("case", ["no_junction.spice", "no_subckt.spice"])
def test_a_garbled_netlist_is_refused(case):
    with pytest.raises(ValueError):
        merge_fingers.merge((CASES / case).read_text())


def test_values_with_scale_letters():
    assert merge_fingers.value("0.133p") == pytest.approx(1.33e-13, rel=1e-5)
    assert merge_fingers.value("2.08u") == pytest.approx(2.08e-6, rel=1e-5)
    with pytest.raises(ValueError):
        merge_fingers.value("1.2x")


@pytest.fixture(scope="module")
def cell():
    return ring_stage.build()


def shapes(cell, layer):
    return sorted(tuple(round(v, 3) for v in (p.bounding_box()[0] + p.bounding_box()[1]))
                  for p in cell.polygons if (p.layer, p.datatype) == layer)


def test_every_port_is_labelled_once_on_metal(cell):
    names = sorted(label.text for label in cell.labels)
    assert names == sorted("ip in op on vbn vbp vdd vss".split())
    for label in cell.labels:
        assert label.texttype == 25 and label.layer in (8, 10, 30)


@pytest.mark.parametrize("layer", [ring_stage.METAL3, ring_stage.TOPMETAL1, ring_stage.TOPVIA1,
                                   ring_stage.MIM, ring_stage.VMIM, ring_stage.VIA1, ring_stage.NWELL])
def test_the_two_sides_are_mirror_images(cell, layer):
    """op and on, ip and in, see the same wiring: these layers mirror about x = 0."""
    drawn = shapes(cell, layer)
    mirrored = sorted((-x1, y0, -x0, y1) for (x0, y0, x1, y1) in drawn)
    if layer == ring_stage.VIA1:
        # Via1 is mirrored above the tail (the tail's gate contact and its vbn via sit on the left)
        drawn = [s for s in drawn if s[1] > 3.0]
        mirrored = sorted(s for s in mirrored if s[1] > 3.0)
    assert drawn == mirrored


def test_ports_sit_where_the_floor_plan_says(cell):
    where = {label.text: label.origin for label in cell.labels}
    (x0, y0), (x1, y1) = cell.bounding_box()
    for name in ("ip", "in"):
        assert where[name][1] < y0 + 0.5
    for name in ("op", "on"):
        assert where[name][1] > y1 - 0.5
    assert where["ip"][0] == pytest.approx(-where["in"][0], rel=1e-5)
    assert where["op"][0] == pytest.approx(-where["on"][0], rel=1e-5)
    assert where["op"][0] > 0 and where["in"][0] > 0
