import importlib.util
import json
import pickle
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import eye, loop, ripple
from model import lane as lane_model
from octet import delay

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
GAIN = 3e-5                     # C per s of phase, 15 fC/UI
RING = loop.RingValues(f0=250e6, v0=0.6, kvco=150e6, pushing=3.6e7, vmin=0.35, vmax=0.85, band_step=0.03)


def load_bench():
    spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def small_eye():
    """Open within +-100 ps and +-30 mV at 1e-20, shut outside."""
    phases = np.arange(-200, 201, 1) * 1e-12
    thresholds = np.arange(-50, 51, 1) * 1e-3
    inside = (np.abs(phases) < 100e-12)[:, None] & (np.abs(thresholds) < 30e-3)[None, :]
    return eye.Eye(phases, thresholds, np.where(inside, 1e-20, 0.5))


def fake_lane(pushing=RING.pushing):
    offsets = np.linspace(-0.5, 0.5, 21) * UI
    detector = loop.Detector(offsets, -GAIN * offsets, {name: 0.0 for name in delay.CLASSES}, UI)
    values = loop.RingValues(RING.f0, RING.v0, RING.kvco, pushing, RING.vmin, RING.vmax, RING.band_step)
    lock = loop.lock_point(detector, lane_model.PATTERN)
    return SimpleNamespace(code=2, centre=0.0, lock=lock, pulses={2: SimpleNamespace(mean=0.0)},
                           samplers=SimpleNamespace(phase=(0.0, 5e-12), offset=10e-3), detector=detector,
                           ring_values=values, ring=SimpleNamespace(pushing_up=pushing, pushing_down=0.8 * pushing),
                           loop_figures=loop.loop_figures(lane_model.FILTER, values, lock.gain, lock.density),
                           loop_delay=0.0, response=None)


# RIPPLE AND ITS READ-BACK

def test_ripple_is_half_the_peak_to_peak():
    dvdd = ripple.ripple(0.030, 10e6)
    assert dvdd(25e-9) == pytest.approx(0.015, rel=1e-9)
    assert dvdd(75e-9) == pytest.approx(-0.015, rel=1e-9)
    assert dvdd(0.0) == 0.0
    for vpp, frequency in ((-0.01, 10e6), (0.01, 0.0), (np.nan, 10e6)):
        with pytest.raises(ValueError):
            ripple.ripple(vpp, frequency)


def test_sine_read_back_with_its_sign():
    time = np.arange(0, 2000) * UI
    signal = 7e-12 * np.sin(2 * np.pi * 10e6 * time) - 3e-12 * np.cos(2 * np.pi * 10e6 * time) + 5e-12 \
        + 4e-12 * np.sin(2 * np.pi * 37e6 * time)
    a, b = ripple.sine_component(time, signal, 10e6)
    assert (a, b) == (pytest.approx(7e-12, rel=0.02), pytest.approx(-3e-12, rel=0.05))
    assert ripple.sine_amplitude(time, signal, 10e6) == pytest.approx(np.hypot(7e-12, 3e-12), rel=0.02)


@pytest.mark.parametrize("time, signal", [
    (np.arange(3.0), np.zeros(3)),
    (np.arange(10.0), np.zeros(9)),
    (np.arange(10.0), np.r_[np.zeros(9), np.nan]),
])
def test_garbled_read_back_fails(time, signal):
    with pytest.raises(ValueError):
        ripple.sine_amplitude(time, signal, 1.0)


# THE LOOP AGAINST ITS CLOSED FORM

def test_transfer_closed_form():
    lane = fake_lane()
    frequency = np.array([1e6, 11e6, 200e6])
    s = 2j * np.pi * frequency
    f = lane_model.FILTER
    z = (1 + s * f.r * f.c1) / (s * (f.c1 + f.c2 + s * f.r * f.c1 * f.c2))
    expected = np.abs(8 * UI * RING.pushing / (s + 8 * RING.kvco * lane.lock.density * lane.lock.gain * z))
    assert ripple.transfer(lane, frequency) == pytest.approx(expected, rel=1e-12)
    # far above the loop the ring integrates the ripple open: 8 UI pushing / w
    assert ripple.transfer(lane, 2e9) == pytest.approx(8 * UI * RING.pushing / (2 * np.pi * 2e9), rel=0.01)
    # with C2 small, the peak at the natural frequency is 8 UI pushing / (2 zeta wn)
    small = loop.FilterValues(icp=f.icp, r=f.r, c1=f.c1, c2=1e-3 * f.c1)
    figures = loop.loop_figures(small, lane.ring_values, lane.lock.gain, lane.lock.density)
    wn = 2 * np.pi * figures.natural_frequency
    assert ripple.transfer(lane, figures.natural_frequency, small) == pytest.approx(
        8 * UI * RING.pushing / (2 * figures.damping * wn), rel=0.01)


