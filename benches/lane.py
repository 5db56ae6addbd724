#!/usr/bin/env python3
import argparse
import re
import sys
import threading
import time as time_module
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel as channel_model  # noqa: E402
from model import ctle  # noqa: E402
from model import eye as eye_model  # noqa: E402
from model import lane as lane_model  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import plant as model_plant  # noqa: E402
from octet import blocks, control, lanetiming, loop, measure, pd, ring, sigdet, spice, tx  # noqa: E402
from octet.prbs import prbs7  # noqa: E402
from octet.wave import crossings, read_wrdata  # noqa: E402

import logic  # noqa: E402

UI = 500e-12
PERIOD = 8 * UI
APERTURE = lanetiming.APERTURE
TX_BITS = 368                  # pull-in from 0.25 UI off (43 ns at ss), then at least MIN_BITS compared
SETTLE_BITS = 24               # the pump starts at PFD_RELEASE, 16 bits in; 8 more before the comparison
EYE_BITS = 40                  # the eye is read after the channel's memory of the time before the first bit
MIN_BITS = 254
T_BASE = 2e-9                  # earliest transmitter start
RIPPLE_VPP = 0.030
RIPPLE_HZ = 40e6
PROBE_STEP = 5e-12
MAX_STEP = 20e-12
PFD_RELEASE = 10e-9
GROUPS = ("fe", "lim", "ring", "clk", "smp", "pd")


# The PFD's state while pfd_rst holds it cleared, in VDD: both outputs off, the limit's timers restored, no doublet.
# Set with the ring's snapshot, it keeps the operating point out of the latches' metastable points: left to the
# node set, the pdcurve deck's failed every gmin and source step at tt (design notes, Run time).
PFD_CLEARED = {"up": 0, "dn": 0, "upb": 1, "dnb": 1,
               "xpfd.qu": 0, "xpfd.qd": 0, "xpfd.qbu": 1, "xpfd.qbd": 1, "xpfd.su": 1, "xpfd.sd": 1,
               "xpfd.fub": 1, "xpfd.fdb": 1, "xpfd.en2": 0, "xpfd.ca_u": 1, "xpfd.ca_d": 1, "xpfd.cb": 1,
               "xpfd.tra_u": 0, "xpfd.tra_d": 0, "xpfd.trb": 0, "xpfd.endn": 1, "xpfd.trbn": 1, "xpfd.trb2": 0}


def lane_deck(header, netlist, vdd, band, boost, vctrl, bits, t0, tstop, initial, pumping, data_name, probes=(),
              hold=None, ripple=(RIPPLE_VPP, RIPPLE_HZ), channel=blocks.CHANNEL):
    band_bits = ring.band_bits(band)
    lines = [f"receive lane, PRBS-7 through pads and channel, band {band}, boost {boost}",
             spice.include_lines(header, netlist,
                                 ROOT / "analog/ring.spice", ROOT / "analog/replica_delay.spice",
                                 ROOT / "analog/lane.spice", channel)]
    add = lines.append

    add("* SUPPLY WITH RIPPLE, ONE AMMETER A GROUP")
    add(f"Vsupply vdd_src 0 SIN({vdd} {ripple[0] / 2:g} {ripple[1]:g})")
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
    controls.update(b1=(boost >> 1) & 1, b0=boost & 1, sel=1, cp_en=int(pumping), preset=0)
    for name, level in controls.items():
        add(f"Vc_{name} src_{name} 0 {vdd * level}")
        add(f"Rc_{name} src_{name} {name} 1k")
    # the handover holds the PFD cleared until the re-serialiser's clocks and clears run, as the logic does
    add(f"Vc_pfd_rst src_pfd_rst 0 PWL(0 {vdd} {PFD_RELEASE:g} {vdd} {PFD_RELEASE + 50e-12:g} 0)")
    add("Rc_pfd_rst src_pfd_rst pfd_rst 1k")

    add("* LANE AND ITS LOGIC LOAD")
    rx = " ".join(f"rx{i}" for i in range(8))
    add("Xlane padp padn refclk band4 band3 band2 band1 band0 b1 b0 sel pfd_rst cp_en preset vctrl "
        f"{rx} clk_byte hit_p hit_n " + " ".join(f"vdd_{group}" for group in GROUPS) + " 0 lane")
    for name in [f"rx{i}" for i in range(8)] + ["clk_byte", "hit_p", "hit_n"]:
        add(f"Cload_{name} {name} 0 5f")

    if hold is not None:
        add("* LOOP OPENED: VCTRL HELD, THE PUMP'S CURRENT MEASURED")
        add(f"Vhold vctrl 0 {hold}")

    add("* START STATE: the ring's snapshot, vctrl, and the PFD held cleared as pfd_rst holds it (its orphan limit's")
    add("* timers restored, no doublet)")
    start = {node: value for node, value in initial.items() if not (hold is not None and node == "vctrl")}
    start.update({node: level * vdd for node, level in PFD_CLEARED.items()})
    add(".ic " + " ".join(f"v({'' if node == 'vctrl' else 'xlane.'}{node})={value:.6f}"
                          for node, value in start.items()))

    vectors = ["v(xlane.outp)-v(xlane.outn)", *(f"v(rx{i})" for i in range(8)), "v(clk_byte)",
               *(f"v(xlane.c{i})" for i in range(8)), "v(vctrl)", "v(vdd_src)",
               *(f"i(vam_{group})" for group in GROUPS), "v(xlane.cbo3)", "v(hit_p)", "v(hit_n)"]
    names = ["vdiff", *(f"rx{i}" for i in range(8)), "clk_byte", *(f"c{i}" for i in range(8)), "vctrl",
             "vdd", *(f"i_{group}" for group in GROUPS), "cbo3", "hit_p", "hit_n"]
    vectors += [f"v(xlane.{node})" for node in probes]
    names += list(probes)
    if hold is not None:
        vectors.append("i(vhold)")
        names.append("i_hold")
    # The loop filter and the pump output have no DC path, so the operating point needs a shunt; at ff the
    # held-vctrl start failed every gmin and source stepping with the default gmin of 1e-12.
    add(".options rshunt=1e12 gmin=1e-11")
    # only the written vectors are kept: half the memory of a run that keeps every node
    add(".save " + " ".join(saved_vectors(vectors)))
    add(f".tran {PROBE_STEP:g} {tstop:g} 0 {MAX_STEP:g}")
    add(".control")
    add("run")
    add(f"wrdata {data_name} " + " ".join(vectors))
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n", names


def saved_vectors(vectors):
    """The node voltages and branch currents that wrdata's expressions read, each once, in order."""
    saved = []
    for vector in vectors:
        for term in re.findall(r"[vi]\([^()]+\)", vector):
            if term not in saved:
                saved.append(term)
    if not saved:
        raise ValueError("no vector to save")
    return saved


# The plain operating point's methods, in order: first a transient operating point alone (ngspice's optran with
# no Newton from the guess, no gmin and no source stepping: 3 ns of transient from the guide, then the last state),
# then the default order (Newton, gmin stepping, source stepping, transient). With the PFD's doublet gates, Newton
# from either guide failed in the pdcurve deck at tt and gmin stepping took about 10 minutes to converge; the
# transient alone converged in 19 s (design notes, Run time)
OP_METHODS = [["optran 0 0 0 10p 3n 0"], []]


