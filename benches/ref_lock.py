#!/usr/bin/env python3
import argparse
import datetime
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
from octet import ring, spice, tx  # noqa: E402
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
CONTROL_LAGS = 4               # vctrl-to-frequency fits, 0 to 3 periods late
PULSE_EDGES = 10               # reference edges over which UP and DN pulses are counted, at the start and the end
PROBE_STEP = lane.PROBE_STEP
MAX_STEP = lane.MAX_STEP
VECTORS = {"pa": "v(pa)", "pb": "v(pb)", "up": "v(up)", "dn": "v(dn)", "vctrl": "v(vctrl)", "c0": "v(c0)",
           "cb0": "v(cb0)", "refclk": "v(refclk)"}


# DECK

def ref_deck(header, netlist, vdd, band, vctrl, initial, t_reference, t_release, tstop, data_name):
    """The reference loop alone in REF mode (sel low), as analog/lane.spice wires it, with every load that its
    nodes carry in the lane: the ring and replica_bias, sixteen converters, nine clkbufs, the samplers' and
    window delays' clock inputs, the retimer's and signal detect's clock inputs as their capacitance, the
    replica delay on vbn and vbp with a quiet input, pdmux, pfd, cpump and lpf. The reference falls at
    t_reference and every period after; pfd_rst falls at t_release."""
    names = [f"band{4 - k}" for k in range(ring.BAND_BITS)]
    lines = [f"reference loop alone, REF mode, band {band}, vctrl from {vctrl:.4f} V",
             spice.include_lines(header, netlist, ROOT / "analog/ring.spice", ROOT / "analog/replica_delay.spice")]
    add = lines.append

    add("* SUPPLY")
    add(f"Vdd vdd 0 {vdd}")

    add("* REFERENCE THROUGH 50 OHM, FALLING ON C0'S EDGES")
    add(f"Vref refsrc 0 PULSE({vdd} 0 {t_reference - REF_EDGE / 2:.6g} {REF_EDGE:g} {REF_EDGE:g} "
        f"{PERIOD / 2 - REF_EDGE:g} {PERIOD:g})")
    add("Rref refsrc refclk 50")

    add("* CONTROL: LOGIC OUTPUTS THROUGH 1 KOHM")
    controls = {name: bit for name, bit in zip(names, ring.band_bits(band))}
    controls.update(sel=0, cp_en=1, preset=0)
    for name, level in controls.items():
        add(f"Vc_{name} src_{name} 0 {vdd * level}")
        add(f"Rc_{name} src_{name} {name} 1k")
    add(f"Vc_pfd_rst src_pfd_rst 0 PWL(0 {vdd} {t_release:.6g} {vdd} {t_release + 50e-12:.6g} 0)")
    add("Rc_pfd_rst src_pfd_rst pfd_rst 1k")

    add("* BIAS: CTLE AND LIMITER OUTPUTS INTO MIRROR INPUTS LIKE THEIRS")
    add("Xbias ib_ctle ib_lim ib_cp ib_rb vdd 0 ibias")
    add("XLctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=12u l=0.5u ng=2")
    add("XLlim ib_lim ib_lim 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20")

    add("* OSCILLATOR")
    add(f"Xrb vctrl {' '.join(names)} vbn vbp ib_rb vdd 0 replica_bias")
    add(f"Xring {' '.join(ring.NODES)} vbn vbp vdd 0 ring")
    add("* quiet line: the limiter's output held at the ring's levels, no D2 edge")
    add(f"Vlimp limp 0 {vdd}")
    add(f"Vlimn limn 0 {vdd - 0.4:g}")
    add("Xdly limp limn vbn vbp d2c vdd 0 replica_delay")

    add("* CLOCK CONVERTERS AND BUFFERS")
    for m in range(16):
        clock = f"c{m // 2}" if m % 2 == 0 else f"co{m // 2}"
        add(f"Xcc{m} n{m} n{(m + 8) % 16} {clock} vdd 0 clkconv")
    for i in range(8):
        add(f"Xcb{i} c{i} cb{i} vdd 0 clkbuf")
    add("Xcbo3 co3 cbo3 vdd 0 clkbuf")

    add("* CLOCK LOADS: SAMPLERS ON DATA AT THE CTLE'S LEVELS, WINDOW DELAYS, RETIMER AND SIGNAL DETECT")
    bits = prbs7(int(tstop / lane.UI) + 2)
    lines.extend(tx.source_lines(bits, 0.25e-9, names=("Vdp", "Vdn"), nodes=("dsp", "dsn"), ground="0",
                                 swing=ring.CTLE_SWING, common_mode=vdd - ring.CTLE_DROP))
    add(f"Rdp dsp outp {ring.CTLE_OHMS}")
    add(f"Rdn dsn outn {ring.CTLE_OHMS}")
    cells = Path(netlist).read_text()
    for i in range(8):
        add(ring.instance(cells, f"Xsmp{i}", "sampler", {**ring.SAMPLER_INPUTS, "clk": f"c{i}"},
                          ring.SAMPLER_OUTPUTS))
        add(ring.instance(cells, f"Xwin{i}", "reser_twd", {**ring.WINDOW_INPUTS, "c": f"c{i}"}, ring.WINDOW_OUTPUTS))
        add(ring.instance(cells, f"Xwo{i}", "reser_twd", {**ring.WINDOW_INPUTS, "c": f"co{i}"}, ring.WINDOW_OUTPUTS))
    for i, load in ring.BUFFER_LOADS.items():
        if i != 0:
            add(f"Ccb{i} cb{i} 0 {load:g}")
    add(f"Ccbo3 cbo3 0 {ring.C_SIGDET:g}")

    add("* PHASE DETECTOR AND LOOP: D2, D1, MASK AND CLEAR GATED OFF BY SEL, HELD LOW")
    add("Xmux refclk cb0 0 0 0 0 sel pfd_rst pa pb pmaskb pclr vdd 0 pdmux")
    add("Xpfd pa pb pmaskb pclr up upb dn dnb vdd 0 pfd")
    add("Xcp up upb dn dnb cp_en preset vctrl ib_cp vdd 0 cpump")
    add("Xlpf vctrl 0 lpf")

    add("* START STATE: THE RING'S LOCK SNAPSHOT, VCTRL OFF")
    add(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in {**initial, "vctrl": vctrl}.items()))
    # as the lane deck: the filter and the pump output have no DC path
    add(".options rshunt=1e12 gmin=1e-11")
    add(f".tran {PROBE_STEP:g} {tstop:g} 0 {MAX_STEP:g}")
    add(".save " + " ".join(VECTORS.values()))
    add(".control")
    add("run")
    add(f"wrdata {data_name} " + " ".join(VECTORS.values()))
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n"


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

