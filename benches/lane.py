#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from octet import loop, measure, ring, spice, tx  # noqa: E402
from octet.prbs import prbs7  # noqa: E402
from octet.wave import crossings, read_wrdata  # noqa: E402

UI = 500e-12
PERIOD = 8 * UI
BOOST = 2                      # fixed CTLE code until the logic trains it on the model
# sampler decision instant after C(i) at 50 %, from benches/sampler_timing.sp
APERTURE = {"tt": 32.5e-12, "ss": 45.6e-12, "ff": 23.5e-12}
TX_BITS = 360
SETTLE_BITS = 60
MIN_BITS = 254
RIPPLE_VPP = 0.030
RIPPLE_HZ = 40e6
PROBE_STEP = 5e-12
MAX_STEP = 20e-12
PFD_RELEASE = 10e-9
GROUPS = ("fe", "lim", "ring", "clk", "smp", "pd")
RING_NODES = [f"n{k}" for k in range(16)]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not set: " + ", ".join(missing))
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(path)
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), \
        os.environ["SIGNOFF_CORNER"]


def lane_deck(header, netlist, vdd, band, vctrl, bits, t0, tstop, initial, pumping, data_name, ring_nodes=False,
              probes=(), hold=None):
    band_bits = ring.band_bits(band)
    lines = [f"receive lane, PRBS-7 through pads and channel, band {band}, boost {BOOST}",
             spice.include_lines(header, netlist,
                                 ROOT / "analog/ring.spice", ROOT / "analog/replica_delay.spice",
                                 ROOT / "analog/lane.spice", ROOT / "channel/channel.spice")]
    add = lines.append

    add("* SUPPLY WITH RIPPLE, ONE AMMETER A GROUP")
    add(f"Vsupply vdd_src 0 SIN({vdd} {RIPPLE_VPP / 2} {RIPPLE_HZ:g})")
    for group in GROUPS:
        add(f"Vam_{group} vdd_src vdd_{group} 0")

    add("* BENCH TRANSMITTER AND CHANNEL")
    add("\n".join(tx.source_lines(bits, t0, names=("Vtxp", "Vtxn"), nodes=("emfp", "emfn"), ground="0")))
    add("Rtxp emfp txp 50")
    add("Rtxn emfn txn 50")
    add("Xchannel txp txn padp padn 0 channel")

    add("* REFERENCE CLOCK AND CONTROL")
    add(f"Vref refsrc 0 PULSE(0 {vdd} 1n 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})")
    add("Rref refsrc refclk 50")
    controls = {f"band{4 - k}": band_bits[k] for k in range(5)}
    controls.update(b1=(BOOST >> 1) & 1, b0=BOOST & 1, sel=1, cp_en=int(pumping), preset=0)
    for name, level in controls.items():
        add(f"Vc_{name} src_{name} 0 {vdd * level}")
        add(f"Rc_{name} src_{name} {name} 1k")
    # the handover holds the PFD cleared until the re-serialiser's clocks and clears run, as the logic does
    add(f"Vc_pfd_rst src_pfd_rst 0 PWL(0 {vdd} {PFD_RELEASE:g} {vdd} {PFD_RELEASE + 50e-12:g} 0)")
    add("Rc_pfd_rst src_pfd_rst pfd_rst 1k")

    add("* LANE AND ITS LOGIC LOAD")
    rx = " ".join(f"rx{i}" for i in range(8))
    add("Xlane padp padn refclk band4 band3 band2 band1 band0 b1 b0 sel pfd_rst cp_en preset vctrl "
        f"{rx} clk_byte " + " ".join(f"vdd_{group}" for group in GROUPS) + " 0 lane")
    for name in [f"rx{i}" for i in range(8)] + ["clk_byte"]:
        add(f"Cload_{name} {name} 0 5f")

    if hold is not None:
        add("* LOOP OPENED: VCTRL HELD, THE PUMP'S CURRENT MEASURED")
        add(f"Vhold vctrl 0 {hold}")

    add("* START STATE")
    start = {node: value for node, value in initial.items() if not (hold is not None and node == "vctrl")}
    add(".ic " + " ".join(f"v({'' if node == 'vctrl' else 'xlane.'}{node})={value:.6f}"
                          for node, value in start.items()))

    vectors = ["v(xlane.outp)-v(xlane.outn)", *(f"v(rx{i})" for i in range(8)), "v(clk_byte)",
               *(f"v(xlane.c{i})" for i in range(8)), "v(vctrl)", "v(vdd_src)",
               *(f"i(vam_{group})" for group in GROUPS)]
    names = ["vdiff", *(f"rx{i}" for i in range(8)), "clk_byte", *(f"c{i}" for i in range(8)), "vctrl",
             "vdd", *(f"i_{group}" for group in GROUPS)]
    if ring_nodes:
        vectors += [f"v(xlane.{node})" for node in RING_NODES]
        names += RING_NODES
    vectors += [f"v(xlane.{node})" for node in probes]
    names += list(probes)
    if hold is not None:
        vectors.append("i(vhold)")
        names.append("i_hold")
    # The loop filter and the pump output have no DC path, so the operating point needs a shunt; at ff the
    # held-vctrl start failed every gmin and source stepping with the default gmin of 1e-12.
    add(".options rshunt=1e12 gmin=1e-11")
    add(f".tran {PROBE_STEP:g} {tstop:g} 0 {MAX_STEP:g}")
    add(".control")
    add("run")
    add(f"wrdata {data_name} " + " ".join(vectors))
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n", names


