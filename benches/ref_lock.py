#!/usr/bin/env python3
import argparse
import datetime
import hashlib
import re
import resource
import shutil
import subprocess
import sys
import time as time_module
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import lane as lane_model  # noqa: E402
from model import ref_loop  # noqa: E402
from octet import blocks, ring, spice, tx  # noqa: E402
from octet.prbs import prbs7  # noqa: E402
from octet.wave import crossings, read_wrdata  # noqa: E402

import lane  # noqa: E402

CONFIG = "signoff/extra/ref_lock.toml"
BENCH = "ref_lock"
PERIOD = 4e-9                  # reference, 250 MHz
TARGET = 1 / PERIOD
OFFSET = 0.005                 # vctrl starts where the ring runs this far off 250 MHz by the measured Kvco
SIGNS = {"slow": -1, "fast": +1}
FIRST_EDGE = 2e-9              # the first reference edge: C0's first falling edge after this
RELEASE_LEAD = 1e-9            # pfd_rst falls this long before the first reference edge
REF_EDGE = 50e-12              # 0-100 %, as the lane bench's reference
T_STOP = 360e-9                # the model locks within 50 ns; the transistor loop rings for about 180 ns at tt
SETTLED_SPAN = 80e-9           # the settled phase, vctrl and frequency: means over the run's last span
PHASE_BOUND = 0.05             # lock: |phase| within this share of a reference period
FREQUENCY_BOUND = 1e-3         # lock: the C0 copy's frequency within 0.1 % of the reference's
FREQUENCY_PERIODS = 4          # over four periods: single periods spread 0.04 % rms once settled at tt
SETTLE_BOUND = 5e-12           # phase settling: within this of the settled phase
EXTREME_FLOOR = SETTLE_BOUND   # a swing of the phase counts once it leaves the settled phase by more than this
DAMPED_RATIO = 0.3             # a well-damped loop: each extreme at most this share of the one before
CONTROL_LAGS = 4               # vctrl-to-frequency fits, 0 to 3 periods late
PULSE_EDGES = 10               # reference edges over which UP and DN pulses are counted, at the start and the end
PROBE_STEP = lane.PROBE_STEP
MAX_STEP = lane.MAX_STEP
VECTORS = {"pa": "v(xlane.pa)", "pb": "v(xlane.pb)", "up": "v(xlane.up)", "dn": "v(xlane.dn)", "vctrl": "v(vctrl)",
           "c0": "v(xlane.c0)", "cb0": "v(xlane.cb0)", "refclk": "v(refclk)"}


# DECK