def run_sign(header, netlist, workdir, vdd, band, v_start, state, snapshot, kvco, label):
    """One transistor run from v_start and the model beside it; prints the figures, returns the plot's data."""
    when, ring_waves = snapshot
    t_reference = reference_start(ring_waves, when, vdd)
    t_release = t_reference - RELEASE_LEAD
    deck = ref_deck(header, netlist, vdd, band, v_start, state, t_reference, t_release, T_STOP, f"{label}.txt")
    clock = time_module.monotonic()
    spice.run(lane.guessed(deck, workdir, label), workdir, label)
    print(f"{label}_run_s = {time_module.monotonic() - clock:.1f}")
    waves = read_wrdata(workdir / f"{label}.txt", list(VECTORS))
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
    # ring at 250 MHz where the transistor loop settled
    model = ref_loop.simulate(kvco, v_end, v_start, reference[0], edges[0], T_STOP, vmid=vdd / 2, vdd=vdd)
    predicted = lock_figures(model.reference, model.clock, T_STOP)
    print(f"{label}_model_phase_peak_ps = {1e12 * predicted.peak_phase:.1f}")
    print(f"{label}_model_lock_time_ns = {-1 if predicted.lock_time is None else 1e9 * predicted.lock_time:.1f}")
    print(f"{label}_model_lock_time_period_ns = "
          f"{-1 if predicted.lock_time_period is None else 1e9 * predicted.lock_time_period:.1f}")
    print(f"{label}_model_phase_settle_ns = "
          f"{-1 if predicted.settle_time is None else 1e9 * predicted.settle_time:.1f}")
    print(f"{label}_model_settled_phase_ps = {1e12 * predicted.settled_phase:.2f}")
    failures = []
    if found.lock_time is None:
        failures.append(f"{label}: no lock within {1e9 * (T_STOP - SETTLED_SPAN):.0f} ns on transistors")
    if predicted.lock_time is None:
        failures.append(f"{label}: no lock within {1e9 * (T_STOP - SETTLED_SPAN):.0f} ns on the model")
    return {"waves": waves, "reference": reference, "edges": edges, "model": model}, failures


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
    bottom.axhspan(-100 * FREQUENCY_BOUND, 100 * FREQUENCY_BOUND, color="0.85")
    top.set_ylabel("C0 copy - reference (ps)")
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("frequency - 250 MHz (%)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"Reference loop, band {band}, tt: transistors (ring stage extracted) and model", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def bench(signs):
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    band, boost, vctrl, kvco, state, snapshot = lane.calibration(header, netlist, workdir, vdd)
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
        runs[label], failed = run_sign(header, netlist, workdir, vdd, band, v_start, dict(state), snapshot, kvco,
                                       label)
        failures += failed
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


def report(out, doc, plot_path, corner="tt"):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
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
    (ROOT / doc).write_text(rst(figures, errors, result.returncode, wall, cpu, command, corner, plot_path))
    print(f"{len(figures)} figures, {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes; {doc}")
    for line in errors:
        print(line)
    return 0 if result.returncode == 0 and figures and not errors else 1


def rst(figures, errors, code, wall, cpu, command, corner, plot_path):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=False).stdout.strip() or "unknown"
    edited = subprocess.run(["git", "status", "--porcelain", "analog", "benches/ref_lock.py", "model"], cwd=ROOT,
                            capture_output=True, text=True, check=False).stdout.strip()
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

    lines = [
        "Reference loop alone",
        "====================",
        "",
        f"Generated by ``make ref-lock`` (``benches/ref_lock.py``) on {stamp}, commit {commit}"
        + (" with files not committed" if edited else "") + f", by ``{' '.join(command)}``, "
        f"{cpu / 60:.1f} CPU-minutes and {wall / 60:.1f} minutes of wall time on one core. Do not edit: "
        "run it again.",
        "",
        "What is transistors: the ring's eight stages extracted from their layout (signoff netlist), every other "
        "block schematic (replica_bias, ibias, sixteen clkconv, nine clkbuf, the samplers' and window delays' "
        "clock inputs, the replica delay on vbn and vbp with a quiet input, pdmux with sel low, pfd, cpump, lpf); "
        "the retimer's and signal detect's clock inputs are their measured capacitance. The supply is a clean "
        f"{value('vdd_v')} V, without the lane bench's ripple. The band is the one the logic finds on the model; "
        "the ring starts from its lock snapshot with vctrl set where the measured Kvco puts the ring 0.5 % slow "
        "or fast of 250 MHz, and the reference (50 ohm, 50 ps edges) falls on C0's continued falling edges, so "
        "the C0 copy starts one clkbuf late. "
        "What is model: ``model/ref_loop.py``, the plant of ``model/plant.py`` in REF mode (its ideal reference "
        "PFD, pump 25 uA, R 24 kohm, C1 1 pF, C2 0.1 pF, the same Kvco), started from the same vctrl and first "
        "edges, its ring at 250 MHz at the vctrl where the transistor loop settled.",
        "",
        f"Lock: every C0-copy edge from then on within {value('phase_bound_ps')} ps of the reference at the PFD "
        f"inputs and its frequency over the {FREQUENCY_PERIODS} periods ending there within "
        f"{value('frequency_bound_pct')} % of 250 MHz (the second lock time asks it of every single period); "
        "the lock must hold over the "
        f"last {value('settled_span_ns')} ns of the {value('t_stop_ns')} ns run, over which the settled phase "
        f"(C0 copy minus reference, positive late), vctrl and frequency are means. Phase settling: within "
        f"{value('settle_bound_ps')} ps of the settled phase. Times count from the start of the run.",
        "",
        f"Band {value('band', '{:.0f}')}, the model's vctrl {value('vctrl_v')} V, Kvco "
        f"{value('kvco_mhz_per_v')} MHz/V, calibration ring {value('ring_calibration_mhz')} MHz.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
    ]
    labels = [label for label in SIGNS if f"{label}_lock_time_ns" in figures or f"{label}_run_s" in figures]
    for label in labels:
        lines.append(f"     - start {label}, transistors")
        lines.append(f"     - start {label}, model")
    rows = [
        ("vctrl at the start (V)", "vctrl_start_v", "="),
        ("start offset by the settled vctrl (%)", "start_offset_pct", "="),
        ("first phase at the PFD (ps)", "first_phase_ps", "="),
        ("largest phase (ps)", "phase_peak_ps", "model_phase_peak_ps"),
        ("lock time", "lock_time_ns", "model_lock_time_ns"),
        ("lock time, every single period within the bound", "lock_time_period_ns", "model_lock_time_period_ns"),
        ("phase settling time", "phase_settle_ns", "model_phase_settle_ns"),
        ("settled phase, mean over the last span (ps)", "settled_phase_ps", "model_settled_phase_ps"),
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
            if " / " in title:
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