def guessed(deck, workdir, name, clock_nodes=None):
    """The deck with every node that its .ic leaves free given a .nodeset: the voltages of the same deck's
    operating point without the .ic, run first, where clock_nodes (lane node names, lane_clock_nodes) gives
    none. The plain operating point has the ring at rest between its levels; clock_nodes, the ring deck's
    operating point with the ring held at the start state, puts the converters, buffers and replica bias
    where that state drives them. At tt the main run's operating point then took 69 Newton iterations with no
    stepping, against gmin stepping and source stepping from the plain operating point alone (3716 iterations,
    about 2.5 minutes; design notes).

    The cleared PFD (pfd_guide) and vctrl guide the plain operating point as well, in one of two arrangements
    (op_arrangements): with vctrl free, the PFD's nodes as a node set and vctrl held by an .ic; with vctrl held
    by the deck's own source (pdcurve), the PFD's nodes held by an .ic. Each method of OP_METHODS is tried in
    both arrangements, in that order, before the next method: the transient operating point first, then
    ngspice's default order (design notes, Run time).
    """
    lines = deck.splitlines()
    forced = [line for line in lines if line.startswith(".ic ")]
    if len(forced) != 1:
        raise ValueError("the lane deck must hold one .ic line")
    held = {line.split()[1] for line in lines if line.startswith("Vhold ")}
    # the operating point prints every node, so the main run's .save stays out of it
    body = [line for line in lines if not line.startswith((".ic ", "Vhold ", ".save "))]
    cut = next(index for index, line in enumerate(body) if line.startswith(".tran"))
    folder = Path(workdir) / f"{name}_op"
    failures = []
    arrangements = op_arrangements(forced[0], clock_nodes, "vctrl" in held)
    for method, guide_lines in [(m, g) for m in OP_METHODS for g in arrangements]:
        plain = body[:cut] + guide_lines + [".control", *method, "op", "print all > nodes.txt", ".endc", ".end"]
        try:
            spice.run("\n".join(plain) + "\n", folder, "op")
            break
        except RuntimeError as error:
            failures.append(str(error))
    else:
        raise RuntimeError("the plain operating point failed in every arrangement: " + "; ".join(failures))
    free = set(re.findall(r"v\(([^)]+)\)", forced[0])) | held
    nodeset = nodeset_lines((folder / "nodes.txt").read_text(), free, clock_nodes)
    index = lines.index(forced[0])
    return "\n".join(lines[:index] + nodeset + lines[index:]) + "\n"


def op_arrangements(ic_line, clock_nodes, vctrl_held):
    """The plain operating point's guide lines, first and second choice: the clock nodes as a node set, and the
    cleared PFD (pfd_guide) as a node set with vctrl held by an .ic when vctrl is free, or the PFD held by an
    .ic when the deck holds vctrl itself; the second choice swaps the two."""
    pfd = pfd_guide(ic_line)
    vctrl = re.findall(r"v\(vctrl\)=(\S+)", ic_line)
    if not pfd:
        raise ValueError("the .ic line holds no PFD node")

    def lines_of(pfd_held):
        nodeset = dict(clock_nodes or {})
        held = {}
        (held if pfd_held else nodeset).update(pfd)
        if not vctrl_held and not pfd_held:
            if not vctrl:
                raise ValueError("the .ic line holds no vctrl while the deck leaves it free")
            held["vctrl"] = float(vctrl[0])
        out = [f".nodeset {' '.join(f'v({node})={value:.6f}' for node, value in group)}"
               for group in _chunks(sorted(nodeset.items()), 8)]
        if held:
            out.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(held.items())))
        return out

    return [lines_of(vctrl_held), lines_of(not vctrl_held)]


def pfd_guide(ic_line):
    """The cleared PFD's nodes in the lane deck's .ic line (node: volts): its internal nodes and the lane's up, dn,
    upb and dnb nets between the PFD and the pump (up and dn are the PFD's ports, so it has no node of those names
    inside; named there, they were ignored, and the plain operating point at ss and ff failed every gmin and
    source step; design notes, Run time)."""
    return {node: float(value) for node, value in
            re.findall(r"v\((xlane\.(?:xpfd\.[^)\s]+|up|dn|upb|dnb))\)=(\S+)", ic_line)}