def ref_deck(header, netlist, vdd, band, boost, vctrl, initial, t_reference, t_release, tstop, data_name,
             channel=blocks.CHANNEL):
    """The lane itself (analog/lane.spice, instance Xlane, so every block and every load on its nodes is the
    lane's) in REF mode: sel low, so pdmux passes the reference against the C0 copy, holds D2, D1 and the mask
    off the PFD, and the PFD's orphan limit stays off. The line carries PRBS-7 from the bench transmitter through
    the bench channel, as in the lane bench, so the samplers, re-serialiser and one-shot run as in REF with a
    signal present. A clean supply on every group. The reference falls at t_reference and every period after.
    Start as the lane deck's: the ring's snapshot, vctrl, and the PFD cleared (lane.PFD_CLEARED), held so by
    pfd_rst until t_release. Returns the deck and the names of the written vectors (VECTORS)."""
    band_bits = ring.band_bits(band)
    lines = [f"lane in REF mode, reference loop alone, band {band}, boost {boost}, vctrl from {vctrl:.4f} V",
             spice.include_lines(header, netlist, ROOT / "analog/ring.spice", ROOT / "analog/replica_delay.spice",
                                 ROOT / "analog/lane.spice", channel)]
    add = lines.append

    add("* CLEAN SUPPLY ON EVERY GROUP")
    add(f"Vdd vdd 0 {vdd}")

    add("* BENCH TRANSMITTER AND CHANNEL: PRBS-7 ON THE LINE")
    bits = prbs7(int(np.ceil((tstop - lane.T_BASE) / lane.UI)) + 4)
    lines.extend(tx.source_lines(bits, lane.T_BASE, names=("Vtxp", "Vtxn"), nodes=("emfp", "emfn"), ground="0"))
    add("Rtxp emfp txp 50")
    add("Rtxn emfn txn 50")
    add("Xchannel txp txn padp padn 0 channel")

    add("* REFERENCE THROUGH 50 OHM, FALLING ON C0'S EDGES")
    add(f"Vref refsrc 0 PULSE({vdd} 0 {t_reference - REF_EDGE / 2:.6g} {REF_EDGE:g} {REF_EDGE:g} "
        f"{PERIOD / 2 - REF_EDGE:g} {PERIOD:g})")
    add("Rref refsrc refclk 50")

    add("* CONTROL: LOGIC OUTPUTS THROUGH 1 KOHM, SEL LOW")
    controls = {f"band{4 - k}": band_bits[k] for k in range(ring.BAND_BITS)}
    controls.update(b1=(boost >> 1) & 1, b0=boost & 1, sel=0, cp_en=1, preset=0)
    for name, level in controls.items():
        add(f"Vc_{name} src_{name} 0 {vdd * level}")
        add(f"Rc_{name} src_{name} {name} 1k")
    add(f"Vc_pfd_rst src_pfd_rst 0 PWL(0 {vdd} {t_release:.6g} {vdd} {t_release + 50e-12:.6g} 0)")
    add("Rc_pfd_rst src_pfd_rst pfd_rst 1k")

    add("* LANE AND ITS LOGIC LOAD, AS THE LANE BENCH'S")
    rx = " ".join(f"rx{i}" for i in range(8))
    add("Xlane padp padn refclk band4 band3 band2 band1 band0 b1 b0 sel pfd_rst cp_en preset vctrl "
        f"{rx} clk_byte hit_p hit_n " + " ".join("vdd" for _ in lane.GROUPS) + " 0 lane")
    for name in [f"rx{i}" for i in range(8)] + ["clk_byte", "hit_p", "hit_n"]:
        add(f"Cload_{name} {name} 0 5f")

    add("* START STATE: the ring's lock snapshot, vctrl off, and the PFD held cleared as pfd_rst holds it")
    start = {**initial, "vctrl": vctrl}
    start.update({node: level * vdd for node, level in lane.PFD_CLEARED.items()})
    add(".ic " + " ".join(f"v({'' if node == 'vctrl' else 'xlane.'}{node})={value:.6f}"
                          for node, value in start.items()))
    # as the lane deck: the filter and the pump output have no DC path
    add(".options rshunt=1e12 gmin=1e-11")
    add(".save " + " ".join(lane.saved_vectors(list(VECTORS.values()))))
    add(f".tran {PROBE_STEP:g} {tstop:g} 0 {MAX_STEP:g}")
    add(".control")
    add("run")
    add(f"wrdata {data_name} " + " ".join(VECTORS.values()))
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n", list(VECTORS)


def reference_start(ring_waves, when, vdd, earliest=FIRST_EDGE, period=PERIOD):
    """Time after a start from the snapshot at `when` of C0's first falling edge after `earliest`: C0's falling
    edge in the calibration run's last period, continued by whole periods."""
    time = np.asarray(ring_waves["time"])
    falls = crossings(time, ring_waves["c0"], vdd / 2, "fall")
    falls = falls[falls > time[-1] - period]
    if falls.size != 1:
        raise ValueError(f"c0 falls {falls.size} times in the calibration run's last period, once expected")
    first = falls[0] - when
    return float(first + period * np.ceil((earliest - first) / period))


# MEASUREMENTS

def falling_edges(time, wave, vdd, t_start=-np.inf):
    """Falling crossings of VDD/2 after t_start; fewer than two fail."""
    edges = crossings(time, wave, vdd / 2, "fall")
    edges = edges[edges >= t_start]
    if edges.size < 2:
        raise ValueError(f"{edges.size} falling edges after {t_start:g} s, two or more needed")
    return edges


def phases(reference, clock, period=PERIOD):
    """Each clock edge against its nearest reference edge: (clock edge times, phase), positive = clock late.

    Clock edges more than half a period from every reference edge fail, as does an empty input.
    """
    reference = np.sort(np.asarray(reference, dtype=float))
    clock = np.sort(np.asarray(clock, dtype=float))
    if reference.size == 0 or clock.size == 0:
        raise ValueError("no reference or clock edge")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(clock))):
        raise ValueError("non-finite edge time")
    index = np.clip(np.searchsorted(reference, clock), 1, reference.size - 1) if reference.size > 1 else \
        np.zeros(clock.size, dtype=int)
    if reference.size > 1:
        before, after = reference[index - 1], reference[index]
        nearest = np.where(clock - before <= after - clock, before, after)
    else:
        nearest = reference[index]
    phase = clock - nearest
    inside = np.abs(phase) <= period / 2
    if not np.any(inside):
        raise ValueError("no clock edge lies within half a period of a reference edge")
    return clock[inside], phase[inside]


def frequencies(clock, periods=1):
    """Frequency over `periods` clock periods ending at each edge: (the closing edges, Hz)."""
    clock = np.sort(np.asarray(clock, dtype=float))
    if clock.size < periods + 1:
        raise ValueError(f"{periods + 1} clock edges are needed for {periods} periods")
    if np.any(np.diff(clock) <= 0):
        raise ValueError("clock edges repeat")
    return clock[periods:], periods / (clock[periods:] - clock[:-periods])


