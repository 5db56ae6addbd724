#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from octet import delay, lanetiming, ring, spice, tx  # noqa: E402
from octet.prbs import prbs7  # noqa: E402
from octet.wave import crossings, read_wrdata  # noqa: E402

UI = delay.UI
BOOST = 2                      # the lane's fixed CTLE code
T0 = 2e-9
TAIL_BITS = 8
PRINT_STEP = 5e-12
MAX_STEP = 20e-12
C_W8 = 5e-15                   # the D2 driver copy's enable gates and wire behind the window gate, estimated
C_PORT = 25e-15                # the rest of a sampling clock's load in the lane: sampler, window delay, clkbuf
STAGES = ("lim", "x", "oneshot", "stage1", "stage2", "stage3", "d2")
# Window after the previous element in which an edge is taken as this one's. The next falling edge of the
# input comes at least 2 UI after a qualified one, so its edges fall outside; the one-shot fires within a
# gate delay or two of x, so a one-bit-run edge's unfired one-shot cannot borrow the next edge's pulse.
WINDOWS = {"lim": 2 * UI, "x": 2 * UI, "oneshot": 1.2 * UI, "stage1": 1.2 * UI, "stage2": 1.2 * UI,
           "stage3": 1.2 * UI, "d2": 2 * UI}
LEVELS = {"x": "half", "d2": "half"}    # CMOS nodes cross VDD/2, differential ones 0
FRONT_BITS = 40                # the front-end run that finds the CTLE output's latency
FLUSH = 8e-9                   # channel and replica path after the last bit


def pattern():
    """Periodic 110, 1100, 11110000, then PRBS-7, between runs of 0s."""
    parts = ["0000", "11110000", "110" * 5, "0", "1100" * 4, "11110000" * 3, "0", "10" * 4, "0", "0100" * 3, "0"]
    bits = [int(c) for c in "".join(parts)]
    bits += list(prbs7(127))
    bits += [0] * TAIL_BITS
    return np.array(bits, dtype=np.uint8)


def front_lines(bits, band, vctrl, t0=T0):
    """Transmitter, channel, pads, termination, bias, CTLE and limiter as in the lane, with the control bits."""
    band_bits = ring.band_bits(band)
    lines = ["* SUPPLY", "Vdd vdd 0 {vdd}", "* BENCH TRANSMITTER AND CHANNEL",
             "\n".join(tx.source_lines(bits, t0, names=("Vtxp", "Vtxn"), nodes=("emfp", "emfn"), ground="0")),
             "Rtxp emfp txp 50", "Rtxn emfn txn 50", "Xchannel txp txn padp padn 0 channel",
             "* CONTROL: band and boost bits from logic outputs, vctrl from the loop filter's node"]
    controls = {f"band{4 - k}": band_bits[k] for k in range(5)}
    controls.update(b1=(BOOST >> 1) & 1, b0=BOOST & 1)
    for name, level in controls.items():
        lines.append(f"Rc_{name} {'vdd' if level else '0'} {name} 1k")
    lines += [f"Vctrl vctrl_src 0 {vctrl:.6f}", "Rctrl vctrl_src vctrl 1k",
              "* FRONT END AS IN THE LANE",
              "Xpadp padp inp vdd 0 rx_pad", "Xpadn padn inn vdd 0 rx_pad", "Xterm inp inn vcm vdd 0 rx_term",
              "Xbias ib_ctle ib_lim ib_cp ib_rb vdd 0 ibias",
              "XLcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
              "Xctle inp inn outp outn b1 b0 ib_ctle vdd 0 ctle", "Xlim outp outn limp limn ib_lim vdd 0 limiter"]
    return lines


def first_eye_centre(header, netlist, workdir, vdd, band, vctrl, bits):
    """Eye centre of bit 0 at the CTLE output: the median latency of the first FRONT_BITS bits' crossings from
    their launch, plus half a UI (a front-end run of its own)."""
    head = np.asarray(bits[:FRONT_BITS])
    lines = ["front end alone: the CTLE output's latency", spice.include_lines(header, netlist, ROOT / "channel/channel.spice")]
    lines += [line.replace("{vdd}", f"{vdd}") for line in front_lines(head, band, vctrl)]
    lines += [".control", f"tran {PRINT_STEP:g} {T0 + head.size * UI + FLUSH:g} 0 {MAX_STEP:g}",
              "wrdata front.txt v(outp)-v(outn)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", workdir, "front")
    waves = read_wrdata(workdir / "front.txt", ["ctle"])
    falls = crossings(waves["time"], waves["ctle"], 0.0, "fall")
    received = delay.match_input(head, T0, falls)
    latency = np.median([when - (T0 + index * UI) for index, when in received.items()])
    return float(T0 + latency + UI / 2)


