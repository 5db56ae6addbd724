"""Ring oscillator decks, calibration and the clock measurements: frequency, spacing, supply pushing.

The deck holds ibias + replica_bias + ring + 16 clkconv + 9 clkbuf, loaded as analog/lane.spice loads them:
C(i) drives its sampler, one re-serialiser window-delay input and its clkbuf; Co(i) one window-delay input, and
Co3 the sigdet's clkbuf too.
"""

import os
from pathlib import Path

import numpy as np

from octet import spice, tx
from octet.prbs import prbs7
from octet.wave import crossings, read_wrdata

TARGET = 250e6
UI = 500e-12
BAND_BITS = 5
FIXED_UNITS = 25            # replica_bias's fixed DAC part in band units; it only speeds find_band
PRIME_STOP = 4e-9           # a short run from start_state, to start the others from a running ring
SEARCH_STOP = 5.5e-9        # a search run: one whole period of up to 4.5 ns after 0.5 ns
SEARCH_LONG = 8e-9          # a run again this long when a slow band leaves no whole period in SEARCH_STOP
SEARCH_SETTLE = 0.5e-9
VCTRL_STEP = 0.1            # V above VDD/2 at which Kvco is measured
STEP_RISE = 10e-12          # the stepped vctrl's ramp, through the deck's 1 kohm
CONTROL_AT = 6e-9           # the Kvco run: vctrl at VDD/2 until here (eleven clock edges after the settle), then stepped
CONTROL_STOP = 24e-9
# First band the search tries at each corner: the band that the delay bench's search found there without mismatch
# on the ring bias current that falls with temperature (working tree of 2026-12-26). Any start finds the same
# band; a good one saves a run.
FIRST_BAND = {"tt": 17, "ss": 25, "ff": 8, "ff_hot": 3, "ff_hot_low": 6}
# Kvco at VDD/2 at each corner (the secant over VCTRL_STEP), the median of the ring bench's ten mismatch samples in
# the clean-clone run at commit 1baff6a (176.7-198.8, 133.5-150.1 and 225.1-258.2 MHz/V at tt, ss and ff). A
# search at a named corner interpolates vctrl with it in place of a run at VDD/2 +- VCTRL_STEP: the band found is
# at most one band step (about 4 MHz) from 250 MHz at VDD/2, so the samples' spread of +-7 % leaves the lock
# within about 0.3 MHz of 250 MHz, as the secant's own curvature did (249.66-250.17 MHz at ss).
# These predate the fast replica bias, whose Kvco is about 9 % lower (170 / 128 / 220 MHz/V in the model bench's
# Kvco runs): the lock vctrl of a search is then about 2 mV off, 0.35 MHz.
KVCO = {"tt": 189.5e6, "ss": 145.8e6, "ff": 242.5e6}
# A running ring's sixteen node voltages at each corner, n0 first: the lock snapshots (snapshot()) that the lane
# bench's calibration runs took, tt at band 18 (make ripple's ripple_lane0, commit 53fd1cc), ss at band 27 and ff at
# band 11 (signoff sim lane at commit 7a8255d). A search at a named corner starts from these in place of a priming
# run from start_state: like every later run of a search, it begins from a running ring and settles for
# SEARCH_SETTLE at its own band and vctrl first.
RUNNING = {
    "tt": (1.199429, 1.198201, 1.192445, 1.156711, 1.023031, 0.793238, 0.622102, 0.604284,
           0.604221, 0.605964, 0.615365, 0.661154, 0.804212, 1.030899, 1.201670, 1.200097),
    "ss": (0.512827, 0.515155, 0.527139, 0.578152, 0.719791, 0.961831, 1.140580, 1.140220,
           1.139185, 1.137000, 1.128907, 1.095834, 0.962684, 0.726149, 0.536886, 0.512873),
    "ff": (1.253050, 1.213148, 1.078049, 0.875613, 0.717177, 0.700208, 0.700035, 0.701056,
           0.706632, 0.736116, 0.867992, 1.093006, 1.261706, 1.260045, 1.259497, 1.258616),
}
ROOT = Path(__file__).resolve().parents[1]