def lock_time(times, phase, frequency, target, phase_bound, frequency_bound, t_stop, span):
    """First clock edge from which every later edge has |phase| <= phase_bound and its period's frequency within
    frequency_bound (relative) of target; None when that comes later than t_stop - span, so a lock must hold
    over at least the last span. times, phase and frequency are per clock edge, frequency that of the period
    ending at the edge."""
    times, phase, frequency = (np.asarray(x, dtype=float) for x in (times, phase, frequency))
    if not (times.size and times.shape == phase.shape == frequency.shape):
        raise ValueError("times, phase and frequency need one value an edge")
    good = (np.abs(phase) <= phase_bound) & (np.abs(frequency / target - 1) <= frequency_bound)
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    return float(times[first]) if times[first] <= t_stop - span else None


def settle_time(times, phase, settled, bound, t_stop, span):
    """First edge from which the phase stays within bound of `settled`; None when later than t_stop - span."""
    times, phase = np.asarray(times, dtype=float), np.asarray(phase, dtype=float)
    return lock_time(times, phase - settled, np.ones_like(phase), 1.0, bound, 0.0, t_stop, span)


def span_mean(times, values, t_start, t_stop):
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    keep = (times >= t_start) & (times <= t_stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{np.count_nonzero(keep)} values between {t_start:g} and {t_stop:g} s, two needed")
    return float(np.mean(values[keep]))


def pulses(time, wave, vdd, t_start, t_stop):
    """Widths of the pulses (rise to the next fall at VDD/2) that rise within [t_start, t_stop]; a pulse still
    high at the waveform's end fails."""
    time = np.asarray(time, dtype=float)
    rises = crossings(time, wave, vdd / 2, "rise")
    falls = crossings(time, wave, vdd / 2, "fall")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    after = np.searchsorted(falls, rises)
    if np.any(after >= falls.size):
        raise ValueError("a pulse is still high at the end of the waveform")
    return falls[after] - rises


def control_lag(edges, time, vctrl, lags=CONTROL_LAGS):
    """How late the ring's frequency follows vctrl: each period's frequency (between consecutive clock edges)
    fitted by least squares to vctrl's mean over the period `lag` periods earlier, for lag 0 to lags - 1.
    Returns (the lag with the smallest residual, its slope in Hz/V, the residuals' rms in Hz, one a lag)."""
    edges = np.sort(np.asarray(edges, dtype=float))
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if edges.size < lags + 3:
        raise ValueError(f"{edges.size} clock edges, {lags + 3} needed")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("the clock edges leave the vctrl waveform")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (vctrl[1:] + vctrl[:-1]) * np.diff(time))))
    mean = np.diff(np.interp(edges, time, area)) / np.diff(edges)
    frequency = 1 / np.diff(edges)
    residuals, slopes = [], []
    for lag in range(lags):
        x, y = mean[:mean.size - lag], frequency[lag:]
        design = np.vstack([x, np.ones_like(x)]).T
        fit = np.linalg.lstsq(design, y, rcond=None)[0]
        residuals.append(float(np.sqrt(np.mean((design @ fit - y) ** 2))))
        slopes.append(float(fit[0]))
    best = int(np.argmin(residuals))
    return best, slopes[best], residuals


@dataclass(frozen=True)
class Extremes:
    times: np.ndarray              # s, the clock edge of each extreme
    phases: np.ndarray             # s, the phase there
    ratios: np.ndarray             # each extreme's distance from the centre over the one before's; one fewer
    centre: float                  # s, the settled phase they swing about


