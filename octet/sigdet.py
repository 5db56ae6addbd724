"""Signal detect: its bench decks and the measurements taken from them.

Two threshold samplers (hit_p, hit_n) on the CTLE output, strobed together by cbo3 (Co3 through a clkbuf) at 250 MHz. The decks drive them
through the CTLE output's impedance at the CTLE output's common mode, which an operating point of the front end
measures at the corner.
"""

import re
from pathlib import Path

import numpy as np

from octet import spice, tx

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
PERIOD = 8 * UI                # cbo3, 250 MHz
BOOST = 2                      # the lane's fixed CTLE code
R_OUT = 330.0                  # CTLE output resistance a side: its rppd load
C_OUT = 380e-15                # CTLE output capacitance a side without the sigdet: its own 88 fF, the limiter's 17 fF
                               # and the eight data samplers' 122 fF (clocks low) to 400 fF (clocks high), the mean
                               # of the two states (AC at 1 GHz, tt)
C_LOADS = C_OUT - 88e-15       # the same without the CTLE's own, where the CTLE itself is simulated
C_HIT = 5e-15                  # logic input and wire on hit_p, hit_n
# C4 at the clock converter's output, linear 0-100 % edge: 10-90 % rise 114 ps at tt, 172 ps at ss (ring runs with
# the lane's clock loads) and 82 ps at ff (ring search run); the threshold and quiet decks take tt's. Co3 comes
# from the same converter with the lighter load of its window gates, so its edge is no slower than C4's.
CLOCK_EDGES = {"tt": 143e-12, "ss": 215e-12, "ff": 103e-12}
CLOCK_EDGE = CLOCK_EDGES["tt"]
CLOCK_RISE = 1.5e-9            # clock's rising edge within a bisection cycle: the input settles in 1.5 ns
RIPPLE_VPP = 0.030             # the lane's supply ripple
RIPPLE_HZ = 40e6
RIPPLE_TO_CM = 0.94            # share of the supply's 40 MHz ripple at the CTLE output's common mode (AC, 0.93-0.95)

# Bisection: both sides in one deck, one clock cycle a step, 12 steps over 300 mV: 0.07 mV resolution
STEPS = 12
RANGE_P = (-0.050, 0.250)      # differential input, V; hit_p above its threshold
RANGE_N = (-0.250, 0.050)      # hit_n below its threshold
LOGIC_BAND = 0.2               # an output within 20 % of vdd of either rail is a decision; between, none
GUARD = 0.02                   # a strobe's decisions are read this share of the strobe spacing before the next one


# DECKS

def front_end_cm_lines(header, netlist, vdd):
    """A circuit of pads, termination, bias and CTLE (boost 2) at the transmitter's idle level, for its operating point."""
    return ["CTLE output common mode, idle transmitter",
            spice.include_lines(header, netlist, ROOT / "channel/channel.spice").rstrip("\n"),
            f"Vdd vdd 0 {vdd}",
            f"Vtxp emfp 0 {tx.COMMON_MODE}",
            f"Vtxn emfn 0 {tx.COMMON_MODE}",
            *front_end_lines(),
            ".end"]


def front_end_lines():
    """Channel, pads, termination, bias and CTLE (boost 2) as the lane wires them, from the transmitter's 50 ohm."""
    return ["Rtxp emfp txp 50", "Rtxn emfn txn 50", "Xchannel txp txn padp padn 0 channel",
            "Xpadp padp inp vdd 0 rx_pad", "Xpadn padn inn vdd 0 rx_pad",
            "Xterm inp inn vcm vdd 0 rx_term",
            "Xbias ib_ctle ib_lim ib_cp ib_rb vdd 0 ibias",
            f"Rb1 {'vdd' if BOOST & 2 else '0'} b1 1k",
            f"Rb0 {'vdd' if BOOST & 1 else '0'} b0 1k",
            "Xctle inp inn outp outn b1 b0 ib_ctle vdd 0 ctle"]


def clock_lines(vdd, name, node, delay, edge=CLOCK_EDGE, period=PERIOD):
    """The sigdet's clock as the lane makes it: Co3 with a converter's edge into a clkbuf. delay: start of the first rise."""
    high = period / 2 - edge
    return [f"V{name} {name}_src 0 PULSE(0 {vdd} {delay:g} {edge:g} {edge:g} {high:g} {period:g})",
            f"X{name} {name}_src {node} vdd 0 clkbuf"]


