"""rx_logic in Icarus with its loops closed around the lane's model (model/plant.py), driven by cocotb.

LOGIC_RUN picks what runs: "cases" (the logic bench), "training" (power-on to the handover on this corner's ring
runs) or "power_on" (power-on to data lock on this corner's model, for lock_time). LOGIC_IN names a JSON file
of inputs, LOGIC_OUT the JSON file written.
"""

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, loop, plant  # noqa: E402
from model.band_table import TABLES  # noqa: E402
from logic import KVCO_STEP  # noqa: E402

UI = plant.UI
CORE_PS = 8000
REF_PS = 4000
RECORD_PS = 32000
TARGET = 250e6
STATES = ("BIAS", "SEARCH", "REF", "HANDOVER", "DATA", "HOLD", "FAIL")
LOCK_PHASE_UI = 0.1
LOS_LATENCY = 96e-9           # 8 strobes of the signal detect, two flops and the record interval
RUNAWAY_LATENCY = 2.5e-6     # two 1 us windows and the crossing
WINDOW_CYCLES = 125          # clk_core cycles in the frequency counter's window
CONTROL, STATUS = 0, 1       # register addresses
STATUS_BITS = dict(lock=3, cal_fail=5, los=6, no_edge=8, sync=9, byte_lost=15)

# PLANT FIGURES OF THE THREE CORNERS: pushing (the larger slope) from the push bench with the ring core in ibias
# and the fast replica bias (push bench, working tree of 2026-12-23, extracted ring stage, other blocks schematic);
# the detector's gain at the lock point and the drift against the corner's temperature from the model bench in the
# clean-clone sign-off run at e6cb2fb (schematic); band tables and Kvco from model/band_table.py
CORNERS = {
    "tt": dict(pushing=-11.5e6, gain=31.1e-6, drift=((-40, -0.0001), (27, 0.0), (125, -0.0150))),
    "ss": dict(pushing=3.7e6, gain=40.0e-6, drift=((-40, 0.0306), (27, 0.0290), (125, 0.0))),
    "ff": dict(pushing=-6.2e6, gain=33.9e-6, drift=((-40, 0.0), (27, -0.0007), (125, 0.0082))),
}
VRANGE = (0.35, 0.85)                  # the ring's control range (architecture), flat beyond
ICP = 25e-6
# The signal detect on a single-pole front end (model.plant.typed_signal_detect): 0.30 V and 160 ps give the miss
# fraction against the strobe's phase of the tt pulse (channel, pads, CTLE at boost 2; the model's pulse run at tt on
# the header and cells of the clean-clone run at a637ed2, schematic) on PRBS-7 within 0.024 (3 strobes of 127) at
# every phase in 1/32 UI steps: a miss band 0.16 UI wide about the crossing, half the strobes missing on it; the
# threshold is the sigdet bench's at tt in that run (59.2 mV)
SIGNAL_DETECT = dict(amplitude=0.30, tau=160e-12, threshold=59.2e-3)
CROSSING = UI / 2                      # bit 0's eye centre at power-on plus this: REF holds the strobe on a crossing
SIGNAL_LATE = 12e-6                    # a line first seen after REF lock
HANDOVER_BOUND = 1e-6                  # from the signal to the handover: two windows of the qualifier and the crossing


# PLANTS

def typed_detector(gain):
    """A detector of the measured gain at the lock point, saturating at the pump's charge over a quarter UI."""
    limit = ICP * UI / 4
    reach = limit / gain
    offsets = np.array([-0.48 * UI, -reach, 0.0, reach, 0.48 * UI])
    charges = np.array([limit, limit, 0.0, -limit, -limit])
    return loop.Detector(offsets, charges, {gap: 0.0 for gap in (3, 4, 5, 6, 7)}, UI)


def typed_signal_detect():
    return plant.typed_signal_detect(SIGNAL_DETECT["amplitude"], SIGNAL_DETECT["tau"], SIGNAL_DETECT["threshold"], UI)


def typed_ring(corner, scale=1.0, drift=None):
    table = TABLES[corner]
    vmid = table["vdd"] / 2
    bands = plant.table([scale * 1e6 * value for value in table["vmid_mhz"]])
    kvco = plant.interpolated_kvco({band: 1e6 * value for band, value in table["kvco_mhz_per_v"].items()})
    figures = CORNERS[corner]
    if drift is None:
        drift = loop.drift_from_points(*zip(*[(temp, 1 + value) for temp, value in figures["drift"]]))
    return plant.RingPlant(bands, kvco, vmid, VRANGE, figures["pushing"], drift), table


def nearest_band(table):
    values = np.array(table["vmid_mhz"]) * 1e6
    return int(np.argmin(np.abs(values - TARGET)))


# HARNESS

