"""Block runs at one corner for the lane's model: short ngspice decks on the corner's header and cells."""

import importlib.util
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from octet import delay, lanetiming, ring, spice, tx
from octet.prbs import prbs7
from octet.wave import crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
BOOST_CODES = (0, 1, 2, 3)
PUSH_STEP = 0.060
PUSH_STOP = 6e-9             # one whole period after the settle
PUSH_SETTLE = 1e-9
DRIFT_TEMPS = (-40.0, 27.0, 125.0)
SPACING_STOP = 5.2e-9        # the first whole period after the settle ends by 5.0 ns at 250 MHz
SPACING_SETTLE = 0.5e-9
SPACING_PERIODS = 1

# Worst samples of the fixed-seed mismatch runs: seed 1 gave the largest ring spacing error at tt, ss and ff
# (ring bench), seed 22 the largest sampler offset of the 30 at tt (offset bench), both at commit 1474085.
RING_SEED = 1
SAMPLER_SEED = 22

# PULSE RUN: a lone 1 after PULSE_LEAD zeros, one UI long with the transmitter's 60 ps edges
PULSE_LEAD = 12
PULSE_TAIL = 20
PULSE_T0 = 1e-9
PULSE_STEP = 5e-12
C_LIMITER_OUT = 10e-15       # replica_delay's input pair and wire, estimated

# PFD SHORT RUN: D2 against D1 at seven offsets, quiet groups for the idle current
# the re-serialiser's nodes settle from the operating point within a period: at tt D1's first fall, 3.4 ns in, came
# 2.5 ps late and the six after it within 0.25 ps of each other (a 16 ns run in the lane bench, 2026-12-24)
D1_SETTLE = 4e-9
D1_STOP = 10e-9                 # then one and a half ring periods, three D1 falls
PFD_OFFSETS = [-200e-12, -100e-12, -50e-12, 0.0, 50e-12, 100e-12, 200e-12]
# past half a UI, where the lane's loop can stand after a handover (the offset is a gap class's term less the phase,
# |phase| up to half a UI): each such pair is followed by a quiet group, so its orphan doublets end inside its window
PFD_FAR = [-350e-12, -300e-12, 300e-12, 350e-12]
FAR_WINDOW = 7.0 * UI          # from 1 UI before D1's expected fall to 1 UI before the next pair's


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


delay_bench = _load("delay_bench", ROOT / "benches" / "delay.py")
pfd_bench = _load("pfd_bench", ROOT / "benches" / "pfd.py")


# HEADERS

def header_variant(header_path, out_path, seed=None, temp=None):
    """A copy of the corner's header with the kit's mismatch sections and a seed, or another temperature."""
    text = Path(header_path).read_text()
    lines = []
    seen_temp = False
    for line in text.splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+((mos|res|cap|hbt)_\w+)\s*$", line, re.IGNORECASE)
        if seed is not None and match and not match.group(2).endswith("_mismatch"):
            line = f".lib {match.group(1)} {match.group(2)}_mismatch"
        if seed is not None and re.match(r"^\.option\s+seed\s*=", line, re.IGNORECASE):
            continue
        if temp is not None and re.match(r"^\.temp\b", line, re.IGNORECASE):
            line = f".temp {temp:g}"
            seen_temp = True
        lines.append(line)
    if temp is not None and not seen_temp:
        raise ValueError(f"{header_path}: no .temp line to change")
    if seed is not None:
        if not any(line.lower().endswith("_mismatch") for line in lines):
            raise ValueError(f"{header_path}: no device section to take mismatch from")
        lines.append(f".option seed={int(seed)}")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")
    return out_path