@pytest.mark.parametrize("frequency", [2.62e6, 11.12e6, 76.3e6])
def test_simulated_loop_follows_the_closed_form(frequency):
    lane = fake_lane()
    found = ripple.excursion(lane, 0.010, frequency)
    assert found.amplitude / 0.005 == pytest.approx(ripple.transfer(lane, frequency), rel=0.05)
    assert found.locked
    assert found.peak >= found.amplitude
    doubled = ripple.excursion(lane, 0.020, frequency)
    assert doubled.amplitude == pytest.approx(2 * found.amplitude, rel=0.02)


@pytest.mark.parametrize("pushing", [3.6e7, -3.6e7])
def test_supply_rise_speeds_a_positive_pushing_ring_and_pulls_the_phase_early(pushing):
    # far above the loop dphi/dt = -8 UI pushing dvdd, so phi = +8 UI pushing A cos(wt) / w for dvdd = A sin(wt)
    lane, frequency = fake_lane(pushing), 200e6
    settle, window = ripple.run_lengths(frequency, UI)
    trace = loop.simulate(lane.detector, lane_model.FILTER, lane.ring_values, lane_model.PATTERN, settle + window,
                          lane.lock.phase, lane.ring_values.vctrl_for(1 / (8 * UI)),
                          dvdd=ripple.ripple(0.06, frequency))
    a, b = ripple.sine_component(trace.time[settle:], trace.phi[settle:], frequency)
    assert np.sign(b) == np.sign(pushing)
    assert abs(b) == pytest.approx(8 * UI * abs(pushing) * 0.03 / (2 * np.pi * frequency), rel=0.1)
    assert abs(a) < 0.2 * abs(b)


def test_run_lengths_cover_the_ripple_and_the_pattern():
    assert ripple.run_lengths(200e6, UI) == (ripple.SETTLE_UI, ripple.WINDOW_UI)
    settle, window = ripple.run_lengths(1e3, UI)
    assert settle * UI >= 2e-3 and window * UI >= 3e-3


# MARGIN

def test_margin_takes_both_ends_of_the_excursion():
    lane, grid = fake_lane(), small_eye()
    ends = [ripple.excursion(lane, 0.06, 11e6, ppm) for ppm in (300.0, -300.0)]
    _, left, locked = ripple.margin(lane, grid, 0.06, 11e6)
    # eye edges at +-100 ps (1 ps grid); samplers at 0 and +5 ps
    late = 100e-12 - 5e-12 - max(end.high for end in ends)
    early = 100e-12 + min(end.low for end in ends)
    assert left == pytest.approx(min(late, early), abs=1.5e-12)
    assert locked
    _, calm, _ = ripple.margin(lane, grid, 0.0, 11e6)
    assert left < calm - 1.5 * ends[0].amplitude


def points_of(margins):
    excursion = ripple.Excursion(-1e-12, 1e-12, 1e-12, 0.0, True)
    return [ripple.Point(0.03, 10e6 * (k + 1), excursion, 1e-9, margin, 1e-20, True)
            for k, margin in enumerate(margins)]


def test_worst_point_in_either_order():
    points = points_of([40e-12, 25e-12, 60e-12])
    assert ripple.worst(points).margin == 25e-12
    assert ripple.worst(points[::-1]).margin == 25e-12
    with pytest.raises(ValueError):
        ripple.worst([])


def test_point_needs_ripple():
    with pytest.raises(ValueError):
        ripple.point(fake_lane(), small_eye(), 0.0, 10e6)


# THE LANE'S WINDOW