class Harness:
    """One case: the plant stepping the ring's samples, clk_byte and the bytes driven from it, a record every
    32 ns. Times are from the case's power-on."""

    def __init__(self, dut, model):
        self.dut, self.plant = dut, model
        self.start_ps = get_sim_time("ps")
        self.records = []
        self.lost_total = 0
        self.running = True

    def now(self):
        return (get_sim_time("ps") - self.start_ps) * 1e-12

    async def until(self, t):
        target = self.start_ps + int(round(t * 1e12))
        now = get_sim_time("ps")
        if target > now:
            await Timer(target - now, unit="ps")

    def read_controls(self):
        dut, controls = self.dut, self.plant.controls
        controls.band = int(dut.band.value)
        controls.sel = int(dut.sel.value)
        controls.preset = int(dut.preset.value)
        controls.cp_en = int(dut.cp_en.value)
        controls.pfd_rst = int(dut.pfd_rst.value)

    async def ring(self):
        dut, model = self.dut, self.plant
        dut.clk_byte.value = 0
        dut.rxbyte.value = 0
        dut.hit_p.value = 0
        dut.hit_n.value = 0
        await self.until(model.time)
        while self.running:
            self.read_controls()
            if not model.step():
                # dead ring: nothing toggles; look again later
                model.time += 100e-9
                await self.until(model.time)
                continue
            if model.count % 4:
                continue
            await self.until(model.time)
            if model.count % plant.SAMPLES_PER_BYTE == 4:
                dut.clk_byte.value = 0
                if model.byte_done is not None:
                    byte, hit_p, hit_n, lost = model.byte_done
                    self.lost_total += lost
                    dut.rxbyte.value = byte
                    dut.hit_p.value = hit_p
                    dut.hit_n.value = hit_n
            else:
                dut.clk_byte.value = 1

    async def monitor(self):
        dut, model = self.dut, self.plant
        while self.running:
            await Timer(RECORD_PS, unit="ps")
            self.records.append(dict(
                t=self.now(), state=int(dut.state.value), band=int(dut.band.value), lock=int(dut.lock.value),
                ref_locked=int(dut.ref_locked.value), cal_fail=int(dut.cal_fail.value), los=int(dut.los.value),
                ref_lost=int(dut.ref_lost.value), no_edge=int(dut.no_edge.value), sel=int(dut.sel.value),
                cp_en=int(dut.cp_en.value), preset=int(dut.preset.value), sync=int(dut.prbs_sync.value),
                errors=int(dut.errors.value), v2=model.v2, phase=model.phase, lost=self.lost_total,
                frequency=model.frequency, boost=int(dut.boost.value)))


async def write_register(dut, address, value):
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await Timer(CORE_PS, unit="ps")
    dut.reg_write.value = 0


async def read_register(dut, address):
    """The register's value as the core reads it, one cycle after the address."""
    dut.reg_addr.value = address
    await RisingEdge(dut.clk_core)
    await RisingEdge(dut.clk_core)
    await ReadOnly()
    value = int(dut.reg_rdata.value)
    await RisingEdge(dut.clk_core)
    dut.reg_addr.value = CONTROL
    return value


def status_fields(value):
    return {name: (value >> bit) & 1 for name, bit in STATUS_BITS.items()}


def hold_in_reset(dut):
    """Reset asserted, every other input low."""
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    dut.clk_byte.value = 0
    dut.rxbyte.value = 0
    dut.hit_p.value = 0
    dut.hit_n.value = 0


async def run(dut, model, duration, reference=True, actions=()):
    """Reset, then power-on at t = 0 with the plant; actions are (time, coroutine function of the harness)."""
    hold_in_reset(dut)
    await Timer(CORE_PS * 4, unit="ps")
    # the reference's edges fall on the plant's 4 ns grid from power-on
    await Timer(REF_PS - get_sim_time("ps") % REF_PS, unit="ps")
    harness = Harness(dut, model)
    dut.rst_n.value = 1
    reference_clock = Clock(dut.refclk, REF_PS, unit="ps")
    if reference:
        reference_clock.start()
    else:
        dut.refclk.value = 0
    harness.reference = reference_clock
    harness.reference_running = reference
    tasks = [cocotb.start_soon(harness.ring()), cocotb.start_soon(harness.monitor())]
    for when, action in actions:
        tasks.append(cocotb.start_soon(_at(harness, when, action)))
    # whole picoseconds, so the loop ends exactly at the duration
    stop = harness.start_ps + int(round(duration * 1e12))
    while harness.running and get_sim_time("ps") < stop:
        await Timer(min(stop - get_sim_time("ps"), 1_000_000), unit="ps")
    harness.running = False
    for task in tasks:
        task.cancel()
    if harness.reference_running:
        reference_clock.stop()
    return harness


async def _at(harness, when, action):
    await harness.until(when)
    await action(harness)


# FIGURES OF A RUN

def first(records, predicate, after=0.0):
    for record in records:
        if record["t"] >= after and predicate(record):
            return record["t"]
    return None


def lock_time(records, lock_phase, ui=UI):
    """The later of the logic's data-lock flag (held to the end) and the time after which the sampling phase
    stays within LOCK_PHASE_UI of the lock point; None if either never settles."""
    flag = None
    for record in records:
        if record["lock"] and flag is None:
            flag = record["t"]
        elif not record["lock"]:
            flag = None
    phase = None
    for record in records:
        inside = record["state"] in (4, 5) and abs(record["phase"] - lock_phase) <= LOCK_PHASE_UI * ui
        if inside and phase is None:
            phase = record["t"]
        elif not inside:
            phase = None
    if flag is None or phase is None:
        return None
    return max(flag, phase)


def lost_while_locked(records, excused=()):
    """Bits lost in a record interval with the lock flag up at both its ends, leaving out intervals that
    start inside an excused (start, stop) span."""
    lost = 0
    for before, after in zip(records, records[1:]):
        if any(start <= before["t"] < stop for start, stop in excused):
            continue
        if before["lock"] and after["lock"]:
            lost += after["lost"] - before["lost"]
    return lost


def at_end(records):
    return records[-1]


# CASES

def prbs_tx(stop, ppm=0.0, settled=1e-6, name="prbs7", **keywords):
    return plant.Transmitter([(0.0, name)], ppm=ppm, stop=stop, t_settled=settled, **keywords)


