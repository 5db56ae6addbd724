#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from octet import ring, spice  # noqa: E402

# spacing run: the real clock loads, one whole period after 0.5 ns (every run starts from a running ring); the
# gaps move by about 1 ps from period to period with the samplers' data, so more periods average no mismatch away
SPACING_SETTLE = 0.5e-9
SPACING_PERIODS = 1
SPACING_STOP = 5.2e-9         # the first whole period after the settle ends by 5.0 ns at 250 MHz
# push runs: one whole period after 1 ns, at each supply; the capacitor-loaded ring repeats its period exactly
PUSH_SETTLE = 1e-9
PUSH_STOP = 6e-9
PUSH_STEP = 0.060


def lock_point(header, netlist, workdir, vdd):
    """The corner's band at VDD/2 and vctrl interpolated to 250 MHz, on the deck with capacitor clock loads.

    The clock loads sit behind the converters, so they leave the ring's frequency alone (249.60 MHz with
    either load at band 17, vctrl 0.6 V, tt).
    """
    last = {}
    measure = ring.ring_measure(header, netlist, workdir / "search", vdd, last=last)
    typed = ring.corner_kvco()
    band, vctrl, kvco, seen = ring.locate(measure, vdd / 2, first=ring.corner_first_band(), kvco=typed)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"{'kvco_typed' if typed else 'kvco'}_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"search_runs = {last['runs']}")
    return band, vctrl, last["nodes"]


def spacing(header, netlist, workdir, vdd):
    band, vctrl, state = lock_point(header, netlist, workdir, vdd)
    deck = ring.ring_deck(header, netlist, band, vctrl, vdd, SPACING_STOP, loads="cells", initial=state)
    waves = ring.run(deck, workdir / "spacing")
    error, gaps = ring.spacing_error(waves, vdd, SPACING_SETTLE, periods=SPACING_PERIODS)
    frequency = ring.frequency_between(waves, vdd, SPACING_SETTLE)
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    for i, gap in enumerate(gaps):
        print(f"gap{i}_ps = {gap * 1e12:.2f}")
    print(f"spacing_error_ps = {error * 1e12:.2f}")


def push(header, netlist, workdir, vdd):
    band, vctrl, state = lock_point(header, netlist, workdir, vdd)
    frequency = {}
    for label, supply in (("nominal", vdd), ("up", vdd + PUSH_STEP), ("down", vdd - PUSH_STEP)):
        # the ring's levels hang from VDD: start from the running ring's, moved with the supply
        initial = {node: value + supply - vdd for node, value in state.items()}
        deck = ring.ring_deck(header, netlist, band, vctrl, supply, PUSH_STOP, initial=initial)
        waves = ring.run(deck, workdir / f"push_{label}")
        frequency[label] = ring.frequency_between(waves, supply, PUSH_SETTLE)
        print(f"frequency_{label}_mhz = {frequency[label] / 1e6:.3f}")
    up = ring.shift_pct(frequency["up"], frequency["nominal"])
    down = ring.shift_pct(frequency["down"], frequency["nominal"])
    print(f"shift_up_pct = {up:.3f}")
    print(f"shift_down_pct = {down:.3f}")
    print(f"freq_shift_pct = {ring.worst_shift(up, down):.3f}")


def loads(header, netlist, workdir, vdd):
    """Input capacitance of each clock user: charge drawn over one 60 ps rising clock edge, over VDD.

    The netlist must hold sampler, reser, clkbuf, retimer and pdmux.
    """
    period = 4e-9
    cells = netlist.read_text()
    supplies = {"vdd": "vdd", "vss": "0"}
    bits = {f"q{i}": f"q{i}" for i in range(8)}
    quiet = {"c1b": "0", "c3b": "0", "c5b": "0", "c7b": "0"}
    users = {
        "sampler": ("sampler", {**ring.SAMPLER_INPUTS, "clk": "{c}"}, ring.SAMPLER_OUTPUTS),
        "window": ("reser_twd", {**ring.WINDOW_INPUTS, "c": "{c}"}, ring.WINDOW_OUTPUTS),
        "clkbuf": ("clkbuf", {**supplies, "ck": "{c}"}, ("ckb",)),
        "retimer_c1b": ("retimer", {**supplies, **bits, **quiet, "c1b": "{c}"},
                        [f"rx{i}" for i in range(8)] + ["clk_byte"]),
        "retimer_c3b": ("retimer", {**supplies, **bits, **quiet, "c3b": "{c}"},
                        [f"rx{i}" for i in range(8)] + ["clk_byte"]),
        "pdmux_c0b": ("pdmux", {**supplies, "ref": "0", "c0b": "{c}", "d2": "0", "d1": "0", "mask": "0",
                                "clr": "0", "sel": "vdd", "pfd_rst": "0"}, ("pa", "pb", "pmaskb", "pclr")),
    }
    lines = ["clock users' input charge",
             spice.include_lines(header, netlist),
             f"Vdd vdd 0 {vdd}",
             f"Vinp outp 0 {vdd - ring.CTLE_DROP + 0.05}",
             f"Vinn outn 0 {vdd - ring.CTLE_DROP - 0.05}"]
    lines += [f"Vq{i} q{i} 0 {vdd * (i % 2)}" for i in range(8)]
    for k, (name, (cell, connect, outputs)) in enumerate(users.items()):
        connect = {port: net.format(c=f"c{k}") for port, net in connect.items()}
        lines += [f"* {name}", f"Vc{k} s{k} 0 PULSE(0 {vdd} 1n 60p 60p {period / 2 - 60e-12:g} {period:g})",
                  f"Vm{k} s{k} c{k} 0", ring.instance(cells, f"Xu{k}", cell, connect, outputs)]
    lines.append("Cbuf xu2_ckb 0 4f")
    lines += [".control", f"tran 2p {1e-9 + 2 * period:g}"]
    rise = (1e-9 + period - 0.05e-9, 1e-9 + 1.5 * period - 0.05e-9)
    lines += [f"meas tran q{k} integ i(Vm{k}) from={rise[0]:g} to={rise[1]:g}" for k in range(len(users))]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", workdir / "loads", "loads")
    for k, name in enumerate(users):
        found = [line for line in log.splitlines() if line.strip().startswith(f"q{k} ") and "from=" in line]
        if len(found) != 1:
            raise RuntimeError(f"no charge measured for {name}")
        charge = float(found[0].split("=")[1].split()[0])
        print(f"c_{name}_ff = {abs(charge) / vdd * 1e15:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Ring benches: clock spacing, supply pushing, clock loads")
    parser.add_argument("mode", choices=("spacing", "push", "loads"))
    mode = parser.parse_args().mode
    header, netlist, workdir, vdd = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    {"spacing": spacing, "push": push, "loads": loads}[mode](header, netlist, workdir, vdd)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
