import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from octet import ring

VDD = 1.2


def clocks(freq, tstop=30e-9, skew=None, duty=0.5, points=30001):
    """Eight square-ish clocks C(i) rising at (t0 + i/8 T); skew adds to each edge."""
    time = np.linspace(0, tstop, points)
    period = 1 / freq
    skew = np.zeros(8) if skew is None else np.asarray(skew)
    waves = {"time": time}
    for i in range(8):
        phase = ((time - 0.3e-9 - i * period / 8 - skew[i]) / period) % 1.0
        square = np.where(phase < duty, VDD, 0.0)
        # finite edges: the square wave smoothed over ~20 ps
        waves[f"c{i}"] = np.convolve(square, np.ones(21) / 21, mode="same")
    return waves


# FREQUENCY

def test_ring_frequency_known_answer():
    assert ring.ring_frequency(clocks(250e6), VDD, 5e-9) == pytest.approx(250e6, rel=1e-3)
    # twice the frequency is told apart
    assert ring.ring_frequency(clocks(500e6), VDD, 5e-9) == pytest.approx(500e6, rel=1e-3)


def test_frequency_between_uses_whole_periods_of_uneven_clocks():
    skew = np.zeros(8)
    skew[3] = 40e-12
    waves = clocks(250e6, skew=skew)
    for start in (5e-9, 5.6e-9, 6.3e-9):
        assert ring.frequency_between(waves, VDD, start, start + 4.7e-9) == pytest.approx(250e6, rel=1e-3)
    with pytest.raises(ValueError):
        ring.frequency_between(waves, VDD, 5e-9, 8.5e-9)  # shorter than a period