def power_on_checks(harness, table, limit=20e-6, prbs_errors=True):
    records, failures = harness.records, []
    locked = first(records, lambda r: r["lock"])
    if locked is None or locked > limit:
        failures.append(f"data lock at {locked} s, limit {limit} s")
    end = at_end(records)
    if not end["lock"]:
        failures.append("not locked at the end")
    if end["band"] != nearest_band(table):
        failures.append(f"band {end['band']}, the table's nearest is {nearest_band(table)}")
    if end["cal_fail"]:
        failures.append("cal_fail")
    if lost_while_locked(records):
        failures.append(f"{lost_while_locked(records)} bits lost while locked")
    if prbs_errors and locked is not None:
        synced = first(records, lambda r: r["sync"], after=locked)
        if synced is None:
            failures.append("PRBS checker never in sync after lock")
        elif end["errors"] != next(r["errors"] for r in records if r["t"] >= synced):
            failures.append("PRBS errors counted after lock")
    return failures


def locked_by(records, limit, event):
    """The data-lock check ahead of a case's event: up by limit (s)."""
    locked = first(records, lambda r: r["lock"])
    return [] if locked is not None and locked <= limit else [f"data lock at {locked} s, before {event} expected"]


def held_after_lock(records, event):
    """Data lock never dropped once up."""
    locked = first(records, lambda r: r["lock"])
    if locked is not None and any(not r["lock"] for r in records if r["t"] > locked):
        return [f"data lock dropped {event}"]
    return []


def failed_by(records, limit):
    """The case's cal_fail check: raised within limit (s)."""
    failed = first(records, lambda r: r["cal_fail"])
    return [] if failed is not None and failed <= limit else [f"cal_fail at {failed} s, limit {limit * 1e6:.0f} us"]


def tt_plant(tx, ring=None, **keywords):
    """The plant with the typical corner's figures (or another ring) and the typed detector."""
    ring = typed_ring("tt")[0] if ring is None else ring
    return plant.Plant(ring, typed_detector(CORNERS["tt"]["gain"]), tx, typed_signal_detect(), **keywords)


def never(records, key):
    return [f"{key} rose at {first(records, lambda r: r[key])} s"] if first(records, lambda r: r[key]) else []


async def case_power_on(dut, corner):
    ring, table = typed_ring(corner)
    model = plant.Plant(ring, typed_detector(CORNERS[corner]["gain"]), prbs_tx(25e-6), typed_signal_detect(),
                        vdd=table["vdd"])
    harness = await run(dut, model, 25e-6)
    return power_on_checks(harness, table), harness


async def case_slow_common_mode(dut):
    table = TABLES["tt"]
    model = tt_plant(prbs_tx(26e-6, settled=12e-6))
    harness = await run(dut, model, 26e-6)
    failures = power_on_checks(harness, table, limit=12e-6 + 4e-6)
    handover = first(harness.records, lambda r: r["sel"])
    if handover is None or handover < 12e-6:
        failures.append(f"handover at {handover} s, before the signal detect could see the line (12 us)")
    return failures, harness


async def case_bands_too_slow(dut):
    # the top band 15 % slow (design review R2)
    ring, _ = typed_ring("tt", scale=0.85 * TARGET / (1e6 * TABLES["tt"]["vmid_mhz"][31]))
    model = tt_plant(ring=ring, tx=prbs_tx(12e-6))
    harness = await run(dut, model, 12e-6)
    failures = never(harness.records, "lock") + never(harness.records, "sel")
    failures += failed_by(harness.records, 9e-6)
    if at_end(harness.records)["band"] != 31:
        failures.append(f"parked at band {at_end(harness.records)['band']}, the nearest is 31")
    return failures, harness


async def case_ring_held_off(dut, offset):
    model = tt_plant(prbs_tx(36e-6), stuck=TARGET * (1 + offset))
    harness = await run(dut, model, 36e-6)
    failures = never(harness.records, "lock") + never(harness.records, "ref_locked") + never(harness.records, "sel")
    failures += failed_by(harness.records, 35e-6)
    return failures, harness


async def case_dead_ring(dut):
    ring, _ = typed_ring("tt", scale=0.0)
    model = tt_plant(ring=ring, tx=prbs_tx(12e-6))
    harness = await run(dut, model, 12e-6)
    failures = never(harness.records, "lock") + never(harness.records, "sel")
    failures += failed_by(harness.records, 9e-6)
    return failures, harness


async def case_no_reference(dut):
    model = tt_plant(prbs_tx(36e-6), ref_on=lambda t: False)
    harness = await run(dut, model, 36e-6, reference=False)
    records = harness.records
    failures = never(records, "lock") + never(records, "sel")
    lost = first(records, lambda r: r["ref_lost"])
    if lost is None or lost > 1e-6:
        failures.append(f"ref_lost at {lost} s, limit 1 us")
    failures += failed_by(records, 35e-6)
    return failures, harness


async def case_reference_drop(dut):
    table = TABLES["tt"]
    gone = (16e-6, 20e-6)
    model = tt_plant(prbs_tx(24e-6),
                        ref_on=lambda t: not gone[0] <= t < gone[1])

    async def stop(harness):
        harness.reference.stop()
        harness.reference_running = False
        harness.dut.refclk.value = 0

    async def restart(harness):
        harness.reference.start()
        harness.reference_running = True

    harness = await run(dut, model, 24e-6, actions=[(gone[0], stop), (gone[1], restart)])
    records = harness.records
    failures = power_on_checks(harness, table, limit=15e-6)
    failures += held_after_lock(records, "while the reference was away")
    if first(records, lambda r: r["ref_lost"], after=gone[0]) is None:
        failures.append("ref_lost never rose")
    if at_end(records)["ref_lost"]:
        failures.append("ref_lost still up after the reference returned")
    return failures, harness