def header_temperature(header_path):
    for line in Path(header_path).read_text().splitlines():
        match = re.match(r"^\.temp\s+(\S+)", line, re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise ValueError(f"{header_path}: no .temp line")


# RING

@dataclass
class RingRun:
    band: int
    vctrl: float
    kvco: float
    frequency: float
    at_vmid: dict                    # band -> frequency at VDD/2
    push: dict                       # "up", "down" -> frequency at VDD +- 60 mV
    drift: dict                      # temperature -> frequency at the lock band and vctrl
    gaps: np.ndarray                 # eight clock gaps of the worst mismatch sample, s
    slope: float                     # differential ring node slope at its crossing, V/s
    crossing_level: float            # common mode of a node pair at its crossing, V
    state: dict = field(default_factory=dict)


@dataclass
class RingLock:
    frequency: float                 # Hz at the lock band and vctrl
    state: dict                      # the ring's node voltages at the run's end
    slope: float                     # differential ring node slope at its crossing, V/s
    level: float                     # common mode of a node pair at its crossing, V


def ring_lock(header, netlist, workdir, vdd, band, vctrl, start=None):
    """The ring's run at the lock band and vctrl (in workdir/lock): its frequency, its state at the end, and the
    slope and level of a node pair at its crossings. start: the ring node voltages of a running ring to begin from
    (the training's last run), else a priming run comes first."""
    last = {} if start is None else {"nodes": dict(start)}
    frequency = ring.ring_measure(header, netlist, Path(workdir) / "lock", vdd, last=last)(band, vctrl)
    slope, level = crossing_slope(last["waves"], vdd, ring.SEARCH_SETTLE)
    return RingLock(frequency, dict(last["nodes"]), slope, level)


def ring_runs(header, netlist, workdir, vdd, trained, start=None, lock=None):
    """Kvco, pushing, temperature drift and the worst sample's clock gaps at the band and vctrl that the logic
    found on the model (trained: band, vctrl, Kvco and {band: frequency at VDD/2} from its ring runs). start: the
    ring node voltages of a running ring to begin from (the training's last run), else a priming run comes first;
    lock: the lock run (ring_lock) where it has been run already, so that only the runs from its state follow."""
    workdir = Path(workdir)
    band, vctrl, kvco, at_vmid = trained
    if lock is None:
        lock = ring_lock(header, netlist, workdir, vdd, band, vctrl, start)
    frequency, state, slope, level = lock.frequency, dict(lock.state), lock.slope, lock.level

    push = push_runs(header, netlist, workdir, vdd, band, vctrl, state)

    corner_temp = header_temperature(header)
    drift = {corner_temp: frequency}
    for temp in DRIFT_TEMPS:
        if abs(temp - corner_temp) < 1:
            continue
        variant = header_variant(header, workdir / f"temp_{temp:g}" / "header.spice", temp=temp)
        deck = ring.ring_deck(variant, netlist, band, vctrl, vdd, PUSH_STOP, initial=state)
        drift[temp] = ring.frequency_between(ring.run(deck, workdir / f"temp_{temp:g}"), vdd, PUSH_SETTLE)

    # the worst mismatch sample, as the ring bench runs it
    variant = header_variant(header, workdir / "mismatch" / "header.spice", seed=RING_SEED)
    deck = ring.ring_deck(variant, netlist, band, vctrl, vdd, SPACING_STOP, loads="cells", initial=state)
    waves = ring.run(deck, workdir / "mismatch")
    gaps = ring.clock_gaps(waves, vdd, SPACING_SETTLE)
    if len(gaps) < SPACING_PERIODS:
        raise ValueError(f"mismatch ring run: {len(gaps)} whole periods, {SPACING_PERIODS} needed")
    return RingRun(band, vctrl, kvco, frequency, at_vmid, push, drift, gaps[:SPACING_PERIODS].mean(axis=0),
                   slope, level, state)


def push_runs(header, netlist, workdir, vdd, band, vctrl, state):
    """The ring's frequency at band and vctrl with the supply PUSH_STEP up and down, from a running ring's state:
    {"up": Hz, "down": Hz}."""
    push = {}
    for label, supply in (("up", vdd + PUSH_STEP), ("down", vdd - PUSH_STEP)):
        initial = {node: value + supply - vdd for node, value in state.items()}
        deck = ring.ring_deck(header, netlist, band, vctrl, supply, PUSH_STOP, initial=initial)
        push[label] = ring.frequency_between(ring.run(deck, Path(workdir) / f"push_{label}"), supply, PUSH_SETTLE)
    return push


def crossing_slope(waves, vdd, settle=2e-9):
    """Mean |d(n0 - n8)/dt| at the pair's zero crossings after settle, and the pair's mean level there."""
    time = np.asarray(waves["time"])
    difference = np.asarray(waves["n0"]) - np.asarray(waves["n8"])
    edges = crossings(time, difference, 0.0, "both")
    edges = edges[edges > settle]
    if edges.size < 2:
        raise ValueError("ring nodes n0 and n8 cross fewer than twice")
    step = 5e-12
    slopes = np.abs(np.interp(edges + step, time, difference) - np.interp(edges - step, time, difference)) / (2 * step)
    levels = 0.5 * (np.interp(edges, time, waves["n0"]) + np.interp(edges, time, waves["n8"]))
    return float(np.mean(slopes)), float(np.mean(levels))


# FRONT END

def front_end_lines(vdd, code, sampler_clock="0", tag=""):
    """Pads, termination, bias, CTLE at one boost code, limiter, eight samplers and the sigdet on its output.

    tag is appended to every net and instance name but vdd's, so that several front ends share a deck.
    """
    lines = _front_end(vdd, code, sampler_clock)
    if not tag:
        return lines
    renamed = []
    for line in lines:
        words = line.split()
        if words[0].startswith("V"):
            continue
        # the last word of a resistor or capacitor is its value
        nets = words[1:-1] if words[0][0] in "RC" else words[1:]
        tail = words[-1:] if words[0][0] in "RC" else []
        renamed.append(" ".join([words[0] + tag] + [w if (w in ("0", "vdd") or "=" in w or w in CELLS)
                                                       else w + tag for w in nets] + tail))
    return [f"Vdd vdd 0 {vdd}"] + renamed


CHANNEL = ROOT / "channel" / "channel.spice"   # the bench channel
CELLS = ("rx_pad", "rx_term", "ibias", "ctle", "limiter", "sampler", "sigdet", "sg13_lv_nmos", "channel")


def _front_end(vdd, code, sampler_clock):
    lines = [f"Vdd vdd 0 {vdd}",
             "Xpadp padp inp vdd 0 rx_pad",
             "Xpadn padn inn vdd 0 rx_pad",
             "Xterm inp inn vcm vdd 0 rx_term",
             "Xbias ib_ctle ib_lim ib_cp ib_rb vdd 0 ibias",
             "XLcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
             "XLrb ib_rb ib_rb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
             f"Rb1 {'vdd' if code & 2 else '0'} b1 1k",
             f"Rb0 {'vdd' if code & 1 else '0'} b0 1k",
             "Xctle inp inn outp outn b1 b0 ib_ctle vdd 0 ctle",
             "Xlim outp outn limp limn ib_lim vdd 0 limiter",
             f"Clp limp 0 {C_LIMITER_OUT:g}",
             f"Cln limn 0 {C_LIMITER_OUT:g}"]
    lines += [f"Xsmp{i} outp outn {sampler_clock} q{i} qb{i} vdd 0 sampler" for i in range(8)]
    lines.append(f"Xsd outp outn {sampler_clock} hit_p hit_n vdd 0 sigdet")
    return lines


@dataclass
class PulseRun:
    code: int
    time: np.ndarray         # from the launch of the lone 1
    value: np.ndarray        # half the change from the all-zeros level, V differential
    zero_level: float        # all-zeros level, V differential
    one_level: float = float("nan")   # all-ones level, V differential (ones_levels)


def pulse_run(header, netlist, workdir, vdd, code, channel=CHANNEL, tail=None):
    """Response at the CTLE output to a lone one-UI 1 in zeros, through the channel and pads; tail UI of
    zeros follow it, PULSE_TAIL unless given (a longer channel needs more)."""
    bits = np.zeros(PULSE_LEAD + 1 + (PULSE_TAIL if tail is None else tail), dtype=int)
    bits[PULSE_LEAD] = 1
    tstop = PULSE_T0 + bits.size * UI
    lines = [f"pulse response, channel, pads, termination, CTLE code {code}",
             spice.include_lines(header, netlist, channel)]
    lines += tx.source_lines(bits, PULSE_T0, names=("Vtxp", "Vtxn"), nodes=("emfp", "emfn"), ground="0")
    lines += ["Rtxp emfp txp 50", "Rtxn emfn txn 50", "Xchannel txp txn padp padn 0 channel"]
    lines += front_end_lines(vdd, code)
    lines += [f".tran {PULSE_STEP:g} {tstop:g} 0 {4 * PULSE_STEP:g}", ".control", "run",
              "wrdata pulse.txt v(outp)-v(outn)", ".endc", ".end"]
    workdir = Path(workdir)
    spice.run("\n".join(lines) + "\n", workdir, "pulse")
    waves = read_wrdata(workdir / "pulse.txt", ["v"])
    launch = PULSE_T0 + PULSE_LEAD * UI
    # the operating point is the all-zeros level; the record is resampled on a uniform step
    time = np.arange(0.0, tstop - launch, PULSE_STEP)
    level = np.interp(time + launch, waves["time"], waves["v"])
    zero_level = float(waves["v"][0])
    return PulseRun(code, time, 0.5 * (level - zero_level), zero_level)


def ones_levels(header, netlist, workdir, vdd, codes=BOOST_CODES, channel=CHANNEL):
    """The CTLE output's all-ones level at each code: one operating point of four front ends, V differential."""
    lines = ["all-ones level at the CTLE output, every boost code",
             spice.include_lines(header, netlist, channel),
             f"Vtxp emfp 0 {tx.COMMON_MODE + tx.SWING}",
             f"Vtxn emfn 0 {tx.COMMON_MODE - tx.SWING}"]
    for code in codes:
        tag = f"_c{code}"
        lines += [f"Rtxp{tag} emfp txp{tag} 50", f"Rtxn{tag} emfn txn{tag} 50",
                  f"Xchannel{tag} txp{tag} txn{tag} padp{tag} padn{tag} 0 channel"]
        lines += front_end_lines(vdd, code, tag=tag)[1:]
    lines += [f"Vdd vdd 0 {vdd}", ".control", "op"]
    lines += [f"print v(outp_c{code})-v(outn_c{code})" for code in codes]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(workdir), "ones")
    found = re.findall(r"^v\(outp_c(\d)\)-v\(outn_c\d\)\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    levels = {int(code): float(value) for code, value in found}
    if sorted(levels) != sorted(codes) or not all(np.isfinite(list(levels.values()))):
        raise ValueError(f"ones levels: {len(found)} values printed for {len(codes)} codes")
    return levels


def ctle_noise(header, netlist, workdir, vdd, code, channel=CHANNEL):
    """Differential output noise of channel, pads, termination and CTLE at balance, V rms, 1 MHz to 20 GHz."""
    lines = [f"noise at the CTLE output, code {code}",
             spice.include_lines(header, netlist, channel),
             f"Vtxp emfp 0 DC {tx.COMMON_MODE} AC 1",
             f"Vtxn emfn 0 DC {tx.COMMON_MODE}",
             "Rtxp emfp txp 50", "Rtxn emfn txn 50", "Xchannel txp txn padp padn 0 channel"]
    lines += front_end_lines(vdd, code)
    lines += [".control", "noise v(outp,outn) Vtxp dec 20 1meg 20g", "setplot noise2",
              "print onoise_total", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(workdir), "ctle_noise")
    return _printed(log, "onoise_total")


def stage_noise(header, netlist, workdir, vdd, band, vctrl, level):
    """Differential output noise of one ring stage held at its crossing, loaded as in the ring, V rms."""
    names = [f"band{4 - k}" for k in range(5)]
    lines = [f"noise of a ring stage at its crossing, band {band}",
             spice.include_lines(header, netlist),
             f"Vdd vdd 0 {vdd}",
             "Xbias ib_ctle ib_lim ib_cp ib vdd 0 ibias",
             "XLctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=12u l=0.5u ng=2",
             "XLlim ib_lim ib_lim 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
             "XLcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
             f"Vctrl vctrl 0 {vctrl:.6f}"]
    lines += [f"Rc_{name} {'vdd' if bit else '0'} {name} 1k" for name, bit in zip(names, ring.band_bits(band))]
    lines += [f"Xrb vctrl {' '.join(names)} vbn vbp ib vdd 0 replica_bias",
              f"Vcm cm 0 {level:.6f}",
              "Vip ip cm DC 0 AC 1",
              "Rin cm in 1",
              "Xdut ip in op on vbn vbp vdd 0 ring_stage",
              "Xnext op on x1 x2 vbn vbp vdd 0 ring_stage",
              "Xcc op on ck vdd 0 clkconv",
              f"Cck ck 0 {ring.C_SAMPLER + ring.C_WINDOW:g}",
              "Cx1 x1 0 20f", "Cx2 x2 0 20f",
              ".control", "noise v(op,on) Vip dec 20 1meg 100g", "setplot noise2",
              "print onoise_total", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(workdir), "stage_noise")
    return _printed(log, "onoise_total")


def _printed(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} values printed, one expected")
    value = float(found[0])
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value} is not a positive noise")
    return value


