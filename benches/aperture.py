#!/usr/bin/env python3
"""The sampler's aperture under the converters' edges: when each data sampler decides, after its clock C(i)
crosses VDD/2, with C(i) as the ring drives it in the lane.

The ring and its converters run at the corner's band and the vctrl of 250 MHz (ring.calibrate) from a lock
snapshot, each C(i) loaded by its sampler and the whole re-serialiser (ring.ring_deck, loads "reser", as the D1
block run has them). Each sampler's inputs are cut from the shared CTLE source and driven through 1 ohm: -VA/2
a side, then a step to +VA/2 (20 ps ramp) at an offset from its own clock's crossing. The step's offset at which
the decision turns from the new value to the old is the aperture, benches/sampler_timing.sp's definition there
with 50 ps clock edges through two inverters. The eight samplers probe eight offsets in one run: a first run
over -150 to +200 ps brackets the turn within 50 ps, and each further run halves every sampler's own bracket.

Then two runs give the decision delay: every input steps by VQ a side, Q_LEAD ahead of the clock edge one ring
period after the probed one (so that each sampler has decided the old value on the edge before), one run each
way, and q(i) crosses VDD/2 that long after C(i) does.

Figures: aperture_ps (the eight samplers' mean), aperture_spread_ps (their range), aperture_bracket_ps (the
widest bracket left), c_rise_ps (C(i)'s 10-90 % rise at the sampler's pin, mean of the eight), q_delay_ps (the
median of the sixteen decision delays), q_delay_rise_ps and q_delay_fall_ps (the means of each way). Decisions
out of order over the first run's offsets, a clock edge that moves more than 2 ps from the clocks-only run, an
undecided output, or a q that does not cross within DECIDED of its clock fail the bench.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from octet import ring, spice  # noqa: E402
from octet.wave import crossings, read_wrdata  # noqa: E402

UI = ring.UI
VA = 0.05                      # V, each side's step, as benches/sampler_timing.sp (100 mV differential)
RAMP = 20e-12                  # the step's 0-100 % ramp, centred on its offset
EDGE_AFTER = 2.5e-9            # each sampler's probed clock edge: its first rise after this (the ring settled)
DECIDED = 1.0e-9               # the decision read this long after the clock's crossing (the clock high is 2 ns)
FIRST = np.linspace(-150e-12, 200e-12, 8)
HALVINGS = 7                   # each sampler's bracket after the first run, 50 ps, halved to 0.4 ps
SETTLED = 0.2                  # a decided output stands this fraction of VDD from VDD/2
VQ = 0.2                       # V, each side's step for the decision delay: 400 mV differential, the eye at ss
Q_LEAD = 300e-12               # that step's offset ahead of the clock


def step_lines(i, t_step, common, va=VA, ramp=RAMP):
    """PWL sources for sampler i's inputs: -va/2 a side until t_step - ramp/2, +va/2 from t_step + ramp/2."""
    a, b = t_step - ramp / 2, t_step + ramp / 2
    if a <= 0:
        raise ValueError(f"sampler {i}: step at {t_step * 1e12:.1f} ps leaves no time before it")
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        low, high = common - sign * va / 2, common + sign * va / 2
        lines += [f"Vap{i}{side} sap{i}{side} 0 PWL(0 {low:.6f} {a:.6e} {low:.6f} {b:.6e} {high:.6f})",
                  f"Rap{i}{side} sap{i}{side} a{i}{side} 1"]
    return lines