def input_lines(tag, cm_node):
    """A differential source about cm_node through the CTLE output's impedance, into nets ip{tag}, in{tag}."""
    return [f"Vi{tag}p s{tag}p {cm_node} dc 0", f"Vi{tag}n {cm_node} s{tag}n dc 0",
            f"Ro{tag}p s{tag}p ip{tag} {R_OUT:g}", f"Ro{tag}n s{tag}n in{tag} {R_OUT:g}",
            f"Co{tag}p ip{tag} 0 {C_OUT:g}", f"Co{tag}n in{tag} 0 {C_OUT:g}"]


def set_input_lines(tag, value):
    """Control lines that set input_lines(tag)'s differential to the vector `value`, half on each side."""
    return [f"let half{tag} = {value}/2", f"alter vi{tag}p dc = $&half{tag}", f"alter vi{tag}n dc = $&half{tag}"]


def threshold_deck(header, netlist, vdd, front_end_file="frontend.cir"):
    """One ngspice run: the front end's operating point gives the common mode, then two sigdets are bisected
    together, one for hit_p and one for hit_n, one clock cycle a step (the run stops, the inputs change, it resumes).

    Each step is echoed as 'sigdet_step k v_p hit_p v_n hit_n' (inputs in V, outputs' levels in V at the end of
    the cycle); the common mode as 'sigdet_cm v'.
    """
    lines = ["sigdet thresholds by bisection, both sides at once, one clock cycle a step",
             spice.include_lines(header, netlist).rstrip("\n"),
             f"Vdd vdd 0 {vdd}",
             "Vcm cm 0 dc 0"]
    for side in ("p", "n"):
        lines += clock_lines(vdd, f"ck{side}", f"clk{side}", CLOCK_RISE)
        lines += input_lines(side, "cm")
        lines += [f"Xsd{side} ip{side} in{side} clk{side} hp{side} hn{side} vdd 0 sigdet",
                  f"Chp{side} hp{side} 0 {C_HIT:g}", f"Chn{side} hn{side} 0 {C_HIT:g}"]
    half = vdd / 2
    lines += [".control",
              f"source {front_end_file}",
              "op",
              "let cmv = v(outp)",
              "let cmn = v(outn)",
              "echo \"sigdet_cm $&cmv $&cmn\"",
              "set cmtext = \"$&cmv\"",
              "setcirc 2",                # ngspice lists the newest circuit first: this deck is now the second
              "alter vcm dc = $cmtext",
              # the bisection's state lives in the const plot; each cycle's outputs are read in the tran plot
              "setplot const",
              f"let plo = {RANGE_P[0]}", f"let phi = {RANGE_P[1]}",
              f"let nlo = {RANGE_N[0]}", f"let nhi = {RANGE_N[1]}",
              "let k = 0",
              f"while k < {STEPS}",
              "  setplot const",
              "  let vp = (plo + phi)/2",
              "  let vn = (nlo + nhi)/2",
              *("  " + line for line in set_input_lines("p", "vp") + set_input_lines("n", "vn")),
              f"  let tend = (k + 1)*{PERIOD:g}",
              "  delete all",
              "  stop when time > $&tend",
              "  if k = 0",
              f"    tran 20p {STEPS * PERIOD:g} 0 100p",
              "    set tranplot = $curplot",
              "  else",
              "    resume",
              "    setplot $tranplot",
              "  end",
              "  let lastp = v(hpp)[length(v(hpp)) - 1]",
              "  let lastn = v(hnn)[length(v(hnn)) - 1]",
              "  set qps = \"$&lastp\"",
              "  set qns = \"$&lastn\"",
              "  setplot const",
              "  let qp = $qps",
              "  let qn = $qns",
              "  echo \"sigdet_step $&k $&vp $&qp $&vn $&qn\"",
              f"  if qp > {half}",
              "    let phi = vp",
              "  else",
              "    let plo = vp",
              "  end",
              f"  if qn > {half}",
              "    let nlo = vn",
              "  else",
              "    let nhi = vn",
              "  end",
              "  let k = k + 1",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def quiet_deck(header, netlist, vdd, strobes, data_name="quiet.txt", front_end_file="frontend.cir"):
    """One sigdet, its clkbuf and the supply with the lane's ripple; the input is 0 V differential at the CTLE
    output's common mode, which carries RIPPLE_TO_CM of the supply's ripple, through the CTLE output's impedance."""
    lines = ["sigdet on a quiet input, supply ripple",
             spice.include_lines(header, netlist).rstrip("\n"),
             f"Vdd vdd 0 SIN({vdd} {RIPPLE_VPP / 2:g} {RIPPLE_HZ:g})",
             f"Ecm cm cmb vdd 0 {RIPPLE_TO_CM:g}",
             "Vcmb cmb 0 dc 0"]
    lines += clock_lines(vdd, "ck", "clk", CLOCK_RISE)
    lines += input_lines("q", "cm")
    lines += ["Xsd ipq inq clk hit_p hit_n vdd 0 sigdet",
              f"Chp hit_p 0 {C_HIT:g}", f"Chn hit_n 0 {C_HIT:g}"]
    tstop = CLOCK_RISE + (strobes + 0.5) * PERIOD      # one strobe more, whose crossing ends the last hold
    lines += [".control",
              f"source {front_end_file}",
              "op",
              f"let cmb = v(outp) - {RIPPLE_TO_CM:g}*{vdd}",
              "echo \"sigdet_cm $&v(outp) $&v(outn)\"",
              "set cmtext = \"$&cmb\"",
              "setcirc 2",                # the sourced front end is the first circuit now
              "alter vcmb dc = $cmtext",
              # steps of up to 2 ns where nothing switches; the default tolerances stay (a trtol of 25
              # moved the threshold deck's result from 60 to 15 mV). Trapezoidal steps collapsed at one
              # clock edge in 2 of 10 mismatch samples (at 550 ns, with any step limit); gear does not.
              "option method=gear",
              f"tran 1n {tstop:g} 0 2n",
              f"wrdata {data_name} v(clk) v(hit_p) v(hit_n) v(vdd) i(vdd)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", ["clk", "hit_p", "hit_n", "vdd", "i_vdd"]


def prbs_deck(header, netlist, vdd, bits, t0, clock_delay, tstop, edge=CLOCK_EDGE, data_name="prbs.txt",
              period=PERIOD):
    """The bench transmitter's bits through the channel, pads, termination, bias and CTLE (boost 2) as the lane
    wires them, with the lane's supply ripple; the sigdet on the CTLE output, clocked through a clkbuf (period: the
    clock's, PERIOD at lock).

    The eight data samplers and the limiter on the CTLE output are C_LOADS a side. The ibias outputs other than
    the CTLE's are left open: each is its own PMOS mirror, so the CTLE's current does not see them.
    """
    if t0 + len(bits) * UI < tstop:
        raise ValueError("the bits end before the run")
    lines = ["sigdet on the bench channel's PRBS-7 at the CTLE output",
             spice.include_lines(header, netlist, ROOT / "channel/channel.spice").rstrip("\n"),
             f"Vdd vdd 0 SIN({vdd} {RIPPLE_VPP / 2:g} {RIPPLE_HZ:g})"]
    lines += tx.source_lines(bits, t0, names=("Vtxp", "Vtxn"), nodes=("emfp", "emfn"), ground="0")
    lines += front_end_lines() + [f"Clp outp 0 {C_LOADS:g}", f"Cln outn 0 {C_LOADS:g}"]
    lines += clock_lines(vdd, "ck", "cbo3", clock_delay, edge, period)
    lines += ["Xsd outp outn cbo3 hit_p hit_n vdd 0 sigdet",
              f"Chp hit_p 0 {C_HIT:g}", f"Chn hit_n 0 {C_HIT:g}",
              ".control",
              f"tran 10p {tstop:g} 0 20p",
              f"wrdata {data_name} v(cbo3) v(hit_p) v(hit_n) v(outp)-v(outn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", ["clk", "hit_p", "hit_n", "vdiff"]


def threshold_run(header, netlist, workdir, vdd):
    """Signed thresholds (hit_p's, hit_n's) in V from one short ngspice run at the header's corner."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "frontend.cir").write_text("\n".join(front_end_cm_lines(header, netlist, vdd)) + "\n")
    log = spice.run(threshold_deck(header, netlist, vdd), workdir, "threshold")
    steps = parse_steps(log, STEPS)
    return thresholds(steps, vdd)


# MEASUREMENTS

def logic_levels(value, vdd, name="output"):
    """Levels as decisions: 1 within LOGIC_BAND of vdd, 0 within it of ground; anything between raises."""
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"{name}: empty, NaN or infinite")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} must be positive")
    high = value > (1 - LOGIC_BAND) * vdd
    low = value < LOGIC_BAND * vdd
    if not np.all(high | low):
        bad = value[~(high | low)]
        raise ValueError(f"{name}: {bad.size} levels between the rails, first {bad[0]:.3f} V")
    return high.astype(np.int8)


def parse_steps(log, count):
    """The bisection's echoed steps from a run's log: array of rows (k, v_p, level_p, v_n, level_n)."""
    rows = re.findall(r"^sigdet_step\s+(.*)$", log, re.MULTILINE)
    values = []
    for row in rows:
        words = row.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise ValueError(f"garbled bisection step '{row}'") from error
        if len(numbers) != 5 or not np.all(np.isfinite(numbers)):
            raise ValueError(f"garbled bisection step '{row}'")
        values.append(numbers)
    if len(values) != count:
        raise ValueError(f"{len(values)} bisection steps in the log, {count} expected")
    steps = np.array(values)
    if not np.array_equal(steps[:, 0], np.arange(count)):
        raise ValueError("bisection steps out of order")
    return steps


def edge(inputs, hits, hit_above):
    """Threshold from decisions at several inputs: midway between the nearest input without a hit and the
    nearest with one. hit_above: hits are expected above the threshold (hit_p), else below (hit_n).
    Decisions that do not split the inputs into two ranges, or no input on one side, raise.
    """
    inputs = np.asarray(inputs, dtype=float)
    hits = np.asarray(hits)
    if inputs.ndim != 1 or inputs.size == 0 or inputs.shape != hits.shape:
        raise ValueError("inputs and hits: need two 1-D arrays of one length")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isin(hits, (0, 1))):
        raise ValueError("inputs must be finite and hits 0 or 1")
    hit = hits == 1
    if not np.any(hit) or np.all(hit):
        raise ValueError("every input gave the same decision: the threshold is outside the searched range")
    if hit_above:
        below, above = np.max(inputs[~hit]), np.min(inputs[hit])
    else:
        below, above = np.max(inputs[hit]), np.min(inputs[~hit])
    if below >= above:
        raise ValueError(f"decisions are not monotonic in the input ({below:.5f} V against {above:.5f} V)")
    return 0.5 * (below + above)


def thresholds(steps, vdd):
    """(hit_p's, hit_n's) signed thresholds in V from the parsed bisection steps."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 2 or steps.shape[1] != 5:
        raise ValueError("steps: need rows of (k, v_p, level_p, v_n, level_n)")
    hits_p = logic_levels(steps[:, 2], vdd, "hit_p")
    hits_n = logic_levels(steps[:, 4], vdd, "hit_n")
    return edge(steps[:, 1], hits_p, True), edge(steps[:, 3], hits_n, False)


def threshold_figures(threshold_p, threshold_n):
    """Row figures: the smaller and the larger of hit_p's threshold and minus hit_n's, in V.

    Signed, so that a threshold on the wrong side of zero comes out negative rather than as a magnitude.
    """
    if not (np.isfinite(threshold_p) and np.isfinite(threshold_n)):
        raise ValueError("thresholds must be finite")
    pair = (float(threshold_p), -float(threshold_n))
    return min(pair), max(pair)


def strobe_decisions(time, clk, hit_p, hit_n, vdd, t_start=None):
    """Each strobe's held decisions: (strobe times, hit_p, hit_n).

    A strobe is a rising crossing of clk through vdd/2 at or after t_start. Its decisions are read at the end of
    their hold, just before the next strobe (GUARD of the spacing ahead of it), so the last crossing is not
    judged. A level between the rails raises.
    """
    from octet.wave import crossings
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(s, dtype=float) for s in (clk, hit_p, hit_n)]
    if time.ndim != 1 or time.size < 2 or any(s.shape != time.shape for s in signals):
        raise ValueError("time, clk, hit_p, hit_n: need 1-D arrays of one length, two points at least")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(s)) for s in signals)):
        raise ValueError("NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} must be positive")
    strobes = crossings(time, signals[0], vdd / 2, "rise")
    if strobes.size < 2:
        raise ValueError(f"{strobes.size} strobes, two needed")
    ends = strobes[1:] - GUARD * np.diff(strobes)
    strobes = strobes[:-1]
    if t_start is not None:
        keep = strobes >= t_start
        strobes, ends = strobes[keep], ends[keep]
    if strobes.size == 0:
        raise ValueError("no strobe to judge")
    p = logic_levels(np.interp(ends, time, signals[1]), vdd, "hit_p")
    n = logic_levels(np.interp(ends, time, signals[2]), vdd, "hit_n")
    return strobes, p, n


