"""The lane's sampling-clock and decided-bit timing, for benches that drive the re-serialiser's parts with clocks
and bits as the lane gives them."""

import numpy as np

from octet import spice
from octet.wave import crossings, read_wrdata

UI = 500e-12
PERIOD = 8 * UI

# Sampler decision instant after C(i) at 50 %, the mean of the eight samplers with C(i) as the ring's converters
# drive it under the lane's clock loads (10-90 % rise 137 / 182 / 103 / 131 / 140 ps at tt / ss / ff / ff_hot /
# ff_hot_low): make aperture (benches/aperture.py, signoff/extra/aperture.toml) on 2026-12-24, ring stage
# extracted, other blocks schematic; the eight within 1.3 ps of each other at every corner. The crossed corners of
# signoff/extra/corners.toml from the same runs. With 50 ps clock edges through two inverters
# (benches/sampler_timing.sp) the sampler decided 32.5 / 45.6 / 23.5 / 23.4 / 27.2 ps after its clock.
APERTURE = {"tt": 39.2e-12, "ss": 57.5e-12, "ff": 25.5e-12, "ff_hot": 22.7e-12, "ff_hot_low": 31.1e-12,
            "ss_cold": 63.3e-12, "ss_bcs": 57.6e-12, "ff_wcs": 25.4e-12}
# q(i) crossing VDD/2 after C(i) crossing VDD/2. tt, ss and ff: the median over the sampler's decisions in a lane
# run at the corner; make aperture's decision delay (a 400 mV differential step 300 ps ahead of the clock, the
# median of eight rises and eight falls) gives 170.9 / 242.4 / 124.0 ps there. The hot and crossed corners from
# make aperture's runs above.
Q_DELAY = {"tt": 170e-12, "ss": 242e-12, "ff": 125e-12, "ff_hot": 134.0e-12, "ff_hot_low": 158.4e-12,
           "ss_cold": 240.9e-12, "ss_bcs": 242.6e-12, "ff_wcs": 124.0e-12}
INVERTER = """.subckt lt_inv a y vdd vss wp=1u wn=0.5u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends lt_inv"""


def corner_figures(corner):
    """(aperture, q delay) of a named corner; any other corner raises."""
    if corner not in APERTURE or corner not in Q_DELAY:
        raise ValueError(f"no typed sampler timing for corner {corner!r}")
    return APERTURE[corner], Q_DELAY[corner]


def clock_rises(first_centre, aperture, count=8, ui=UI):
    """Rising time of C(j), j < count, in its first period: eye centre of bit j less the aperture, where
    first_centre is the eye centre of bit 0."""
    return [first_centre + j * ui - aperture for j in range(count)]


def clock_lines(rises, vdd, supply="vdd", edge=50e-12, load=3e-15, prefix="c", period=PERIOD):
    """One clock a rise time: a PULSE through a converter-like inverter pair (its output drives like the lane's
    converter), named prefix + index; each lags its PULSE by the pair's delay, which the bench measures."""
    lines = [INVERTER]
    for k, rise in enumerate(rises):
        name = f"{prefix}{k}"
        start = rise - edge / 2
        while start < edge:
            start += period
        lines += [f"Vs{name} s{name} 0 PULSE(0 {vdd} {start * 1e12:.3f}p {edge * 1e12:.1f}p {edge * 1e12:.1f}p "
                  f"{(period / 2 - edge) * 1e12:.3f}p {period * 1e12:.3f}p)",
                  f"Xa{name} s{name} a{name} {supply} 0 lt_inv wp=0.6u wn=0.6u",
                  f"Xb{name} a{name} {name} {supply} 0 lt_inv wp=2u wn=1u",
                  f"Cl{name} {name} 0 {load:g}"]
    return lines


def pair_delay(header, netlist, workdir, vdd, load, edge=50e-12):
    """Delay of clock_lines' inverter pair from its PULSE's 50 % point to its output's rising 50 % crossing, at the
    corner of the header (a deck of its own), so that a bench can place its clocks on their intended times."""
    lines = ["clock pair delay", spice.include_lines(header, netlist)]
    lines += [f"Vdd vdd 0 {vdd}"] + clock_lines([1e-9], vdd, edge=edge, load=load, prefix="k")
    lines += [".control", "tran 2p 3n", "wrdata pair.txt v(sk0) v(k0)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", workdir, "pair")
    waves = read_wrdata(workdir / "pair.txt", ["source", "clock"])
    start = crossings(waves["time"], waves["source"], vdd / 2, "rise")
    rise = crossings(waves["time"], waves["clock"], vdd / 2, "rise")
    if start.size != 1 or rise.size != 1:
        raise ValueError("the clock pair did not give one rising edge")
    return float(rise[0] - start[0])


def bit_lines(bits, first_centre, aperture, q_delay, vdd, supply="vdd", edge=50e-12, prefix="q", ui=UI):
    """Decided bits q(j): bit n from its sampler clock plus q_delay, through an inverter as a latch drives it."""
    bits = np.asarray(bits)
    lines = []
    for j in range(8):
        owned = list(range(j, bits.size, 8))
        if not owned:
            raise ValueError("fewer than eight bits")
        level = 1 - int(bits[owned[0]])          # the inverter's input
        points = [(0.0, level)]
        for n in owned[1:]:
            new = 1 - int(bits[n])
            if new == level:
                continue
            when = first_centre + n * ui - aperture + q_delay
            points += [(when - edge / 2, level), (when + edge / 2, new)]
            level = new
        text = " ".join(f"{t * 1e12:.3f}p {vdd * v:g}" for t, v in points)
        lines += [f"Vs{prefix}{j} s{prefix}{j} 0 PWL({text})",
                  f"Xq{prefix}{j} s{prefix}{j} {prefix}{j} {supply} 0 lt_inv wp=0.6u wn=0.3u",
                  f"Cl{prefix}{j} {prefix}{j} 0 5f"]
    return lines


def window_margins(edges, transitions, ui=UI):
    """For each edge, the time since the last transition before it and until the first after it, each NaN where
    there is none within 1.5 UI. Returns two arrays."""
    edges = np.asarray(edges, dtype=float)
    transitions = np.sort(np.asarray(transitions, dtype=float))
    before, after = [], []
    for edge in edges:
        earlier = transitions[(transitions <= edge) & (transitions > edge - 1.5 * ui)]
        later = transitions[(transitions > edge) & (transitions < edge + 1.5 * ui)]
        before.append(edge - earlier.max() if earlier.size else np.nan)
        after.append(later.min() - edge if later.size else np.nan)
    return np.array(before), np.array(after)
