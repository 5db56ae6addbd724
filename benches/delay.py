#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from octet import delay, ring, spice, tx  # noqa: E402
from octet.prbs import prbs7  # noqa: E402
from octet.wave import read_wrdata  # noqa: E402

UI = delay.UI
BOOST = 2                      # the lane's fixed CTLE code
T0 = 2e-9
TAIL_BITS = 8
PRINT_STEP = 5e-12
MAX_STEP = 20e-12
C_W8 = 5e-15                   # the D2 driver copy's enable gates and wire behind the window gate, estimated
STAGES = ("oneshot", "stage1", "stage2", "stage3", "d2")
# Window after the previous element in which an edge is taken as this one's. The next falling edge of the
# input comes at least 2 UI after a qualified one, so its edges fall outside.
WINDOWS = {"oneshot": 2 * UI, "stage1": 1.2 * UI, "stage2": 1.2 * UI, "stage3": 1.2 * UI, "d2": 2 * UI}
FLUSH = 8e-9                   # channel and replica path after the last bit


def pattern():
    """Periodic 110, 1100, 11110000, then PRBS-7, between runs of 0s."""
    parts = ["0000", "11110000", "110" * 5, "0", "1100" * 4, "11110000" * 3, "0"]
    bits = [int(c) for c in "".join(parts)]
    bits += list(prbs7(127))
    bits += [0] * TAIL_BITS
    return np.array(bits, dtype=np.uint8)


def delay_deck(header, netlist, vdd, band, vctrl, bits):
    band_bits = ring.band_bits(band)
    tstop = T0 + len(bits) * UI + FLUSH
    lines = [f"replica delay, periodic patterns and PRBS-7 through pads, channel, ctle, limiter; band {band}",
             spice.include_lines(header, netlist, ROOT / "analog/replica_delay.spice", ROOT / "channel/channel.spice")]
    add = lines.append

    add("* SUPPLY")
    add(f"Vdd vdd 0 {vdd}")

    add("* BENCH TRANSMITTER AND CHANNEL")
    add("\n".join(tx.source_lines(bits, T0, names=("Vtxp", "Vtxn"), nodes=("emfp", "emfn"), ground="0")))
    add("Rtxp emfp txp 50")
    add("Rtxn emfn txn 50")
    add("Xchannel txp txn padp padn 0 channel")

    add("* CONTROL: band and boost bits from logic outputs, vctrl from the loop filter's node")
    controls = {f"band{4 - k}": band_bits[k] for k in range(5)}
    controls.update(b1=(BOOST >> 1) & 1, b0=BOOST & 1)
    for name, level in controls.items():
        add(f"Rc_{name} {'vdd' if level else '0'} {name} 1k")
    add(f"Vctrl vctrl_src 0 {vctrl:.6f}")
    add("Rctrl vctrl_src vctrl 1k")

    add("* FRONT END AS IN THE LANE")
    add("Xpadp padp inp vdd 0 rx_pad")
    add("Xpadn padn inn vdd 0 rx_pad")
    add("Xterm inp inn vcm vdd 0 rx_term")
    add("Xbias ib_ctle ib_lim ib_cp ib_rb vdd 0 ibias")
    add("XLcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20")
    add("Xctle inp inn outp outn b1 b0 ib_ctle vdd 0 ctle")
    add("Xlim outp outn limp limn ib_lim vdd 0 limiter")

    add("* REPLICA BIAS AND DELAY; D2 CONVERTER LOADED BY THE RE-SERIALISER'S D2 WINDOW GATE")
    add(f"Xrb vctrl {' '.join(f'band{4 - k}' for k in range(5))} vbn vbp ib_rb vdd 0 replica_bias")
    add("Xdly limp limn vbn vbp d2c vdd 0 replica_delay")
    add("Xw8 d2c 0 w8 vdd 0 reser_nor2")
    add(f"Cw8 w8 0 {C_W8:g}")

    vectors = ["v(outp)-v(outn)", "v(xdly.f)-v(xdly.fb)", "v(xdly.a1p)-v(xdly.a1n)", "v(xdly.a2p)-v(xdly.a2n)",
               "v(xdly.a3p)-v(xdly.a3n)", "v(d2c)"]
    names = ["ctle", "oneshot", "stage1", "stage2", "stage3", "d2"]
    add(".control")
    add(f"tran {PRINT_STEP:g} {tstop:g} 0 {MAX_STEP:g}")
    add("wrdata delay.txt " + " ".join(vectors))
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n", names


def main():
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)

    band, vctrl, frequency, kvco, _ = ring.calibrate(header, netlist, workdir / "ring", vdd)
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"ring_mhz = {frequency / 1e6:.3f}")
    print(f"{'kvco_typed' if ring.corner_kvco() else 'kvco'}_mhz_per_v = {kvco / 1e6:.2f}")

    bits = pattern()
    deck, names = delay_deck(header, netlist, vdd, band, vctrl, bits)
    spice.run(deck, workdir, "delay")
    waves = read_wrdata(workdir / "delay.txt", names)

    path = [(name, vdd / 2 if name == "d2" else 0.0, WINDOWS[name]) for name in STAGES]
    table = delay.edge_table(waves["time"], waves, bits, T0, "ctle", path)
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
    if missing:
        raise RuntimeError(f"{missing} of {len(table)} qualified edges did not reach D2")
    print(f"chain_spread_ps = {1e12 * delay.spread(chain):.1f}")
    print(f"d2_mean_ps = {1e12 * np.mean(d2):.1f}")
    print(f"d2_spread_ps = {1e12 * delay.spread(d2):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