def quiet_hits(hit_p, hit_n):
    """Decisions that hit on a quiet input: hit_p's and hit_n's together."""
    return int(np.sum(np.asarray(hit_p) == 1) + np.sum(np.asarray(hit_n) == 1))


def misses(hit_p, hit_n):
    """Strobes with neither hit_p nor hit_n."""
    hit_p, hit_n = np.asarray(hit_p), np.asarray(hit_n)
    if hit_p.shape != hit_n.shape:
        raise ValueError("hit_p and hit_n differ in length")
    return int(np.sum((hit_p == 0) & (hit_n == 0)))


def wrong_sign(hit_p, hit_n, level):
    """Strobes whose hit disagrees with the sign of the input at the strobe: hit_p on a negative input, hit_n on a
    positive one, or both at once."""
    hit_p, hit_n, level = np.asarray(hit_p), np.asarray(hit_n), np.asarray(level, dtype=float)
    if not (hit_p.shape == hit_n.shape == level.shape):
        raise ValueError("hit_p, hit_n and level differ in length")
    bad = ((hit_p == 1) & (level < 0)) | ((hit_n == 1) & (level > 0)) | ((hit_p == 1) & (hit_n == 1))
    return int(np.sum(bad))


def window_hits(hit_p, hit_n, window):
    """Fewest strobes with a hit (hit_p or hit_n) among any `window` consecutive strobes."""
    hit_p, hit_n = np.asarray(hit_p), np.asarray(hit_n)
    if hit_p.shape != hit_n.shape or hit_p.ndim != 1:
        raise ValueError("hit_p and hit_n must be one-dimensional and of one length")
    if not (int(window) == window and window >= 1):
        raise ValueError(f"window {window}: need a whole number of strobes")
    if hit_p.size < window:
        raise ValueError(f"{hit_p.size} strobes, fewer than a window of {window}")
    hit = ((hit_p != 0) | (hit_n != 0)).astype(int)
    sums = np.convolve(hit, np.ones(int(window), dtype=int), mode="valid")
    return int(np.min(sums))


