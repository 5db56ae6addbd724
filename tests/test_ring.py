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


def test_ring_frequency_known_answer():
    waves = clocks(250e6)
    assert ring.ring_frequency(waves, VDD, 5e-9) == pytest.approx(250e6, rel=1e-3)
    # twice the frequency is told apart
    assert ring.ring_frequency(clocks(500e6), VDD, 5e-9) == pytest.approx(500e6, rel=1e-3)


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


def test_spacing_error_known_skew():
    skew = np.zeros(8)
    skew[3] = 20e-12
    error = ring.spacing_error(clocks(250e6, skew=skew), VDD, 5e-9)
    assert error == pytest.approx(20e-12, abs=1.5e-12)
    assert ring.spacing_error(clocks(250e6), VDD, 5e-9) < 1.5e-12
    # clocks in the wrong order are refused
    waves = clocks(250e6)
    waves["c1"], waves["c2"] = waves["c2"], waves["c1"]
    with pytest.raises(ValueError):
        ring.spacing_error(waves, VDD, 5e-9)


def test_band_search_finds_the_highest_band_not_above_target():
    def freq(band):
        return 150e6 * (25 + band) / 25

    band, seen = ring.band_search(freq)
    assert band == 16  # 246 MHz; band 17 gives 252 MHz
    assert freq(band) <= ring.TARGET < freq(band + 1)
    assert len(seen) == 5
    assert ring.band_search(lambda b: 100e6)[0] == 31
    assert ring.band_search(lambda b: 400e6)[0] == 0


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


def test_deck_names_the_ring_and_band(tmp_path):
    deck = ring.ring_deck(tmp_path / "h.spice", tmp_path / "cells.spice", 19, 0.6, 1.2, 20e-9)
    assert "analog/ring.spice" in deck
    assert "Vband4 band4 0 1.2" in deck and "Vband2 band2 0 0.0" in deck
    assert deck.count("clkconv") == 16 and deck.count(" clkbuf") == 8
    assert "wrdata ring.txt" in deck


def test_run_fails_on_a_broken_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not installed")
    with pytest.raises(RuntimeError):
        ring.run("broken\nX1 a b nothing\n.end\n", tmp_path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_ring_runs_at_tt(tmp_path):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not pdk.exists():
        pytest.skip("kit models not installed")
    header = tmp_path / "header.spice"
    header.write_text(
        "\n".join(
            f".lib {pdk}/{name}"
            for name in ("cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")
        )
        + "\n.temp 27\n"
    )
    cells = tmp_path / "cells.spice"
    cells.write_text(
        "".join((ring.ROOT / "analog" / f"{c}.spice").read_text() for c in ("ring_stage", "replica_bias", "clkconv", "clkbuf"))
    )
    waves = ring.run(ring.ring_deck(header, cells, 20, 0.6, 1.2, 14e-9), tmp_path)
    f = ring.ring_frequency(waves, 1.2, 5e-9)
    assert 200e6 < f < 320e6