async def case_dropout(dut, length):
    start = 16e-6
    tx = prbs_tx(start + length + 10e-6, ppm=300.0, dropouts=[(start, start + length)])
    model = tt_plant(tx)
    harness = await run(dut, model, start + length + 10e-6)
    records = harness.records
    failures = []
    failures += locked_by(records, start, "the dropout")
    if failures:
        return failures, harness
    band = next(r["band"] for r in records if r["t"] >= start)
    if any(r["band"] != band for r in records if r["t"] >= start):
        failures.append("band changed over the dropout")
    went_ref = first(records, lambda r: r["state"] == 2, after=start)
    if length < 0.25e-6 and went_ref is not None:
        failures.append(f"a {length * 1e9:.0f} ns dropout took the lane to REF")
    if length >= 1e-6 and went_ref is None:
        failures.append(f"a {length * 1e6:.0f} us dropout left the lane in DATA")
    again = first(records, lambda r: r["lock"], after=start + length)
    limit = 4e-6 if length < 1e-6 else 7e-6
    if again is None or again > start + length + limit:
        failures.append(f"data lock again at {again} s, limit {limit * 1e6:.0f} us after the signal returns")
    # the signal detect needs 8 strobes and the core two cycles to see a dropout
    excused = [(start, start + LOS_LATENCY)]
    if lost_while_locked(records, excused):
        failures.append(f"{lost_while_locked(records, excused)} bits lost while locked")
    dropped = first(records, lambda r: not r["lock"], after=start)
    if dropped is None or dropped > start + LOS_LATENCY:
        failures.append(f"data lock dropped at {dropped} s, limit {LOS_LATENCY * 1e9:.0f} ns after the dropout")
    return failures, harness


async def case_offset(dut, ppm):
    table = TABLES["tt"]
    name = "prbs31" if ppm < 0 else "prbs7"
    model = tt_plant(prbs_tx(25e-6, ppm=ppm, name=name))

    async def prbs31(harness):
        await write_register(harness.dut, 0, (2 << 6) | (1 << 8))

    harness = await run(dut, model, 25e-6, actions=[(0.5e-6, prbs31)] if name == "prbs31" else [])
    failures = power_on_checks(harness, table)
    if not at_end(harness.records)["sync"]:
        failures.append(f"PRBS checker ({name}) not in sync at the end")
    return failures, harness


async def case_strobe_on_crossing(dut, ppm):
    """The link partner starts sending PRBS-7 after the lane has locked to the reference (the line is seen from
    12 us), with bit 0's eye centre half a UI off the reference's grid: REF holds the signal detect's strobe on the
    data's crossings (at 0 ppm for good, at a small offset drifting off them slowly), where about half of its
    strobes miss. The handover must follow within a microsecond of the signal."""
    table = TABLES["tt"]
    # bit centres fall on the reference's 0.5 ns grid plus CROSSING at SIGNAL_LATE: bit 0's centre is moved by what
    # the offset has gathered by then
    ui = UI / (1 + ppm * 1e-6)
    t_first = (CROSSING + SIGNAL_LATE - round(SIGNAL_LATE / ui) * ui) % UI
    model = tt_plant(prbs_tx(26e-6, ppm=ppm, settled=SIGNAL_LATE, t_first=t_first))
    harness = await run(dut, model, 26e-6)
    records = harness.records
    failures = power_on_checks(harness, table)
    handover = first(records, lambda r: r["sel"])
    if handover is None or handover > SIGNAL_LATE + HANDOVER_BOUND:
        failures.append(f"handover at {handover} s, limit {(SIGNAL_LATE + HANDOVER_BOUND) * 1e6:.1f} us")
    # the case's premise: REF lock before the signal, and the strobe within 0.05 UI of a crossing in REF over the
    # bound that follows the signal
    locked = first(records, lambda r: r["ref_locked"])
    if locked is None or locked >= SIGNAL_LATE:
        failures.append(f"REF lock at {locked} s, not before the signal at {SIGNAL_LATE * 1e6:.0f} us")
    phases = [abs(r["phase"]) / UI for r in records if SIGNAL_LATE <= r["t"] < SIGNAL_LATE + HANDOVER_BOUND
              and r["state"] == 2]
    if not phases:
        failures.append("no record in REF after the signal")
    elif min(phases) < 0.45:
        failures.append(f"the strobe came {0.5 - min(phases):.3f} UI off the crossing in REF")
    return failures, harness


async def case_alternating_from_handover(dut):
    tx = plant.Transmitter([(0.0, "alternating")], ppm=300.0, stop=22e-6, t_settled=1e-6)
    model = tt_plant(tx)
    harness = await run(dut, model, 22e-6)
    records = harness.records
    failures = never(records, "lock")
    if first(records, lambda r: r["sel"]) is None:
        failures.append("no handover to DATA")
    end = at_end(records)
    if not end["no_edge"] or end["cp_en"]:
        failures.append(f"no_edge {end['no_edge']}, cp_en {end['cp_en']} at the end: the pump is not held")
    return failures, harness