def delay_deck(header, netlist, vdd, band, vctrl, bits, arm):
    """The delay deck; arm = (eye centre of bit 0 at the CTLE output, aperture, q delay, the clock pair's delay)
    places the sampling clocks and decided bits that drive the re-serialiser's arm logic as the lane's do."""
    centre, aperture, q_delay, pair = arm
    tstop = T0 + len(bits) * UI + FLUSH
    lines = [f"replica delay, periodic patterns and PRBS-7 through pads, channel, ctle, limiter; band {band}",
             spice.include_lines(header, netlist, ROOT / "analog/replica_delay.spice", ROOT / "channel/channel.spice")]
    add = lines.append
    lines += [line.replace("{vdd}", f"{vdd}") for line in front_lines(bits, band, vctrl)]

    add("* SAMPLING CLOCKS AND DECIDED BITS AS THE LANE GIVES THEM: the arm logic's port c(k) is C(k+1)")
    rises = [rise - pair for rise in lanetiming.clock_rises(centre, aperture)]
    lines += lanetiming.clock_lines(rises[1:] + [rises[0] + lanetiming.PERIOD], vdd, load=C_PORT)
    lines += lanetiming.bit_lines(bits, centre, aperture, q_delay, vdd)
    add("Xarm q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 armn vdd 0 reser_arm")

    add("* REPLICA BIAS AND DELAY; D2 CONVERTER LOADED BY THE RE-SERIALISER'S D2 WINDOW GATE")
    add(f"Xrb vctrl {' '.join(f'band{4 - k}' for k in range(5))} vbn vbp ib_rb vdd 0 replica_bias")
    add("Xdly limp limn armn vbn vbp d2c vdd 0 replica_delay")
    add("Xw8 d2c 0 w8 vdd 0 reser_nor2")
    add(f"Cw8 w8 0 {C_W8:g}")

    vectors = ["v(outp)-v(outn)", "v(limp)-v(limn)", "v(xdly.x)", "v(xdly.f)-v(xdly.fb)",
               "v(xdly.a1p)-v(xdly.a1n)", "v(xdly.a2p)-v(xdly.a2n)", "v(xdly.a3p)-v(xdly.a3n)", "v(d2c)",
               "v(armn)", "v(c0)"]
    names = ["ctle", "lim", "x", "oneshot", "stage1", "stage2", "stage3", "d2", "armn", "c0"]
    add(".control")
    add(f"tran {PRINT_STEP:g} {tstop:g} 0 {MAX_STEP:g}")
    add("wrdata delay.txt " + " ".join(vectors))
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n", names


def chain_path(vdd):
    return [(name, vdd / 2 if LEVELS.get(name) == "half" else 0.0, WINDOWS[name]) for name in STAGES]


def clock_lag(waves, vdd, centre, aperture):
    """Port c0's measured rise after its intended time (C1's: eye centre of bit 1 less the aperture), median."""
    rises = crossings(waves["time"], waves["c0"], vdd / 2, "rise")
    intended = centre + UI - aperture
    lags = (rises - intended) % lanetiming.PERIOD
    lags = np.where(lags > lanetiming.PERIOD / 2, lags - lanetiming.PERIOD, lags)
    if rises.size < 2:
        raise ValueError("port c0 does not rise")
    return float(np.median(lags))


def arm_margins(waves, vdd, bits, lag):
    """Smallest time from the arm's last change to a falling edge at the one-shot's input x, and from the edge to
    the arm's next change, over every falling edge of the pattern, each corrected for the bench clocks' lag
    (clocks late by lag put the windows late by lag)."""
    time = waves["time"]
    x_falls = crossings(time, waves["x"], vdd / 2, "fall")
    changes = np.sort(np.concatenate([crossings(time, waves["armn"], vdd / 2, "rise"),
                                      crossings(time, waves["armn"], vdd / 2, "fall")]))
    before, after = lanetiming.window_margins(x_falls, changes)
    before, after = before + lag, after - lag
    if np.all(np.isnan(before)) or np.all(np.isnan(after)):
        raise ValueError("the arm does not change near any edge at the one-shot")
    return float(np.nanmin(before)), float(np.nanmin(after)), x_falls.size


