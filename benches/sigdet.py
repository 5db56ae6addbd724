#!/usr/bin/env python3
"""Signal detect bench: thresholds by bisection, decisions on a quiet input, hits on the channel's PRBS-7.

Every run bisects both thresholds in one deck (two sigdets with their own inputs, one clock cycle a step). A
corner run adds three PRBS-7 runs: at the locked lane's strobe phase (judged at ss; its figures at tt and ff are
printed for the datasheet), a sweep of the strobe's phase that gives the decision's delay after the clock, and a
run with the decisions on the data's crossings. A mismatch sample (SIGNOFF_SEED set, the header on the kit's
_mismatch sections) adds the quiet run instead: the quiet row is judged on the samples alone, and the PRBS-7 rows
have no samples.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from octet import lanetiming, measure, sigdet, spice  # noqa: E402
from octet.prbs import prbs7  # noqa: E402
from octet.wave import read_wrdata  # noqa: E402

UI = sigdet.UI
PERIOD = sigdet.PERIOD
# Quiet run: 500 strobes of the two samplers are the row's 1000 decisions
QUIET_STROBES = 500
# PRBS-7 run: the transmitter starts at T0; at the CTLE output bit k is centred LATENCY + (k + 1/2) UI after it
# (channel, pads and CTLE: 6.6 UI, eye_opening of this run at tt; prbs_clock_offset_ps shows any drift). The
# channel has filled FILL after T0 (the latency and the pulse response's 20-UI tail); JUDGED strobes follow.
T0 = 2e-9
LATENCY = 3.31e-9
FILL = 16e-9
JUDGED = 40
# The sweep run: Co3 a 64th of a UI slower a period, so its decisions meet the data at every phase; the delay from
# the clock's crossing at the clkbuf's output to the decision is the one at which the CTLE output's level against
# the thresholds explains the most decisions (DELAYS, 2 ps apart).
SWEEP_STEP = UI / 64
SWEEP_JUDGED = 70
DELAYS = np.arange(0.0, 2 * UI, 2e-12)
# The crossing run: Co3 placed so that its decisions fall on the data's crossings, as the reference loop can hold
# them before the handover; CROSSING_JUDGED strobes, enough for the qualifier's window of WINDOW strobes
# (rtl/sigdet_qual.sv, PRESENT_WINDOW) to slide over seven positions
CROSSING_JUDGED = 70
WINDOW = 64
# the data sampler's decision instant after C(i) at 50 % (benches/aperture.py, as benches/lane.py takes it):
# at lock C4 leads the eye centre by this much; the sigdet's clock is Co3, half a UI ahead of C4, through a clkbuf,
# because the clkbuf and the sigdet's own clock stage put its decision about half a UI after its clock
APERTURE = lanetiming.APERTURE


def mismatch_sample(header):
    """True for a mismatch sample: SIGNOFF_SEED is set (empty at a corner) and the header takes _mismatch sections."""
    seeded = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    sections = "_mismatch" in Path(header).read_text().lower()
    if seeded != sections:
        raise RuntimeError(f"SIGNOFF_SEED {'set' if seeded else 'empty'} but the header "
                           f"{'takes' if sections else 'has no'} mismatch sections")
    return seeded


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def thresholds(header, netlist, workdir, vdd):
    start = cpu_seconds()
    threshold_p, threshold_n = sigdet.threshold_run(header, netlist, workdir, vdd)
    low, high = sigdet.threshold_figures(threshold_p, threshold_n)
    print(f"threshold_p_mv = {1e3 * threshold_p:.2f}")
    print(f"threshold_n_mv = {1e3 * threshold_n:.2f}")
    # the row judges both sides: hit_p's threshold and minus hit_n's, each as printed here
    print(f"threshold_mv = {1e3 * threshold_p:.2f}")
    print(f"threshold_mv = {-1e3 * threshold_n:.2f}")
    print(f"threshold_min_mv = {1e3 * low:.2f}")
    print(f"threshold_max_mv = {1e3 * high:.2f}")
    print(f"# threshold run {cpu_seconds() - start:.1f} CPU-s")
    return threshold_p, threshold_n


def quiet(header, netlist, workdir, vdd):
    start = cpu_seconds()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "frontend.cir").write_text("\n".join(sigdet.front_end_cm_lines(header, netlist, vdd)) + "\n")
    deck, names = sigdet.quiet_deck(header, netlist, vdd, QUIET_STROBES)
    spice.run(deck, workdir, "quiet")
    waves = read_wrdata(workdir / "quiet.txt", names)
    time = waves["time"]
    strobes, hit_p, hit_n = sigdet.strobe_decisions(time, waves["clk"], waves["hit_p"], waves["hit_n"], vdd)
    if strobes.size != QUIET_STROBES:
        raise RuntimeError(f"{strobes.size} strobes judged on the quiet input, {QUIET_STROBES} run")
    # supply power of the sigdet and its clkbuf over whole periods from the first strobe
    _, power_mw, _ = measure.supply_energy(time, waves["vdd"], {"sigdet": waves["i_vdd"]}, strobes[0],
                                           strobes[-1], sign=-1)
    print(f"quiet_decisions = {2 * strobes.size}")
    print(f"quiet_hits = {sigdet.quiet_hits(hit_p, hit_n)}")
    print(f"quiet_power_uw = {1e3 * power_mw:.1f}")
    print(f"# quiet run {cpu_seconds() - start:.1f} CPU-s")


def prbs_run(header, netlist, workdir, vdd, corner, label, judged, clock_delay=None, period=PERIOD):
    """The channel's PRBS-7 at the sigdet, Co3 at the locked lane's phase unless clock_delay (the start of the
    clock's first rise, s) is given; `judged` strobes after the fill. Returns the run's record."""
    if corner not in APERTURE or corner not in sigdet.CLOCK_EDGES:
        raise RuntimeError(f"no data-sampler aperture or clock edge for corner {corner}")
    # C4's rising edge at the eye centre less the data sampler's aperture, Co3's half a UI earlier; `judged` strobes
    # after the fill and one more, whose crossing ends the last one's hold
    edge = sigdet.CLOCK_EDGES[corner]
    if clock_delay is None:
        clock_delay = T0 + LATENCY + UI / 2 - APERTURE[corner] - UI / 2 - edge / 2
    first = int(np.ceil((T0 + FILL - clock_delay) / period))
    tstop = clock_delay + (first + judged + 0.5) * period
    bits = prbs7(int(np.ceil((tstop - T0) / UI)) + 1)
    deck, names = sigdet.prbs_deck(header, netlist, vdd, bits, T0, clock_delay, tstop, edge, f"{label}.txt", period)
    spice.run(deck, workdir, label)
    waves = read_wrdata(workdir / f"{label}.txt", names)
    time = waves["time"]
    strobes, hit_p, hit_n = sigdet.strobe_decisions(time, waves["clk"], waves["hit_p"], waves["hit_n"], vdd,
                                                    t_start=T0 + FILL)
    if strobes.size < judged:
        raise RuntimeError(f"{strobes.size} strobes judged after the fill in the {label} run, {judged} needed")
    eye = measure.eye_opening(time, waves["vdiff"], UI, bits, T0 + FILL, strobes[-1], t_sent=T0)
    # the clkbuf's delay: its output's crossing after the source's
    sources = clock_delay + edge / 2 + period * np.round((strobes - clock_delay - edge / 2) / period)
    return dict(time=time, level=waves["vdiff"], strobes=strobes, hit_p=hit_p, hit_n=hit_n, eye=eye,
                buffer=float(np.median(strobes - sources)), clock_delay=clock_delay)


def print_run(run, label, decision):
    """A run's figures with the label as their prefix: the level at each decision (the strobe plus the decision's
    delay) and the decisions' phase against the eye centre."""
    hit_p, hit_n, strobes = run["hit_p"], run["hit_n"], run["strobes"]
    level = np.interp(strobes + decision, run["time"], run["level"])
    offset_ps, _ = measure.sampling_offset(strobes, run["eye"].centre, UI)
    print(f"{label}_strobes = {strobes.size}")
    print(f"{label}_misses = {sigdet.misses(hit_p, hit_n)}")
    print(f"{label}_hits_p = {int(np.sum(hit_p))}")
    print(f"{label}_hits_n = {int(np.sum(hit_n))}")
    print(f"{label}_wrong_sign = {sigdet.wrong_sign(hit_p, hit_n, level)}")
    print(f"{label}_eye_width_ui = {run['eye'].width_ui:.3f}")
    print(f"{label}_eye_height_mvppd = {run['eye'].height_mv:.1f}")
    print(f"{label}_clock_offset_ps = {offset_ps:.1f}")
    print(f"{label}_min_level_mv = {1e3 * np.min(np.abs(level)):.1f}")
    print(f"{label}_longest_hit_run = {sigdet.longest_hit_run(hit_p, hit_n)}")
    if strobes.size >= WINDOW:
        print(f"{label}_window_hits_min = {sigdet.window_hits(hit_p, hit_n, WINDOW)}")
    phase, _ = measure.sampling_offset(strobes + decision, run["eye"].centre, UI)
    print(f"{label}_decision_offset_ui = {1e-12 * phase / UI:.3f}")