def phase_extremes(times, phase, centre, floor=EXTREME_FLOOR):
    """Successive extremes of a settling phase trace (one value a clock edge) about its settled phase `centre`.

    A swing starts where the trace leaves the centre by more than `floor` on the side opposite the last swing,
    and its extreme is its farthest value from the centre, so the settled jitter within the floor starts no swing
    and the extremes alternate in sign. The trace's first value is the first extreme when the trace falls back
    from there; a last swing still growing at the trace's end is no extreme yet. Each ratio is an extreme's
    distance from the centre over the one before's (a decaying ring: below 1). An empty, unequal, unordered or
    non-finite input fails, as does a trace with no extreme beyond the floor.
    """
    times, phase = np.asarray(times, dtype=float), np.asarray(phase, dtype=float)
    if times.ndim != 1 or times.shape != phase.shape or times.size < 2:
        raise ValueError("times and phase need one value an edge, two edges or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phase))):
        raise ValueError("non-finite time or phase")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    if not (np.isfinite(centre) and np.isfinite(floor) and floor >= 0):
        raise ValueError(f"centre and floor must be finite, the floor not negative: {centre!r}, {floor!r}")
    deviation = phase - centre
    found, side = [], 0.0
    for k, value in enumerate(deviation):
        if abs(value) > floor and np.sign(value) != side:
            side = np.sign(value)
            found.append(k)
        elif found and np.sign(value) == side and abs(value) > abs(deviation[found[-1]]):
            found[-1] = k
    if found and found[-1] == deviation.size - 1:
        found.pop()
    if not found:
        raise ValueError(f"the phase has no extreme beyond {floor:g} s of {centre:g} s")
    index = np.array(found)
    distance = np.abs(deviation[index])
    return Extremes(times[index], phase[index], distance[1:] / distance[:-1], float(centre))


def ratio_max(extremes, floor=EXTREME_FLOOR):
    """The largest ratio of an extreme to the one before; with a single extreme, the bound that the next one,
    within the floor of the centre, sets: floor over the extreme's distance from the centre."""
    if extremes.ratios.size:
        return float(np.max(extremes.ratios))
    return float(floor / abs(extremes.phases[0] - extremes.centre))


@dataclass(frozen=True)
class Lock:
    first_phase: float             # s, the first clock edge's
    peak_phase: float              # s, largest |phase|
    lock_time: float               # s, or None; frequency over FREQUENCY_PERIODS
    lock_time_period: float        # s, or None; every single period's frequency
    settle_time: float             # s, or None
    settled_phase: float           # s, mean over the last span
    frequency_end: float           # Hz, over the last span
    period_spread: float           # single periods' frequency over the last span, rms, relative to the target


def lock_figures(reference, clock, t_stop, span=SETTLED_SPAN, period=PERIOD):
    """Lock figures of a reference loop from its PFD's input edges (reference, clock) up to t_stop."""
    times, phase = phases(reference, clock, period)
    settled = span_mean(times, phase, t_stop - span, t_stop)
    kept = times[times >= t_stop - span]
    if kept.size < 3:
        raise ValueError("fewer than three clock edges in the settled span")
    locks = {}
    for periods in (FREQUENCY_PERIODS, 1):
        ends, frequency = frequencies(times, periods)
        locks[periods] = lock_time(ends, phase[periods:], frequency, 1 / period, PHASE_BOUND * period,
                                   FREQUENCY_BOUND, t_stop, span)
    single = 1 / np.diff(kept) * period - 1
    return Lock(float(phase[0]), float(np.max(np.abs(phase))), locks[FREQUENCY_PERIODS], locks[1],
                settle_time(times, phase, settled, SETTLE_BOUND, t_stop, span), settled,
                float((kept.size - 1) / (kept[-1] - kept[0])), float(np.sqrt(np.mean(single ** 2))))


def pump_figures(waves, vdd, reference, label, count=PULSE_EDGES, period=PERIOD):
    """UP and DN pulses per reference edge and their mean widths over `count` reference edges, as name: value."""
    if len(reference) < count:
        raise ValueError(f"{len(reference)} reference edges, {count} needed")
    t_start, t_stop = reference[0] - period / 2, reference[count - 1] + period / 2
    figures = {}
    for name in ("up", "dn"):
        widths = pulses(waves["time"], waves[name], vdd, t_start, t_stop)
        figures[f"{label}_{name}_pulses_per_edge"] = widths.size / count
        figures[f"{label}_{name}_width_ps"] = 1e12 * float(np.mean(widths)) if widths.size else 0.0
    return figures


# RUN

def run_sign(header, netlist, workdir, vdd, band, boost, v_start, state, snapshot, kvco, label, response=None):
    """One transistor run from v_start and the model beside it; prints the figures, returns the plot's data."""
    when, ring_waves = snapshot
    t_reference = reference_start(ring_waves, when, vdd)
    t_release = t_reference - RELEASE_LEAD
    deck, names = ref_deck(header, netlist, vdd, band, boost, v_start, state, t_reference, t_release, T_STOP,
                           f"{label}.txt")
    clock = time_module.monotonic()
    # the plain operating point's guide as the lane bench's: the ring deck's converters, buffers and replica bias
    # where the snapshot drives them, and the cleared PFD
    clocks = lane.lane_clock_nodes(ring.held_operating_point(header, netlist, workdir / f"held_op_{label}", band,
                                                             v_start, vdd, state))
    spice.run(lane.guessed(deck, workdir, label, clocks), workdir, label)
    print(f"{label}_run_s = {time_module.monotonic() - clock:.1f}")
    waves = read_wrdata(workdir / f"{label}.txt", names)
    time = waves["time"]
    if time[-1] < T_STOP * (1 - 1e-6):
        raise ValueError(f"the run stopped at {time[-1]:g} s")

    reference = falling_edges(time, waves["pa"], vdd, t_release)
    edges = falling_edges(time, waves["pb"], vdd, t_release)
    found = lock_figures(reference, edges, T_STOP)
    c0 = crossings(time, waves["c0"], vdd / 2, "fall")
    cb0 = crossings(time, waves["cb0"], vdd / 2, "fall")
    buffer = cb0[np.searchsorted(cb0, c0[c0 > t_release][0])] - c0[c0 > t_release][0]
    v_end = span_mean(time, waves["vctrl"], T_STOP - SETTLED_SPAN, T_STOP)
    start_frequency = 1 / (edges[1] - edges[0])

    print(f"{label}_vctrl_start_v = {v_start:.4f}")
    print(f"{label}_reference_first_ns = {1e9 * reference[0]:.3f}")
    print(f"{label}_clkbuf_delay_ps = {1e12 * buffer:.1f}")
    print(f"{label}_first_phase_ps = {1e12 * found.first_phase:.1f}")
    print(f"{label}_first_period_mhz = {start_frequency / 1e6:.3f}")
    print(f"{label}_start_offset_pct = {100 * kvco * (v_start - v_end) / TARGET:.3f}")
    print(f"{label}_phase_peak_ps = {1e12 * found.peak_phase:.1f}")
    print(f"{label}_lock_time_ns = {-1 if found.lock_time is None else 1e9 * found.lock_time:.1f}")
    print(f"{label}_lock_time_period_ns = "
          f"{-1 if found.lock_time_period is None else 1e9 * found.lock_time_period:.1f}")
    print(f"{label}_phase_settle_ns = {-1 if found.settle_time is None else 1e9 * found.settle_time:.1f}")
    print(f"{label}_settled_phase_ps = {1e12 * found.settled_phase:.2f}")
    extremes = print_extremes(label, *phases(reference, edges), found.settled_phase)
    print(f"{label}_vctrl_end_v = {v_end:.4f}")
    print(f"{label}_ring_end_mhz = {found.frequency_end / 1e6:.4f}")
    print(f"{label}_period_spread_end_pct = {100 * found.period_spread:.4f}")
    lag, slope, residuals = control_lag(edges[edges <= T_STOP - PERIOD], time, waves["vctrl"])
    print(f"{label}_vco_lag_periods = {lag}")
    print(f"{label}_vco_slope_mhz_per_v = {slope / 1e6:.1f}")
    print(f"{label}_vco_fit_lag0_khz = {residuals[0] / 1e3:.1f}")
    print(f"{label}_vco_fit_best_khz = {residuals[lag] / 1e3:.1f}")
    for part, window in (("start", reference), ("end", reference[reference <= T_STOP - PERIOD][-PULSE_EDGES:])):
        for name, value in pump_figures(waves, vdd, window, f"{label}_{part}").items():
            print(f"{name} = {value:.2f}")

    # MODEL: the plant in REF mode, the same Kvco, pump and filter, from the same vctrl and first edges, its
    # ring at 250 MHz where the transistor loop settled and answering vctrl through the Kvco run's response
    model = ref_loop.simulate(kvco, v_end, v_start, reference[0], edges[0], T_STOP, vmid=vdd / 2, vdd=vdd,
                              response=response)
    predicted = lock_figures(model.reference, model.clock, T_STOP)
    print(f"{label}_model_phase_peak_ps = {1e12 * predicted.peak_phase:.1f}")
    print(f"{label}_model_lock_time_ns = {-1 if predicted.lock_time is None else 1e9 * predicted.lock_time:.1f}")
    print(f"{label}_model_lock_time_period_ns = "
          f"{-1 if predicted.lock_time_period is None else 1e9 * predicted.lock_time_period:.1f}")
    print(f"{label}_model_phase_settle_ns = "
          f"{-1 if predicted.settle_time is None else 1e9 * predicted.settle_time:.1f}")
    print(f"{label}_model_settled_phase_ps = {1e12 * predicted.settled_phase:.2f}")
    print_extremes(f"{label}_model", *phases(model.reference, model.clock), predicted.settled_phase)
    failures = []
    if found.lock_time is None:
        failures.append(f"{label}: no lock within {1e9 * (T_STOP - SETTLED_SPAN):.0f} ns on transistors")
    if predicted.lock_time is None:
        failures.append(f"{label}: no lock within {1e9 * (T_STOP - SETTLED_SPAN):.0f} ns on the model")
    return {"waves": waves, "reference": reference, "edges": edges, "model": model, "extremes": extremes,
            "ratio_max": ratio_max(extremes)}, failures


def print_extremes(label, times, phase, centre):
    """Prints the phase extremes about the settled phase, each one's ratio to the one before, and the largest."""
    extremes = phase_extremes(times, phase, centre)
    print(f"{label}_extremes = {extremes.times.size}")
    for k, (when, value) in enumerate(zip(extremes.times, extremes.phases), start=1):
        print(f"{label}_extreme{k}_ns = {1e9 * when:.1f}")
        print(f"{label}_extreme{k}_ps = {1e12 * value:.1f}")
        if k > 1:
            print(f"{label}_extreme{k}_ratio = {extremes.ratios[k - 2]:.3f}")
    if not extremes.ratios.size:
        print(f"# {label}: one extreme beyond the floor; the largest ratio is the floor's bound on the next")
    print(f"{label}_extreme_ratio_max = {ratio_max(extremes):.3f}")
    return extremes


def plot(runs, path, band):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for (label, run), colour in zip(runs.items(), ("tab:blue", "tab:red")):
        for edges, reference, style, source in ((run["edges"], run["reference"], "-", "transistors"),
                                                (run["model"].clock, run["model"].reference, "--", "model")):
            times, phase = phases(reference, edges)
            top.plot(1e9 * times, 1e12 * phase, color=colour, linestyle=style, label=f"{source}, start {label}")
            ends, frequency = frequencies(times)
            bottom.plot(1e9 * ends, 100 * (frequency * PERIOD - 1), color=colour, linestyle=style)
        # the transistor loop's extremes, as printed
        top.plot(1e9 * run["extremes"].times, 1e12 * run["extremes"].phases, "o", color=colour, markersize=3)
    bottom.axhspan(-100 * FREQUENCY_BOUND, 100 * FREQUENCY_BOUND, color="0.85")
    top.set_ylabel("C0 copy - reference (ps)")
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("frequency - 250 MHz (%)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"Reference loop in the lane, REF mode, band {band}, tt: transistors and model", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def bench(signs):
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    found = {}
    band, boost, vctrl, kvco, state, snapshot = lane.calibration(header, netlist, workdir, vdd, found)
    response, _ = lane_model.control_response(found["control"])
    print(f"extreme_floor_ps = {1e12 * EXTREME_FLOOR:.1f}")
    print(f"vdd_v = {vdd:.3f}")
    print(f"offset_pct = {100 * OFFSET:.2f}")
    print(f"phase_bound_ps = {1e12 * PHASE_BOUND * PERIOD:.1f}")
    print(f"frequency_bound_pct = {100 * FREQUENCY_BOUND:.2f}")
    print(f"settle_bound_ps = {1e12 * SETTLE_BOUND:.1f}")
    print(f"t_stop_ns = {1e9 * T_STOP:.1f}")
    print(f"settled_span_ns = {1e9 * SETTLED_SPAN:.1f}")
    runs, failures = {}, []
    for label in signs:
        v_start = vctrl + SIGNS[label] * OFFSET * TARGET / kvco
        runs[label], failed = run_sign(header, netlist, workdir, vdd, band, boost, v_start, dict(state), snapshot,
                                       kvco, label, response)
        failures += failed
    # the transistor loop's damping over the starts run: each extreme's ratio to the one before, the largest
    print(f"extreme_ratio_max = {max(run['ratio_max'] for run in runs.values()):.3f}")
    plot(runs, workdir / f"ref_lock_{corner}.png", band)
    for failure in failures:
        print(f"ref_lock bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


# REPORT

FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)$")


def read_figures(text):
    """name = number lines of a bench's output; an unparsed value fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                raise ValueError(f"unreadable figure line {line.strip()!r}") from None
    return figures


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=False).stdout


def tree_state():
    """The run's source at its start: (short commit, the files that differ from it, the md5 of each differing
    analog/ file), so a block edited while the run was going is told apart."""
    commit = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    changed = sorted(line[3:] for line in git("status", "--porcelain").splitlines() if line[3:])
    digests = {name: hashlib.md5((ROOT / name).read_bytes()).hexdigest()
               for name in changed if name.startswith("analog/") and (ROOT / name).is_file()}
    return commit, changed, digests


def report(out, doc, plot_path, corner="tt"):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    state = tree_state()
    # the whole difference from the commit at the start, beside the run's folder (signoff's own) and not committed
    (ROOT / f"{out}.tree_at_start.diff").write_text(git("diff", "HEAD") + "".join(
        f"untracked: {line[3:]}\n" for line in git("status", "--porcelain").splitlines() if line.startswith("??")))
    started = time_module.monotonic()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    wall = time_module.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (cpu.ru_utime + cpu.ru_stime)
    folder = ROOT / out / "spec" / BENCH / corner
    log = folder / "command.log"
    output = log.read_text(errors="replace") if log.is_file() else ""
    figures = read_figures(output)
    errors = [line for line in (result.stdout + result.stderr + output).splitlines()
              if "fail" in line.lower() or "error" in line.lower()]
    png = folder / f"ref_lock_{corner}.png"
    if png.is_file():
        shutil.copy(png, ROOT / plot_path)
    (ROOT / doc).write_text(rst(figures, errors, result.returncode, wall, cpu, command, state, plot_path))
    print(f"{len(figures)} figures, {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes; {doc}")
    for line in errors:
        print(line)
    return 0 if result.returncode == 0 and figures and not errors else 1


def extreme_lists(figures, label):
    """The printed extremes of one run as text: (phase at time, the ratios)."""
    count = int(figures.get(f"{label}_extremes", 0))
    if not count:
        return "not printed", "not printed"
    points = [f"{figures.get(f'{label}_extreme{k}_ps', float('nan')):+.1f} at "
              f"{figures.get(f'{label}_extreme{k}_ns', float('nan')):g}" for k in range(1, count + 1)]
    ratios = [f"{figures.get(f'{label}_extreme{k}_ratio', float('nan')):.2f}" for k in range(2, count + 1)]
    return ", ".join(points), ", ".join(ratios) or "none (one extreme)"


def rst(figures, errors, code, wall, cpu, command, state, plot_path):
    commit, changed, digests = state
    run = f"{commit} working tree" if changed else commit
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    def value(name, form="{:g}"):
        return form.format(figures[name]) if name in figures else "not printed"

    def ns(name):
        if name not in figures:
            return "not printed"
        if figures[name] >= 0:
            return f"{figures[name]:g} ns"
        if "t_stop_ns" in figures and "settled_span_ns" in figures:
            return f"none within {figures['t_stop_ns'] - figures['settled_span_ns']:g} ns"
        return "none"

    tree = ("Files differing from the commit at the run's start: " + ", ".join(changed) + "."
            + ("".join(f" {name} md5 {digest}." for name, digest in digests.items())) if changed else
            "The tree was clean at the run's start.")
    lines = [
        "Reference loop alone",
        "====================",
        "",
        f"Run: commit {run}, {stamp}, ``make ref-lock`` (``{' '.join(command)}``), {cpu / 60:.1f} CPU-minutes, "
        f"{wall / 60:.1f} minutes of wall time, one ngspice thread. {tree} Generated by ``benches/ref_lock.py``: "
        "run it again rather than edit.",
        "",
        "Transistors: the lane itself (``analog/lane.spice``) in REF mode, sel low: schematic blocks with the "
        "extracted ring stage, every load the lane puts on each node. The reference (50 ohm, 50 ps edges) against "
        "the C0 copy at the PFD; PRBS-7 from the bench transmitter through the bench channel on the line, D2, D1 "
        f"and the mask gated off by sel; a clean {value('vdd_v')} V supply. Start: the ring's lock snapshot, "
        "vctrl 0.5 % of 250 MHz below the model's vctrl by the training's Kvco (the table gives the start's offset "
        "by the settled vctrl and the first period's frequency), the reference on C0's continued falling edges "
        "(so the C0 copy starts one clkbuf late), the PFD held cleared by pfd_rst and released 1 ns before the "
        "first reference edge. Model: ``model/ref_loop.py``, the plant of ``model/plant.py`` in REF mode (ideal "
        "PFD, pump 25 uA, R 24 kohm, C1 1 pF, C2 0.1 pF, the same Kvco), from the same vctrl and first edges, its "
        "ring at 250 MHz at the vctrl where the transistor loop settled.",
        "",
        f"Lock: every later C0-copy edge within {value('phase_bound_ps')} ps of the reference and its frequency "
        f"over {FREQUENCY_PERIODS} periods within {value('frequency_bound_pct')} % of 250 MHz (the second lock "
        f"time asks it of every single period), holding over the last {value('settled_span_ns')} ns of the "
        f"{value('t_stop_ns')} ns run; settled phase (C0 copy minus reference, positive late), vctrl and frequency "
        f"are means over that span. Settling: within {value('settle_bound_ps')} ps of the settled phase. Extremes: "
        f"the phase's successive swings about the settled phase beyond {value('extreme_floor_ps')} ps, each "
        f"swing's farthest value, and each one's distance from the settled phase over the one before's; a "
        f"well-damped loop keeps every ratio at or below {DAMPED_RATIO:g}. Times from the start of the run.",
        "",
        f"Band {value('band', '{:.0f}')}, boost {value('boost', '{:.0f}')}, the model's vctrl {value('vctrl_v')} V, "
        f"the training's Kvco {value('kvco_mhz_per_v')} MHz/V, the ring at the model's vctrl "
        f"{value('ring_calibration_mhz')} MHz. Largest "
        f"extreme ratio on transistors, ``extreme_ratio_max`` = {value('extreme_ratio_max')} (run {run}).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
    ]
    labels = [label for label in SIGNS if f"{label}_lock_time_ns" in figures or f"{label}_run_s" in figures]
    for label in labels:
        lines.append(f"     - start {label}, transistors ({run})")
        lines.append(f"     - start {label}, model ({run})")
    rows = [
        ("vctrl at the start (V)", "vctrl_start_v", "="),
        ("start offset by the settled vctrl (%)", "start_offset_pct", "="),
        ("first period's frequency (MHz)", "first_period_mhz", None),
        ("first phase at the PFD (ps)", "first_phase_ps", "="),
        ("largest phase (ps)", "phase_peak_ps", "model_phase_peak_ps"),
        ("lock time", "lock_time_ns", "model_lock_time_ns"),
        ("lock time, every single period within the bound", "lock_time_period_ns", "model_lock_time_period_ns"),
        ("phase settling time", "phase_settle_ns", "model_phase_settle_ns"),
        ("settled phase, mean over the last span (ps)", "settled_phase_ps", "model_settled_phase_ps"),
        ("phase extremes (ps at ns)", "extremes", "model_extremes"),
        ("each extreme over the one before", "ratios", "model_ratios"),
        (f"largest ratio (well damped: <= {DAMPED_RATIO:g})", "extreme_ratio_max", "model_extreme_ratio_max"),
        ("vctrl settled (V)", "vctrl_end_v", None),
        ("ring frequency settled (MHz)", "ring_end_mhz", None),
        ("single periods' frequency over the last span, rms (%)", "period_spread_end_pct", None),
        ("clkbuf delay, C0 to its copy (ps)", "clkbuf_delay_ps", None),
        ("ring frequency against vctrl: best lag (reference periods)", "vco_lag_periods", None),
        ("slope at that lag (MHz/V)", "vco_slope_mhz_per_v", None),
        ("fit residual at no lag / at that lag (kHz rms)", "vco_fit_lag0_khz", "vco_fit_best_khz"),
        ("UP / DN pulses per reference edge, first 10 edges", "start_up_pulses_per_edge", "start_dn_pulses_per_edge"),
        ("UP / DN width, first 10 edges (ps)", "start_up_width_ps", "start_dn_width_ps"),
        ("UP / DN pulses per reference edge, last 10 edges", "end_up_pulses_per_edge", "end_dn_pulses_per_edge"),
        ("UP / DN width, last 10 edges (ps)", "end_up_width_ps", "end_dn_width_ps"),
        ("transistor run (s of wall time)", "run_s", None),
    ]
    for title, name, other in rows:
        lines.append(f"   * - {title}")
        for label in labels:
            if name in ("extremes", "ratios"):
                index = 0 if name == "extremes" else 1
                lines.append(f"     - {extreme_lists(figures, label)[index]}")
                lines.append(f"     - {extreme_lists(figures, f'{label}_model')[index]}")
            elif " / " in title:
                lines.append(f"     - {value(f'{label}_{name}')} / {value(f'{label}_{other}')}")
                lines.append("     - ")
            elif name.endswith("_ns"):
                lines.append(f"     - {ns(f'{label}_{name}')}")
                lines.append(f"     - {ns(f'{label}_{other}')}")
            else:
                lines.append(f"     - {value(f'{label}_{name}')}")
                if other == "=":
                    lines.append("     - the same")
                else:
                    lines.append(f"     - {value(f'{label}_{other}')}" if other else "     - ")
    lines += ["", f".. image:: {Path(plot_path).relative_to('doc')}", ""]
    lines.append(f"signoff sim exited with {code}. " + ("Failures and errors printed: " + "; ".join(
        " ".join(line.split()) for line in errors) + "." if errors else "No failure or error was printed."))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ref_lock.py", description="The reference loop alone on transistors")
    parser.add_argument("mode", nargs="?", default="bench", choices=("bench", "report"))
    parser.add_argument("--signs", default="slow,fast", help="starts to run: slow, fast or both (bench)")
    parser.add_argument("--out", default="build/ref_lock", help="signoff sim's folder (report)")
    parser.add_argument("--doc", default="doc/ref_lock.rst")
    parser.add_argument("--plot", default="doc/plots/ref_lock_tt.png")
    args = parser.parse_args(argv)
    if args.mode == "report":
        return report(args.out, args.doc, args.plot)
    signs = args.signs.split(",")
    if not signs or any(sign not in SIGNS for sign in signs):
        parser.error(f"--signs takes {', '.join(SIGNS)}, comma-separated")
    return bench(signs)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError, OSError) as error:
        print(f"ref_lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