# Input capacitance of each clock user: charge drawn over a 0-to-VDD clock edge (60 ps) divided by VDD,
# benches/ring_bench.py loads at tt, schematic.
C_SAMPLER = 21.6e-15        # sampler clk: tail gate, reset PMOS, 2 fF wire
C_WINDOW = 3.0e-15          # re-serialiser window delay (reser_twd) input
C_RETIMER = 3.0e-15         # retimer local clock inverter, 1u/0.5u (cb1, cb5, cb7)
C_RETIMER_BYTE = 6.0e-15    # retimer byte clock inverter, 2u/1u (cb3)
C_PDMUX = 3.0e-15           # pdmux c0b gate pair (cb0)
C_SIGDET = 9.7e-15          # sigdet's clock stage (cbo3), charge over a clock edge at ss, benches/sigdet.py's deck

# lane.spice: cb1, cb3, cb5, cb7 to the retimer, cb0 to the pdmux, cb2, cb4, cb6 unused; Co3's clkbuf to the sigdet
BUFFER_LOADS = {0: C_PDMUX, 1: C_RETIMER, 3: C_RETIMER_BYTE, 5: C_RETIMER, 7: C_RETIMER}

# sampler inputs: CTLE output, 330 ohm loads, common mode 0.36 V below VDD, 200 mVppd of PRBS-7
CTLE_DROP = 0.36
CTLE_SWING = 0.05
CTLE_OHMS = 330

# load cells' ports by name: inputs driven here, outputs left on nets of their own
SAMPLER_INPUTS = {"inp": "outp", "inn": "outn", "vdd": "vdd", "vss": "0"}
SAMPLER_OUTPUTS = ("q", "qb")
WINDOW_INPUTS = {"vdd": "vdd", "vss": "0"}
WINDOW_OUTPUTS = ("d", "db", "s")

CLOCKS = [f"c{i}" for i in range(8)]
NODES = [f"n{k}" for k in range(16)]
RING_NODES = NODES
CURRENTS = ["i_ring", "i_bias", "i_conv", "i_buf"]
VECTORS = CLOCKS + NODES + ["vbn", "vbp", "vdd"] + CURRENTS
LOADS = ("capacitors", "cells", "reser")
# "reser" loads: the whole re-serialiser on its lane ports, its bits held at two runs of two ones a period, so D1
# falls where bits 2 and 6 begin; D2's input held high; d1, mask and armn each see a 3 fF gate pair, as the pdmux's
RESER_BITS = (1, 1, 0, 0, 1, 1, 0, 0)
RESER_VECTORS = VECTORS + ["d1"]
C_RESER_OUT = 3.0e-15


def band_bits(band):
    """Band code as (band4, ..., band0) bits."""
    if not 0 <= int(band) < 2**BAND_BITS or int(band) != band:
        raise ValueError(f"band {band!r} outside 0..{2**BAND_BITS - 1}")
    return [(int(band) >> bit) & 1 for bit in range(BAND_BITS - 1, -1, -1)]


def subckt_ports(netlist_text, cell):
    """Port names of .subckt cell in a netlist (continuation lines joined, parameters dropped)."""
    text = netlist_text.replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {cell} in the netlist")


def instance(netlist_text, name, cell, connect, outputs):
    """Instance line of cell with its ports by name: connect maps ports to nets; outputs get nets of their own.

    A port in neither (a new input, say) fails, so a changed cell never runs with a floating input.
    """
    ports = subckt_ports(netlist_text, cell)
    unknown = [port for port in ports if port not in connect and port not in outputs]
    if unknown:
        raise ValueError(f"{cell} has ports this bench does not drive: {', '.join(unknown)}")
    missing = [port for port in connect if port not in ports]
    if missing:
        raise ValueError(f"{cell} has no port {', '.join(missing)}")
    nets = [connect[port] if port in connect else f"{name.lower()}_{port}" for port in ports]
    return f"{name} {' '.join(nets)} {cell}"