def test_lane_window_without_ripple_walks_from_the_eye_centre_to_the_lock_point():
    lane = fake_lane(pushing=0.0)
    offsets = np.linspace(-0.5, 0.5, 21) * UI
    lane.detector = loop.Detector(offsets, -GAIN * (offsets - 40e-12), {name: 0.0 for name in delay.CLASSES}, UI)
    assert loop.lock_point(lane.detector, lane_model.PATTERN).phase == pytest.approx(-40e-12, abs=0.5e-12)
    window = ripple.lane_window(lane, 0.0, 10e6, 2.5e-9)
    assert window.end < window.start < 0
    # by the lane's last bit it has reached the lock point (within 10 %)
    assert window.end == pytest.approx(-40e-12, rel=0.1)
    # damping 0.77: it overshoots the lock point a little
    assert abs(window.end) <= window.excursion < 1.5 * 40e-12
    with_ripple = ripple.lane_window(fake_lane(), 0.06, 10e6, 2.5e-9)
    assert with_ripple.ptp > 10e-12


def test_ripple_part_is_the_difference_of_the_paired_runs():
    time = 20e-9 + np.arange(300) * UI
    calm = -70e-12 + 30e-12 * np.sin(2 * np.pi * time / (127 * UI))        # the pattern's own wander
    rippled = calm - 12e-12 * np.sin(2 * np.pi * 100e6 * time) + 3e-12 * np.cos(2 * np.pi * 100e6 * time)
    part = ripple.ripple_part(time + rippled, rippled, time + calm, calm, 100e6, UI)
    assert (part.sine, part.cosine) == (pytest.approx(-12e-12, rel=0.01), pytest.approx(3e-12, rel=0.02))
    assert part.ptp == pytest.approx(2 * np.hypot(12e-12, 3e-12), rel=0.02)
    with pytest.raises(ValueError, match="do not pair"):
        ripple.ripple_part(time[1:] + rippled[1:], rippled[1:], time + calm, calm, 100e6, UI)
    with pytest.raises(ValueError, match="different bits"):
        ripple.ripple_part(time + UI + rippled, rippled, time + calm, calm, 100e6, UI)


# FIGURES, TABLES AND THE RESULTS FILE

def test_read_figures_takes_numbers_and_refuses_garbled_or_missing_ones():
    text = "# a comment = 3\nphase_start_ui = -0.07\nbits_compared = 272\nnot a figure line\n"
    assert bench.read_figures(text, ("phase_start_ui",)) == {"phase_start_ui": -0.07, "bits_compared": 272.0}
    with pytest.raises(ValueError, match="not printed: bit_errors"):
        bench.read_figures(text, ("bit_errors",))
    with pytest.raises(ValueError, match="unreadable"):
        bench.read_figures("phase_end_ui = nan-ish\n")


def table_row(corner="tt", frequency=10.0, vpp=30.0, margin=0.1, locked=True):
    return {"corner": corner, "frequency_mhz": frequency, "vpp_mv": vpp, "phase_peak_ps": 20.0, "phase_ptp_ps": 40.0,
            "phase_peak_ui": 0.04, "transfer_ps_per_mv": 1.2, "theory_ps_per_mv": 1.25, "margin_ui": margin,
            "log10_ber": -30.0, "locked": locked}


def test_table_round_trip_and_garbled_tables():
    rows = [table_row(), table_row(frequency=100.0, margin=-0.02, locked=False)]
    text = "\n".join(bench.table_lines(rows)) + "\n"
    read = bench.read_table(text)
    assert read[1]["margin_ui"] == pytest.approx(-0.02) and read[1]["locked"] is False
    assert read[0]["frequency_mhz"] == 10.0
    lines = text.splitlines()
    for garbled in ("", lines[0] + "\n", "\n".join([lines[0].replace("margin_ui", "margin"), lines[1]]),
                    "\n".join([lines[0], lines[1].rsplit(",", 2)[0]]),
                    "\n".join([lines[0], lines[1].replace("20.000", "nan")])):
        with pytest.raises(ValueError):
            bench.read_table(garbled)


def test_configuration_moves_the_lane_ripple_as_the_spot_checks_say():
    config = tomllib.loads((ROOT / bench.CONFIG).read_text())
    assert config["include"] == "signoff/lane.toml"
    commands = {entry["name"]: entry["command"] for entry in config["bench"]}
    assert commands[bench.MODEL_BENCH] == "python3 benches/ripple.py model"
    for name, frequency in bench.SPOT_CHECKS.items():
        words = commands[name].split()
        assert float(words[words.index("--ripple-hz") + 1]) == frequency
        assert float(words[words.index("--ripple-vpp") + 1]) == bench.SPOT_VPP
    words = commands[bench.REFERENCE].split()
    assert float(words[words.index("--ripple-vpp") + 1]) == 0.0
    assert sorted(bench.jobs()) == sorted([("ripple_lane10", "tt"), ("ripple_lane100", "tt"), ("ripple_lane0", "tt"),
                                           ("ripple_model", "tt"), ("ripple_model", "ss"), ("ripple_model", "ff")])