def longest_hit_run(hit_p, hit_n):
    """Most strobes in a row with a hit."""
    hit_p, hit_n = np.asarray(hit_p), np.asarray(hit_n)
    if hit_p.shape != hit_n.shape or hit_p.ndim != 1 or hit_p.size == 0:
        raise ValueError("hit_p and hit_n must be one-dimensional, of one length and not empty")
    longest = run = 0
    for hit in (hit_p != 0) | (hit_n != 0):
        run = run + 1 if hit else 0
        longest = max(longest, run)
    return longest


def decision_delay(strobes, hit_p, hit_n, time, level, threshold_p, threshold_n, delays):
    """The delay from the strobes (the clock's crossings, s) at which the input's level best explains the
    decisions: for each candidate in `delays` (s, ascending), the strobes whose decision disagrees with the level
    at strobe + delay against the thresholds (hit_p above threshold_p, hit_n below threshold_n, neither between).
    Returns (delay, disagreements); where several delays tie, the middle one of the first tied run. Only a run whose
    strobes meet the data at many phases (a clock off the data's rate) fixes the delay."""
    strobes = np.asarray(strobes, dtype=float)
    hit_p, hit_n = np.asarray(hit_p), np.asarray(hit_n)
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if strobes.ndim != 1 or strobes.size == 0 or hit_p.shape != strobes.shape or hit_n.shape != strobes.shape:
        raise ValueError("strobes, hit_p and hit_n must be one-dimensional, of one length and not empty")
    if time.shape != level.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time must rise and match the level")
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.diff(delays) > 0):
        raise ValueError("delays must be a rising, non-empty list")
    if not threshold_p > 0 > threshold_n:
        raise ValueError("threshold_p must be positive and threshold_n negative")
    if strobes[0] + delays[0] < time[0] or strobes[-1] + delays[-1] > time[-1]:
        raise ValueError("a strobe plus a delay falls outside the record")
    at = np.interp(strobes[None, :] + delays[:, None], time, level)
    wrong = ((at > threshold_p) != (hit_p != 0)) | ((at < threshold_n) != (hit_n != 0))
    counts = np.sum(wrong, axis=1)
    best = np.flatnonzero(counts == counts.min())
    run = best[: np.argmax(np.append(np.diff(best) != 1, True)) + 1]
    middle = run[(run.size - 1) // 2]
    return float(delays[middle]), int(counts[middle])