def phase_run(header, netlist, workdir, vdd, band, vctrl, aperture, ring_state):
    """Short lane run with the pump off: front-end eye phase and the ring's snapshot for the main run."""
    bits = prbs7(60)
    t0 = 2e-9
    deck, names = lane_deck(header, netlist, vdd, band, vctrl, bits, t0, 30e-9, {**ring_state, "vctrl": vctrl},
                            pumping=False, data_name="phase.txt", ring_nodes=True)
    spice.run(deck, workdir, "phase")
    waves = read_wrdata(workdir / "phase.txt", names)
    time = waves["time"]
    eye = measure.eye_opening(time, waves["vdiff"], UI, bits, 10e-9, 29e-9, t_sent=t0)
    snapshot_time = 28e-9
    state = {node: float(np.interp(snapshot_time, time, waves[node])) for node in RING_NODES}
    state["vctrl"] = vctrl
    edges = np.concatenate([crossings(time, waves[f"c{i}"], vdd / 2, "rise") for i in range(8)])
    edges = edges[(edges > 16e-9) & (edges < 29e-9)]
    start = measure.start_delay(edges, aperture, snapshot_time, eye.centre, t0, UI, 2e-9)
    lane_frequency = ring.ring_frequency(waves, vdd, 16e-9)
    return state, start, lane_frequency


LOOP_PROBES = ("pa", "pb", "pmaskb", "pclr", "up", "dn")
PDCURVE_BITS = 220
PD_LATENCY = 4 * UI
PDCURVE_OFFSET = 0.01          # ring this far fast with the loop opened: the phase sweeps 1.6 UI


def prepare(header, netlist, workdir, vdd, corner):
    """Ring calibration, then the lane's own frequency at that vctrl and a start state."""
    # the calibration's last run leaves a running ring to start the lane from
    band, vctrl, frequency, kvco, ring_state = ring.calibrate(header, netlist, workdir / "ring", vdd)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"ring_calibration_mhz = {frequency / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    state, t0, lane_frequency = phase_run(header, netlist, workdir, vdd, band, vctrl, APERTURE[corner], ring_state)
    print(f"ring_lane_mhz = {lane_frequency / 1e6:.3f}")
    return band, vctrl, kvco, state, t0, lane_frequency


def sampling(waves, corner, centre, ui=UI):
    edges = [crossings(waves["time"], waves[f"c{i}"], float(np.max(waves["vdd"])) / 2, "rise") + APERTURE[corner]
             for i in range(8)]
    return loop.sampling_phase(edges, centre, ui)