def aperture_deck(ring_deck_text, steps, common, tstop, va=VA):
    """The ring deck (loads "reser") with each sampler on its own step source (steps: {i: time}), 12 fF on each
    sampler output as the retimer and tri-states load it, run to tstop, the clocks and outputs written."""
    lines = ring_deck_text.splitlines()
    out, skip = [], False
    for line in lines:
        if re.match(r"^(Vdp|Vdn) ", line):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        if re.match(r"^(Rdp|Rdn) ", line):
            continue
        found = re.match(r"^Xsmp(\d) outp outn ", line)
        if found:
            i = int(found.group(1))
            line = line.replace(" outp outn ", f" a{i}p a{i}n ", 1)
            out.append(line)
            out += [f"Cq{i} xsmp{i}_q 0 12f", f"Cqb{i} xsmp{i}_qb 0 12f"]
            continue
        if line.startswith("Xsmp"):
            raise ValueError(f"sampler line not on the shared inputs: {line!r}")
        out.append(line)
    if sum(line.startswith("Xsmp") for line in out) != 8:
        raise ValueError("the ring deck holds no eight samplers")
    control = out.index(".control")
    body = out[:control]
    for i, t_step in sorted(steps.items()):
        body += step_lines(i, t_step, common, va)
    tran = next(line for line in out[control:] if line.startswith("tran "))
    words = tran.split()
    words[2] = f"{tstop:g}"
    vectors = [f"v(c{i})" for i in range(8)] + [f"v(xsmp{i}_q)" for i in range(8)] + ["v(vdd)"]
    body += [".control", " ".join(words), "wrdata aperture.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(body) + "\n"


VECTOR_NAMES = [f"c{i}" for i in range(8)] + [f"q{i}" for i in range(8)] + ["vdd"]


def probed_edges(waves, vdd, after=EDGE_AFTER):
    """Each C(i)'s first rise at VDD/2 after `after` (s, one time for all or one a clock), s."""
    after = np.broadcast_to(np.asarray(after, dtype=float), (8,))
    edges = []
    for i in range(8):
        rises = crossings(waves["time"], waves[f"c{i}"], vdd / 2, "rise")
        rises = rises[rises > after[i]]
        if rises.size == 0:
            raise ValueError(f"c{i} does not rise after {after[i] * 1e9:g} ns")
        edges.append(float(rises[0]))
    return np.array(edges)


def rise_time(time, wave, t_cross, vdd):
    """10-90 % rise of the clock edge crossing VDD/2 at t_cross, s."""
    time, wave = np.asarray(time), np.asarray(wave)
    lo = crossings(time, wave, 0.1 * vdd, "rise")
    hi = crossings(time, wave, 0.9 * vdd, "rise")
    lo, hi = lo[lo <= t_cross], hi[hi >= t_cross]
    if lo.size == 0 or hi.size == 0:
        raise ValueError(f"no whole rising edge about {t_cross * 1e9:.3f} ns")
    return float(hi[0] - lo[-1])


def decisions(waves, vdd, edges, decided=DECIDED):
    """Each sampler's q at its probed edge, True for high."""
    result = []
    for i, edge in enumerate(edges):
        q = float(np.interp(edge + decided, waves["time"], waves[f"q{i}"]))
        if abs(q - vdd / 2) < SETTLED * vdd:
            raise ValueError(f"sampler {i}: q at {q:.3f} V {decided * 1e12:.0f} ps after its edge is not decided")
        result.append(q > vdd / 2)
    return np.array(result)


def decision_delays(waves, vdd, edges, rising, decided=DECIDED):
    """Each sampler's q crossing VDD/2 (rising or falling) after its probed edge, less the edge, s; a q that does
    not cross within `decided` fails."""
    delays = []
    for i, edge in enumerate(edges):
        changes = crossings(waves["time"], waves[f"q{i}"], vdd / 2, "rise" if rising else "fall")
        changes = changes[(changes > edge) & (changes <= edge + decided)]
        if changes.size == 0:
            raise ValueError(f"sampler {i}: q does not {'rise' if rising else 'fall'} within "
                             f"{decided * 1e12:.0f} ps of its edge")
        delays.append(float(changes[0] - edge))
    return np.array(delays)


def bracket(offsets, decided):
    """(last offset that decided the new value, first that decided the old), the offsets sorted; decisions that
    are not all new then all old fail."""
    order = np.argsort(offsets)
    offsets, decided = np.asarray(offsets)[order], np.asarray(decided)[order]
    turns = np.nonzero(decided[:-1] != decided[1:])[0]
    if not decided[0] or decided[-1] or turns.size != 1:
        raise ValueError("decisions not new then old over the offsets: "
                         + ", ".join(f"{1e12 * o:+.1f} ps {'new' if d else 'old'}" for o, d in zip(offsets, decided)))
    k = int(turns[0])
    return float(offsets[k]), float(offsets[k + 1])


def main():
    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    last = {}
    band, vctrl, frequency, _, _ = ring.calibrate(header, netlist, workdir / "ring", vdd, last=last)
    _, state = ring.snapshot(last["waves"])
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"ring_mhz = {frequency / 1e6:.3f}")
    common = vdd - ring.CTLE_DROP
    base = ring.ring_deck(header, netlist, band, vctrl, vdd, 1e-9, loads="reser",
                          initial={node: state[node] for node in ring.NODES})

    # the clocks alone (every step late): the probed edges and their rise
    tstop = EDGE_AFTER + 1 / ring.TARGET + DECIDED + 0.2e-9
    late = {i: tstop - 0.1e-9 for i in range(8)}
    spice.run(aperture_deck(base, late, common, tstop), workdir / "clocks", "aperture")
    waves = read_wrdata(workdir / "clocks" / "aperture.txt", VECTOR_NAMES)
    edges = probed_edges(waves, vdd)
    old = decisions(waves, vdd, edges)           # the value before the step, where every step comes late
    rises = [rise_time(waves["time"], waves[f"c{i}"], edge, vdd) for i, edge in enumerate(edges)]
    print(f"c_rise_ps = {1e12 * np.mean(rises):.1f}")
    print(f"c_rise_spread_ps = {1e12 * np.ptp(rises):.1f}")
    tstop = float(np.max(edges)) + DECIDED + 0.1e-9

    def run(name, steps):
        folder = workdir / name
        spice.run(aperture_deck(base, steps, common, tstop), folder, "aperture")
        waves = read_wrdata(folder / "aperture.txt", VECTOR_NAMES)
        actual = probed_edges(waves, vdd)
        if np.max(np.abs(actual - edges)) > 2e-12:
            raise ValueError(f"{name}: a clock edge moved {1e12 * np.max(np.abs(actual - edges)):.2f} ps from the "
                             "clocks-only run")
        offsets = np.array([steps[i] for i in range(8)]) - actual
        decided = decisions(waves, vdd, actual) != old
        for i in range(8):
            print(f"# {name} sampler {i}: step {1e12 * offsets[i]:+8.2f} ps after c{i}, "
                  f"{'new' if decided[i] else 'old'} value")
        return offsets, decided

    # the first run: eight offsets shared, one bracket for all
    offsets, decided = run("run0", {i: float(edges[i] + FIRST[i]) for i in range(8)})
    low, high = bracket(offsets, decided)
    low, high = np.full(8, low), np.full(8, high)
    # then each sampler halves its own bracket
    for k in range(HALVINGS):
        middle = (low + high) / 2
        offsets, decided = run(f"run{k + 1}", {i: float(edges[i] + middle[i]) for i in range(8)})
        low = np.where(decided, np.maximum(low, offsets), low)
        high = np.where(decided, high, np.minimum(high, offsets))
        if np.any(high <= low):
            raise ValueError(f"run{k + 1}: a sampler's bracket closed empty")
    apertures = (low + high) / 2
    for i in range(8):
        print(f"# sampler {i}: aperture {1e12 * apertures[i]:.2f} ps")
    print(f"aperture_ps = {1e12 * np.mean(apertures):.2f}")
    print(f"aperture_spread_ps = {1e12 * np.ptp(apertures):.2f}")
    print(f"aperture_bracket_ps = {1e12 * np.max(high - low):.2f}")

    # decision delay, each way, on the edge one period after the probed one
    period = 1 / frequency
    following = edges + period
    tstop = float(np.max(following)) + DECIDED + 0.1e-9
    delays = {}
    for name, va in (("qrise", VQ), ("qfall", -VQ)):
        folder = workdir / name
        steps = {i: float(following[i] - Q_LEAD) for i in range(8)}
        spice.run(aperture_deck(base, steps, common, tstop, va), folder, "aperture")
        waves = read_wrdata(folder / "aperture.txt", VECTOR_NAMES)
        actual = probed_edges(waves, vdd, edges + period / 2)
        if np.max(np.abs(actual - following)) > 5e-12:
            raise ValueError(f"{name}: a clock edge came {1e12 * np.max(np.abs(actual - following)):.2f} ps from one "
                             "ring period after the probed edge")
        delays[name] = decision_delays(waves, vdd, actual, va > 0)
        for i in range(8):
            print(f"# {name} sampler {i}: q {1e12 * delays[name][i]:.2f} ps after c{i}")
    print(f"q_delay_ps = {1e12 * np.median(np.concatenate(list(delays.values()))):.1f}")
    print(f"q_delay_rise_ps = {1e12 * np.mean(delays['qrise']):.1f}")
    print(f"q_delay_fall_ps = {1e12 * np.mean(delays['qfall']):.1f}")

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"aperture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
