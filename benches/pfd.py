#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from octet import lanetiming, pd, ring, spice  # noqa: E402
from octet.ring import C_SIGDET  # noqa: E402
from octet.wave import crossings, read_wrdata  # noqa: E402

UI = 500e-12
PERIOD = 8 * UI
T_CLOCK = 1e-9                 # port c0 first rises here
T_EDGE = 50e-12                # source edges
T_WD_GUESS = 550e-12           # d2c edge after its window clock, before the calibration run (D1 falls 0.5-1.1 ns after it)
GROUP = 4                      # bits a group: one qualified D1 falling edge at its third bit
SWEEP = [k * 25e-12 for k in range(-10, 11)]   # +-0.5 UI: inside the orphan limit's L everywhere
DEAD_BAND = 10e-12             # offsets this close to 0 are not judged for sign
FIT_SPAN = 0.2 * UI
STEP, MAX_STEP = 5e-12, 20e-12
LIMIT_BAND = (0.5, 0.7)        # UI, the orphan limit's L
REF_SKEW = 250e-12
REF_SHIFTS = [-100e-12, -200e-12, -100e-12, 100e-12, 200e-12, -150e-12, 150e-12]


def pwl(name, node, changes, initial, vdd):
    """PWL source of 0/vdd levels: `changes` is [(time, level)], each edge T_EDGE long, centred on its time."""
    points = [(0.0, initial)]
    for when, level in sorted(changes):
        if level == points[-1][1]:
            continue
        points += [(when - T_EDGE / 2, points[-1][1]), (when + T_EDGE / 2, level)]
    text = " ".join(f"{t * 1e12:.3f}p {vdd * level:g}" for t, level in points)
    return f"{name} {node} 0 PWL({text})"