def test_ring_frequency_bad_input_fails():
    waves = clocks(250e6)
    waves["c3"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        ring.ring_frequency(waves, VDD, 5e-9)
    waves = clocks(250e6)
    waves["c5"] = clocks(300e6)["c5"]
    with pytest.raises(ValueError):
        ring.ring_frequency(waves, VDD, 5e-9)
    with pytest.raises(ValueError):
        ring.ring_frequency(clocks(250e6, tstop=6e-9), VDD, 5e-9)
    waves = clocks(250e6)
    del waves["c7"]
    with pytest.raises(KeyError):
        ring.ring_frequency(waves, VDD, 5e-9)
    waves = clocks(250e6)
    waves["c2"] = waves["c2"][:-10]
    with pytest.raises(ValueError):
        ring.ring_frequency(waves, VDD, 5e-9)


# SPACING

def test_spacing_error_known_skew_and_its_gaps():
    skew = np.zeros(8)
    skew[3] = 20e-12
    for settle in (5e-9, 6.1e-9, 7.3e-9):  # rows start at different clocks
        error, gaps = ring.spacing_error(clocks(250e6, skew=skew), VDD, settle, periods=3)
        assert error == pytest.approx(20e-12, abs=1.5e-12)
        # C3 late: the gap before it grows, the gap after it shrinks
        assert gaps[2] == pytest.approx(520e-12, abs=1.5e-12)
        assert gaps[3] == pytest.approx(480e-12, abs=1.5e-12)
        assert np.delete(gaps, [2, 3]) == pytest.approx(np.full(6, 500e-12), abs=1.5e-12)
    assert ring.spacing_error(clocks(250e6), VDD, 5e-9)[0] < 1.5e-12


def test_spacing_error_is_from_500_ps_not_from_the_period():
    # at 240 MHz every gap is 520.8 ps
    error, gaps = ring.spacing_error(clocks(240e6), VDD, 5e-9, periods=2)
    assert error == pytest.approx(20.8e-12, abs=1.5e-12)
    assert ring.spacing_error(clocks(240e6), VDD, 5e-9, ideal=1 / 240e6 / 8)[0] < 1.5e-12


def test_spacing_error_averages_over_periods():
    skew_a, skew_b = np.zeros(8), np.zeros(8)
    skew_b[5] = 30e-12
    a, b = clocks(250e6, skew=skew_a), clocks(250e6, skew=skew_b)
    waves = {name: np.where(a["time"] < 8.5e-9, a[name], b[name]) for name in a}
    # first period clean, second with C5 30 ps late: the mean of the two is 15 ps
    error, _ = ring.spacing_error(waves, VDD, 4.2e-9, periods=2)
    assert error == pytest.approx(15e-12, abs=1.5e-12)
    with pytest.raises(ValueError):
        ring.spacing_error(clocks(250e6, tstop=14e-9), VDD, 5e-9, periods=3)


def test_spacing_refuses_clocks_out_of_order():
    waves = clocks(250e6)
    waves["c1"], waves["c2"] = waves["c2"], waves["c1"]
    with pytest.raises(ValueError):
        ring.spacing_error(waves, VDD, 5e-9)
    waves = clocks(250e6)
    waves["c4"] = np.full_like(waves["time"], VDD)
    with pytest.raises(ValueError):
        ring.spacing_error(waves, VDD, 5e-9)


# PUSHING

def test_shift_pct_known_answer_and_sign():
    assert ring.shift_pct(252.5e6, 250e6) == pytest.approx(1.0)
    assert ring.shift_pct(247.5e6, 250e6) == pytest.approx(-1.0)
    assert ring.shift_pct(250e6, 252.5e6) == pytest.approx(-0.990099, rel=1e-5)
    for bad in ((0.0, 250e6), (250e6, 0.0), (float("nan"), 250e6), (250e6, -1.0)):
        with pytest.raises(ValueError):
            ring.shift_pct(*bad)


def test_worst_shift_picks_the_larger_magnitude_in_either_order():
    assert ring.worst_shift(-0.3, 0.2) == pytest.approx(0.3)
    assert ring.worst_shift(0.2, -0.3) == pytest.approx(0.3)
    assert ring.worst_shift(0.5, -0.1) == pytest.approx(0.5)
    assert ring.worst_shift(-0.1, 0.5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        ring.worst_shift()
    with pytest.raises(ValueError):
        ring.worst_shift(0.1, float("nan"))


# CALIBRATION

def test_band_search_finds_the_highest_band_not_above_target():
    def freq(band):
        return 150e6 * (25 + band) / 25

    band, seen = ring.band_search(freq)
    assert band == 16  # 246 MHz; band 17 gives 252 MHz
    assert freq(band) <= ring.TARGET < freq(band + 1)
    assert len(seen) == 5
    assert ring.band_search(lambda b: 100e6)[0] == 31
    assert ring.band_search(lambda b: 400e6)[0] == 0


@pytest.mark.parametrize("scale,offset,bend", [(150e6, 25, 0), (120e6, 25, 0), (200e6, 40, 0), (150e6, 10, 0.3),
                                               (100e6, 25, -0.2), (250e6, 25, 0)])
def test_find_band_agrees_with_band_search(scale, offset, bend):
    def freq(band):
        x = (offset + band) / 25
        return scale * x * (1 + bend * (x - 1))

    band, seen = ring.find_band(freq)
    assert band == ring.band_search(freq)[0]
    assert len(seen) <= 5
    if offset == ring.FIXED_UNITS and bend == 0:
        assert len(seen) <= 3  # the middle band, the answer and the one above it


@pytest.mark.parametrize("first", [0, 5, 16, 17, 18, 31])
def test_find_band_from_any_first_band_finds_the_same_band(first):
    def freq(band):
        return 150e6 * (25 + band) / 25      # band 16 gives 246 MHz, 17 gives 252 MHz

    band, seen = ring.find_band(freq, first=first)
    assert band == 16
    assert first in seen
    if first in (16, 17):
        assert len(seen) == 2     # the answer and its neighbour bracket the target at once


def test_find_band_refuses_a_first_band_outside_the_code():
    for bad in (-1, 32):
        with pytest.raises(ValueError):
            ring.find_band(lambda b: 250e6, first=bad)


def test_find_band_ends_at_either_end_and_refuses_no_frequency():
    assert ring.find_band(lambda b: 100e6)[0] == 31
    assert ring.find_band(lambda b: 400e6)[0] == 0
    with pytest.raises(ValueError):
        ring.find_band(lambda b: float("nan"))


def test_band_bits():
    assert ring.band_bits(19) == [1, 0, 0, 1, 1]
    for bad in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            ring.band_bits(bad)


def test_interpolate_vctrl():
    assert ring.interpolate_vctrl(0.6, 240e6, 0.7, 260e6) == pytest.approx(0.65)
    assert ring.interpolate_vctrl(0.6, 255e6, 0.5, 245e6) == pytest.approx(0.55)
    with pytest.raises(ValueError):
        ring.interpolate_vctrl(0.6, 260e6, 0.7, 240e6)
    with pytest.raises(ValueError):
        ring.interpolate_vctrl(0.6, 250e6, 0.6, 250e6)
    with pytest.raises(ValueError):
        ring.interpolate_vctrl(0.6, float("nan"), 0.7, 260e6)


def test_locate_finds_band_vctrl_and_kvco():
    kvco = 150e6

    def freq(band, vctrl):
        return 150e6 * (25 + band) / 25 + kvco * (vctrl - 0.6)

    band, vctrl, slope, seen = ring.locate(freq, 0.6)
    assert band == 16
    assert slope == pytest.approx(kvco)
    assert vctrl == pytest.approx(0.6 + (250e6 - 246e6) / kvco)
    assert freq(band, vctrl) == pytest.approx(250e6)


def test_locate_on_a_given_kvco_skips_the_slope_run_and_uses_that_slope():
    true_kvco = 150e6

    def freq(band, vctrl):
        return 150e6 * (25 + band) / 25 + true_kvco * (vctrl - 0.6)

    measured = ring.locate(freq, 0.6)[3]
    band, vctrl, slope, seen = ring.locate(freq, 0.6, kvco=200e6)
    assert band == 16 and slope == 200e6
    # one run fewer than the measured slope's search, none of them away from vmid
    assert len(seen) == len(measured) - 1 and all(v == 0.6 for _, v in seen)
    # 4 MHz short at vmid on a slope a third too steep: 0.02 V up, 3 MHz of the 4 made up
    assert vctrl == pytest.approx(0.6 + 4e6 / 200e6)
    assert freq(band, vctrl) == pytest.approx(249e6)
    for bad in (0.0, -1e6, float("nan")):
        with pytest.raises(ValueError):
            ring.locate(freq, 0.6, kvco=bad)


def test_corner_kvco_is_typed_for_the_three_corners_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert ring.corner_kvco() == ring.KVCO["ff"]
    assert ring.KVCO["ss"] < ring.KVCO["tt"] < ring.KVCO["ff"]
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_m40")
    assert ring.corner_kvco() is None
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert ring.corner_kvco() is None


# DECKS

CELLS = """.subckt sampler inp inn clk q qb vdd vss
.ends sampler
.subckt reser_twd c d db s vdd vss
.ends reser_twd
.subckt reser q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 co0 co1 co2 co3 co4 co5 co6 co7 d2c d1 d2 mask armn vdd vss
.ends reser
"""


def test_deck_names_the_ring_band_and_loads(tmp_path):
    deck = ring.ring_deck(tmp_path / "h.spice", tmp_path / "cells.spice", 19, 0.6, 1.2, 20e-9)
    assert "analog/ring.spice" in deck
    assert "Rc_band4 vdd band4 1k" in deck and "Rc_band2 0 band2 1k" in deck and "Rc_band0 vdd band0 1k" in deck
    assert deck.count(" clkconv") == 16 and deck.count(" clkbuf") == 9 and deck.count(" ibias") == 1
    assert "Xcc2 n2 n10 c1 " in deck and "Xcc3 n3 n11 co1 " in deck
    assert "Xcbo3 co3 cbo3 " in deck and f"Ccbo3 cbo3 0 {ring.C_SIGDET:g}" in deck
    assert f"Csmp0 c0 0 {ring.C_SAMPLER:g}" in deck
    assert "wrdata ring.txt" in deck
    with pytest.raises(ValueError):
        ring.ring_deck(tmp_path / "h.spice", tmp_path / "cells.spice", 19, 0.6, 1.2, 20e-9, loads="ideal")


def test_deck_with_cells_puts_them_after_every_converter(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    deck = ring.ring_deck(tmp_path / "h.spice", cells, 19, 0.6, 1.2, 20e-9, loads="cells")
    assert deck.count(" sampler\n") == 8 and deck.count(" reser_twd\n") == 16
    assert "Xsmp3 outp outn c3 xsmp3_q xsmp3_qb vdd 0 sampler" in deck
    assert "Xwo5 co5 xwo5_d xwo5_db xwo5_s vdd 0 reser_twd" in deck
    assert deck.index("Xsmp0 ") > deck.index("Xcc15 ") and deck.index("Xsmp0 ") > deck.index("Xcb7 ")
    assert "Csmp" not in deck


def test_deck_with_the_reser_wires_it_as_the_lane_and_writes_d1(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    deck = ring.ring_deck(tmp_path / "h.spice", cells, 19, 0.6, 1.2, 20e-9, loads="reser")
    assert deck.count(" sampler\n") == 8 and "reser_twd" not in deck and "Cwin" not in deck
    # port c(k) from C(k+1), co(k) from Co(k+1), as analog/lane.spice
    assert ("Xres q0 q1 q2 q3 q4 q5 q6 q7 c1 c2 c3 c4 c5 c6 c7 c0 co1 co2 co3 co4 co5 co6 co7 co0 d2c d1 xres_d2 mask "
            "armn vdd 0 reser") in deck
    assert "Vq0 q0 0 1.2" in deck and "Vq2 q2 0 0" in deck and "Vd2c d2c 0 1.2" in deck
    assert "v(d1)" in deck.split("wrdata ring.txt")[1].splitlines()[0]


def d1_waves(delay, window_shift=2, tstop=30e-9):
    """Clocks at 250 MHz and D1 falling `delay` after C(n + window_shift) for n = 2 and 6, rising 2 UI later."""
    waves = clocks(250e6, tstop=tstop, points=60001)
    time = waves["time"]
    period, ui = 4e-9, 0.5e-9
    d1 = np.full(time.size, VDD)
    for n in (2, 6):
        first = 0.3e-9 + ((n + window_shift) % 8) * ui + delay
        for start in np.arange(first, tstop, period):
            d1[(time >= start) & (time < start + 2 * ui)] = 0.0
    waves["d1"] = np.convolve(d1, np.ones(21) / 21, mode="same")
    return waves


def test_d1_window_delays_known_answer_from_c_n_plus_2():
    for delay in (0.7e-9, 1.05e-9):
        found = ring.d1_window_delays(d1_waves(delay), VDD, 6e-9)
        assert found.size >= 10
        assert np.allclose(found, delay, atol=2e-12)
    # a fall timed from C(n+1) reads half a UI later than from C(n+2): told apart
    found = ring.d1_window_delays(d1_waves(0.6e-9, window_shift=1), VDD, 6e-9)
    assert np.allclose(found, 0.1e-9, atol=2e-12)


def test_d1_window_delays_refuse_a_dead_d1_and_bad_bits():
    waves = d1_waves(0.7e-9)
    waves["d1"] = np.full(waves["time"].size, VDD)
    with pytest.raises(ValueError):
        ring.d1_window_delays(waves, VDD, 6e-9)
    with pytest.raises(ValueError):
        ring.d1_window_delays(d1_waves(0.7e-9), VDD, 6e-9, bits=(1, 1, 1, 1, 1, 1, 1, 1))
    with pytest.raises(ValueError):
        ring.d1_window_delays(d1_waves(0.7e-9), VDD, 6e-9, bits=(1, 0, 2, 0, 1, 1, 0, 0))
    with pytest.raises(ValueError):
        ring.d1_window_delays(d1_waves(0.7e-9), VDD, 6e-9, bits=(1, 1, 0))
    # D1 falling once in the whole run: too few
    waves = d1_waves(0.7e-9)
    waves["d1"] = np.where(waves["time"] < 20e-9, VDD, np.where(waves["time"] < 21e-9, 0.0, VDD))
    with pytest.raises(ValueError):
        ring.d1_window_delays(waves, VDD, 6e-9)


def test_instance_connects_by_port_name_and_refuses_unknown_ports():
    text = ".subckt cell a b\n+ y vdd vss w=1u\n.ends cell\n"
    assert ring.subckt_ports(text, "cell") == ["a", "b", "y", "vdd", "vss"]
    line = ring.instance(text, "X1", "cell", {"a": "n1", "b": "n2", "vdd": "vdd", "vss": "0"}, ("y",))
    assert line == "X1 n1 n2 x1_y vdd 0 cell"
    with pytest.raises(ValueError):
        ring.instance(text, "X1", "cell", {"a": "n1", "vdd": "vdd", "vss": "0"}, ("y",))
    with pytest.raises(ValueError):
        ring.instance(text, "X1", "cell", {"a": "n1", "b": "n2", "en": "vdd", "vdd": "vdd", "vss": "0"}, ("y",))
    with pytest.raises(ValueError):
        ring.subckt_ports(text, "other")


def test_start_state_is_a_ring_wave():
    state = ring.start_state(1.2)
    assert sorted(state) == sorted(ring.NODES)
    assert state["n0"] == pytest.approx(0.85) and state["n8"] == pytest.approx(1.2)
    assert state["n4"] == pytest.approx(state["n12"])


# NGSPICE

def require_ngspice():
    # a missing simulator fails these tests; it never skips them
    assert shutil.which("ngspice") is not None, "ngspice is not installed"


def test_run_fails_on_a_broken_deck(tmp_path):
    require_ngspice()
    with pytest.raises(RuntimeError):
        ring.run("broken\nX1 a b nothing\n.end\n", tmp_path)


def test_run_fails_when_the_deck_writes_no_data(tmp_path):
    require_ngspice()
    with pytest.raises(ValueError):
        ring.run("no data\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path)


def test_ring_runs_at_tt(tmp_path):
    require_ngspice()
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert pdk.is_dir(), f"kit models not installed in {pdk}"
    header = tmp_path / "header.spice"
    header.write_text(
        "\n".join(
            f".lib {pdk}/{name}"
            for name in ("cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")
        )
        + "\n.temp 27\n"
    )
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ring.ROOT / "analog" / f"{c}.spice").read_text()
                             for c in ("ring_stage", "replica_bias", "clkconv", "clkbuf", "ibias")))
    waves = ring.run(ring.ring_deck(header, cells, 17, 0.6, 1.2, ring.SEARCH_STOP), tmp_path)
    f = ring.ring_frequency(waves, 1.2, ring.SEARCH_SETTLE)
    assert 200e6 < f < 320e6


def test_last_period_edges_are_each_clocks_last_rise():
    waves = clocks(250e6, tstop=12.1e-9, points=12101)
    edges = ring.last_period_edges(waves, VDD)
    # C(i) rises at 0.3 ns + i * 0.5 ns + k * 4 ns: the last period's edges are those of k = 2
    expected = 0.3e-9 + 8e-9 + 0.5e-9 * np.arange(8)
    expected = np.where(expected > 12.1e-9 - 4e-9, expected, expected + 4e-9)
    assert edges == pytest.approx(np.sort(expected), abs=5e-12)


def test_last_period_edges_refuse_a_dead_or_doubled_clock():
    waves = clocks(250e6, tstop=12.1e-9, points=12101)
    waves["c3"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        ring.last_period_edges(waves, VDD)
    fast = clocks(500e6, tstop=12.1e-9, points=12101)
    with pytest.raises(ValueError):
        ring.last_period_edges(fast, VDD)


def test_snapshot_is_taken_midway_between_crossings():
    time = np.linspace(0, 8e-9, 8001)
    waves = {"time": time}
    for k in range(16):
        waves[f"n{k}"] = 0.9 + 0.3 * np.sin(2 * np.pi * (250e6 * time - k / 16))
    when, state = ring.snapshot(waves)
    assert when > 4e-9
    pairs = [abs(state[f"n{k}"] - state[f"n{k + 8}"]) for k in range(8)]
    # pairs cross every 250 ps; midway the nearest one is 0.6 V * sin(pi/16) apart
    assert min(pairs) == pytest.approx(0.6 * np.sin(np.pi / 16), rel=0.02)
    assert state["n3"] == pytest.approx(float(np.interp(when, time, waves["n3"])))


def test_snapshot_refuses_a_garbled_run():
    with pytest.raises(ValueError):
        ring.snapshot({"time": np.array([0.0]), **{f"n{k}": np.zeros(1) for k in range(16)}})
    with pytest.raises(KeyError):
        ring.snapshot({"time": np.linspace(0, 1e-9, 11)})


def test_ring_measure_starts_from_a_given_state_without_priming(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, workdir, names=ring.VECTORS, deck_name="ring", data_name="ring.txt"):
        decks.append((Path(workdir).name, deck))
        waves = clocks(250e6, tstop=ring.SEARCH_STOP, points=2001)
        waves.update({node: np.full(waves["time"].size, 0.5 + 0.01 * k) for k, node in enumerate(ring.NODES)})
        return waves

    monkeypatch.setattr(ring, "run", fake_run)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    given = {node: 0.9 - 0.01 * k for k, node in enumerate(ring.NODES)}
    last = {"nodes": dict(given)}
    frequency = ring.ring_measure(tmp_path / "h", tmp_path / "c", tmp_path, VDD, last=last)(17, 0.61)
    assert abs(frequency - 250e6) < 1e6
    assert [name for name, _ in decks] == ["b17_v0.6100"] and last["runs"] == 1
    assert "v(n3)=0.870000" in decks[0][1]
    # without a given state, a priming run comes first and the measured run starts from its end
    decks.clear()
    ring.ring_measure(tmp_path / "h", tmp_path / "c", tmp_path, VDD)(17, 0.61)
    assert [name for name, _ in decks] == ["prime", "b17_v0.6100"]
    assert "v(n3)=0.530000" in decks[1][1]


def test_ring_measure_at_a_named_corner_starts_from_its_running_state(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, workdir, names=ring.VECTORS, deck_name="ring", data_name="ring.txt"):
        decks.append((Path(workdir).name, deck))
        return clocks(250e6, tstop=ring.SEARCH_STOP, points=2001) | {
            node: np.full(2001, 0.7) for node in ring.NODES}

    monkeypatch.setattr(ring, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    ring.ring_measure(tmp_path / "h", tmp_path / "c", tmp_path, 1.14)(25, 0.57)
    assert [name for name, _ in decks] == ["b25_v0.5700"]
    assert f"v(n6)={ring.RUNNING['ss'][6]:.6f}" in decks[0][1] and f"v(n0)={ring.RUNNING['ss'][0]:.6f}" in decks[0][1]
    # a corner with no running state (a crossed corner of make corners-extra) primes from start_state
    decks.clear()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_m40")
    ring.ring_measure(tmp_path / "h", tmp_path / "c", tmp_path, 1.14)(25, 0.57)
    assert [name for name, _ in decks] == ["prime", "b25_v0.5700"]


def test_running_states_are_running_rings():
    for corner, values in ring.RUNNING.items():
        assert len(values) == 16
        pairs = [values[k] - values[k + 8] for k in range(8)]
        # a snapshot midway between crossings: every node pair well apart, the wave turning once around the ring
        assert min(abs(p) for p in pairs) > 0.1, corner
        assert max(values) - min(values) > 0.4, corner


def test_held_operating_point_holds_the_ring_nodes_by_sources(tmp_path, monkeypatch):
    decks = {}

    def fake_run(text, folder, name):
        decks["text"] = text
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "nodes.txt").write_text("c0 = 1.2\nxcc1.a = 0.4\nvdd#branch = -0.001\n")

    monkeypatch.setattr(ring.spice, "run", fake_run)
    state = {node: 0.5 + 0.01 * k for k, node in enumerate(ring.NODES)}
    nodes = ring.held_operating_point(tmp_path / "h", tmp_path / "c", tmp_path, 17, 0.61, VDD, state)
    assert nodes == {"c0": 1.2, "xcc1.a": 0.4}
    lines = decks["text"].splitlines()
    assert not any(line.startswith(".ic ") for line in lines) and "op" in lines
    assert "Vhold_n3 n3 0 0.530000" in lines and sum(line.startswith("Vhold_") for line in lines) == 16
    with pytest.raises(ValueError):
        ring.held_operating_point(tmp_path / "h", tmp_path / "c", tmp_path, 17, 0.61, VDD,
                                  {k: v for k, v in state.items() if k != "n5"})