async def case_alternating_after_lock(dut):
    switch = 16e-6
    tx = plant.Transmitter([(0.0, "prbs7"), (switch, "alternating")], ppm=300.0, stop=24e-6, t_settled=1e-6)
    model = tt_plant(tx)
    harness = await run(dut, model, 24e-6)
    records = harness.records
    failures = []
    failures += locked_by(records, switch, "the pattern changes")
    dropped = first(records, lambda r: not r["lock"], after=switch)
    if dropped is None or dropped > switch + 0.25e-6:
        failures.append(f"data lock dropped at {dropped} s, limit 0.25 us after the pattern changed")
    if lost_while_locked(records):
        failures.append(f"{lost_while_locked(records)} bits lost while locked")
    if not at_end(records)["no_edge"]:
        failures.append("no_edge not raised")
    return failures, harness


async def case_supply_step(dut):
    table = TABLES["tt"]
    steps = [(16e-6, 0.060), (19e-6, -0.060)]

    def dvdd(t):
        return next((value for start, value in reversed(steps) if t >= start), 0.0)

    model = tt_plant(prbs_tx(22e-6), dvdd=dvdd)
    harness = await run(dut, model, 22e-6)
    records = harness.records
    failures = power_on_checks(harness, table, limit=16e-6)
    failures += held_after_lock(records, "at a 60 mV supply step")
    return failures, harness


async def case_temperature_ramp(dut):
    # A ring 30 % faster at 125 C than at 27 C, as the constant-gm ring of design review R6 was: the control
    # range runs out during the ramp, so the lane must leave DATA and search again.
    start, stop = 16e-6, 24e-6

    def temperature(t):
        return 27.0 + (125.0 - 27.0) * min(max((t - start) / (stop - start), 0.0), 1.0)

    ring, _ = typed_ring("tt", drift=lambda temp: 0.30 * (temp - 27.0) / (125.0 - 27.0))
    model = tt_plant(ring=ring, tx=prbs_tx(62e-6), temperature=temperature)
    harness = await run(dut, model, 62e-6)
    records = harness.records
    failures = []
    failures += locked_by(records, start, "the ramp")
    research = first(records, lambda r: r["state"] == 1, after=start)
    if research is None:
        failures.append("no re-search")
    end = at_end(records)
    if not end["lock"] or end["cal_fail"]:
        failures.append(f"lock {end['lock']}, cal_fail {end['cal_fail']} at the end")
    before = next((r["band"] for r in records if r["t"] >= start), None)
    if before is not None and not end["band"] < before:
        failures.append(f"band {before} before the ramp and {end['band']} after: no lower band found")
    # Once vctrl runs out the ring slips before any 1 us count can tell: lock must drop within two windows
    # of the first lost bit, and no bit may be lost while locked before that.
    lost_before = next(r["lost"] for r in records if r["t"] >= start)
    slipping = first(records, lambda r: r["lost"] > lost_before, after=start)
    if slipping is not None:
        dropped = first(records, lambda r: not r["lock"], after=slipping)
        if dropped is None or dropped > slipping + RUNAWAY_LATENCY:
            failures.append(f"first bit lost at {slipping} s, data lock dropped at {dropped} s")
        lost = lost_while_locked(records, [(slipping - RECORD_PS * 1e-12, slipping + RUNAWAY_LATENCY)])
        if lost:
            failures.append(f"{lost} bits lost while locked outside the {RUNAWAY_LATENCY * 1e6:.1f} us after the first")
    return failures, harness


async def case_reset_in_data(dut):
    pulse = (16e-6, 16.2e-6)
    model = tt_plant(prbs_tx(40e-6))
    seen = {}

    async def reset(harness):
        harness.dut.rst_n.value = 0
        await Timer(100_000, unit="ps")
        seen["band"], seen["sel"] = int(harness.dut.band.value), int(harness.dut.sel.value)
        seen["preset"], seen["cp_en"] = int(harness.dut.preset.value), int(harness.dut.cp_en.value)
        seen["lock"] = int(harness.dut.lock.value)
        await harness.until(pulse[1])
        harness.dut.rst_n.value = 1

    harness = await run(dut, model, 40e-6, actions=[(pulse[0], reset)])
    records = harness.records
    failures = []
    if seen != dict(band=16, sel=0, preset=1, cp_en=0, lock=0):
        failures.append(f"outputs in reset {seen}, reset values expected")
    again = first(records, lambda r: r["lock"], after=pulse[1])
    if again is None or again > pulse[1] + 20e-6:
        failures.append(f"data lock again at {again} s, limit 20 us after reset")
    if lost_while_locked([r for r in records if r["t"] >= pulse[1]]):
        failures.append("bits lost while locked after reset")
    return failures, harness