def one_bit_fires(waves, vdd, bits):
    """Falling edges that end a one-bit run and still reach the one-shot's output, and how many such edges."""
    time = waves["time"]
    received = delay.match_input(bits, T0, crossings(time, waves["ctle"], 0.0, "fall"))
    path = chain_path(vdd)[:3]                      # lim, x, oneshot
    falls = [(name, crossings(time, waves[name], level, "fall"), window) for name, level, window in path]
    single = [k for k, ones, _ in delay.falling_edges(bits) if ones == 1]
    fired = sum(1 for k in single if np.isfinite(delay.trace(received[k], falls)["oneshot"]))
    return fired, len(single)


def main():
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    aperture, q_delay = lanetiming.corner_figures(corner)

    band, vctrl, frequency, kvco, _ = ring.calibrate(header, netlist, workdir / "ring", vdd)
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"ring_mhz = {frequency / 1e6:.3f}")
    print(f"{'kvco_typed' if ring.corner_kvco() else 'kvco'}_mhz_per_v = {kvco / 1e6:.2f}")

    bits = pattern()
    centre = first_eye_centre(header, netlist, workdir, vdd, band, vctrl, bits)
    print(f"eye_centre_bit0_ns = {1e9 * centre:.4f}")
    pair = lanetiming.pair_delay(header, netlist, workdir, vdd, C_PORT)
    print(f"clock_pair_delay_ps = {1e12 * pair:.1f}")
    deck, names = delay_deck(header, netlist, vdd, band, vctrl, bits, (centre, aperture, q_delay, pair))
    spice.run(deck, workdir, "delay")
    waves = read_wrdata(workdir / "delay.txt", names)

    # ARM: one decision for both detector inputs
    lag = clock_lag(waves, vdd, centre, aperture)
    print(f"bench_clock_lag_ps = {1e12 * lag:.1f}")
    before, after, edges = arm_margins(waves, vdd, bits, lag)
    print(f"arm_edges = {edges}")
    print(f"arm_before_min_ui = {before / UI:.3f}")
    print(f"arm_after_min_ui = {after / UI:.3f}")
    print(f"arm_margin_min_ui = {min(before, after) / UI:.3f}")
    fired, single = one_bit_fires(waves, vdd, bits)
    print(f"one_bit_edges = {single}")
    print(f"one_bit_fired = {fired}")

    table = delay.edge_table(waves["time"], waves, bits, T0, "ctle", chain_path(vdd))
    classes = np.array([gap for gap, _ in table])
    d2 = np.array([times["d2"] - times["ctle"] for _, times in table])
    missing = int(np.count_nonzero(~np.isfinite(d2)))
    print(f"qualified_edges = {len(table)}")
    print(f"d2_edges_missing = {missing}")

    chain = np.array([times["stage3"] - times["oneshot"] for _, times in table])
    means = delay.class_means(chain, classes)
    for gap, value in means.items():
        print(f"delay_gap{gap}_ps = {1e12 * value:.1f}")
    print(f"input_delay_ps = {1e12 * delay.farthest(means):.1f}")
    for first, second in zip(("ctle",) + STAGES[:-1], STAGES):
        step = np.array([times[second] - times[first] for _, times in table])
        step = step[np.isfinite(step)]
        if step.size:
            print(f"{second}_step_ps = {1e12 * step.mean():.1f}")
            print(f"{second}_step_spread_ps = {1e12 * np.ptp(step):.1f}")
    print(f"chain_spread_ps = {1e12 * delay.spread(chain):.1f}")
    # over the edges that reached D2; the ones that did not are the d2_edges row's
    reached = d2[np.isfinite(d2)]
    if reached.size:
        print(f"d2_mean_ps = {1e12 * np.mean(reached):.1f}")
        print(f"d2_spread_ps = {1e12 * delay.spread(reached):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