def _chunks(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def nodeset_lines(printed, held, override=None):
    """.nodeset lines from ngspice's `print all` of an operating point, leaving out the nodes in held; a node
    that override (node: volts) names takes its value from there. Device-internal nodes (#) and branch
    currents cannot be set, and an override for a node the printout lacks is dropped."""
    override = override or {}
    values = [f"v({node})={override.get(node, value):.6g}"
              for node, value in spice.printed_voltages(printed).items() if node not in held]
    if not values:
        raise ValueError("no free node in the operating point's printout")
    return [".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]


def lane_clock_nodes(ring_nodes):
    """The ring deck's node names (octet.ring.ring_deck) as the lane's (analog/lane.spice, instance xlane): the
    ring deck's converter Xcc(m) on nodes m and m + 8 is the lane's Xcc(m/2) for even m and Xco((m-1)/2) for
    odd m; the ring, replica bias, buffers and their nets keep their names. Nodes of the ring deck's own
    (supply, bias loads, clock load capacitors) are left out."""
    mapped = {}
    for node, value in ring_nodes.items():
        converter = re.match(r"^xcc(\d+)\.(.+)$", node)
        if converter:
            m = int(converter.group(1))
            if not 0 <= m < 16:
                raise ValueError(f"ring deck converter {m} out of 0..15")
            name = f"xlane.{'xcc' if m % 2 == 0 else 'xco'}{m // 2}.{converter.group(2)}"
        elif re.match(r"^(n\d+|c\d|co\d|cb\d|cbo3|vbn|vbp)$", node) or re.match(r"^(xring|xrb|xcb\d|xcbo3)\.", node):
            name = f"xlane.{node}"
        else:
            continue
        mapped[name] = value
    if not mapped:
        raise ValueError("no ring, converter or buffer node among the ring deck's")
    return mapped


def model_pulse(header, netlist, workdir, vdd, boost, channel=blocks.CHANNEL):
    """This corner's pulse response at the lane's boost code, as the model takes it (eye.Pulse)."""
    length = channel_model.board_length(channel)
    later = channel_model.pin_peak_time(UI, length) - channel_model.pin_peak_time(UI)
    tail = blocks.PULSE_TAIL + max(0, int(np.ceil(later / UI)))      # the record follows the channel's latency
    run = blocks.pulse_run(header, netlist, workdir / "blocks" / f"pulse{boost}", vdd, boost, channel=channel,
                           tail=tail)
    run.one_level = blocks.ones_levels(header, netlist, workdir / "blocks" / "ones", vdd, codes=(boost,),
                                       channel=channel)[boost]
    return ctle.pulse(run, UI, length)


def model_eye(pulse, bits, t_sent, t_settle, t_stop):
    """The model's noise-free eye at the CTLE output on the lane's pattern sent from t_sent (measure.Eye)."""
    time = np.arange(0.0, t_sent + (bits.size + 4) * UI, 2e-12)
    wave = eye_model.synthesize(pulse, bits, t_sent, time)
    return measure.eye_opening(time, wave, UI, bits, t_settle, min(t_stop, time[-1] - 2 * UI), t_sent=t_sent)


def trained_codes(header, netlist, workdir, vdd):
    """The logic from power-on to the handover on this corner's ring runs (benches/logic.py): band, boost,
    the model's vctrl there, Kvco at the band, the frequencies seen, the ring's state at the end of its last
    run (a running ring at the band found, from which the next ring run starts) and the ring's control response
    from the Kvco run (octet.control.ControlRun)."""
    result = logic.train(header, netlist, workdir / "logic", vdd)
    band, vctrl, seen = result["band"], result["vctrl"], result["seen"]
    vmid = vdd / 2
    kvco = (seen[(band, round(vmid + logic.KVCO_STEP, 4))] - seen[(band, round(vmid, 4))]) / logic.KVCO_STEP
    print(f"band = {band}")
    print(f"boost = {result['boost']}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"logic_handover_us = {result['handover_us']:.3f}")
    print(f"logic_ring_runs = {result['ring_runs']}")
    if not result.get("ring_state"):
        raise RuntimeError("the logic's training made no ring run")
    if not result.get("control"):
        raise RuntimeError("the logic's training made no stepped Kvco run")
    response = control_response(Path(result["control"]), vdd)
    return band, result["boost"], vctrl, kvco, seen, result["ring_state"], response


def control_response(folder, vdd):
    """The stepped Kvco run's figures, printed: the ring's frequency a period at a time after the step, the fit
    of a delay and two poles with its residual, and vbn's and vbp's settling."""
    found = control.control_run(read_wrdata(folder / "ring.txt", ring.VECTORS), vdd, ring.CONTROL_AT)
    response = found.response
    for when, value in zip(*found.frequency):
        print(f"# control {1e9 * (when - ring.CONTROL_AT):+7.3f} ns  {value / 1e6:8.3f} MHz")
    print(f"control_step_mhz = {response.change / 1e6:.3f}")
    print(f"control_delay_ns = {1e9 * response.delay:.3f}")
    print(f"control_natural_mhz = {response.natural / (2e6 * np.pi):.2f}")
    print(f"control_damping = {response.damping:.3f}")
    print(f"control_lag_ns = {1e9 * response.lag:.3f}")
    print(f"control_fit_residual_ps = {1e12 * response.residual:.3f}")
    for name in ("vbn", "vbp"):
        line = getattr(found, name)
        print(f"{name}_step_mv = {1e3 * line.change:.2f}")
        print(f"{name}_settle_ns = {1e9 * line.time:.3f}")
        print(f"{name}_overshoot_pct = {100 * line.overshoot:.2f}")
    print(f"bias_settle_ns = {1e9 * max(found.vbn.time, found.vbp.time):.3f}")
    print(f"bias_overshoot_pct = {100 * max(found.vbn.overshoot, found.vbp.overshoot):.2f}")
    return found


def calibration(header, netlist, workdir, vdd, found=None):
    """The logic's codes and the model's vctrl, and the lock snapshot: the ring's state in the last period of
    a ring run at that band and vctrl, with its time and the run's waves. found, a dict, receives the training's
    frequencies seen ("seen"), its control response ("control") and the ring's frequency there ("frequency")."""
    band, boost, vctrl, kvco, seen, running, response = trained_codes(header, netlist, workdir, vdd)
    # the run starts from the training's last ring state, so it needs no priming run of its own
    last = {"nodes": running}
    frequency = ring.ring_measure(header, netlist, workdir / "ring", vdd, last=last)(band, vctrl)
    print(f"ring_calibration_mhz = {frequency / 1e6:.3f}")
    if found is not None:
        found.update(seen=seen, control=response, frequency=frequency)
    when, state = ring.snapshot(last["waves"])
    return band, boost, vctrl, kvco, state, (when, last["waves"])


def start_time(snapshot, vdd, aperture, eye_centre, t_sent):
    """Transmitter start that puts the eye centres on the sampling instants of a lane started from the lock
    snapshot: the calibration run's clock edges over its last period, continued past the snapshot."""
    when, ring_waves = snapshot
    edges = ring.last_period_edges(ring_waves, vdd)
    return measure.start_delay(edges, aperture, when, eye_centre, t_sent, UI, T_BASE)


LOOP_PROBES = ("pa", "pb", "pmaskb", "up", "dn", "armn", "xdly.x", *(f"q{i}" for i in range(8)))
PDCURVE_BITS = 132             # 16 before the pump starts, 108 swept, 8 of detector latency and tail
PD_LATENCY = 4 * UI
PDCURVE_OFFSET = 0.0125        # ring this far fast with the loop opened: the phase sweeps 1.35 UI in 108 UI
COUNT_SPAN = 0.3 * UI          # pdcurve counts qualified edges this near its zero (beyond, q(i-3) arms by design)
# transmitter late (+) or early off the eye centre
PULL_IN = {"tt": 0.25 * UI, "ss": -0.25 * UI, "ff": 0.25 * UI, "ff_hot": 0.25 * UI, "ff_hot_low": 0.25 * UI}
LOCKED = 0.1 * UI              # the compared bits start once the sampling phase is this near the eye centre
# the pump's charge for a qualified edge: the pair, or an orphan's lone pulse and its doublet (2L and the reset,
# about 1.3 UI), before the next qualified edge at least 3 UI later
CHARGE_SPAN = (1.0 * UI, 2.0 * UI)


def sampling(waves, corner, centre, ui=UI):
    edges = [crossings(waves["time"], waves[f"c{i}"], float(np.max(waves["vdd"])) / 2, "rise") + APERTURE[corner]
             for i in range(8)]
    return loop.sampling_phase(edges, centre, ui)


def detector_edges(waves, vdd, t_start, t_stop):
    """(D1 edges the PFD can see, pmaskb high; D2 edges) at the PFD's inputs within [t_start, t_stop]."""
    time = waves["time"]

    def falls(name):
        edges = crossings(time, waves[name], vdd / 2, "fall")
        return edges[(edges >= t_start) & (edges <= t_stop)]

    d1 = falls("pb")
    return d1[np.interp(d1, time, waves["pmaskb"]) > vdd / 2], falls("pa")


def loop_figures(waves, vdd, t_start, t_stop, out=print):
    """Qualified edge counts, pump pulses per qualified edge, the longest UP and DN pulse, and the arm's margins,
    each line given to out."""
    time = waves["time"]
    qualified, d2_edges = detector_edges(waves, vdd, t_start, t_stop)
    out(f"qualified_d1_edges = {qualified.size}")
    out(f"qualified_d2_edges = {d2_edges.size}")
    out(f"qualified_count_difference = {abs(qualified.size - d2_edges.size)}")
    if qualified.size == 0:
        raise ValueError("no qualified D1 edge reached the PFD")
    up = loop.pulses(time, waves["up"], vdd / 2, t_start, t_stop)
    dn = loop.pulses(time, waves["dn"], vdd / 2, t_start, t_stop)
    out(f"up_pulses_per_edge = {up / qualified.size:.3f}")
    out(f"dn_pulses_per_edge = {dn / qualified.size:.3f}")
    for name in ("up", "dn"):
        widths = [fall - rise for rise, fall in pd.pulses(time, waves[name], vdd / 2) if t_start <= rise <= t_stop]
        out(f"longest_{name}_ui = {max(widths, default=0.0) / UI:.3f}")
    x_falls = crossings(time, waves["xdly.x"], vdd / 2, "fall")
    x_falls = x_falls[(x_falls >= t_start) & (x_falls <= t_stop)]
    changes = np.concatenate([crossings(time, waves["armn"], vdd / 2, edge) for edge in ("rise", "fall")])
    before, after = lanetiming.window_margins(x_falls, changes)
    if np.all(np.isnan(before)) or np.all(np.isnan(after)):
        raise ValueError("the arm does not change near any edge at the one-shot")
    out(f"arm_before_min_ui = {np.nanmin(before) / UI:.3f}")
    out(f"arm_after_min_ui = {np.nanmin(after) / UI:.3f}")
    out(f"arm_margin_min_ui = {min(np.nanmin(before), np.nanmin(after)) / UI:.3f}")
    return qualified, d2_edges


def q_delay(waves, vdd, t_start, t_stop):
    """Median time from C(i) rising to q(i) changing, over every sampler's changes in [t_start, t_stop]."""
    time = waves["time"]
    delays = []
    for i in range(8):
        clocks = crossings(time, waves[f"c{i}"], vdd / 2, "rise")
        changes = np.concatenate([crossings(time, waves[f"q{i}"], vdd / 2, edge) for edge in ("rise", "fall")])
        changes = changes[(changes >= t_start) & (changes <= t_stop)]
        delays += list(pd.delays(clocks, changes, 2 * UI))
    if not delays:
        raise ValueError("no sampler output changed")
    return float(np.median(delays))


def lane_run(ripple=(RIPPLE_VPP, RIPPLE_HZ), channel=blocks.CHANNEL, pumping=True, pdcurve=False):
    """The transistor lane from its lock state, pulling in: the ring from the calibration run's lock snapshot,
    vctrl there, and the transmitter started PULL_IN[corner] off the start that puts the model's eye centre on the
    sampling instants. The bits are compared from the first sampling instant within LOCKED of the eye centre
    (pumping False, cp_en low: from SETTLE_BITS, the open loop's drift beside the closed loop's), and none that
    the retimer gave out before the first sent bit could reach it is compared. The supply's ripple (V peak to
    peak, Hz) and the channel's netlist are the lane bench's unless given.

    With pdcurve, the held-vctrl sweep (pdcurve_sweep) runs in a thread beside the lane's own runs from the same
    calibration, and the model's detector built for the lane's trace gives its lock point against the sweep's zero:
    the sweep's figures print after the lane's, under PDCURVE_PREFIX."""
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    print(f"ripple_mvpp = {1e3 * ripple[0]:.1f}")
    print(f"ripple_mhz = {ripple[1] / 1e6:.3f}")
    print(f"# channel {channel}")
    workdir.mkdir(parents=True, exist_ok=True)
    found = {}
    band, boost, vctrl, kvco, state, snapshot = calibration(header, netlist, workdir, vdd, found)
    beside = (Beside(PDCURVE_PREFIX, pdcurve_sweep, header, netlist, workdir / "pdcurve", vdd, corner, band, boost,
                     vctrl, kvco, dict(state)) if pdcurve else None)
    swept = None
    try:
        model = lane_from_lock(header, netlist, workdir, vdd, corner, ripple, channel, pumping, found,
                               (band, boost, vctrl, state, snapshot))
    finally:
        if beside is not None:
            swept = beside.report()
    if swept is None:
        return
    # A failed sweep leaves its own rows without figures, which fail; the lane's rows stand on their own.
    curve, failure = swept
    if failure is not None:
        message = f"the held-vctrl sweep failed ({type(failure).__name__}: {failure}), so its figures are not printed"
        print(f"# pdcurve: {message}")
        print(f"lane bench: {message}", file=sys.stderr)
        return
    if model is None:
        print("# pdcurve: the model was not built, so model_zero_distance_ps is not printed")
        return
    out = Prefixed(PDCURVE_PREFIX)
    zero_distance(model["detector"], curve, out)
    for line in out.lines:
        print(line)


def lane_from_lock(header, netlist, workdir, vdd, corner, ripple, channel, pumping, found, calibrated):
    """lane_run's model and transistor lane after the calibration (band, boost, vctrl, the ring's state and the
    lock snapshot): its figures printed; returns the model's loop (loop_model), None where it was not built."""
    band, boost, vctrl, state, snapshot = calibrated
    # A delay block run that loses D2 edges leaves the model without its detector; the transistor lane still runs
    # and prints its own figures, and the model's rows print nothing and fail.
    try:
        model = loop_model(header, netlist, workdir, vdd, corner, band, vctrl, state, found)
    except blocks.MissingD2Edges as error:
        print(f"model not built, the transistor lane runs alone: {error}", file=sys.stderr)
        model = None
    state["vctrl"] = vctrl

    bits = prbs7(TX_BITS)
    pulse = model_pulse(header, netlist, workdir, vdd, boost, channel)
    centre = model_eye(pulse, bits, T_BASE, T_BASE + SETTLE_BITS * UI, np.inf).centre
    if corner not in PULL_IN:
        raise ValueError(f"no pull-in start typed for corner {corner!r}")
    t0 = start_time(snapshot, vdd, APERTURE[corner], centre, T_BASE) + PULL_IN[corner]
    print(f"tx_start_ns = {1e9 * t0:.4f}")
    print(f"tx_offset_ui = {PULL_IN[corner] / UI:+.3f}")
    print(f"pump = {int(pumping)}")

    tstop = t0 + (TX_BITS + 4) * UI
    deck, names = lane_deck(header, netlist, vdd, band, boost, vctrl, bits, t0, tstop, state, pumping=pumping,
                            data_name="lane.txt", probes=LOOP_PROBES, ripple=ripple, channel=channel)
    clocks = lane_clock_nodes(ring.held_operating_point(header, netlist, workdir / "held_op", band, vctrl, vdd,
                                                        state))
    spice.run(guessed(deck, workdir, "lane", clocks), workdir, "lane")
    waves = read_wrdata(workdir / "lane.txt", names)
    time = waves["time"]

    # EYE AT THE CTLE OUTPUT, THEN THE SAMPLING PHASE AT EVERY BYTE AND THE PULL-IN
    t_stop = time[-1] - 2 * UI
    t_eye = t0 + EYE_BITS * UI
    eye = measure.eye_opening(time, waves["vdiff"], UI, bits, t_eye, t_stop, t_sent=t0)
    instants, phase = sampling(waves, corner, eye.centre)
    after = instants >= PFD_RELEASE
    release_phase = float(np.mean(phase[after][:8]))
    print(f"phase_at_release_ui = {release_phase / UI:+.4f}")
    if pumping:
        inside = np.nonzero(after & (np.abs(phase) <= LOCKED))[0]
        t_settle = float(instants[inside[0]]) if inside.size else float(time[-1])
        print(f"pull_in_ns = {1e9 * (t_settle - PFD_RELEASE):.2f}")
    else:
        t_settle = t0 + SETTLE_BITS * UI

    # THE PHASE AT EVERY BYTE, TRANSISTORS AND MODEL: each the mean over the byte's eight sampling instants
    clock_byte = crossings(time, waves["clk_byte"], vdd / 2, "rise")
    strobes, byte_phase = loop.byte_phase(instants, phase, clock_byte)
    model_at = {}
    if model is not None:
        first_centre = eye.centre + UI * np.round((t0 + pulse.peak_time - eye.centre) / UI)
        model_instants, model_phase = lane_model.lane_trace(
            model["detector"], model["values"], bits, first_centre, float(instants[after][0]), release_phase,
            float(time[-1]), ripple, model["delay"], model["response"], pumping)
        beside = (strobes >= PFD_RELEASE + PERIOD) & (strobes <= model_instants[-1])
        model_at = dict(zip(*loop.byte_phase(model_instants, model_phase, strobes[beside])))
    for k, (strobe, value) in enumerate(zip(strobes, byte_phase), start=clock_byte.size - strobes.size):
        other = f"  model {model_at[strobe] / UI:+.3f} UI" if strobe in model_at else ""
        print(f"# byte {k:3d}  {1e9 * strobe:8.3f} ns  phase {value / UI:+.3f} UI{other}")
    if model is not None:
        paired = np.array([strobe in model_at for strobe in strobes])
        print(f"model_phase_agreement_ui = "
              f"{loop.rms_difference(byte_phase[paired], np.array([model_at[t] for t in strobes[paired]])) / UI:.4f}")
    compared = strobes >= t_settle
    if np.count_nonzero(compared) < 2:
        raise ValueError("fewer than two bytes after the pull-in")
    print(f"phase_swing_ui = {np.ptp(byte_phase[compared]) / UI:.4f}")

    # BITS
    received = measure.byte_bits(time, [waves[f"rx{i}"] for i in range(8)], waves["clk_byte"], vdd)
    settle_bits = 8 * int(np.count_nonzero(clock_byte < t_settle))
    try:
        compared, errors, lag = measure.compare_bits(received, bits, settle_bits, MIN_BITS, arrival=True)
    except ValueError as error:
        print(f"bit alignment failed: {error}", file=sys.stderr)
        compared, errors, lag = 0, int(max(received.size - settle_bits, 0)), -1
    print(f"bits_simulated = {TX_BITS}")
    print(f"bits_compared = {compared}")
    print(f"bit_errors = {errors}")
    print(f"bit_lag = {lag}")

    # THE LOGIC ON THE LANE'S BYTES: rxbyte's timing at clk_byte, and the bytes replayed into rx_logic
    rx = [waves[f"rx{i}"] for i in range(8)]
    setup, hold = measure.byte_margins(time, rx, waves["clk_byte"], vdd, t_start=t_settle)
    print(f"rxbyte_setup_ns = {1e9 * setup:.3f}")
    print(f"rxbyte_hold_ns = {1e9 * hold:.3f}")
    try:
        words = logic.lane_bytes(measure.byte_events(time, rx, waves["clk_byte"], vdd), workdir / "logic_bytes")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"the replay of the lane's bytes into the logic failed: {error}", file=sys.stderr)
    else:
        synced = next((k for k, word in enumerate(words) if word["sync"]), None)
        print(f"logic_words = {len(words)}")
        print(f"logic_prbs_sync = {int(words[-1]['sync'])}")
        if synced is not None and words[-1]["sync"]:
            print(f"logic_sync_word = {synced}")
            print(f"logic_prbs_errors = {words[-1]['errors']}")

    # EYE AT THE CTLE OUTPUT
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"eye_height_mvppd = {eye.height_mv:.2f}")
    model_width = model_eye(pulse, bits, t0, t_eye, t_stop).width_ui
    print(f"model_eye_width_ui = {model_width:.4f}")
    print(f"eye_width_agreement_pct = {lane_model.agreement_pct(model_width, eye.width_ui):.2f}")
    measure.plot_eye(time, waves["vdiff"], UI, eye, t_eye, t_stop, workdir / f"eye_ctle_{corner}.png",
                     f"CTLE output, transistor lane at {corner}, {compared} bits compared")

    # SAMPLING INSTANT AGAINST THE EYE CENTRE
    edges = [crossings(time, waves[f"c{i}"], vdd / 2, "rise") + APERTURE[corner] for i in range(8)]
    offset, spread = measure.sampling_offset(edges, eye.centre, UI, t_settle, t_stop)
    print(f"sampling_offset_ps = {offset:.2f}")
    print(f"sampling_spread_ps = {spread:.2f}")
    summary = loop.phase_summary(instants, phase, UI, t_settle, t_stop)
    print(f"phase_start_ui = {summary.start_ui:.4f}")
    print(f"phase_end_ui = {summary.end_ui:.4f}")
    print(f"phase_excursion_ui = {summary.excursion_ui:.4f}")
    c0 = crossings(time, waves["c0"], vdd / 2, "rise")
    c0 = c0[(c0 >= t_settle) & (c0 <= t_stop)]
    print(f"ring_lane_mhz = {(c0.size - 1) / (c0[-1] - c0[0]) / 1e6:.3f}")

    # PHASE DETECTOR ACTIVITY AND THE SAMPLERS' DECISION TIME
    loop_figures(waves, vdd, t_settle, t_stop)
    print(f"q_delay_ps = {1e12 * q_delay(waves, vdd, t_settle, t_stop):.1f}")

    # SIGNAL DETECT
    strobes, hit_p, hit_n = sigdet.strobe_decisions(time, waves["cbo3"], waves["hit_p"], waves["hit_n"], vdd,
                                                    t_start=t_eye)
    print(f"sigdet_strobes = {strobes.size}")
    print(f"sigdet_misses = {sigdet.misses(hit_p, hit_n)}")

    # ENERGY
    currents = {group: waves[f"i_{group}"] for group in GROUPS}
    by_group, total, energy = measure.supply_energy(time, waves["vdd"], currents, t_settle, t_stop, sign=1)
    for group in GROUPS:
        print(f"power_{group}_mw = {by_group[group]:.4f}")
    print(f"power_mw = {total:.4f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"vctrl_end_v = {waves['vctrl'][-1]:.4f}")
    return model


def model_detector(header, netlist, folder, vdd, corner, band, vctrl, state):
    """The model's detector at the lock band and vctrl, from the delay, PFD and D1 block runs (state: the running
    ring to start the D1 run from), and the delay run."""
    delay_run = blocks.delay_run(header, netlist, folder / "delay", vdd, band, vctrl, corner)
    pfd_run = blocks.pfd_run(header, netlist, folder / "pfd", vdd, band, vctrl, corner)
    d1_run = blocks.d1_run(header, netlist, folder / "d1", vdd, band, vctrl, state)
    print(f"model_d1_window_bench_ps = {1e12 * pfd_run.d1_delay:.1f}")
    print(f"model_d1_window_ring_ps = {1e12 * d1_run.delay:.1f}")
    return lane_model.detector(delay_run, pfd_run, d1_run, APERTURE[corner]), delay_run


def loop_model(header, netlist, workdir, vdd, corner, band, vctrl, state, found):
    """The model's loop for the lane's run: the detector from the delay, PFD and D1 runs at the lock band and
    vctrl, and the ring as the calibration run found it (its frequency there, Kvco and the control response from
    the training's stepped run, the supply pushing from two runs at VDD +- 60 mV)."""
    folder = workdir / "blocks"
    detector, delay_run = model_detector(header, netlist, folder, vdd, corner, band, vctrl, state)
    push = blocks.push_runs(header, netlist, folder / "push", vdd, band, vctrl, state)
    frequency = found["frequency"]
    pushing = max(((push["up"] - frequency) / blocks.PUSH_STEP, (frequency - push["down"]) / blocks.PUSH_STEP),
                  key=abs)
    response, kvco = lane_model.control_response(found["control"])
    at_vmid = {b: f for (b, v), f in found["seen"].items() if v == round(vdd / 2, 4)}
    values = lane_model.lane_ring(frequency, vctrl, kvco, pushing, at_vmid, band)
    delay = lane_model.loop_delay(delay_run)
    lock = model_loop.lock_point(detector, lane_model.PATTERN)
    print(f"model_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"model_pushing_mhz_per_v = {pushing / 1e6:.2f}")
    print(f"model_loop_delay_ns = {1e9 * delay:.3f}")
    print(f"model_lock_point_ps = {1e12 * lock.phase:.1f}")
    margin = model_loop.phase_margin(lane_model.FILTER, values, lock.gain, lock.density, UI, delay, response)
    print(f"model_phase_margin_deg = {margin.phase_margin:.2f}")
    return dict(detector=detector, values=values, delay=delay, response=response)


PDCURVE_PREFIX = "pdcurve_"      # the held-vctrl sweep's figures inside the lane bench


class Prefixed:
    """Lines of a part of a bench kept to print later, each figure's name (name = value) and each comment under
    prefix: the held-vctrl sweep runs beside the lane's own runs, so its lines would otherwise interleave and its
    figure names (the loop figures, the eye) would repeat the lane's."""

    def __init__(self, prefix):
        if not re.fullmatch(r"[a-z][a-z0-9_]*_", prefix):
            raise ValueError(f"figure prefix {prefix!r} is no name ending in _")
        self.prefix, self.lines = prefix, []

    def __call__(self, line):
        line = str(line)
        if re.match(r"^[a-z][a-z0-9_]* = ", line):
            self.lines.append(self.prefix + line)
        elif line.startswith("# "):
            self.lines.append(f"# {self.prefix[:-1]} {line[2:]}")
        else:
            raise ValueError(f"neither a figure nor a comment: {line!r}")


def pdcurve_sweep(header, netlist, workdir, vdd, corner, band, boost, vctrl, kvco, state, out=print):
    """The lane with vctrl held so the ring runs fast: the pump's charge per qualified edge against the phase
    (loop.PdCurve), its lines given to out, its runs in workdir.

    The lane starts from the ring's lock snapshot (state, the ring's nodes of ring.snapshot of the calibration run)
    at a vctrl PDCURVE_OFFSET of 250 MHz above the calibrated one, and the curve is read from the first qualified
    edge after the pump starts: the sweep measures its own phase, so it needs neither settling bits nor a phase run.
    Two biases are left in the zero. The replica stages run as fast as the ring, so D2 comes about 1.25 % of 750 ps
    (9 ps) early, which moves the zero about 9 ps early. Each edge's phase is read PD_LATENCY before it reaches the
    PFD, and every UI by which the real latency differs moves the zero by 1.25 % of a UI (6 ps).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    hold = vctrl + PDCURVE_OFFSET * ring.TARGET / kvco
    state = dict(state, vctrl=hold)
    out(f"vctrl_hold_v = {hold:.4f}")
    t0 = T_BASE

    bits = prbs7(PDCURVE_BITS)
    tstop = t0 + (PDCURVE_BITS + 4) * UI
    deck, names = lane_deck(header, netlist, vdd, band, boost, hold, bits, t0, tstop, state, pumping=True,
                            data_name="pdcurve.txt", probes=LOOP_PROBES, hold=hold)
    clocks = lane_clock_nodes(ring.held_operating_point(header, netlist, workdir / "held_op", band, hold, vdd,
                                                        state))
    spice.run(guessed(deck, workdir, "pdcurve", clocks), workdir, "pdcurve")
    waves = read_wrdata(workdir / "pdcurve.txt", names)
    time = waves["time"]
    t_settle = PFD_RELEASE
    t_stop = time[-1] - 2 * UI

    eye = measure.eye_opening(time, waves["vdiff"], UI, bits, t_settle, t_stop, t_sent=t0)
    out(f"eye_width_ui = {eye.width_ui:.4f}")
    instants, phase = sampling(waves, corner, eye.centre)
    keep = (instants >= t_settle) & (instants <= t_stop)
    out(f"phase_sweep_ui = {np.ptp(phase[keep]) / UI:.3f}")
    c0 = crossings(time, waves["c0"], vdd / 2, "rise")
    c0 = c0[(c0 >= t_settle) & (c0 <= t_stop)]
    out(f"ring_mhz = {(c0.size - 1) / (c0[-1] - c0[0]) / 1e6:.3f}")

    qualified, d2_edges = loop_figures(waves, vdd, t_settle + UI, t_stop - UI, out)
    charge = loop.charge_per_edge(time, waves["i_hold"], qualified, *CHARGE_SPAN)
    # the phase when that bit was sampled: the edge reaches the PFD about D2's path delay (1.7 ns) plus half a UI later
    edge_phase = np.interp(qualified - PD_LATENCY, instants, phase)
    for when, angle, value in zip(qualified, edge_phase, charge):
        out(f"# edge {1e9 * when:8.3f} ns  phase {angle / UI:+.3f} UI  charge {1e15 * value:+.2f} fC")
    curve = loop.pd_curve(edge_phase, charge, UI)
    out(f"pd_zero_ps = {1e12 * curve.zero:.1f}")
    out(f"pd_zero_abs_ps = {1e12 * abs(curve.zero):.1f}")
    out(f"pd_gain_fc_per_ui = {1e15 * curve.gain:.2f}")
    out(f"wrong_sign_ui = {curve.wrong_sign_ui:.3f}")
    out(f"curve_points = {curve.points}")
    # qualified edges counted where the sweep is within COUNT_SPAN of the zero
    near = [np.abs(loop.wrap(np.interp(edges - PD_LATENCY, instants, phase) - curve.zero, UI)) <= COUNT_SPAN
            for edges in (qualified, d2_edges)]
    out(f"near_zero_d1_edges = {int(np.count_nonzero(near[0]))}")
    out(f"near_zero_d2_edges = {int(np.count_nonzero(near[1]))}")
    out(f"near_zero_count_difference = {abs(int(np.count_nonzero(near[0])) - int(np.count_nonzero(near[1])))}")
    return curve


def zero_distance(detector, curve, out=print):
    """The model's lock point (its detector from the block runs at the calibrated band and vctrl) beside the
    held-vctrl sweep's zero: model_zero_distance_ps; returns the lock point (model.loop.lock_point)."""
    lock = model_loop.lock_point(detector, lane_model.PATTERN)
    out(f"model_zero_distance_ps = {1e12 * abs(lock.phase - curve.zero):.1f}")
    return lock


class Beside:
    """A part of the bench run in a thread beside the main one, its lines kept (Prefixed) until report()."""

    def __init__(self, prefix, work, *args):
        self.out = Prefixed(prefix)
        self.result, self.error = None, None
        self.thread = threading.Thread(target=self._run, args=(work, args), daemon=True)
        self.thread.start()

    def _run(self, work, args):
        try:
            self.result = work(*args, out=self.out)
        except Exception as error:      # noqa: BLE001 -- handed to the main thread by report()
            self.error = error

    def report(self):
        """Wait for the part and print its lines; returns its result and its error (None where it ran through)."""
        self.thread.join()
        for line in self.out.lines:
            print(line)
        return self.result, self.error


def pdcurve_run():
    """The held-vctrl sweep alone (pdcurve_sweep, figures unprefixed), from its own calibration; then the model's
    detector from the delay, PFD and D1 block runs at the calibrated band and vctrl gives its lock point, printed
    with its distance from the zero. The lane bench runs the same sweep beside its own run (lane --pdcurve)."""
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    band, boost, vctrl, kvco, state, _ = calibration(header, netlist, workdir, vdd)
    curve = pdcurve_sweep(header, netlist, workdir / "pdcurve", vdd, corner, band, boost, vctrl, kvco, state)
    detector, _ = model_detector(header, netlist, workdir / "blocks", vdd, corner, band, vctrl, state)
    lock = zero_distance(detector, curve)
    print(f"model_lock_point_ps = {1e12 * lock.phase:.1f}")


# runs at once inside the model bench, one ngspice thread (or one Icarus run) and one folder each: the block runs
# need only the trained band and vctrl or the ring's state at them, so the longest (the PFD's) sets the bench's time
# and not their sum; the power-on phases need only the model
BLOCK_WORKERS = 3


def side_by_side(tasks, workers=BLOCK_WORKERS):
    """Run the named callables of tasks ({name: callable}, longest first) in a pool of workers; returns {name:
    result} and prints each one's wall time as block_NAME_s. The first one that raised is raised again, once every
    other has ended."""
    def timed(task):
        start = time_module.monotonic()
        result = task()
        return result, time_module.monotonic() - start

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(timed, task) for name, task in tasks.items()}
        wait(futures.values())
    results = {}
    for name, future in futures.items():
        error = future.exception()
        if error is not None:
            raise error
        results[name], seconds = future.result()
        print(f"block_{name}_s = {seconds:.1f}")
    return results


def block_runs(header, netlist, workdir, vdd, corner):
    """The logic's codes on this corner's ring runs, then the model's block runs at that band and boost side by
    side (side_by_side): the PFD's and the delay's, which need only the band and vctrl, the ring's from its lock
    run and those from its state, and the front end's; each one's wall time is printed."""
    folder = workdir / "blocks"
    start = time_module.monotonic()
    band, boost, vctrl, kvco, seen, running, response = trained_codes(header, netlist, workdir, vdd)
    print(f"block_logic_s = {time_module.monotonic() - start:.1f}")
    at_vmid = {b: f for (b, v), f in seen.items() if v == round(vdd / 2, 4)}

    def pfd_and_leakage():
        return (blocks.pfd_run(header, netlist, folder / "pfd", vdd, band, vctrl, corner),
                blocks.pump_leakage(header, netlist, folder / "leakage", vdd))

    def ring_and_from_its_state():
        lock = blocks.ring_lock(header, netlist, folder / "ring", vdd, band, vctrl, start=running)
        stage = blocks.stage_noise(header, netlist, folder / "stage_noise", vdd, band, vctrl, lock.level)
        return (blocks.ring_runs(header, netlist, folder / "ring", vdd, (band, vctrl, kvco, at_vmid), lock=lock),
                stage, blocks.d1_run(header, netlist, folder / "d1", vdd, band, vctrl, lock.state))

    def front_end():
        # the model is built at the boost code the logic chose; the other codes' pulses are make reach's
        pulse = {boost: blocks.pulse_run(header, netlist, folder / f"pulse{boost}", vdd, boost)}
        for code, level in blocks.ones_levels(header, netlist, folder / "ones", vdd, codes=(boost,)).items():
            pulse[code].one_level = level
        return (pulse, blocks.ctle_noise(header, netlist, folder / "noise", vdd, boost),
                blocks.sampler_offset(header, netlist, folder / "sampler", vdd),
                sigdet.threshold_run(header, netlist, folder / "sigdet", vdd))

    done = side_by_side({
        "pfd": pfd_and_leakage,
        "delay": lambda: blocks.delay_run(header, netlist, folder / "delay", vdd, band, vctrl, corner),
        "ring": ring_and_from_its_state,
        "front_end": front_end})
    runs = {"boost": boost, "seen": seen, "control": response, "delay": done["delay"]}
    runs["pfd"], runs["leakage"] = done["pfd"]
    runs["ring"], runs["stage_noise"], runs["d1"] = done["ring"]
    runs["pulse"], runs["ctle_noise"], runs["sampler"], runs["sigdet"] = done["front_end"]
    return runs


def model_figures(runs, workdir, vdd, corner):
    """Build the model from the block runs and print its figures; the estimates say what they assume."""
    inputs = lane_model.Inputs(runs["pulse"], runs["ring"], runs["ctle_noise"], runs["stage_noise"], runs["sampler"],
                               runs["delay"], runs["pfd"], runs["d1"], runs["leakage"], APERTURE[corner], vdd,
                               runs["control"])
    boost = runs["boost"]
    lane = lane_model.build(inputs, boost)
    ring_run = runs["ring"]

    # RING
    print(f"ring_calibration_mhz = {ring_run.frequency / 1e6:.3f}")
    print(f"band_step_pct = {100 * lane.ring.band_step:.2f}")
    print(f"pushing_up_mhz_per_v = {lane.ring.pushing_up / 1e6:.2f}")
    print(f"pushing_down_mhz_per_v = {lane.ring.pushing_down / 1e6:.2f}")
    for temp, ratio in lane.ring.drift:
        print(f"drift_{'m' if temp < 0 else ''}{abs(temp):g}c_pct = {100 * (ratio - 1):.2f}")

    # FRONT END AND SAMPLERS
    for code, pulse in lane.pulses.items():
        print(f"pulse_main_mv_code{code} = {1e3 * np.max(pulse.value):.2f}")
    print(f"pulse_mean_mv = {1e3 * lane.pulses[boost].mean:.3f}")
    print(f"noise_mv_rms = {1e3 * lane.noise:.4f}")
    print(f"stage_noise_mv_rms = {1e3 * runs['stage_noise']:.4f}")
    print(f"ring_slope_mv_per_ps = {1e-9 * ring_run.slope:.3f}")
    print(f"crossing_jitter_ps_rms = {1e12 * lane.crossing_jitter:.4f}")
    print(f"rj_ps_rms = {1e12 * lane.rj:.3f}")
    print(f"sampler_offset_mv = {1e3 * runs['sampler']:.2f}")
    print(f"sampler_phase_max_ps = {1e12 * np.max(np.abs(lane.samplers.phase)):.2f}")

    # DETECTOR AND LOCK POINT
    for gap, value in sorted(runs["delay"].classes.items()):
        print(f"d2_path_class{gap}_ps = {1e12 * value:.1f}")
    print(f"d2_align_ps = {1e12 * runs['pfd'].d2_align:.1f}")
    print(f"d1_window_bench_ps = {1e12 * runs['pfd'].d1_delay:.1f}")
    print(f"d1_window_ring_ps = {1e12 * runs['d1'].delay:.1f}")
    print(f"d1_window_ring_spread_ps = {1e12 * runs['d1'].spread:.1f}")
    print(f"pfd_idle_na = {1e9 * runs['pfd'].idle_current:.3f}")
    for offset, charge in zip(runs["pfd"].offsets, runs["pfd"].charges):
        print(f"# pfd curve  D2 - D1 {1e12 * offset:+7.1f} ps  {1e15 * charge:+6.2f} fC")
    print(f"pfd_lone_d1_fc = {1e15 * runs['pfd'].orphan_d1:.2f}")
    print(f"pump_leakage_pa = {1e12 * lane.leakage:.2f}")
    print(f"lock_point_ps = {1e12 * lane.lock.phase:.1f}")
    print(f"pd_gain_ua = {1e6 * lane.lock.gain:.2f}")
    print(f"edge_density = {lane.lock.density:.4f}")
    print(f"loop_natural_mhz = {lane.loop_figures.natural_frequency / 1e6:.3f}")
    print(f"loop_damping = {lane.loop_figures.damping:.3f}")
    print(f"kvco_model_mhz_per_v = {lane.ring_values.kvco / 1e6:.2f}")
    print(f"loop_delay_ns = {1e9 * lane.loop_delay:.3f}")
    for density, name in ((lane.lock.density, "prbs7"), (lane_model.DENSE, "dense")):
        found = lane.margins[density]
        print(f"crossover_{name}_mhz = {found.crossover / (2e6 * np.pi):.3f}")
        print(f"phase_margin_{name}_deg = {found.phase_margin:.2f}")

    # LOOP STUDIES
    step = lane_model.supply_step(lane)
    print(f"supply_step_up_ui = {step.up.peak / UI:.4f}")
    print(f"supply_step_down_ui = {step.down.peak / UI:.4f}")
    print(f"supply_step_ui = {step.worst.peak / UI:.4f}")
    # the arm's window holds an edge while its phase stays inside the delay run's margins
    delay_run = runs["delay"]
    left = min(delay_run.arm_before - max(step.up.latest, step.down.latest),
               delay_run.arm_after + min(step.up.earliest, step.down.earliest))
    print(f"arm_before_ui = {delay_run.arm_before / UI:.3f}")
    print(f"arm_after_ui = {delay_run.arm_after / UI:.3f}")
    print(f"supply_step_arm_margin_ui = {left / UI:.4f}")
    offsets = {ppm: lane_model.tracking(lane, ppm) for ppm in (lane_model.PPM, -lane_model.PPM)}
    for ppm, result in offsets.items():
        label = "plus" if ppm > 0 else "minus"
        print(f"track_{label}300ppm_ps = {1e12 * result.error:.2f}")
        print(f"track_{label}300ppm_ripple_ps = {1e12 * result.ripple:.2f}")
        print(f"track_{label}300ppm_locked = {int(result.locked)}")
    ramps = lane_model.temperature_ramps(lane)
    print(f"ramp_vctrl_min_v = {min(r.v2_min for r in ramps.values()):.4f}")
    print(f"ramp_vctrl_max_v = {max(r.v2_max for r in ramps.values()):.4f}")
    print(f"ramp_researches = {sum(r.researches for r in ramps.values())}")
    print(f"ramp_phase_peak_ui = {max(r.peak for r in ramps.values()) / UI:.4f}")

    # STATISTICAL EYE
    grid = lane_model.statistical_eye(lane)
    left, right = grid.width(lane_model.TARGET_BER)
    low, high = grid.height(lane_model.TARGET_BER, lane.centre)
    print(f"eye_width_ui_1e12 = {(right - left) / UI:.4f}")
    print(f"eye_height_mv_1e12 = {1e3 * (high - low):.2f}")
    # the signal detect hits on every strobe at the eye centre while half the eye's height clears its threshold
    threshold = max(abs(value) for value in runs["sigdet"])
    print(f"sigdet_threshold_p_mv = {1e3 * runs['sigdet'][0]:.2f}")
    print(f"sigdet_threshold_n_mv = {1e3 * runs['sigdet'][1]:.2f}")
    print(f"sigdet_margin_mv_1e12 = {1e3 * ((high - low) / 2 - threshold):.2f}")
    worst_ber, worst_margin = lane_model.estimate_300ppm(lane, grid, offsets.values())
    print("# estimates assume: Gaussian random jitter and noise as printed, from .noise runs at this corner;"
          " PRBS-7's own ISI; every sampler at the worst mismatch sample's offset of the costlier sign;")
    print("# the clocks' spacing of the ring's worst mismatch sample; the loop's tracking error and ripple"
          " at +-300 ppm; no sampler noise, no supply ripple, no D2 jitter beyond the gap classes")
    print(f"ber_log10_300ppm = {np.log10(max(worst_ber, lane_model.BER_FLOOR)):.2f}")
    print(f"margin_ui_1e12 = {worst_margin / UI:.4f}")
    hold = lane_model.hold_1010(lane, worst_margin) if worst_margin > 0 else 0.0
    if worst_margin <= 0:
        print("# hold_1010_us is 0: the 1e-12 margin is spent before any hold")
    if hold is None:
        print(f"hold_1010_us = {1e6 * lane_model.HOLD_MAX * UI:.1f}")
        print("# hold_1010_us is a lower bound: no bit lost within the run")
    else:
        print(f"hold_1010_us = {1e6 * hold:.2f}")

    # PATTERN EYE, NO RANDOM TERMS
    bits = prbs7(TX_BITS)
    t0 = 2e-9
    time = np.arange(0.0, t0 + (TX_BITS + 4) * UI, 2e-12)
    width = lane_model.pattern_eye_width(lane, bits, t0, time, t0 + EYE_BITS * UI, time[-1] - 2 * UI)
    print(f"model_eye_width_ui = {width:.4f}")

    if corner == "tt":
        plot_model(grid, lane, workdir, corner)
    return lane, width, right - left


def plot_model(grid, lane, workdir, corner):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    phases = (grid.phases - lane.centre) / UI
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    levels = np.log10(np.clip(grid.ber, 1e-30, 1)).T
    shown = axes.contourf(phases, 1e3 * grid.thresholds, levels, levels=np.arange(-30, 1, 3), cmap="viridis")
    axes.contour(phases, 1e3 * grid.thresholds, levels, levels=[-12], colors="white", linewidths=1.2)
    figure.colorbar(shown, label="log10 BER")
    axes.set_xlabel("sampling phase from eye centre (UI)")
    axes.set_ylabel("threshold (mV)")
    axes.set_title(f"Statistical eye at the CTLE output, model at {corner}, boost {lane.code}", fontsize=10)
    figure.tight_layout()
    figure.savefig(workdir / f"model_eye_{corner}.png", dpi=100)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    tub_phases, tub = grid.bathtub(lane.pulses[lane.code].mean)
    axes.semilogy((tub_phases - lane.centre) / UI, np.clip(tub, 1e-30, 1))
    axes.axhline(1e-12, color="tab:red", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase from eye centre (UI)")
    axes.set_ylabel("BER")
    axes.set_title(f"Bathtub at the midpoint threshold, model at {corner}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(workdir / f"bathtub_{corner}.png", dpi=100)
    pyplot.close(figure)


def model_run():
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    runs = block_runs(header, netlist, workdir, vdd, corner)
    lane, _, eye_width = model_figures(runs, workdir, vdd, corner)
    start_up(lane, runs, header, netlist, workdir, vdd, corner, eye_width / 2)


# strobe phases of the power-on runs: bit 0's eye centre this many eighths of a UI after the reference's grid, so
# that the reference loop holds the signal detect's strobe (and the sampling phase met at the handover) that far
# before an eye centre; four eighths put it on a crossing
START_PHASES = 8


def start_up(lane, runs, header, netlist, workdir, vdd, corner, eye_half):
    """Power-on to data lock with the logic in Icarus on this corner's model, once at each of START_PHASES strobe
    phases: lock_time_us, the worst over them of the later of the logic's data-lock flag and the sampling phase
    settling within 0.1 UI of the model's lock point. The plant's signal detect hits where the level of this
    corner's pulse at the strobe's phase passes the sigdet's thresholds. A sample further than eye_half (half the
    statistical eye's width at 1e-12) from the eye centre counts as lost."""
    signal_detect = model_plant.SignalDetect(lane.pulses[lane.code], lane.centre, *runs["sigdet"])

    def power_on(step, seen):
        return logic.power_on(header, netlist, workdir / "logic" / f"phase{step}", vdd, seen, lane.detector,
                              lane.lock.phase, eye_half, signal_detect, step * UI / START_PHASES,
                              pushing=lane.ring_values.pushing)

    # the phases run side by side, each seeded with the training's ring runs (one that a phase still asks for is
    # made in that phase's own folder)
    done = side_by_side({f"power_on{step}": (lambda step=step: power_on(step, runs["seen"]))
                         for step in range(START_PHASES)}, workers=START_PHASES // 2)
    results = [done[f"power_on{step}"] for step in range(START_PHASES)]
    for step, result in enumerate(results):
        handover = result["handover_us"]
        print(f"# strobe {step}/{START_PHASES} UI before an eye centre in REF: handover at "
              f"{-1 if handover is None else handover:.3f} us, data lock flag "
              f"{-1 if result['data_lock_us'] is None else result['data_lock_us']:.3f} us, lock time "
              f"{-1 if result['lock_time_us'] is None else result['lock_time_us']:.3f} us, "
              f"{result['returns_to_ref']} returns to REF, state {result['state']} at the end")
    times = [each["lock_time_us"] for each in results]
    result = results[0]
    records = result["records"]
    print(f"logic_band = {result['band']}")
    print(f"logic_state = {result['state']}")
    print(f"logic_ring_runs = {result['ring_runs']}")
    print(f"data_lock_flag_us = {result['data_lock_us'] if result['data_lock_us'] is not None else -1:.3f}")
    final = [record["phase"] for record in records if record["t"] > records[-1]["t"] - 1e-6]
    print(f"phase_final_ui = {np.mean(final) / UI:.4f}")
    print(f"lock_point_ui = {lane.lock.phase / UI:.4f}")
    if corner == "tt":
        logic.trace_plot(records, workdir / f"training_{corner}.png",
                         f"Power-on, logic in the loop, model at {corner}, band {result['band']}", lane.lock.phase)
    unlocked = [step for step, value in enumerate(times) if value is None]
    if unlocked:
        # lock_time_us is not printed, so its row fails; the model's other figures stand
        print(f"# within {logic.POWER_ON_STOP * 1e6:.0f} us of power-on the model's data-lock flag did not hold to the"
              f" end with the phase within 0.1 UI of the lock point at strobe phases "
              f"{', '.join(f'{step}/{START_PHASES}' for step in unlocked)} UI: lock_time_us not printed")
        return
    print(f"lock_time_us = {max(times):.3f}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="lane.py", description="The lane's model and lane benches, and the held-vctrl sweep")
    parser.add_argument("mode", nargs="?", default="lane", choices=("lane", "open", "pdcurve", "model"))
    parser.add_argument("--ripple-vpp", type=float, default=RIPPLE_VPP, help="supply ripple, V peak to peak (lane)")
    parser.add_argument("--ripple-hz", type=float, default=RIPPLE_HZ, help="supply ripple frequency, Hz (lane)")
    parser.add_argument("--channel", type=Path, default=blocks.CHANNEL, help="channel netlist, subcircuit `channel` (lane)")
    parser.add_argument("--pdcurve", action="store_true",
                        help="the held-vctrl sweep beside the lane, from the same calibration and block runs (lane)")
    args = parser.parse_args(argv)
    if args.pdcurve and args.mode != "lane":
        parser.error("--pdcurve runs beside the lane mode alone")
    if args.mode not in ("lane", "open") and (args.ripple_vpp != RIPPLE_VPP or args.ripple_hz != RIPPLE_HZ
                                or args.channel != blocks.CHANNEL):
        parser.error("ripple and channel options apply to the lane mode alone")
    if not (0 <= args.ripple_vpp < 0.2 and args.ripple_hz > 0):
        parser.error("the ripple must be 0 to 0.2 V peak to peak at a positive frequency")
    if not args.channel.is_file():
        raise FileNotFoundError(args.channel)
    return args


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    if args.mode in ("lane", "open"):
        lane_run((args.ripple_vpp, args.ripple_hz), args.channel.resolve(), pumping=args.mode == "lane",
                 pdcurve=args.pdcurve)
    else:
        {"pdcurve": pdcurve_run, "model": model_run}[args.mode]()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, FileNotFoundError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