async def case_dropout_window_phases(dut):
    """Dropouts that take DATA through HOLD to REF, each started so that HOLD ends at a chosen phase of the frequency
    counter's 1 us window, on its last cycle and on the cycles either side of it among them: REF must count two
    windows of its own before it hands over. The first dropout measures the cycles from its start to REF."""
    length = 0.6e-6
    targets = (None, 0, WINDOW_CYCLES - 1, 1, WINDOW_CYCLES - 2, 2, WINDOW_CYCLES // 2)
    tx = prbs_tx(80e-6)
    model = tt_plant(tx)
    seen = []

    async def dropouts(harness):
        dut = harness.dut
        latency = None
        for target in targets:
            while True:
                await RisingEdge(dut.clk_core)
                await ReadOnly()
                if int(dut.lock.value) and int(dut.state.value) == 4:
                    break
            await Timer(500_000, unit="ps")
            # start where the window's phase plus the measured latency lands HOLD's end on the target
            while True:
                await RisingEdge(dut.clk_core)
                await ReadOnly()
                if latency is None or int(dut.counter.timer.value) == (target - latency) % WINDOW_CYCLES:
                    break
            start = harness.now()
            tx.dropouts.append((start, start + length))
            cycles = 0
            while int(dut.state.value) != 2:
                await RisingEdge(dut.clk_core)
                await ReadOnly()
                cycles += 1
            latency = cycles
            entered = harness.now()
            record = dict(target=target, phase=int(dut.counter.timer.value), done=int(dut.counter.done.value),
                          entered=entered, handover=None)
            while harness.now() < entered + 4e-6:
                await RisingEdge(dut.clk_core)
                await ReadOnly()
                if int(dut.state.value) == 3:
                    record["handover"] = harness.now()
                    break
            seen.append(record)

    harness = await run(dut, model, 80e-6, actions=[(13e-6, dropouts)])
    records = harness.records
    failures = locked_by(records, 13e-6, "the dropouts")
    if len(seen) != len(targets):
        failures.append(f"{len(seen)} of {len(targets)} dropouts ran")
    for record in seen:
        if record["handover"] is None:
            failures.append(f"no handover within 4 us of REF at {record['entered'] * 1e6:.3f} us")
        elif record["handover"] - record["entered"] < 2 * WINDOW_CYCLES * CORE_PS * 1e-12 - 0.05e-6:
            failures.append(f"REF at {record['entered'] * 1e6:.3f} us (window phase {record['phase']}) handed over "
                            f"after {(record['handover'] - record['entered']) * 1e9:.0f} ns, before two windows")
    # the case's premise: one HOLD ended on the edge that closed a window
    if not any(record["done"] and record["phase"] == 0 for record in seen):
        failures.append("no HOLD ended on a window's last cycle (phases "
                        + ", ".join(str(record["phase"]) for record in seen) + ")")
    if not at_end(records)["lock"]:
        failures.append("not locked at the end")
    return failures, harness


async def case_ring_stops_in_data(dut):
    stop = 16e-6
    model = tt_plant(prbs_tx(36e-6), ring_on=lambda t: t < stop)
    status = {}

    async def read_status(harness):
        status.update(status_fields(await read_register(harness.dut, STATUS)))

    harness = await run(dut, model, 36e-6, actions=[(stop + 1e-6, read_status)])
    records = harness.records
    failures = locked_by(records, stop, "the ring stops")
    dropped = first(records, lambda r: not r["lock"], after=stop)
    if dropped is None or dropped > stop + 0.5e-6:
        failures.append(f"data lock dropped at {dropped} s, limit 0.5 us after the ring stopped")
    expected = dict(lock=0, cal_fail=0, los=1, no_edge=1, sync=0, byte_lost=1)
    if status != expected:
        failures.append(f"STATUS 1 us after the ring stopped {status}, expected {expected}")
    failures += failed_by(records, stop + 18e-6)
    end = at_end(records)
    if not end["los"] or end["sync"]:
        failures.append(f"los {end['los']}, PRBS sync {end['sync']} at the end")
    return failures, harness


async def case_band_override_while_locked(dut):
    """The override written while locked, to the band above the one found: REF at once at that band, no search, data
    lock again; then a write of PRBS-31 with the same override leaves the lane locked."""
    written, again = 16e-6, 26e-6
    model = tt_plant(prbs_tx(30e-6))
    chosen = {}

    async def override(harness):
        chosen["band"] = int(harness.dut.band.value) + 1
        await write_register(harness.dut, CONTROL, (2 << 6) | (1 << 5) | chosen["band"])

    async def prbs_mode(harness):
        await write_register(harness.dut, CONTROL, (1 << 8) | (2 << 6) | (1 << 5) | chosen["band"])

    harness = await run(dut, model, 30e-6, actions=[(written, override), (again, prbs_mode)])
    records = harness.records
    failures = locked_by(records, written, "the override")
    entered = first(records, lambda r: r["state"] == 2, after=written)
    if entered is None or entered > written + 0.1e-6:
        failures.append(f"REF at {entered} s, limit 0.1 us after the override was written")
    if first(records, lambda r: r["state"] == 1, after=written) is not None:
        failures.append("a search followed the override")
    bands = {r["band"] for r in records if r["t"] >= written + 0.1e-6}
    if bands != {chosen.get("band")}:
        failures.append(f"bands {sorted(bands)} after the override to {chosen.get('band')}")
    relocked = first(records, lambda r: r["lock"], after=written + 0.1e-6)
    if relocked is None or relocked > written + 8e-6:
        failures.append(f"data lock again at {relocked} s, limit 8 us after the override")
    elif any(not r["lock"] for r in records if r["t"] >= relocked):
        failures.append("data lock dropped after the PRBS mode was written")
    failures += never(records, "cal_fail")
    return failures, harness


async def case_band_override_out_of_reach(dut):
    """The override written while locked to band 0, which REF cannot bring to the reference: no search, cal_fail at
    REF's time-out; then the band found at power-on written again leaves FAIL for REF and data lock."""
    written, back = 14e-6, 26e-6
    model = tt_plant(prbs_tx(36e-6))
    found = {}

    async def far(harness):
        found["band"] = int(harness.dut.band.value)
        await write_register(harness.dut, CONTROL, (2 << 6) | (1 << 5) | 0)

    async def home(harness):
        await write_register(harness.dut, CONTROL, (2 << 6) | (1 << 5) | found["band"])

    harness = await run(dut, model, 36e-6, actions=[(written, far), (back, home)])
    records = harness.records
    failures = locked_by(records, written, "the override")
    span = [r for r in records if written + 0.1e-6 <= r["t"] < back]
    if any(r["state"] == 1 for r in span):
        failures.append("a search followed the override")
    if any(r["band"] != 0 for r in span):
        failures.append("the band left 0 before the second write")
    failed = first(span, lambda r: r["cal_fail"])
    if failed is None or failed > written + 9e-6:
        failures.append(f"cal_fail at {failed} s, limit 9 us after the override")
    relocked = first(records, lambda r: r["lock"], after=back)
    if relocked is None or relocked > back + 8e-6:
        failures.append(f"data lock again at {relocked} s, limit 8 us after the band found was written")
    end = at_end(records)
    if end["cal_fail"] or end["band"] != found.get("band"):
        failures.append(f"cal_fail {end['cal_fail']}, band {end['band']} at the end")
    return failures, harness


CASES = [
    ("power_on_tt", lambda dut: case_power_on(dut, "tt")),
    ("power_on_ss", lambda dut: case_power_on(dut, "ss")),
    ("power_on_ff", lambda dut: case_power_on(dut, "ff")),
    ("slow_common_mode", case_slow_common_mode),
    ("bands_too_slow", case_bands_too_slow),
    ("ring_held_plus_0p5pct", lambda dut: case_ring_held_off(dut, +0.005)),
    ("ring_held_minus_0p5pct", lambda dut: case_ring_held_off(dut, -0.005)),
    ("dead_ring", case_dead_ring),
    ("ring_stops_in_data", case_ring_stops_in_data),
    ("no_reference", case_no_reference),
    ("reference_drop", case_reference_drop),
    ("dropout_100ns_plus300ppm", lambda dut: case_dropout(dut, 100e-9)),
    ("dropout_2us_plus300ppm", lambda dut: case_dropout(dut, 2e-6)),
    ("dropout_hold_ends_at_window_phases", case_dropout_window_phases),
    ("plus_300ppm_prbs7", lambda dut: case_offset(dut, +300.0)),
    ("minus_300ppm_prbs31", lambda dut: case_offset(dut, -300.0)),
    ("zero_ppm_strobe_on_crossing", lambda dut: case_strobe_on_crossing(dut, 0.0)),
    ("plus_10ppm_strobe_on_crossing", lambda dut: case_strobe_on_crossing(dut, 10.0)),
    ("minus_10ppm_strobe_on_crossing", lambda dut: case_strobe_on_crossing(dut, -10.0)),
    ("alternating_from_handover_plus300ppm", case_alternating_from_handover),
    ("alternating_after_lock_plus300ppm", case_alternating_after_lock),
    ("supply_step_60mv", case_supply_step),
    ("temperature_ramp_research", case_temperature_ramp),
    ("reset_in_data", case_reset_in_data),
    ("band_override_while_locked", case_band_override_while_locked),
    ("band_override_out_of_reach_then_back", case_band_override_out_of_reach),
]


async def start_core(dut):
    Clock(dut.clk_core, CORE_PS, unit="ps").start()


def write(result):
    Path(os.environ["LOGIC_OUT"]).write_text(json.dumps(result, indent=1))


@cocotb.test(skip=os.environ.get("LOGIC_RUN") != "cases")
async def logic_cases(dut):
    await start_core(dut)
    only = os.environ.get("LOGIC_CASES")
    results = []
    for name, case in CASES:
        if only and name not in only.split(","):
            continue
        try:
            failures, harness = await case(dut)
            end = at_end(harness.records)
            summary = dict(band=end["band"], state=STATES[end["state"]], lock=end["lock"], cal_fail=end["cal_fail"],
                           lock_us=(first(harness.records, lambda r: r["lock"]) or 0) * 1e6)
        except Exception as error:                      # a case that crashes is a failed case
            failures, summary = [f"crashed: {type(error).__name__}: {error}"], {}
        results.append(dict(name=name, failures=failures, summary=summary))
        if os.environ.get("LOGIC_TRACES") and summary:
            Path(os.environ["LOGIC_TRACES"], f"{name}.json").write_text(json.dumps(harness.records))
        write(dict(cases=results))
    write(dict(cases=results))


# THE LOGIC ON ONE CORNER'S MODEL

class MeasuredRing:
    """Band frequencies and Kvco from ring runs at the corner (octet.ring's calibration deck), each run when the
    plant first needs it; `seen` holds every (band, vctrl) measured, seeded from an earlier run."""

    def __init__(self, inputs):
        from octet import ring as ring_decks

        self.vmid = inputs["vdd"] / 2
        self.step = KVCO_STEP
        self.seen = {tuple(json.loads(key)): value for key, value in inputs.get("seen", {}).items()}
        self.last = {}
        self.measure = ring_decks.ring_measure(inputs["header"], inputs["netlist"], inputs["workdir"], inputs["vdd"],
                                               last=self.last)
        self.runs = 0
        self.control = None                     # folder of the stepped Kvco run

    def at(self, band, vctrl):
        key = (int(band), round(float(vctrl), 4))
        if key not in self.seen:
            self.seen[key] = float(self.measure(*key))
            self.runs += 1
        return self.seen[key]

    def band(self, band):
        return self.at(band, self.vmid)

    def kvco(self, band):
        """The secant over the step, its upper point from a run with vctrl stepped up from VDD/2: the same run
        gives the ring's control response."""
        low = self.at(band, self.vmid)
        key = (int(band), round(self.vmid + self.step, 4))
        if key not in self.seen:
            self.seen[key] = float(self.measure(*key, before=self.vmid))
            self.control = str(self.last["folder"])
            self.runs += 1
        return (self.seen[key] - low) / self.step

    def table(self):
        return {json.dumps(list(key)): value for key, value in self.seen.items()}

    def state(self):
        """The ring node voltages at the end of the last run, or None where no run was made."""
        return dict(self.last["nodes"]) if "nodes" in self.last else None


def corner_plant(inputs, measured, detector=None):
    """The plant on this corner's ring runs. The signal detect is the corner's (inputs "signal_detect": the pulse at
    the CTLE output, its eye centre and the two thresholds) where given, else the typed one; "t_first" places bit 0's
    eye centre, and with it the strobe's phase while the reference loop holds the ring."""
    ring = plant.RingPlant(measured.band, measured.kvco, measured.vmid, VRANGE, inputs.get("pushing", 0.0))
    if detector is None:
        detector = typed_detector(CORNERS["tt"]["gain"])        # the data loop is not reached before handover
    figures = inputs.get("signal_detect")
    if figures is None:
        signal_detect = typed_signal_detect()
    else:
        pulse = eye.Pulse(np.array(figures["time"]), np.array(figures["value"]), UI, figures["mean"])
        signal_detect = plant.SignalDetect(pulse, figures["centre"], figures["threshold_p"], figures["threshold_n"])
    tx = prbs_tx(inputs["duration"], settled=inputs.get("settled", 1e-6), t_first=inputs.get("t_first", 0.1e-9))
    return plant.Plant(ring, detector, tx, signal_detect, vdd=inputs["vdd"], eye_half=inputs.get("eye_half", 0.4 * UI))


def run_summary(harness, measured):
    records = harness.records
    end = records[-1]
    return dict(band=end["band"], boost=end["boost"], state=STATES[end["state"]], cal_fail=end["cal_fail"],
                lock=end["lock"], vctrl=harness.plant.v1, ring_runs=measured.runs, seen=measured.table(),
                ring_state=measured.state(), control=measured.control, records=records)


@cocotb.test(skip=os.environ.get("LOGIC_RUN") != "training")
async def training(dut):
    """Power-on to the handover on this corner's ring runs: the band and boost codes and the model's vctrl."""
    await start_core(dut)
    inputs = json.loads(Path(os.environ["LOGIC_IN"]).read_text())
    measured = MeasuredRing(inputs)
    model = corner_plant(inputs, measured)
    done = {}

    async def watch(harness):
        while True:
            await Timer(CORE_PS, unit="ps")
            if int(harness.dut.sel.value) or int(harness.dut.cal_fail.value):
                done["t"] = harness.now()
                harness.running = False
                return

    harness = await run(dut, model, inputs["duration"], actions=[(0.0, watch)])
    summary = run_summary(harness, measured)
    summary["handover_us"] = done["t"] * 1e6 if "t" in done else None
    write(summary)


@cocotb.test(skip=os.environ.get("LOGIC_RUN") != "power_on")
async def power_on(dut):
    """Power-on to data lock on this corner's model: ring runs, the detector from the block runs."""
    await start_core(dut)
    inputs = json.loads(Path(os.environ["LOGIC_IN"]).read_text())
    measured = MeasuredRing(inputs)
    curve = inputs["detector"]
    detector = loop.Detector(np.array(curve["offsets"]), np.array(curve["charges"]),
                             {int(gap): value for gap, value in curve["terms"].items()}, UI, span=curve["span"],
                             arm=None if curve["arm"] is None else tuple(curve["arm"]), orphan=curve["orphan"])
    model = corner_plant(inputs, measured, detector)
    harness = await run(dut, model, inputs["duration"])
    summary = run_summary(harness, measured)
    summary["lock_time_us"] = (lambda t: None if t is None else t * 1e6)(lock_time(harness.records,
                                                                                   inputs["lock_phase"]))
    summary["data_lock_us"] = (lambda t: None if t is None else t * 1e6)(first(harness.records,
                                                                               lambda r: r["lock"]))
    # returns to REF after a handover: a runaway the logic caught, or a loss of signal outlasting the hold
    records = harness.records
    summary["returns_to_ref"] = sum(1 for before, after in zip(records, records[1:])
                                    if before["state"] in (3, 4, 5) and after["state"] == 2)
    summary["handover_us"] = (lambda t: None if t is None else t * 1e6)(first(records, lambda r: r["sel"]))
    write(summary)


@cocotb.test(skip=os.environ.get("LOGIC_RUN") != "lane_bytes")
async def lane_bytes(dut):
    """clk_byte and rxbyte as a transistor lane gave them (events of octet.measure.byte_events, s), replayed into
    rx_logic after its reset: every word at clk_word with the PRBS-7 checker's sync and error count."""
    await start_core(dut)
    inputs = json.loads(Path(os.environ["LOGIC_IN"]).read_text())
    events = inputs["events"]
    hold_in_reset(dut)
    dut.refclk.value = 0
    await Timer(CORE_PS * 4, unit="ps")
    dut.rst_n.value = 1
    await Timer(CORE_PS * 2, unit="ps")
    start = get_sim_time("ps") - int(round(events[0][0] * 1e12))
    words = []

    async def watch():
        while True:
            await RisingEdge(dut.clk_word)
            await ReadOnly()
            words.append(dict(data=int(dut.rx_data.value), sync=int(dut.prbs_sync_word.value),
                              errors=int(dut.errors_word.value)))

    watcher = cocotb.start_soon(watch())
    for when, kind, value in events:
        target = start + int(round(when * 1e12))
        now = get_sim_time("ps")
        if target > now:
            await Timer(target - now, unit="ps")
        if kind == "clk":
            dut.clk_byte.value = value
        else:
            dut.rxbyte.value = value
    await Timer(10_000, unit="ps")
    watcher.cancel()
    write(dict(words=words))