MADE = {"started": "2026-01-02 03:04 UTC", "tree": "abc1234"}


def write_runs(runs, lane, drop=None):
    figures = {name: 0.1 for name in bench.MODEL_FIGURES}
    figures.update(margin_worst_mhz=11.1, margin_worst_mvpp=60.0, points_below_zero=1, points_slipped=0)
    for corner in bench.CORNERS:
        folder = bench.run_folder(bench.MODEL_BENCH, corner, runs)
        folder.mkdir(parents=True)
        printed = {name: value for name, value in figures.items() if not (corner == "ss" and name == drop)}
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
        (folder / bench.TABLE).write_text("\n".join(bench.table_lines(
            [table_row(corner), table_row(corner, vpp=60.0, margin=-0.01)])) + "\n")
        (folder / bench.LANE_PICKLE).write_bytes(pickle.dumps(lane))
        (runs / f"{bench.MODEL_BENCH}.{corner}.json").write_text(json.dumps({"returncode": 0, "cpu_s": 300.0,
                                                                             "wall_s": 310.0, **MADE}))
    for name in [*bench.SPOT_CHECKS, bench.REFERENCE]:
        folder = bench.run_folder(name, "tt", runs)
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{figure} = 1.0\n" for figure in bench.LANE_FIGURES))
        (runs / f"{name}.tt.json").write_text(json.dumps({"returncode": 0, "cpu_s": 1200.0, "wall_s": 1210.0,
                                                                 **MADE}))


def lane_phases(folder, figures):
    """Sampling phase -70 ps, and 10 ps sin(2 pi f t) more in a run with ripple at f."""
    time = 20e-9 + np.arange(264) * UI / 1.0
    name = Path(folder).parent.name
    phase = np.full(time.size, -70e-12)
    if name != bench.REFERENCE:
        phase += 10e-12 * np.sin(2 * np.pi * bench.SPOT_CHECKS[name] * time)
    return time + phase, phase


def test_report_lists_points_below_zero(tmp_path, monkeypatch):
    write_runs(tmp_path / "runs", fake_lane())
    monkeypatch.setattr(bench, "lane_sampling_phase", lane_phases)
    results, plot = tmp_path / "ripple.rst", tmp_path / "ripple.png"
    assert bench.report(tmp_path / "runs", results, plot) == 0
    text = results.read_text()
    assert "tt 10.0 MHz 60 mVpp (-0.010 UI)" in text and "ff 10.0 MHz 60 mVpp" in text
    assert "Generated by ``make ripple``" in text and "None: every run above finished" in text
    assert "from runs started 2026-01-02 03:04 UTC at commit abc1234." in text
    assert text.count("-10.0 to +10.0; +10.0 / ") == 2
    assert plot.stat().st_size > 0


def test_report_fails_on_a_missing_figure_or_run(tmp_path):
    write_runs(tmp_path / "runs", fake_lane(), drop="margin_ui_worst")
    (tmp_path / "runs" / "ripple_lane100.tt.json").unlink()
    results = tmp_path / "ripple.rst"
    assert bench.report(tmp_path / "runs", results, tmp_path / "ripple.png") == 1
    text = results.read_text()
    assert "``ripple_model`` at ss: not printed: margin_ui_worst" in text
    assert "``ripple_lane100`` at tt: not run" in text


def test_the_lane_window_follows_the_lane_bench():
    import sys

    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    assert (ripple.LANE_BITS, ripple.LANE_SETTLE_BITS, ripple.LANE_PFD_RELEASE) == \
        (lane.TX_BITS, lane.SETTLE_BITS, lane.PFD_RELEASE)
    assert bench.SPOT_VPP == lane.RIPPLE_VPP


def test_report_fails_when_the_lanes_waves_are_missing(tmp_path):
    write_runs(tmp_path / "runs", fake_lane())
    results = tmp_path / "ripple.rst"
    assert bench.report(tmp_path / "runs", results, tmp_path / "ripple.png") == 1
    text = results.read_text()
    for name in ("ripple_lane0", "ripple_lane10", "ripple_lane100"):
        assert f"``{name}`` at tt: phase read-back:" in text