def start_state(vdd, swing=0.35):
    """Ring node voltages near the running ring's: node k at phase k/16 of a cosine below VDD."""
    return {node: vdd - swing / 2 * (1 + np.cos(2 * np.pi * k / 16)) for k, node in enumerate(NODES)}


def ring_deck(header_path, netlist_path, band, vctrl, vdd, tstop, root=None, loads="capacitors",
              max_step=20e-12, initial=None, step=None):
    """ngspice deck of the ring at one band and vctrl; wrdata to ring.txt (VECTORS).

    loads="cells" puts the real sampler and re-serialiser window-delay cells on the clocks (the netlist must
    hold sampler and reser), after every converter and buffer so that those draw the same mismatch as with
    "capacitors", which puts the cells' measured input capacitance there. loads="reser" puts the samplers and,
    in place of the window-delay cells, the whole re-serialiser on the clocks as analog/lane.spice wires it
    (port c(k) from C(k+1), co(k) from Co(k+1)), its bits held at RESER_BITS; wrdata then adds d1. The band
    bits that are 1 come from the supply, as logic outputs do. initial: ring node voltages to start from (default
    start_state).
    step: (t_step, v_before), vctrl at v_before until t_step and at vctrl STEP_RISE later (the control response).
    """
    if loads not in LOADS:
        raise ValueError(f"loads must be one of {LOADS}")
    root = Path(root) if root else ROOT
    initial = start_state(vdd) if initial is None else initial
    names = [f"band{4 - k}" for k in range(BAND_BITS)]
    lines = [
        f"ring band {band} vctrl {vctrl:.4f} vdd {vdd:.3f}, {loads} on the clocks",
        f".include {Path(header_path).resolve()}",
        f".include {Path(netlist_path).resolve()}",
        f".include {(root / 'analog' / 'ring.spice').resolve()}",
        "* SUPPLY, ONE AMMETER A BLOCK",
        f"Vdd vdd_src 0 {vdd}",
        "Rsrc vdd_src vdd 0.1",
        "Vmring vdd vdd_ring 0",
        "Vmbias vdd vdd_bias 0",
        "Vmconv vdd vdd_conv 0",
        "Vmbuf vdd vdd_buf 0",
        "* BIAS: the lane's reference; its other outputs into mirror inputs like their users'",
        "Xbias ib_ctle ib_lim ib_cp ib vdd_bias 0 ibias",
        "XLctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=12u l=0.5u ng=2",
        "XLlim ib_lim ib_lim 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
        "XLcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
        "* CONTROL: vctrl held, band bits from logic outputs",
        vctrl_source(vctrl, step),
        "Rctrl vctrl_src vctrl 1k",
    ]
    for name, bit in zip(names, band_bits(band)):
        lines.append(f"Rc_{name} {'vdd' if bit else '0'} {name} 1k")
    lines += [
        "* RING",
        f"Xrb vctrl {' '.join(names)} vbn vbp ib vdd_bias 0 replica_bias",
        f"Xring {' '.join(NODES)} vbn vbp vdd_ring 0 ring",
        "* CONVERTERS: C(i) from node 2i, Co(i) from node 2i+1; BUFFERS ON C(i)",
    ]
    for m in range(16):
        clock = f"c{m // 2}" if m % 2 == 0 else f"co{m // 2}"
        lines.append(f"Xcc{m} n{m} n{(m + 8) % 16} {clock} vdd_conv 0 clkconv")
    for i in range(8):
        lines.append(f"Xcb{i} c{i} cb{i} vdd_buf 0 clkbuf")
        if i in BUFFER_LOADS:
            lines.append(f"Ccb{i} cb{i} 0 {BUFFER_LOADS[i]:g}")
    lines += ["Xcbo3 co3 cbo3 vdd_buf 0 clkbuf", f"Ccbo3 cbo3 0 {C_SIGDET:g}"]
    lines.append("* CLOCK LOADS: C(i) its sampler and a window delay, Co(i) a window delay"
                 + (" (the whole re-serialiser in their place)" if loads == "reser" else ""))
    if loads in ("cells", "reser"):
        bits = prbs7(int(tstop / UI) + 2)
        lines += list(tx.source_lines(bits, 0.25e-9, names=("Vdp", "Vdn"), nodes=("dsp", "dsn"), ground="0",
                                      swing=CTLE_SWING, common_mode=vdd - CTLE_DROP))
        lines += [f"Rdp dsp outp {CTLE_OHMS}", f"Rdn dsn outn {CTLE_OHMS}"]
        cells = Path(netlist_path).read_text()
        for i in range(8):
            lines.append(instance(cells, f"Xsmp{i}", "sampler", {**SAMPLER_INPUTS, "clk": f"c{i}"}, SAMPLER_OUTPUTS))
            if loads == "cells":
                lines += [instance(cells, f"Xwin{i}", "reser_twd", {**WINDOW_INPUTS, "c": f"c{i}"}, WINDOW_OUTPUTS),
                          instance(cells, f"Xwo{i}", "reser_twd", {**WINDOW_INPUTS, "c": f"co{i}"}, WINDOW_OUTPUTS)]
        if loads == "reser":
            lines += [f"Vq{i} q{i} 0 {vdd * bit:g}" for i, bit in enumerate(RESER_BITS)]
            lines += [f"Vd2c d2c 0 {vdd:g}"]
            connect = {**{f"q{i}": f"q{i}" for i in range(8)}, **{f"c{k}": f"c{(k + 1) % 8}" for k in range(8)},
                       **{f"co{k}": f"co{(k + 1) % 8}" for k in range(8)}, **WINDOW_INPUTS,
                       "d2c": "d2c", "d1": "d1", "mask": "mask", "armn": "armn"}
            lines.append(instance(cells, "Xres", "reser", connect, ("d2",)))
            lines += [f"C{net} {net} 0 {C_RESER_OUT:g}" for net in ("d1", "mask", "armn")]
    else:
        for i in range(8):
            lines += [f"Csmp{i} c{i} 0 {C_SAMPLER:g}", f"Cwin{i} c{i} 0 {C_WINDOW:g}", f"Cwo{i} co{i} 0 {C_WINDOW:g}"]
    lines += [
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()),
        ".control",
        f"tran {max_step / 2:g} {tstop:g} 0 {max_step:g}",
        "let i_ring = i(Vmring)",
        "let i_bias = i(Vmbias)",
        "let i_conv = i(Vmconv)",
        "let i_buf = i(Vmbuf)",
        "wrdata ring.txt " + " ".join(v if v.startswith("i_") else f"v({v})"
                                      for v in (RESER_VECTORS if loads == "reser" else VECTORS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vctrl_source(vctrl, step=None):
    """The ring deck's vctrl source: held, or stepped from step[1] to vctrl at step[0] (s) in STEP_RISE."""
    if step is None:
        return f"Vctrl vctrl_src 0 {vctrl:.6f}"
    t_step, before = float(step[0]), float(step[1])
    if not (np.isfinite(t_step) and t_step > 0 and np.isfinite(before)):
        raise ValueError(f"a vctrl step needs a positive time and a finite level, got {step!r}")
    return (f"Vctrl vctrl_src 0 PWL(0 {before:.6f} {t_step:.6g} {before:.6f} "
            f"{t_step + STEP_RISE:.6g} {vctrl:.6f})")


def held_operating_point(header_path, netlist_path, workdir, band, vctrl, vdd, state, root=None):
    """Node voltages of the ring deck's operating point with the sixteen ring nodes held at `state` by
    sources, {node: volts}: the converters, buffers and replica bias as a running ring at that instant
    sets them. A start state for a larger deck that holds the same ring (benches/lane.py)."""
    missing = [node for node in NODES if node not in state]
    if missing:
        raise ValueError("no voltage for ring nodes " + ", ".join(missing))
    deck = ring_deck(header_path, netlist_path, band, vctrl, vdd, SEARCH_STOP, root, initial=state)
    lines = deck.splitlines()
    forced = [line for line in lines if line.startswith(".ic ")]
    if len(forced) != 1 or lines.count(".control") != 1:
        raise ValueError("the ring deck must hold one .ic line and one control section")
    body = lines[:lines.index(".control")]
    body = [line for line in body if not line.startswith(".ic ")]
    body += [f"Vhold_{node} {node} 0 {state[node]:.6f}" for node in NODES]
    body += [".control", "op", "print all > nodes.txt", ".endc", ".end"]
    workdir = Path(workdir)
    spice.run("\n".join(body) + "\n", workdir, "held_op")
    return spice.printed_voltages((workdir / "nodes.txt").read_text())


def run(deck_text, workdir, names=VECTORS, deck_name="ring", data_name="ring.txt"):
    """Run a deck with ngspice -b in workdir; return its wrdata vectors."""
    workdir = Path(workdir)
    data = workdir / data_name
    if data.exists():
        data.unlink()
    spice.run(deck_text, workdir, deck_name)
    return read_wrdata(data, names)


# MEASUREMENTS

def ordered_edges(waves, vdd, start, stop=np.inf, clocks=CLOCKS):
    """Rising edges at VDD/2 of all clocks between start and stop, in time order, with each one's clock index.

    The clocks must take turns in order (c0, c1, ..., c7, c0, ...): a dead, extra or swapped clock fails.
    """
    time = np.asarray(waves["time"])
    times, index = [], []
    for k, name in enumerate(clocks):
        edges = crossings(time, waves[name], vdd / 2, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        times.append(edges)
        index.append(np.full(len(edges), k))
    times, index = np.concatenate(times), np.concatenate(index)
    order = np.argsort(times, kind="stable")
    times, index = times[order], index[order]
    if np.any(np.diff(index) % len(clocks) != 1):
        raise ValueError(f"clocks do not rise in turn between {start:g} s and {stop:g} s")
    return times, index


def frequency_between(waves, vdd, start, stop=np.inf, clocks=CLOCKS):
    """Ring frequency between start and stop from the clocks' rising edges at VDD/2, over whole periods.

    Needs one whole period, len(clocks) + 1 edges in turn (ordered_edges).
    """
    times, _ = ordered_edges(waves, vdd, start, stop, clocks)
    periods = (len(times) - 1) // len(clocks)
    if periods < 1:
        raise ValueError(f"no whole ring period between {start:g} s and {stop:g} s")
    return float(periods / (times[periods * len(clocks)] - times[0]))


def ring_frequency(waves, vdd, settle, clocks=CLOCKS):
    """Ring frequency after `settle` (see frequency_between)."""
    return frequency_between(waves, vdd, settle, np.inf, clocks)


def snapshot(waves, period=1 / TARGET):
    """A state to start another run from: the ring node voltages at the sample of the run's last period where
    the smallest difference across a node pair (n(k), n(k+8)) is largest, and that sample's time.

    A lane run's operating point failed once from a state with a pair 25 mV apart; midway between two crossings
    every pair is at least a few hundred mV apart.
    """
    time = np.asarray(waves["time"])
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("a snapshot needs a run's time vector")
    pairs = np.array([np.asarray(waves[f"n{k}"]) - np.asarray(waves[f"n{k + 8}"]) for k in range(8)])
    margin = np.min(np.abs(pairs), axis=0)
    margin[time <= time[-1] - period] = -1.0
    index = int(np.argmax(margin))
    return float(time[index]), {node: float(waves[node][index]) for node in NODES}


def d1_window_delays(waves, vdd, settle, bits=RESER_BITS):
    """D1's falls after their window clocks in a run with loads="reser", s, in time order.

    D1 falls where a bit n with bits[n - 1] = 1 and bits[n] = 0 begins on the bus: its driver opens on port
    c(n + 1), the lane's C(n + 2), so each fall is timed from the latest rise at VDD/2 of C(n + 2) before it, for
    the n that gives the shortest time. A run with fewer falls after settle than one for each fall-bit in every
    whole period but the last (at least one) fails.
    """
    bits = [int(b) for b in bits]
    if len(bits) != len(CLOCKS) or set(bits) - {0, 1}:
        raise ValueError("bits: one 0 or 1 a sampler")
    starts = [n for n in range(len(bits)) if bits[n - 1] == 1 and bits[n] == 0]
    if not starts:
        raise ValueError("bits: no falling edge")
    time = np.asarray(waves["time"])
    falls = crossings(time, np.asarray(waves["d1"]), vdd / 2, "fall")
    falls = falls[falls > settle]
    periods = (time[-1] - settle) * TARGET
    if falls.size < max(1, int(len(starts) * (periods - 1))):
        raise ValueError(f"D1 fell {falls.size} times in {periods:.1f} ring periods after {settle * 1e9:g} ns, "
                         f"{len(starts)} a period expected")
    rises = {n: crossings(time, np.asarray(waves[CLOCKS[(n + 2) % len(CLOCKS)]]), vdd / 2, "rise") for n in starts}
    delays = []
    for fall in falls:
        found = [fall - edges[edges < fall][-1] for edges in rises.values() if np.any(edges < fall)]
        if not found:
            raise ValueError(f"D1 falls at {fall * 1e9:.3f} ns before any window clock rises")
        delays.append(min(found))
    return np.array(delays)


def last_period_edges(waves, vdd, period=1 / TARGET, clocks=CLOCKS):
    """Rising edges at VDD/2 of every clock within the last `period` of a run, in time order.

    A lane started from a state in that period (snapshot) sees its clocks continue these edges. Each clock must rise
    exactly once there, so a dead or doubled clock fails.
    """
    time = np.asarray(waves["time"])
    end = float(time[-1])
    edges = []
    for name in clocks:
        rises = crossings(time, waves[name], vdd / 2, "rise")
        rises = rises[rises > end - period]
        if rises.size != 1:
            raise ValueError(f"{name} rises {rises.size} times in the run's last period, once expected")
        edges.append(rises[0])
    return np.sort(np.array(edges))


def clock_gaps(waves, vdd, settle, clocks=CLOCKS):
    """Gaps C(i) to C(i+1) at VDD/2 rising over whole periods from the first edge after settle.

    The clocks must rise in turn (ordered_edges). Returns an array (periods, len(clocks)) whose column i
    holds the gaps from C(i) to C(i+1), C(8) being the next C0.
    """
    count = len(clocks)
    times, index = ordered_edges(waves, vdd, settle, np.inf, clocks)
    periods = (len(times) - 1) // count
    if periods < 1:
        raise ValueError("no whole ring period after settle")
    gaps = np.diff(times[:periods * count + 1]).reshape(periods, count)
    return np.roll(gaps, index[0], axis=1)


def spacing_error(waves, vdd, settle, ideal=UI, periods=1):
    """Worst |mean gap - ideal| over the eight gaps, each gap averaged over the first `periods` periods.

    Returns (error in seconds, the eight mean gaps).
    """
    gaps = clock_gaps(waves, vdd, settle)
    if len(gaps) < periods:
        raise ValueError(f"{len(gaps)} whole periods after settle, {periods} needed")
    mean = gaps[:periods].mean(axis=0)
    return float(np.max(np.abs(mean - ideal))), mean


def shift_pct(frequency, reference):
    """Frequency shift from reference, in percent, signed."""
    if not (np.isfinite(frequency) and np.isfinite(reference)) or frequency <= 0 or reference <= 0:
        raise ValueError("frequencies must be positive and finite")
    return 100.0 * (frequency / reference - 1.0)


def worst_shift(*shifts):
    """Largest magnitude among signed shifts."""
    if not shifts or not np.all(np.isfinite(shifts)):
        raise ValueError("finite shifts needed")
    return float(np.max(np.abs(shifts)))


# CALIBRATION

def band_search(measure, target=TARGET, bits=BAND_BITS):
    """Successive approximation, MSB first: keep a bit while measure(band) <= target.

    Returns the highest band whose frequency does not exceed the target (0 if all do),
    and the frequencies measured, as a dict band -> frequency.
    """
    band = 0
    seen = {}
    for bit in range(bits - 1, -1, -1):
        trial = band | (1 << bit)
        seen[trial] = measure(trial)
        if seen[trial] <= target:
            band = trial
    return band, seen


def find_band(measure, target=TARGET, bits=BAND_BITS, fixed_units=FIXED_UNITS, first=None):
    """The band that band_search finds, in fewer runs: `first` (default the middle band), then guesses on a line.

    The answer B has measure(B) <= target < measure(B + 1) (band 0 and the top band need one side). Each run
    narrows the bands that B can still be; the next band is guessed on the line through the two bands
    measured nearest the target (the first guess takes the frequency as proportional to fixed_units + band).
    Returns the band and the frequencies measured, as a dict band -> frequency.
    """
    top = 2**bits - 1
    seen = {}

    def f(band):
        if band not in seen:
            seen[band] = measure(band)
            if not (np.isfinite(seen[band]) and seen[band] > 0):
                raise ValueError(f"band {band}: no frequency")
        return seen[band]

    first = 2 ** (bits - 1) if first is None else int(first)
    if not 0 <= first <= top:
        raise ValueError(f"first band {first} outside 0..{top}")
    f(first)
    while True:
        low = max((band for band, value in seen.items() if value <= target), default=-1)
        high = min((band for band, value in seen.items() if value > target), default=top + 1)
        if high == low + 1:
            return max(low, 0), seen
        nearest = sorted(seen, key=lambda band: abs(seen[band] - target))[:2]
        if len(nearest) == 2 and seen[nearest[0]] != seen[nearest[1]]:
            (b1, f1), (b2, f2) = [(band, seen[band]) for band in nearest]
            guess = b1 + (target - f1) * (b2 - b1) / (f2 - f1)
        else:
            b1 = nearest[0]
            guess = target / seen[b1] * (fixed_units + b1) - fixed_units
        guess = int(np.floor(guess)) if np.isfinite(guess) else low + 1
        guess = min(max(guess, low), high - 1)
        f(guess + 1 if guess == low else guess)


def interpolate_vctrl(v1, f1, v2, f2, target=TARGET):
    """vctrl on the line through (v1, f1), (v2, f2) where the frequency is target."""
    if not (np.isfinite(f1) and np.isfinite(f2)) or f2 == f1 or v2 == v1:
        raise ValueError("two distinct finite points are needed")
    if (f2 - f1) / (v2 - v1) <= 0:
        raise ValueError("frequency does not rise with vctrl")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def locate(measure, vmid, step=VCTRL_STEP, target=TARGET, first=None, kvco=None):
    """Band at vctrl = vmid (find_band from `first`), then vctrl interpolated to target from vmid and vmid +- step,
    or, where kvco (Hz/V) is given, on that slope from vmid alone.

    measure(band, vctrl) returns a frequency. Returns (band, vctrl, Kvco in Hz/V, {(band, vctrl): frequency}); the
    Kvco returned is the given one where one is given.
    """
    if kvco is not None and not (np.isfinite(kvco) and kvco > 0):
        raise ValueError(f"Kvco {kvco} must be positive")
    seen = {}

    def f(band, vctrl):
        if (band, vctrl) not in seen:
            seen[(band, vctrl)] = measure(band, vctrl)
        return seen[(band, vctrl)]

    band, _ = find_band(lambda b: f(b, vmid), target, first=first)
    f1 = f(band, vmid)
    if kvco is not None:
        return band, vmid + (target - f1) / kvco, float(kvco), seen
    v2 = vmid + step if f1 <= target else vmid - step
    f2 = f(band, v2)
    return band, interpolate_vctrl(vmid, f1, v2, f2, target), (f2 - f1) / (v2 - vmid), seen


def end_state(waves):
    """The ring node voltages at the end of a run, to start the next run from a running ring."""
    return {node: float(waves[node][-1]) for node in NODES}


def ring_measure(header_path, netlist_path, workdir, vdd, tstop=SEARCH_STOP, settle=SEARCH_SETTLE, root=None,
                 loads="capacitors", last=None):
    """measure(band, vctrl) for locate: one ring run, frequency after settle.

    Every run starts from the node voltages that the one before ended on (the first from last["nodes"] where
    the caller gives a running ring's, else from the corner's RUNNING state, else from a short run from
    start_state): a ring started cold kicks vbp, which then takes tens of ns to creep back, while a run
    started from a running ring's nodes finds vbp at its operating point. A run that leaves no whole period
    after settle (a slow band) is run again from its end, SEARCH_LONG long.
    last, a dict, receives the end node voltages under "nodes", the last run's waves under "waves", its folder
    under "folder" and the number of runs, the first included, under "runs".

    measure(band, vctrl, before=v) is the stepped run: vctrl at v until CONTROL_AT, then at vctrl until
    CONTROL_STOP, and the frequency over the last whole period; its waves hold the ring's control response.
    """
    workdir = Path(workdir)
    last = {} if last is None else last

    def one(band, vctrl, stop, name, step=None):
        deck = ring_deck(header_path, netlist_path, band, vctrl, vdd, stop, root, loads=loads,
                         initial=last.get("nodes"), step=step)
        waves = run(deck, workdir / name)
        last["nodes"], last["waves"], last["folder"] = end_state(waves), waves, workdir / name
        last["runs"] = last.get("runs", 0) + 1
        return waves

    def measure(band, vctrl, before=None):
        if "nodes" not in last:
            running = corner_running_state()
            if running is not None:
                last["nodes"] = running
            else:
                one(band, vctrl, PRIME_STOP, "prime")
        if before is not None:
            waves = one(band, vctrl, CONTROL_STOP, f"b{band}_v{before:.4f}_to_{vctrl:.4f}", (CONTROL_AT, before))
            return frequency_between(waves, vdd, CONTROL_STOP - 1.5 / TARGET)
        name = f"b{band}_v{vctrl:.4f}"
        waves = one(band, vctrl, tstop, name)
        try:
            return ring_frequency(waves, vdd, settle)
        except ValueError as error:
            if "no whole ring period" not in str(error):
                raise
        return ring_frequency(one(band, vctrl, SEARCH_LONG, name + "_long"), vdd, settle)

    return measure


def corner_running_state():
    """The RUNNING node voltages of the corner that signoff names in SIGNOFF_CORNER, or None (another corner)."""
    values = RUNNING.get(os.environ.get("SIGNOFF_CORNER", ""))
    return None if values is None else dict(zip(NODES, values))


def corner_kvco():
    """The typed KVCO of the corner that signoff names in SIGNOFF_CORNER, or None (another corner: measure it)."""
    return KVCO.get(os.environ.get("SIGNOFF_CORNER", ""))


def corner_first_band():
    """The first band to try at the corner signoff names in SIGNOFF_CORNER, or None (the middle band)."""
    return FIRST_BAND.get(os.environ.get("SIGNOFF_CORNER", ""))


def calibrate(header_path, netlist_path, workdir, vdd, tstop=SEARCH_STOP, settle=SEARCH_SETTLE, root=None,
              step=VCTRL_STEP, last=None):
    """Band at vctrl = VDD/2, vctrl interpolated to 250 MHz (locate, on the corner's KVCO at a named corner), and
    one run there.

    Returns (band, vctrl, frequency at that vctrl, Kvco in Hz/V as locate gives it, the ring node voltages at the
    end of that run);
    last, a dict, receives what ring_measure puts there, the waves of that last run among them.
    """
    last = {} if last is None else last
    measure = ring_measure(header_path, netlist_path, workdir, vdd, tstop, settle, root, last=last)
    band, vctrl, kvco, _ = locate(measure, vdd / 2, step, first=corner_first_band(), kvco=corner_kvco())
    frequency = measure(band, vctrl)
    return band, vctrl, frequency, kvco, dict(last["nodes"])