def stream_changes(bits, start, offsets=None):
    """Levels of a bit stream as (time, level) changes: bit n from start + n UI (+ its group's offset)."""
    changes = []
    for n, bit in enumerate(bits):
        shift = 0.0 if offsets is None else offsets[n // GROUP]
        changes.append((start + n * UI + shift, bit))
    return changes


def groups_plan(sweep):
    """Group kinds in run order: (kind, nominal D2 offset)."""
    plan = [("pair", 0.0), ("pair", 0.0), ("quiet", 0.0)]
    plan += [("pair", offset) for offset in sweep[: len(sweep) // 2]]
    # D1 ends low after orphan_d1, so orphan_d2 has no D1 edge; masked follows a low D1, so its only falling
    # edge ends a one-bit run, and D2 has none there, as the lane's one-shot gives none unarmed. Each orphan's
    # doublet ends about 1.3 UI after its edge, inside its own group's charge window
    plan += [("orphan_d1", 0.0), ("orphan_d2", 0.0), ("masked", 0.0), ("quiet", 0.0)]
    plan += [("pair", offset) for offset in sweep[len(sweep) // 2:]]
    plan += [("quiet", 0.0)]
    return plan


def group_bits(kind):
    """(D1 bits, D2 bits) of one group."""
    return {"pair": ([1, 1, 0, 0], [1, 1, 0, 0]),
            "quiet": ([1, 1, 1, 1], [1, 1, 1, 1]),
            "orphan_d1": ([1, 1, 0, 0], [1, 1, 1, 1]),
            "orphan_d2": ([0, 0, 0, 0], [1, 1, 0, 0]),
            "masked": ([0, 1, 0, 0], [0, 0, 0, 0])}[kind]


def clock_lines(vdd):
    """Ports c(k) and co(k) as the lane gives them: converter-like output pair, lane loads."""
    lines = []
    for k in range(8):
        for port, shift, load in ((f"c{k}", 0.0, 3e-15), (f"co{k}", UI / 2, 13e-15)):
            start = T_CLOCK + k * UI + shift - T_EDGE / 2
            lines += [f"Vs{port} s{port} 0 PULSE(0 {vdd} {start * 1e12:.3f}p 50p 50p {(PERIOD / 2 - T_EDGE) * 1e12:.3f}p "
                      f"{PERIOD * 1e12:.3f}p)",
                      f"Xa{port} s{port} a{port} vdds 0 benv wp=0.6u wn=0.6u",
                      f"Xb{port} a{port} {port} vdds 0 benv wp=2u wn=1u",
                      f"Cl{port} {port} 0 {load:g}"]
    # the lane's Co3 (port co2) also drives the sigdet's clkbuf
    lines += ["Xcbo3 co2 cbo3 vdds 0 clkbuf", f"Ccbo3 cbo3 0 {C_SIGDET:g}"]
    return lines


BENV = """.subckt benv a y vdd vss wp=1u wn=0.5u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends benv"""

PUMP = """Xbias ib_ctle ib_lim ib_cp ib_rb vdd 0 ibias
* the ring's bias lines at its lock band and vctrl: vbn times the PFD's orphan limit
Xrb vctl_ring {band_nodes} vbn vbp ib_rb vdd 0 replica_bias
Vrb vctl_src 0 {vctrl_ring}
Rrb vctl_src vctl_ring 1k
Xcp up upb dn dnb cp_en preset vctrl ib_cp vdd 0 cpump
Xlpf vctrl 0 lpf
* vctrl held at VDD/2; i(vh) is the pump's charge current, positive UP
Rh vctrl vh 1
Vh vh 0 {vdd/2}"""

VECTORS = ("d1", "d2", "pa", "pb", "pmaskb", "up", "dn", "mask", "armn", "d2c", "c1")


def pump_lines(bias):
    """The pump and filter held at VDD/2, the bias cell, and the ring's replica bias at bias = (band, vctrl)."""
    band, vctrl = bias
    levels = ring.band_bits(band)
    nodes = " ".join(f"band{4 - k}" for k in range(5))
    lines = [PUMP.replace("{band_nodes}", nodes).replace("{vctrl_ring}", f"{vctrl:.6f}")]
    lines += [f"Rc_band{4 - k} {'vdd' if levels[k] else '0'} band{4 - k} 1k" for k in range(5)]
    return "\n".join(lines)


def data_deck(header, netlist, vdd, plan, t_d2, data_name, bias, q_delay):
    d1_bits, d2_bits = [], []
    for kind, _ in plan:
        bits1, bits2 = group_bits(kind)
        d1_bits += bits1
        d2_bits += bits2
    offsets = [offset for _, offset in plan]
    nbits = len(d1_bits)
    lines = ["pfd bench: re-serialiser, pdmux, pfd, pump in DATA mode, D2 swept against D1",
             spice.include_lines(header, netlist), BENV,
             "Vdd vdd 0 {vdd}", "Vdds vdds 0 {vdd}"]
    lines += ["* SIXTEEN CLOCKS"] + clock_lines(vdd)
    # q(i) holds bit n from q_delay (the lane's, at the corner) after its sampler clock C(n), which is port c(n-1)
    lines.append(f"* BITS: sampler-like inverter, changes {q_delay * 1e12:.0f} ps after its clock")
    for i in range(8):
        changes = [(T_CLOCK + (n - 1) * UI + q_delay, 1 - d1_bits[n]) for n in range(i, nbits, 8)]
        initial = 1 - d1_bits[i]
        lines += [pwl(f"Vq{i}", f"sq{i}", [(t, v) for t, v in changes if t > T_EDGE], initial, vdd),
                  f"Xq{i} sq{i} q{i} vdds 0 benv wp=0.6u wn=0.3u", f"Clq{i} q{i} 0 5f"]
    lines.append("* D2 INTO THE COPY PORT: converter-like pair, each group shifted by its offset")
    changes = stream_changes(d2_bits, T_CLOCK + UI + t_d2, offsets)
    lines += [pwl("Vd2", "sd2", changes[1:], d2_bits[0], vdd),
              "Xd2a sd2 ad2 vdds 0 benv wp=0.6u wn=0.6u", "Xd2b ad2 d2c vdds 0 benv wp=2u wn=1u"]
    lines += ["* CONTROLS THROUGH 1 kohm",
              "Vc_sel src_sel 0 {vdd}", "Rc_sel src_sel sel 1k",
              "Vc_rst src_rst 0 0", "Rc_rst src_rst pfd_rst 1k",
              "Vc_en src_en 0 {vdd}", "Rc_en src_en cp_en 1k",
              "Vc_pre src_pre 0 0", "Rc_pre src_pre preset 1k",
              "Vc_ref src_ref 0 {vdd}", "Rc_ref src_ref ref 1k",
              "Vc_c0b src_c0b 0 {vdd}", "Rc_c0b src_c0b c0b 1k"]
    lines += ["* DUT",
              "Xr q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 co0 co1 co2 co3 co4 co5 co6 co7 d2c d1 d2 mask armn "
              "vdd 0 reser",
              "Carmn armn 0 5f  ; the one-shot's arm latch and wire",
              "Xmux ref c0b d2 d1 mask sel pfd_rst pa pb pmaskb pclr vdd 0 pdmux",
              "Xpfd pa pb pmaskb pclr sel vbn up upb dn dnb vdd 0 pfd", pump_lines(bias)]
    tstop = T_CLOCK + (nbits + 6) * UI        # D1 falls up to 1.1 ns after its clock at ss, and a window reaches 2 UI past
    lines += [".options rshunt=1e12", f".tran {STEP:g} {tstop:g} 0 {MAX_STEP:g}", ".control", "run",
              f"wrdata {data_name} " + " ".join(f"v({v})" for v in VECTORS) + " i(vh)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ref_deck(header, netlist, vdd, data_name, bias):
    """REF mode: REF through 50 ohm against the C0 copy, one cycle at each of REF_SHIFTS."""
    lines = ["pfd bench, REF mode: REF against the C0 copy, no clear",
             spice.include_lines(header, netlist), BENV,
             "Vdd vdd 0 {vdd}", "Vdds vdds 0 {vdd}",
             f"Vsc0 sc0 0 PULSE(0 {vdd} {(T_CLOCK - T_EDGE / 2) * 1e12:.3f}p 50p 50p "
             f"{(PERIOD / 2 - T_EDGE) * 1e12:.3f}p {PERIOD * 1e12:.3f}p)",
             "Xac0 sc0 ac0 vdds 0 benv wp=0.6u wn=0.6u", "Xbc0 ac0 c0 vdds 0 benv wp=2u wn=1u", "Cl0 c0 0 13f",
             "Xcb0 c0 c0b vdd 0 clkbuf"]
    # REF falls near the C0 copy's fall at the PFD: c0 falls at T_CLOCK + PERIOD/2, the buffer and the
    # converter-like pair add about REF_SKEW; the measured offsets decide the sign of each cycle
    changes = []
    for cycle, shift in enumerate(REF_SHIFTS):
        fall = T_CLOCK + PERIOD / 2 + cycle * PERIOD + REF_SKEW + shift
        changes += [(fall - PERIOD / 2, 1), (fall, 0)]
    lines += [pwl("Vref", "srefx", [(t, v) for t, v in changes if t > T_EDGE], 0, vdd), "Rref srefx ref 50"]
    lines += ["Vc_sel src_sel 0 0", "Rc_sel src_sel sel 1k",
              "Vc_rst src_rst 0 0", "Rc_rst src_rst pfd_rst 1k",
              "Vc_en src_en 0 {vdd}", "Rc_en src_en cp_en 1k",
              "Vc_pre src_pre 0 0", "Rc_pre src_pre preset 1k",
              "Vc_d src_d 0 {vdd}", "Rc_d1 src_d d1 1k", "Rc_d2 src_d d2 1k",
              "Vc_m src_m 0 0", "Rc_m src_m mask 1k",
              "Xmux ref c0b d2 d1 mask sel pfd_rst pa pb pmaskb pclr vdd 0 pdmux",
              "Xpfd pa pb pmaskb pclr sel vbn up upb dn dnb vdd 0 pfd", pump_lines(bias)]
    tstop = T_CLOCK + (len(REF_SHIFTS) + 2) * PERIOD
    names = ("pa", "pb", "up", "dn")
    lines += [".options rshunt=1e12", f".tran {STEP:g} {tstop:g} 0 {MAX_STEP:g}", ".control", "run",
              f"wrdata {data_name} " + " ".join(f"v({v})" for v in names) + " i(vh)", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def slot_time(n):
    """Window clock of bit n (port c(n+1) rising)."""
    return T_CLOCK + (n + 1) * UI


def group_edges(waves, vdd, plan, d1_delay):
    """D1 and D2 falling times at the reser outputs, one or none a group (None where absent)."""
    time = waves["time"]
    f1 = crossings(time, waves["d1"], vdd / 2, "fall")
    f2 = crossings(time, waves["d2"], vdd / 2, "fall")
    result = []
    for g, _ in enumerate(plan):
        centre = slot_time(GROUP * g + 2) + d1_delay
        lo, hi = centre - UI, centre + UI
        e1 = f1[(f1 > lo) & (f1 < hi)]
        e2 = f2[(f2 > lo) & (f2 < hi)]
        if e1.size > 1 or e2.size > 1:
            raise ValueError(f"group {g}: more than one falling edge of D1 or D2")
        result.append((centre, e1[0] if e1.size else None, e2[0] if e2.size else None))
    return result


def charge_windows(edges):
    """Each group's charge window: from 1 UI before its D1 edge's expected time to 3 UI after it, since an
    orphan's doublet ends up to 2.3 UI after that time (ss) and the next group's edges come 3.5 UI after it at
    the earliest (D2 half a UI early)."""
    return [(centre - 1.0 * UI, centre + 3.0 * UI) for centre, _, _ in edges]


def run_data(header, netlist, workdir, vdd, plan, t_d2, name, bias, q_delay):
    spice.run(data_deck(header, netlist, vdd, plan, t_d2, f"{name}.txt", bias, q_delay), workdir, name)
    names = [v.replace("xpfd.", "") for v in VECTORS] + ["ivh"]
    return read_wrdata(workdir / f"{name}.txt", names)


def main():
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    _, q_delay = lanetiming.corner_figures(corner)
    band, vctrl, frequency, _, _ = ring.calibrate(header, netlist, workdir / "ring", vdd)
    bias = (band, vctrl)
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"ring_mhz = {frequency / 1e6:.3f}")
    print(f"q_delay_ps = {q_delay * 1e12:.1f}")

    # CALIBRATION: D2 at the guessed t_wd, four pairs; the main run moves D2 onto D1
    plan = [("pair", 0.0)] * 4
    waves = run_data(header, netlist, workdir, vdd, plan, T_WD_GUESS, "calibrate", bias, q_delay)
    f1 = crossings(waves["time"], waves["d1"], vdd / 2, "fall")
    if f1.size < 3:
        raise ValueError("D1 does not fall in the calibration run")
    d1_delay = float(np.median([t - slot_time(GROUP * round((t - T_CLOCK - 5 * UI) / (GROUP * UI)) + 2)
                                for t in f1[1:]]))
    edges = group_edges(waves, vdd, plan, d1_delay)[1:]
    if any(e1 is None or e2 is None for _, e1, e2 in edges):
        raise ValueError("calibration: a D1 or D2 edge is missing")
    skew = float(np.mean([e2 - e1 for _, e1, e2 in edges]))
    t_d2 = T_WD_GUESS - skew
    print(f"d1_delay_ps = {d1_delay * 1e12:.2f}")
    print(f"d2_calibration_skew_ps = {skew * 1e12:.2f}")

    # MAIN RUN
    plan = groups_plan(SWEEP)
    waves = run_data(header, netlist, workdir, vdd, plan, t_d2, "sweep", bias, q_delay)
    time, ivh = waves["time"], waves["ivh"]
    edges = group_edges(waves, vdd, plan, d1_delay)
    windows = charge_windows(edges)
    quiet = [g for g, (kind, _) in enumerate(plan) if kind == "quiet"]
    baseline = np.mean([pd.charge(time, ivh, *windows[g]) / (4 * UI) for g in quiet])
    charges = [pd.charge(time, ivh, *windows[g], baseline) for g in range(len(plan))]
    print(f"baseline_na = {baseline * 1e9:.3f}")

    offsets, pair_q = [], []
    print("offset_ps charge_fc   (D2 against D1, positive charge is UP)")
    for g, (kind, _) in enumerate(plan[3:], start=3):
        if kind != "pair":
            continue
        _, e1, e2 = edges[g]
        if e1 is None or e2 is None:
            raise ValueError(f"group {g}: a D1 or D2 edge is missing")
        offsets.append(e2 - e1)
        pair_q.append(charges[g])
        print(f"{(e2 - e1) * 1e12:9.2f} {charges[g] * 1e15:9.4f}")
    failures = []
    try:
        result = pd.curve(offsets, pair_q, DEAD_BAND, FIT_SPAN)
        if result.gain <= 0:
            raise ValueError(f"detector gain {result.gain:g} A is not positive")
    except ValueError as error:
        failures.append(f"charge curve: {error}")
        result = None
    if result is not None:
        print(f"zero_ps = {result.zero * 1e12:.2f}")
        print(f"zero_abs_ps = {abs(result.zero) * 1e12:.2f}")
        print(f"gain_ua = {result.gain * 1e6:.3f}")
        print(f"sign_range_ui = {result.sign_range / UI:.3f}")
        print(f"monotonic_range_ui = {result.monotonic_range / UI:.3f}")
        print(f"wrong_sign_width_ui = {result.wrong_sign_width / UI:.3f}")
        try:
            orphan_limit(waves, vdd, plan, edges, charges, result.gain)
        except ValueError as error:
            failures.append(f"orphan limit: {error}")
        masked = [charges[g] for g, (kind, _) in enumerate(plan) if kind == "masked"]
        print(f"masked_ui = {max(abs(q) for q in masked) / (result.gain * UI):.3f}")

    try:
        counts(waves, vdd, plan, edges)
        timing(waves, vdd, plan, edges)
    except ValueError as error:
        failures.append(f"timing: {error}")
    try:
        ref_mode(header, netlist, workdir, vdd, bias)
    except ValueError as error:
        failures.append(f"REF mode: {error}")
    if failures:
        raise ValueError("; ".join(failures))


def orphan_limit(waves, vdd, plan, edges, charges, gain):
    """Each orphan's lone pulse (L) and the doublet's opposite pulse, and its net charge against Icp L."""
    time = waves["time"]
    up_pulses, dn_pulses = pd.pulses(time, waves["up"], vdd / 2), pd.pulses(time, waves["dn"], vdd / 2)
    widths, shares = {}, {}
    for g, (kind, _) in enumerate(plan):
        if kind not in ("orphan_d1", "orphan_d2"):
            continue
        centre = edges[g][0]
        lone, other = (dn_pulses, up_pulses) if kind == "orphan_d1" else (up_pulses, dn_pulses)
        lone = [p for p in lone if centre - UI < p[0] < centre + UI]
        other = [p for p in other if centre - UI < p[0] < centre + 3 * UI]
        if len(lone) != 1 or len(other) != 1:
            raise ValueError(f"{kind}: {len(lone)} lone and {len(other)} doublet pulses, one of each expected")
        width = lone[0][1] - lone[0][0]
        doublet = other[0][1] - other[0][0]
        widths[kind] = width
        shares[kind] = abs(charges[g]) / (gain * width)
        print(f"{kind}_lone_ui = {width / UI:.3f}")
        print(f"{kind}_doublet_ui = {doublet / UI:.3f}")
        print(f"{kind}_doublet_gap_ps = {(other[0][0] - lone[0][1]) * 1e12:.1f}")
        print(f"{kind}_net_fc = {charges[g] * 1e15:.4f}")
        print(f"{kind}_charge_pct = {100 * shares[kind]:.2f}")
    print(f"limit_ui = {pd.farthest_from([width / UI for width in widths.values()], sum(LIMIT_BAND) / 2):.3f}")
    print(f"orphan_charge_pct = {100 * max(shares.values()):.2f}")


def counts(waves, vdd, plan, edges):
    """D1 edges the PFD can see (pmaskb high) and D2 edges, over the groups after the first two."""
    time = waves["time"]
    start = edges[2][0] - 2 * UI
    d1 = crossings(time, waves["pb"], vdd / 2, "fall")
    d1 = d1[d1 > start]
    armed = d1[np.interp(d1, time, waves["pmaskb"]) > vdd / 2]
    d2 = crossings(time, waves["pa"], vdd / 2, "fall")
    d2 = d2[d2 > start]
    print(f"qualified_d1_edges = {armed.size}")
    print(f"qualified_d2_edges = {d2.size}")
    print(f"qualified_count_difference = {abs(armed.size - d2.size)}")


def timing(waves, vdd, plan, edges):
    time = waves["time"]
    falls_a = crossings(time, waves["pa"], vdd / 2, "fall")
    falls_b = crossings(time, waves["pb"], vdd / 2, "fall")
    rises_up = crossings(time, waves["up"], vdd / 2, "rise")
    rises_dn = crossings(time, waves["dn"], vdd / 2, "rise")
    # the leading input of each pair (or an orphan) sets its output alone
    lead_a, lead_b = [], []
    for g, (kind, _) in enumerate(plan[3:], start=3):
        _, e1, e2 = edges[g]
        if kind == "orphan_d2" or (kind == "pair" and e2 < e1 - 0.1 * UI):
            lead_a.append(e2)
        if kind == "orphan_d1" or (kind == "pair" and e1 < e2 - 0.1 * UI):
            lead_b.append(e1)
    pa_edges = [falls_a[np.argmin(np.abs(falls_a - t))] for t in lead_a]
    pb_edges = [falls_b[np.argmin(np.abs(falls_b - t))] for t in lead_b]
    to_up = pd.delays(pa_edges, rises_up, UI / 2)
    to_dn = pd.delays(pb_edges, rises_dn, UI / 2)
    if to_up.size < 2 or to_dn.size < 2:
        raise ValueError("fewer than two leading PFD input edges gave UP or DN")
    print(f"leading_edges_without_output = {len(pa_edges) + len(pb_edges) - to_up.size - to_dn.size}")
    print(f"edge_to_up_ps = {to_up.max() * 1e12:.2f}")
    print(f"edge_to_dn_ps = {to_dn.max() * 1e12:.2f}")
    print(f"edge_to_pump_ps = {max(to_up.max(), to_dn.max()) * 1e12:.2f}")
    print(f"latency_mismatch_ps = {abs(np.median(to_up) - np.median(to_dn)) * 1e12:.2f}")

    # both outputs on together for pairs within 0.1 UI
    overlaps = []
    up_pulses, dn_pulses = pd.pulses(time, waves["up"], vdd / 2), pd.pulses(time, waves["dn"], vdd / 2)
    for g, (kind, _) in enumerate(plan[3:], start=3):
        _, e1, e2 = edges[g]
        if kind != "pair" or abs(e2 - e1) > 0.1 * UI:
            continue
        # an output rises 0.3-0.55 UI after its edge at the re-serialiser (pdmux and PFD; ss the slowest)
        u = [p for p in up_pulses if 0 < p[0] - e2 < UI]
        d = [p for p in dn_pulses if 0 < p[0] - e1 < UI]
        if len(u) != 1 or len(d) != 1:
            raise ValueError(f"group {g}: {len(u)} UP and {len(d)} DN pulses for a pair")
        overlaps.append(min(u[0][1], d[0][1]) - max(u[0][0], d[0][0]))
    if not overlaps:
        raise ValueError("no pair within 0.1 UI to measure the reset")
    print(f"reset_ps = {np.median(overlaps) * 1e12:.2f}")
    longest = max([f - r for r, f in up_pulses + dn_pulses if r > edges[2][0] - 2 * UI])
    print(f"longest_pulse_ui = {longest / UI:.3f}")


def ref_mode(header, netlist, workdir, vdd, bias):
    deck, names = ref_deck(header, netlist, vdd, "ref.txt", bias)
    spice.run(deck, workdir, "ref")
    ref = read_wrdata(workdir / "ref.txt", list(names) + ["ivh"])
    t = ref["time"]
    fa = crossings(t, ref["pa"], vdd / 2, "fall")
    fb = crossings(t, ref["pb"], vdd / 2, "fall")
    lead_q, lag_q, lead_t, lag_t = [], [], [], []
    for fall in fb[1:]:
        if fall + PERIOD / 2 > t[-1]:
            break
        a = fa[np.argmin(np.abs(fa - fall))]
        if abs(a - fall) > UI:
            continue
        q = pd.charge(t, ref["ivh"], fall - PERIOD / 2, fall + PERIOD / 2)
        if a < fall:
            lead_q.append(q)
            lead_t.append(fall - a)
        else:
            lag_q.append(q)
            lag_t.append(a - fall)
    if len(lead_q) < 2 or len(lag_q) < 2:
        raise ValueError(f"REF mode: {len(lead_q)} cycles with REF leading, {len(lag_q)} lagging")
    ups = len(pd.pulses(t, ref["up"], vdd / 2))
    dns = len(pd.pulses(t, ref["dn"], vdd / 2))
    print(f"ref_lead_charge_fc = {np.mean(lead_q) * 1e15:.3f}")
    print(f"ref_lag_charge_fc = {np.mean(lag_q) * 1e15:.3f}")
    print(f"ref_up_pulses = {ups}")
    print(f"ref_dn_pulses = {dns}")
    gain = (np.sum(lead_q) - np.sum(lag_q)) / (np.sum(lead_t) + np.sum(lag_t))
    print(f"ref_gain_ua = {gain * 1e6:.3f}")
    if not (min(lead_q) > 0 > max(lag_q)):
        raise ValueError("REF mode: a cycle pumps the wrong way")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, FileNotFoundError, OSError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
