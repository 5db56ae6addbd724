"""Ring oscillator bench: deck, run, frequency, band search and vctrl calibration.

The deck holds ring + replica_bias + 16 clkconv + 8 clkbuf with the lane's clock loads.
"""

from pathlib import Path

import numpy as np

from octet import spice
from octet.wave import crossings, read_wrdata

TARGET = 250e6
BAND_BITS = 5
ROOT = Path(__file__).resolve().parents[1]

# sampler clock input, two window gates; re-serialiser gates on Co(i); clkbuf output
C_SAMPLER = 10e-15
C_WINDOWS = 8e-15
C_ODD = 10e-15
C_BUF = 15e-15

CLOCKS = [f"c{i}" for i in range(8)]
NODES = [f"n{k}" for k in range(16)]
VECTORS = CLOCKS + NODES + ["vbn", "vbp", "i_ring", "i_bias", "i_conv", "i_buf"]



def band_bits(band):
    """Band code as (band4, ..., band0) bits."""
    if not 0 <= int(band) < 2**BAND_BITS or int(band) != band:
        raise ValueError(f"band {band!r} outside 0..{2**BAND_BITS - 1}")
    return [(int(band) >> bit) & 1 for bit in range(BAND_BITS - 1, -1, -1)]


def ring_deck(header_path, netlist_path, band, vctrl, vdd, tstop, root=None):
    """ngspice deck of the ring at one band and vctrl; wrdata to ring.txt (VECTORS)."""
    root = Path(root) if root else ROOT
    bits = " ".join(f"band{4 - k}" for k in range(BAND_BITS))
    lines = [
        f"ring band {band} vctrl {vctrl:.4f} vdd {vdd:.3f}",
        f".include {Path(header_path).resolve()}",
        f".include {Path(netlist_path).resolve()}",
        f".include {(root / 'analog' / 'ring.spice').resolve()}",
        f"Vdd vdd 0 {vdd}",
        "* one ammeter a block",
        "Vmring vdd vdd_ring 0",
        "Vmbias vdd vdd_bias 0",
        "Vmconv vdd vdd_conv 0",
        "Vmbuf vdd vdd_buf 0",
        "* ib as ibias's PMOS mirror will source it",
        "Iib 0 ib 20u",
        f"Vctrl vctrl 0 {vctrl}",
    ]
    for name, bit in zip(bits.split(), band_bits(band)):
        lines.append(f"V{name} {name} 0 {vdd * bit}")
    nodes = " ".join(f"n{k}" for k in range(16))
    lines += [
        f"Xrb vctrl {bits} vbn vbp ib vdd_bias 0 replica_bias",
        f"Xring {nodes} vbn vbp vdd_ring 0 ring",
    ]
    for m in range(16):
        p, n = m, (m + 8) % 16
        if m % 2 == 0:
            i = m // 2
            lines += [
                f"Xcc{m} n{p} n{n} c{i} vdd_conv 0 clkconv",
                f"Csmp{i} c{i} 0 {C_SAMPLER}",
                f"Cwin{i} c{i} 0 {C_WINDOWS}",
                f"Xcb{i} c{i} cb{i} vdd_buf 0 clkbuf",
                f"Ccb{i} cb{i} 0 {C_BUF}",
            ]
        else:
            lines += [f"Xcc{m} n{p} n{n} co{m // 2} vdd_conv 0 clkconv", f"Cco{m // 2} co{m // 2} 0 {C_ODD}"]
    step = 10e-12
    lines += [
        "* kick away from the symmetric operating point",
        f".ic v(n0)={vdd} v(n8)={vdd - 0.4}",
        ".control",
        f"tran {step:g} {tstop:g}",
        "let i_ring = i(Vmring)",
        "let i_bias = i(Vmbias)",
        "let i_conv = i(Vmconv)",
        "let i_buf = i(Vmbuf)",
        "wrdata ring.txt " + " ".join(f"v({v})" if not v.startswith("i_") else v for v in VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, workdir, names=VECTORS, deck_name="ring", data_name="ring.txt"):
    """Run a deck with ngspice -b in workdir; return its wrdata vectors."""
    workdir = Path(workdir)
    data = workdir / data_name
    if data.exists():
        data.unlink()
    spice.run(deck_text, workdir, deck_name)
    return read_wrdata(data, names)


def ring_frequency(waves, vdd, settle, clocks=CLOCKS):
    """Ring frequency after `settle`: mean over the clocks of each one's rising-edge rate at VDD/2.

    Each clock needs two rising edges after settle, and the clocks must agree within 1 %.
    """
    time = np.asarray(waves["time"])
    keep = time >= settle
    rates = []
    for name in clocks:
        edges = crossings(time[keep], np.asarray(waves[name])[keep], vdd / 2, "rise")
        if len(edges) < 2:
            raise ValueError(f"{name}: fewer than two rising edges after {settle:g} s")
        rates.append((len(edges) - 1) / (edges[-1] - edges[0]))
    rates = np.array(rates)
    if np.ptp(rates) > 0.01 * rates.mean():
        raise ValueError(f"clock rates disagree: {rates.min():.4g} to {rates.max():.4g} Hz")
    return float(rates.mean())


def spacing_error(waves, vdd, settle, period=None):
    """Worst |(t(i+1) - t(i)) - T/8| over the eight C(i) rising edges, in seconds.

    One edge of each clock after `settle` is taken, C0 first; C8 is the next C0 edge.
    """
    first = crossings(waves["time"], waves["c0"], vdd / 2, "rise")
    first = first[first >= settle]
    if len(first) < 2:
        raise ValueError("c0: fewer than two rising edges after settle")
    if period is None:
        period = first[1] - first[0]
    start = first[0]
    edges = [start]
    for name in CLOCKS[1:]:
        rise = crossings(waves["time"], waves[name], vdd / 2, "rise")
        later = rise[rise > start]
        if len(later) == 0:
            raise ValueError(f"{name}: no rising edge after c0")
        edges.append(later[0])
    edges.append(first[1])
    gaps = np.diff(edges)
    if np.any(gaps <= 0) or np.any(gaps > period / 4):
        raise ValueError("clock edges out of order")
    return float(np.max(np.abs(gaps - period / 8)))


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


def interpolate_vctrl(v1, f1, v2, f2, target=TARGET):
    """vctrl on the line through (v1, f1), (v2, f2) where the frequency is target."""
    if not (np.isfinite(f1) and np.isfinite(f2)) or f2 == f1 or v2 == v1:
        raise ValueError("two distinct finite points are needed")
    if (f2 - f1) / (v2 - v1) <= 0:
        raise ValueError("frequency does not rise with vctrl")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def calibrate(header_path, netlist_path, workdir, vdd, tstop=22e-9, settle=6e-9, root=None, step=0.1):
    """Band search at vctrl = VDD/2, then one interpolation of vctrl to 250 MHz.

    Returns (band, vctrl, frequency at that vctrl, Kvco in Hz/V, the ring node voltages at the end of that run).
    """
    workdir = Path(workdir)
    vmid = vdd / 2

    last = {}

    def measure(band, vctrl):
        deck = ring_deck(header_path, netlist_path, band, vctrl, vdd, tstop, root)
        waves = run(deck, workdir / f"b{band}_v{vctrl:.4f}")
        last.update({node: float(waves[node][-1]) for node in NODES})
        return ring_frequency(waves, vdd, settle)

    band, seen = band_search(lambda b: measure(b, vmid))
    f1 = seen[band] if band in seen else measure(band, vmid)
    v2 = vmid + step if f1 <= TARGET else vmid - step
    f2 = measure(band, v2)
    vctrl = interpolate_vctrl(vmid, f1, v2, f2)
    frequency = measure(band, vctrl)
    return band, vctrl, frequency, (f2 - f1) / (v2 - vmid), dict(last)
