#!/usr/bin/env python3
"""Signal detect bench: thresholds by bisection, decisions on a quiet input, hits on the channel's PRBS-7.

Every run bisects both thresholds in one deck (two sigdets with their own inputs, one clock cycle a step). A
corner run adds the PRBS-7 run (judged at ss; its figures at tt and ff are printed for the datasheet). A
mismatch sample (SIGNOFF_SEED set, the header on the kit's _mismatch sections) adds the quiet run instead: the
quiet row is judged on the samples alone, and the PRBS-7 row has no samples.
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
# the data sampler's decision instant after C(i) at 50 % (benches/sampler_timing.sp, as benches/lane.py takes it):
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


def prbs(header, netlist, workdir, vdd, corner):
    start = cpu_seconds()
    if corner not in APERTURE or corner not in sigdet.CLOCK_EDGES:
        raise RuntimeError(f"no data-sampler aperture or clock edge for corner {corner}")
    # C4's rising edge at the eye centre less the data sampler's aperture, Co3's half a UI earlier; JUDGED strobes
    # after the fill and one more, whose crossing ends the last one's hold
    first_centre = T0 + LATENCY + UI / 2
    edge = sigdet.CLOCK_EDGES[corner]
    clock_delay = first_centre - APERTURE[corner] - UI / 2 - edge / 2
    first = int(np.ceil((T0 + FILL - clock_delay) / PERIOD))
    tstop = clock_delay + (first + JUDGED + 0.5) * PERIOD
    bits = prbs7(int(np.ceil((tstop - T0) / UI)) + 1)
    deck, names = sigdet.prbs_deck(header, netlist, vdd, bits, T0, clock_delay, tstop, edge)
    spice.run(deck, workdir, "prbs")
    waves = read_wrdata(workdir / "prbs.txt", names)
    time = waves["time"]
    strobes, hit_p, hit_n = sigdet.strobe_decisions(time, waves["clk"], waves["hit_p"], waves["hit_n"], vdd,
                                                    t_start=T0 + FILL)
    eye = measure.eye_opening(time, waves["vdiff"], UI, bits, T0 + FILL, strobes[-1], t_sent=T0)
    offset_ps, _ = measure.sampling_offset(strobes, eye.centre, UI)
    level = np.interp(strobes, time, waves["vdiff"])
    print(f"prbs_strobes = {strobes.size}")
    print(f"prbs_misses = {sigdet.misses(hit_p, hit_n)}")
    print(f"prbs_hits_p = {int(np.sum(hit_p))}")
    print(f"prbs_hits_n = {int(np.sum(hit_n))}")
    print(f"prbs_wrong_sign = {sigdet.wrong_sign(hit_p, hit_n, level)}")
    print(f"prbs_eye_width_ui = {eye.width_ui:.3f}")
    print(f"prbs_eye_height_mvppd = {eye.height_mv:.1f}")
    print(f"prbs_clock_offset_ps = {offset_ps:.1f}")
    print(f"prbs_min_level_mv = {1e3 * np.min(np.abs(level)):.1f}")
    print(f"# prbs run {cpu_seconds() - start:.1f} CPU-s")
    if strobes.size < JUDGED:
        raise RuntimeError(f"{strobes.size} strobes judged after the fill, {JUDGED} needed")


def main():
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    sample = mismatch_sample(header)
    print(f"# corner {corner}, " + (f"mismatch sample, seed {os.environ['SIGNOFF_SEED']}" if sample else "no mismatch"))
    thresholds(header, netlist, workdir / "threshold", vdd)
    if sample:
        quiet(header, netlist, workdir / "quiet", vdd)
    else:
        prbs(header, netlist, workdir / "prbs", vdd, corner)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sigdet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