def loop_figures(waves, vdd, t_start, t_stop):
    """Pump pulses per qualified edge and the margins between the PFD's input edges and its clear."""
    time = waves["time"]

    def armed(name):
        # the PFD sees an input's falling edge only while pmaskb is high
        edges = crossings(time, waves[name], vdd / 2, "fall")
        edges = edges[(edges >= t_start) & (edges <= t_stop)]
        return edges[np.interp(edges, time, waves["pmaskb"]) > vdd / 2]

    qualified = armed("pb")
    d2_edges = armed("pa")
    print(f"qualified_d1_edges = {qualified.size}")
    print(f"qualified_d2_edges = {d2_edges.size}")
    if qualified.size == 0:
        raise ValueError("no qualified D1 edge reached the PFD")
    up = loop.pulses(time, waves["up"], vdd / 2, t_start, t_stop)
    dn = loop.pulses(time, waves["dn"], vdd / 2, t_start, t_stop)
    print(f"up_pulses_per_edge = {up / qualified.size:.3f}")
    print(f"dn_pulses_per_edge = {dn / qualified.size:.3f}")
    rises = crossings(time, waves["pclr"], vdd / 2, "rise")
    falls = crossings(time, waves["pclr"], vdd / 2, "fall")
    to_clear, from_release = loop.edge_to_clear(np.concatenate([qualified, d2_edges]), rises, falls)
    print(f"edge_to_clear_min_ps = {1e12 * to_clear:.1f}")
    print(f"release_to_edge_min_ps = {1e12 * from_release:.1f}")
    return qualified