# SAMPLER

def sampler_offset(header, netlist, workdir, vdd):
    """Signed input offset of the sampler of the worst mismatch sample, V, on the offset bench's deck."""
    workdir = Path(workdir)
    variant = header_variant(header, workdir / "header.spice", seed=SAMPLER_SEED)
    body = (ROOT / "benches" / "offset.sp").read_text()
    # the offset bench searches +-50 mV in ten halvings; here +-400 mV in thirteen, the same resolution, so that
    # an offset past the specification's 30 mV is still measured
    for old, new in (("let lo = -50m", "let lo = -400m"), ("let hi = 50m", "let hi = 400m"),
                     ("while k < 10", "while k < 13")):
        if body.count(old) != 1:
            raise ValueError(f"benches/offset.sp: '{old}' not found once")
        body = body.replace(old, new)
    deck = "\n".join(["sampler offset, worst mismatch sample", spice.include_lines(variant, netlist)]
                      + body.splitlines()[1:]) + "\n"
    log = spice.run(deck, workdir, "offset")
    found = re.findall(r"^offset_signed_mv\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"sampler offset: {len(found)} values printed, one expected")
    return 1e-3 * float(found[0])


def _d1_delay(waves, vdd, plan):
    """D1's falling edge after its slot, median over the plan's pairs, as the pfd bench's calibration takes it."""
    bench = pfd_bench
    f1 = crossings(waves["time"], waves["d1"], vdd / 2, "fall")
    slots = [bench.slot_time(bench.GROUP * g + 2) for g, (kind, _) in enumerate(plan) if kind == "pair"]
    found = [f1[(f1 > slot) & (f1 < slot + 3 * UI)] for slot in slots]
    if any(edge.size == 0 for edge in found):
        raise ValueError("D1 does not fall after a pair's slot")
    return float(np.median([edge[0] - slot for edge, slot in zip(found, slots)]))


@dataclass
class D1Run:
    delay: float             # D1 falling after its window clock (the lane's C(n+2)) at VDD/2, ring's clocks, s
    edges: int               # D1 falls measured
    spread: float            # their range, s


def d1_run(header, netlist, workdir, vdd, band, vctrl, state):
    """D1's fall after its window clock on the ring's own clocks: the ring and its converters at the lock band and
    vctrl from a running state, each C(i) with its sampler and clkbuf, the whole re-serialiser on its ports with
    its bits held (ring.ring_deck, loads "reser"). The pfd run's clocks are ideal edges through an inverter pair,
    faster than the converters' (114 / 172 / 82 ps, 10-90 %, at tt / ss / ff), and its D1 falls earlier."""
    initial = {node: state[node] for node in ring.NODES}
    deck = ring.ring_deck(header, netlist, band, vctrl, vdd, D1_STOP, loads="reser", initial=initial)
    waves = ring.run(deck, Path(workdir), names=ring.RESER_VECTORS)
    delays = ring.d1_window_delays(waves, vdd, D1_SETTLE)
    return D1Run(float(np.mean(delays)), int(delays.size), float(np.ptp(delays)))


# PUMP HELD OFF

def pump_leakage(header, netlist, workdir, vdd):
    """Current into vctrl with the pump disabled (cp_en low, as the logic holds it), vctrl at VDD/2, A."""
    lines = ["charge pump held off, leakage into vctrl",
             spice.include_lines(header, netlist),
             f"Vdd vdd 0 {vdd}",
             "Xbias ib_ctle ib_lim ib_cp ib_rb vdd 0 ibias",
             "XLctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=12u l=0.5u ng=2",
             "XLlim ib_lim ib_lim 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
             "XLrb ib_rb ib_rb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=20",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Ven cp_en 0 0", "Vpre preset 0 0",
             "Xcp up upb dn dnb cp_en preset vctrl ib_cp vdd 0 cpump",
             "Xlpf vctrl 0 lpf",
             "Rh vctrl vh 1",
             "Vh vh 0 {vdd/2}",
             ".control", "op", "print i(vh)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(workdir), "leakage")
    found = re.findall(r"^\s*i\(vh\)\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"pump leakage: {len(found)} values printed, one expected")
    value = float(found[0])
    if not np.isfinite(value) or abs(value) > 1e-6:
        raise ValueError(f"pump leakage {value} A is not a leakage")
    return value


# REPLICA CHAIN

class MissingD2Edges(ValueError):
    """The delay block run lost qualified edges before D2, so the model has no D2 delay to take."""


@dataclass
class DelayRun:
    classes: dict            # gap class present in PRBS-7 -> mean D2 path delay, CTLE crossing to d2c falling, s
    chain: dict              # gap class present -> mean delay of the three stages, s
    edges: int
    arm_before: float = np.nan   # s, least time from the arm's last change to an edge at the one-shot, clocks on time
    arm_after: float = np.nan    # s, least time from such an edge to the arm's next change


def delay_run(header, netlist, workdir, vdd, band, vctrl, corner):
    """PRBS-7 through the front end and the D2 path at the lock vctrl, the one-shot armed from clocks and bits at
    the lane's timing (the delay bench's deck): delay per gap class of the qualified edges."""
    bits = np.array([0] * 4 + list(prbs7(127)) + [0] * delay_bench.TAIL_BITS, dtype=np.uint8)
    workdir = Path(workdir)
    aperture, q_delay = lanetiming.corner_figures(corner)
    centre = delay_bench.first_eye_centre(header, netlist, workdir, vdd, band, vctrl, bits)
    pair = lanetiming.pair_delay(header, netlist, workdir, vdd, delay_bench.C_PORT)
    deck, names = delay_bench.delay_deck(header, netlist, vdd, band, vctrl, bits, (centre, aperture, q_delay, pair))
    spice.run(deck, workdir, "delay")
    waves = read_wrdata(workdir / "delay.txt", names)
    table = delay.edge_table(waves["time"], waves, bits, delay_bench.T0, "ctle", delay_bench.chain_path(vdd))
    classes = np.array([gap for gap, _ in table])
    d2 = np.array([times["d2"] - times["ctle"] for _, times in table])
    chain = np.array([times["stage3"] - times["oneshot"] for _, times in table])
    if not np.all(np.isfinite(d2)):
        raise MissingD2Edges(f"{np.count_nonzero(~np.isfinite(d2))} of {d2.size} qualified edges did not reach D2")
    present = sorted(set(classes.tolist()))
    before, after, _ = delay_bench.arm_margins(waves, vdd, bits, delay_bench.clock_lag(waves, vdd, centre, aperture))
    return DelayRun({int(c): float(np.mean(d2[classes == c])) for c in present},
                    {int(c): float(np.mean(chain[classes == c])) for c in present}, int(d2.size), before, after)


@dataclass
class PfdRun:
    offsets: np.ndarray      # D2 - D1 at the re-serialiser's outputs, s
    charges: np.ndarray      # net pump charge per pair, C, positive UP
    d1_delay: float          # D1 falling after its window clock (port c(n+1)) crossing, s
    d2_align: float          # d2c falling after that crossing that puts D2 on D1, s
    idle_current: float      # pump current with no edge, A, positive into vctrl
    orphan_d1: float = 0.0   # net charge of a D1 edge with no D2 (its lone pulse and doublet), C, positive UP


def sweep_windows(plan, windows):
    """The pfd run's charge windows, the quiet groups that measure the idle current, and the far groups.

    A far group (a pair at an offset in PFD_FAR, or a lone D1 edge) takes its charge over FAR_WINDOW, through the
    quiet group after it, since its orphan doublets end up to 2.3 UI after its edges; that quiet group then holds
    charge and does not measure the idle current. Every far group must be followed by a quiet group.
    """
    windows = list(windows)
    if len(windows) != len(plan):
        raise ValueError(f"{len(windows)} charge windows for {len(plan)} groups")
    far = [g for g, (kind, offset) in enumerate(plan)
           if (kind == "pair" and offset in PFD_FAR) or kind == "orphan_d1"]
    for g in far:
        if g + 1 >= len(plan) or plan[g + 1][0] != "quiet":
            raise ValueError(f"far group {g} is not followed by a quiet group")
        windows[g] = (windows[g][0], windows[g][0] + FAR_WINDOW)
    quiet = [g for g, (kind, _) in enumerate(plan) if kind == "quiet" and g - 1 not in far]
    if not quiet:
        raise ValueError("no quiet group measures the idle current")
    return windows, quiet, far


def pfd_run(header, netlist, workdir, vdd, band, vctrl, corner):
    """Re-serialiser, pdmux, PFD and pump in DATA mode on the pfd bench's deck: D2 at seven offsets from D1
    within +-0.4 UI, and at four from 0.6 to 0.7 UI on either side, about and past the orphan limit L.

    A short first run puts D2 on D1's slot (the pfd bench's calibration, two pairs); each pair's measured
    offset at the outputs then refers it to D1.
    """
    bench = pfd_bench
    workdir = Path(workdir)
    bias, q_delay = (band, vctrl), lanetiming.corner_figures(corner)[1]
    plan = [("pair", 0.0)] * 3
    waves = bench.run_data(header, netlist, workdir, vdd, plan, bench.T_WD_GUESS, "calibrate", bias, q_delay)
    d1_delay = _d1_delay(waves, vdd, plan)
    edges = bench.group_edges(waves, vdd, plan, d1_delay)[1:]
    if any(e1 is None or e2 is None for _, e1, e2 in edges):
        raise ValueError("pfd calibration: a D1 or D2 edge is missing")
    t_d2 = bench.T_WD_GUESS - float(np.mean([e2 - e1 for _, e1, e2 in edges]))

    plan = [("pair", 0.0), ("quiet", 0.0)] + [("pair", offset) for offset in PFD_OFFSETS] + [("quiet", 0.0)]
    for offset in PFD_FAR:
        plan += [("pair", offset), ("quiet", 0.0)]
    plan += [("orphan_d1", 0.0), ("quiet", 0.0)]
    waves = bench.run_data(header, netlist, workdir, vdd, plan, t_d2, "sweep", bias, q_delay)
    time, ivh = waves["time"], waves["ivh"]
    pairs = [g for g, (kind, _) in enumerate(plan) if kind == "pair"]
    d1_delay = _d1_delay(waves, vdd, plan)
    edges = bench.group_edges(waves, vdd, plan, d1_delay)

    # the bench's sources are ideal ahead of the ports: refer d2c to the port clock's crossing
    clock_rise = crossings(time, waves["c1"], vdd / 2, "rise")
    clock_rise = clock_rise[clock_rise > bench.T_CLOCK + UI - 0.2 * UI]
    if clock_rise.size == 0:
        raise ValueError("port c1 does not rise")
    clock_lag = float(clock_rise[0] - (bench.T_CLOCK + UI))
    d2c_falls = crossings(time, waves["d2c"], vdd / 2, "fall")

    windows, quiet, far = sweep_windows(plan, bench.charge_windows(edges))
    idle = float(np.mean([bench.pd.charge(time, ivh, *windows[g]) / (4 * UI) for g in quiet]))
    offsets, charges, align = [], [], []
    for g in pairs[1:]:
        _, e1, e2 = edges[g]
        if e1 is None or e2 is None:
            raise ValueError(f"pfd group {g}: a D1 or D2 edge is missing")
        launched = bench.slot_time(bench.GROUP * g + 2) + t_d2 + plan[g][1]
        lag = bench.pd.delays([launched], d2c_falls, UI)
        if lag.size != 1:
            raise ValueError(f"pfd group {g}: d2c does not fall")
        offsets.append(e2 - e1)
        charges.append(bench.pd.charge(time, ivh, *windows[g], idle))
        if g in far:
            continue
        align.append(launched + lag[0] - (bench.slot_time(bench.GROUP * g + 2) + clock_lag) - (e2 - e1))
    order = np.argsort(offsets)
    lone = [g for g, (kind, _) in enumerate(plan) if kind == "orphan_d1"]
    if any(edges[g][1] is None or edges[g][2] is not None for g in lone):
        raise ValueError("pfd run: the lone D1 group lacks its D1 edge or has a D2 edge")
    orphan = float(np.mean([bench.pd.charge(time, ivh, *windows[g], idle) for g in lone]))
    return PfdRun(np.asarray(offsets)[order], np.asarray(charges)[order], d1_delay - clock_lag,
                  float(np.median(align)), idle, orphan)