def prbs(header, netlist, workdir, vdd, corner, threshold_p, threshold_n):
    """At the locked lane's phase; then the sweep run, which gives the decision's delay; then the crossing run."""
    start = cpu_seconds()
    locked = prbs_run(header, netlist, workdir, vdd, corner, "prbs", JUDGED)
    print(f"# prbs run {cpu_seconds() - start:.1f} CPU-s")

    start = cpu_seconds()
    sweep = prbs_run(header, netlist, workdir, vdd, corner, "sweep", SWEEP_JUDGED,
                     clock_delay=locked["clock_delay"], period=PERIOD + SWEEP_STEP)
    decision, wrong = sigdet.decision_delay(sweep["strobes"], sweep["hit_p"], sweep["hit_n"], sweep["time"],
                                            sweep["level"], threshold_p, threshold_n, DELAYS)
    print(f"decision_ps = {1e12 * decision:.1f}")
    print(f"decision_disagreements = {wrong}")
    print(f"clkbuf_delay_ps = {1e12 * sweep['buffer']:.1f}")
    print(f"sweep_misses = {sigdet.misses(sweep['hit_p'], sweep['hit_n'])}")
    print(f"# sweep run {cpu_seconds() - start:.1f} CPU-s")
    print_run(locked, "prbs", decision)

    # the decisions on the crossings: the source's rise starts decision + clkbuf + half its edge before them
    start = cpu_seconds()
    edge = sigdet.CLOCK_EDGES[corner]
    phase = (locked["eye"].centre + UI / 2 - decision - sweep["buffer"] - edge / 2) % UI
    clock_delay = locked["clock_delay"] + (phase - locked["clock_delay"]) % UI
    crossing = prbs_run(header, netlist, workdir, vdd, corner, "crossing", CROSSING_JUDGED, clock_delay=clock_delay)
    print_run(crossing, "crossing", decision)
    print(f"# crossing run {cpu_seconds() - start:.1f} CPU-s")


def main():
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    sample = mismatch_sample(header)
    print(f"# corner {corner}, " + (f"mismatch sample, seed {os.environ['SIGNOFF_SEED']}" if sample else "no mismatch"))
    threshold_p, threshold_n = thresholds(header, netlist, workdir / "threshold", vdd)
    if sample:
        quiet(header, netlist, workdir / "quiet", vdd)
    else:
        prbs(header, netlist, workdir / "prbs", vdd, corner, threshold_p, threshold_n)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sigdet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