def lane_run():
    header, netlist, workdir, vdd, corner = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    band, vctrl, kvco, state, t0, lane_frequency = prepare(header, netlist, workdir, vdd, corner)

    # The lane's own bias and loads move the ring off the calibration bench's frequency: one more step on Kvco.
    vctrl = vctrl + (ring.TARGET - lane_frequency) / kvco
    state["vctrl"] = vctrl
    print(f"vctrl_start_v = {vctrl:.4f}")

    bits = prbs7(TX_BITS)
    tstop = t0 + (TX_BITS + 4) * UI
    deck, names = lane_deck(header, netlist, vdd, band, vctrl, bits, t0, tstop, state, pumping=True,
                            data_name="lane.txt", probes=LOOP_PROBES)
    spice.run(deck, workdir, "lane")
    waves = read_wrdata(workdir / "lane.txt", names)
    time = waves["time"]

    # BITS
    received = measure.byte_bits(time, [waves[f"rx{i}"] for i in range(8)], waves["clk_byte"], vdd)
    strobes = crossings(time, waves["clk_byte"], vdd / 2, "rise")
    t_settle = t0 + SETTLE_BITS * UI
    settle_bits = 8 * int(np.count_nonzero(strobes < t_settle))
    try:
        compared, errors, lag = measure.compare_bits(received, bits, settle_bits, MIN_BITS)
    except ValueError as error:
        print(f"bit alignment failed: {error}", file=sys.stderr)
        compared, errors, lag = 0, int(received.size - settle_bits), -1
    print(f"bits_simulated = {TX_BITS}")
    print(f"bits_compared = {compared}")
    print(f"bit_errors = {errors}")
    print(f"bit_lag = {lag}")

    # EYE AT THE CTLE OUTPUT
    t_stop = time[-1] - 2 * UI
    eye = measure.eye_opening(time, waves["vdiff"], UI, bits, t_settle, t_stop, t_sent=t0)
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"eye_height_mvppd = {eye.height_mv:.2f}")
    measure.plot_eye(time, waves["vdiff"], UI, eye, t_settle, t_stop, workdir / f"eye_ctle_{corner}.png",
                     f"CTLE output, transistor lane at {corner}, {compared} bits compared")

    # SAMPLING INSTANT AGAINST THE EYE CENTRE
    edges = [crossings(time, waves[f"c{i}"], vdd / 2, "rise") + APERTURE[corner] for i in range(8)]
    offset, spread = measure.sampling_offset(edges, eye.centre, UI, t_settle, t_stop)
    print(f"sampling_offset_ps = {offset:.2f}")
    print(f"sampling_spread_ps = {spread:.2f}")
    instants, phase = sampling(waves, corner, eye.centre)
    summary = loop.phase_summary(instants, phase, UI, t_settle, t_stop)
    print(f"phase_start_ui = {summary.start_ui:.4f}")
    print(f"phase_end_ui = {summary.end_ui:.4f}")
    print(f"phase_excursion_ui = {summary.excursion_ui:.4f}")

    # PHASE DETECTOR ACTIVITY
    loop_figures(waves, vdd, t_settle, t_stop)

    # ENERGY
    currents = {group: waves[f"i_{group}"] for group in GROUPS}
    by_group, total, energy = measure.supply_energy(time, waves["vdd"], currents, t_settle, t_stop, sign=1)
    for group in GROUPS:
        print(f"power_{group}_mw = {by_group[group]:.4f}")
    print(f"power_mw = {total:.4f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"vctrl_end_v = {waves['vctrl'][-1]:.4f}")


def pdcurve_run():
    """The lane with vctrl held so the ring runs fast: the pump's charge per qualified edge against the phase.

    The sweep measures its own phase, so the lane starts straight from the calibration's ring state at a
    vctrl one Kvco step above the calibrated one; no phase run is needed.
    """
    header, netlist, workdir, vdd, corner = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    band, vctrl, frequency, kvco, state = ring.calibrate(header, netlist, workdir / "ring", vdd)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    hold = vctrl + PDCURVE_OFFSET * ring.TARGET / kvco
    state["vctrl"] = hold
    print(f"vctrl_hold_v = {hold:.4f}")
    t0 = 2e-9

    bits = prbs7(PDCURVE_BITS)
    tstop = t0 + (PDCURVE_BITS + 4) * UI
    deck, names = lane_deck(header, netlist, vdd, band, hold, bits, t0, tstop, state, pumping=True,
                            data_name="pdcurve.txt", probes=LOOP_PROBES, hold=hold)
    spice.run(deck, workdir, "pdcurve")
    waves = read_wrdata(workdir / "pdcurve.txt", names)
    time = waves["time"]
    t_settle = t0 + SETTLE_BITS * UI
    t_stop = time[-1] - 2 * UI

    eye = measure.eye_opening(time, waves["vdiff"], UI, bits, t_settle, t_stop, t_sent=t0)
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    instants, phase = sampling(waves, corner, eye.centre)
    keep = (instants >= t_settle) & (instants <= t_stop)
    print(f"phase_sweep_ui = {np.ptp(phase[keep]) / UI:.3f}")
    c0 = crossings(time, waves["c0"], vdd / 2, "rise")
    c0 = c0[(c0 >= t_settle) & (c0 <= t_stop)]
    print(f"ring_mhz = {(c0.size - 1) / (c0[-1] - c0[0]) / 1e6:.3f}")

    qualified = loop_figures(waves, vdd, t_settle + UI, t_stop - UI)
    charge = loop.charge_per_edge(time, waves["i_hold"], qualified, UI)
    # the phase when that bit was sampled: the edge reaches the PFD about D2's path delay (1.7 ns) plus half a UI later
    edge_phase = np.interp(qualified - PD_LATENCY, instants, phase)
    for when, angle, value in zip(qualified, edge_phase, charge):
        print(f"# edge {1e9 * when:8.3f} ns  phase {angle / UI:+.3f} UI  charge {1e15 * value:+.2f} fC")
    curve = loop.pd_curve(edge_phase, charge, UI)
    print(f"pd_zero_ps = {1e12 * curve.zero:.1f}")
    print(f"pd_zero_abs_ps = {1e12 * abs(curve.zero):.1f}")
    print(f"pd_gain_fc_per_ui = {1e15 * curve.gain:.2f}")
    print(f"wrong_sign_ui = {curve.wrong_sign_ui:.3f}")
    print(f"curve_points = {curve.points}")


def main():
    modes = {"lane": lane_run, "pdcurve": pdcurve_run}
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if mode not in modes or len(sys.argv) > 2:
        raise ValueError(f"usage: lane.py [{' | '.join(modes)}]")
    modes[mode]()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, FileNotFoundError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
