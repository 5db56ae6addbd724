#!/usr/bin/env python3
import argparse
import contextlib
import dataclasses
import datetime
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time as time_module
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

_spec = importlib.util.spec_from_file_location("gen_channel", ROOT / "channel" / "gen_channel.py")
gen_channel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_channel)

UI = 500e-12
LOSSES = tuple(range(6, 21))           # dB at 1 GHz pad to pad; the margin at code 2 crosses zero near 18 dB
LOGIC_CODE = 2                         # CONTROL[7:6] reset value; no boost training exists
CORNERS = ("tt", "ss")
LANE_CORNER = "tt"
CONFIG = "signoff/extra/reach.toml"
FOLDER = ROOT / "build" / "reach"
DOC = ROOT / "doc" / "reach.rst"
PLOT = ROOT / "doc" / "plots" / "reach.png"
RECORD = FOLDER / "study.json"

# CHANNEL CHECKS: the bench channel's own (tests/test_channel.py)
LOSS_AGREEMENT_DB = 0.2                # ladder against scikit-rf at 1 GHz
LADDER_AGREEMENT_DB = 0.3              # the same to 5 GHz
PEAK_TOLERANCE = 0.01                  # pulse peak, fraction of the scikit-rf peak
PEAK_TIME_TOLERANCE = 4e-12            # s
RMS_TOLERANCE = 0.005                  # fraction of the scikit-rf peak
PULSE_STEP = 2e-12
PULSE_START = 0.5e-9
PULSE_AFTER = 9e-9                     # record past the bulk delay

FIGURE = re.compile(r"^(?P<name>[A-Za-z_][\w]*) = (?P<value>\S+)$")


# CHANNELS

def channel_path(loss, folder=FOLDER):
    return Path(folder) / f"channel_{loss}db.spice"


def write_channel(loss, folder=FOLDER):
    """The bench channel's board scaled to `loss` dB at 1 GHz, written by gen_channel's own option."""
    path = channel_path(loss, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "channel" / "gen_channel.py"), "--loss", str(loss),
                    "--output", str(path)], check=True, cwd=ROOT)
    return path


def board_length(netlist_text):
    """Board length, m, from the header a generated channel carries."""
    match = re.search(r"^\* TX pad .*?, (\S+) cm FR-4 stripline", netlist_text, re.MULTILINE)
    if not match:
        raise ValueError("no board length in the channel's header")
    return float(match.group(1)) / 100


def pulse_deck(netlist_path, stop):
    """One 500 ps differential bit, 100 ps linear edges (60 ps 20-80 %), 1 V EMF, 50 ohm ends, 200 fF pins."""
    corners = [0, PULSE_START - 50e-12, PULSE_START + 50e-12, PULSE_START + 450e-12, PULSE_START + 550e-12]

    def pwl(levels):
        return " ".join(f"{t * 1e12:g}p {v:g}" for t, v in zip(corners, levels))

    return "\n".join([
        "channel pulse",
        f".include {netlist_path}",
        f"Vsp sp 0 PWL({pwl([0.8, 0.8, 1.3, 1.3, 0.8])})",
        f"Vsn sn 0 PWL({pwl([0.8, 0.8, 0.3, 0.3, 0.8])})",
        "Rsp sp txp 50", "Rsn sn txn 50",
        "Xchannel txp txn rxp rxn 0 channel",
        "Cpadp rxp 0 200f", "Cpadn rxn 0 200f",
        "Rlp rxp vt 50", "Rln rxn vt 50", "Vt vt 0 0.8",
        f".tran {PULSE_STEP * 1e12:g}p {stop * 1e9:g}n 0 {PULSE_STEP * 1e12:g}p",
        ".control", "run", "wrdata pulse.txt v(rxp)-v(rxn)", ".endc", ".end"]) + "\n"


def check_channel(path, folder):
    """The bench channel's checks on a scaled one: ladder against scikit-rf at 1 GHz and to 5 GHz, and its
    pulse against the inverse FFT of S21. Returns (figures, failures)."""
    text = Path(path).read_text()
    if not re.search(r"^\.subckt channel txp txn rxp rxn vss$", text, re.MULTILINE):
        raise ValueError(f"{path}: no subcircuit `channel txp txn rxp rxn vss`")
    length = board_length(text)
    folder = Path(folder)
    frequency, sdd21 = gen_channel.ngspice_sdd21(text, folder / "ac", "dec 10 10meg 5g")
    ladder_db = -20 * np.log10(np.abs(sdd21))
    reference_db = gen_channel.loss_db(frequency, length=length)
    at_1_ghz = float(np.interp(9.0, np.log10(frequency), ladder_db))
    figures = {"length_cm": 100 * length,
               "loss_db": float(gen_channel.loss_db(1e9, length=length)[0]),
               "ladder_loss_db": at_1_ghz,
               "ladder_error_db": float(np.max(np.abs(ladder_db - reference_db)))}
    stop = PULSE_START + gen_channel.bulk_delay(length) + PULSE_AFTER
    time = np.arange(0, stop, PULSE_STEP)
    expected = gen_channel.pulse_reference(time, PULSE_START, length=length)
    (folder / "pulse").mkdir(parents=True, exist_ok=True)
    (folder / "pulse" / "channel.spice").write_text(text)
    gen_channel.run_ngspice(pulse_deck("channel.spice", stop), folder / "pulse")
    table = np.loadtxt(folder / "pulse" / "pulse.txt", ndmin=2)
    simulated = np.interp(time, table[:, 0], table[:, 1])
    peak, shift, rms = gen_channel.pulse_errors(time, expected, simulated)
    figures.update(pulse_peak_error_pct=100 * peak, pulse_time_error_ps=1e12 * shift, pulse_rms_error_pct=100 * rms)
    failures = []
    if abs(figures["ladder_loss_db"] - figures["loss_db"]) > LOSS_AGREEMENT_DB:
        failures.append(f"ladder {figures['ladder_loss_db']:.2f} dB against scikit-rf {figures['loss_db']:.2f} dB")
    if figures["ladder_error_db"] > LADDER_AGREEMENT_DB:
        failures.append(f"ladder off scikit-rf by {figures['ladder_error_db']:.2f} dB below 5 GHz")
    if abs(peak) >= PEAK_TOLERANCE or abs(shift) > PEAK_TIME_TOLERANCE or rms >= RMS_TOLERANCE:
        failures.append(f"pulse off the inverse FFT: peak {100 * peak:+.2f} %, time {1e12 * shift:+.0f} ps, "
                        f"rms {100 * rms:.2f} %")
    return figures, failures


# THE MODEL AT ONE CORNER

def rereferenced(run, length):
    """The pulse run with its time moved by this channel's latency less the bench channel's (whole steps).

    ctle.pulse holds a record's peak to the bench channel's latency plus the front end's; moved so, a record
    is held to its own channel's. The model reads every cursor from the pulse's peak, so no figure moves.
    """
    step = run.time[1] - run.time[0]
    return dataclasses.replace(run, time=run.time - step * round(extra_latency(length) / step))


def extra_latency(length):
    """This channel's pin latency less the bench channel's, s (scikit-rf, inverse FFT)."""
    from model import channel as channel_model

    own = gen_channel.pulse_reference(np.arange(0.0, channel_model.RECORD + 4e-9, channel_model.STEP), 0.0,
                                      bit=UI, length=length)
    return float(np.argmax(own) * channel_model.STEP - channel_model.pin_peak_time(UI))


@contextlib.contextmanager
def record_for(length):
    """blocks.pulse_run's record lengthened by this channel's extra latency, whole UI, while the block is open.

    The record was sized for the bench channel: through 15 dB its peak comes 1.6 ns later and the tail fit of
    ctle.continue_tail reached back to the peak (ratio 1.129 a UI at tt, 1.014 at ss, in the first full run).
    """
    from octet import blocks

    bench = blocks.PULSE_TAIL
    blocks.PULSE_TAIL = bench + max(0, int(np.ceil(extra_latency(length) / UI)))
    try:
        yield
    finally:
        blocks.PULSE_TAIL = bench


def model_run(losses, folder=FOLDER):
    """Block runs at this corner, then for each channel the pulse runs, the all-ones levels and the CTLE's
    noise at every code, and the model's margin and estimated BER at 1e-12 with +-300 ppm."""
    import lane as lane_bench
    from model import lane as lane_model
    from octet import blocks, spice
    from octet.prbs import prbs7

    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    paths = {loss: channel_path(loss, folder) for loss in losses}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError("channels not written: " + ", ".join(missing))
    runs = lane_bench.block_runs(header, netlist, workdir, vdd, corner)
    print(f"logic_boost = {runs['boost']}")
    tracking = None
    bits = prbs7(lane_bench.TX_BITS)
    t0 = 2e-9
    pattern_time = np.arange(0.0, t0 + (lane_bench.TX_BITS + 4) * UI, 2e-12)
    for loss, path in paths.items():
        clock = time_module.monotonic()
        length = board_length(path.read_text())
        place = workdir / f"loss{loss}"
        with record_for(length):
            pulses = {code: rereferenced(blocks.pulse_run(header, netlist, place / f"pulse{code}", vdd, code,
                                                          channel=path), length)
                      for code in blocks.BOOST_CODES}
        for code, level in blocks.ones_levels(header, netlist, place / "ones", vdd, channel=path).items():
            pulses[code] = dataclasses.replace(pulses[code], one_level=level)
        noise = {code: blocks.ctle_noise(header, netlist, place / f"noise{code}", vdd, code, channel=path)
                 for code in blocks.BOOST_CODES}
        print(f"loss_db_{loss}db = {gen_channel.loss_db(1e9, length=length)[0]:.3f}")
        print(f"length_cm_{loss}db = {100 * length:.2f}")
        margins = {}
        for code in blocks.BOOST_CODES:
            inputs = lane_model.Inputs(pulses, runs["ring"], noise[code], runs["stage_noise"], runs["sampler"],
                                       runs["delay"], runs["pfd"], runs["d1"], runs["leakage"],
                                       lane_bench.APERTURE[corner], vdd,
                                       runs["control"])
            lane = lane_model.build(inputs, code)
            if tracking is None:
                # the loop's tracking at +-300 ppm depends on neither the channel nor the code
                tracking = [lane_model.tracking(lane, ppm) for ppm in (lane_model.PPM, -lane_model.PPM)]
            grid = lane_model.statistical_eye(lane)
            worst_ber, worst_margin = lane_model.estimate_300ppm(lane, grid, tracking)
            margins[code] = worst_margin
            print(f"margin_ui_{loss}db_code{code} = {worst_margin / UI:.4f}")
            print(f"ber_log10_{loss}db_code{code} = {np.log10(max(worst_ber, lane_model.BER_FLOOR)):.2f}")
            print(f"noise_mv_rms_{loss}db_code{code} = {1e3 * noise[code]:.4f}")
            print(f"pulse_main_mv_{loss}db_code{code} = {1e3 * np.max(lane.pulses[code].value):.2f}")
            if code == LOGIC_CODE:
                opening(grid, lane, lane_model, loss)
                width = lane_model.pattern_eye_width(lane, bits, t0, pattern_time, t0 + lane_bench.EYE_BITS * UI,
                                                     pattern_time[-1] - 2 * UI)
                print(f"model_eye_width_ui_{loss}db = {width:.4f}")
        best = max(margins, key=lambda code: (margins[code], -abs(code - LOGIC_CODE)))
        print(f"best_code_{loss}db = {best}")
        print(f"margin_ui_{loss}db_best = {margins[best] / UI:.4f}")
        print(f"# {loss} dB: {time_module.monotonic() - clock:.1f} s")
    print("# estimates assume what the model bench's do: Gaussian random jitter and noise from .noise runs at this"
          " corner (the CTLE's through each channel at each code), PRBS-7's own ISI, every sampler at the worst"
          " mismatch sample's offset of the costlier sign, the ring's worst clock spacing, the loop's tracking at"
          " +-300 ppm; no sampler noise, supply ripple or D2 jitter beyond the gap classes")


def opening(grid, lane, lane_model, loss):
    """The statistical eye's width and height at 1e-12; a closed eye prints zero and says so."""
    try:
        left, right = grid.width(lane_model.TARGET_BER)
        low, high = grid.height(lane_model.TARGET_BER, lane.centre)
    except ValueError as error:
        print(f"# {loss} dB, code {lane.code}: eye closed at 1e-12 ({error})")
        left = right = low = high = 0.0
    print(f"eye_width_ui_1e12_{loss}db = {(right - left) / UI:.4f}")
    print(f"eye_height_mv_1e12_{loss}db = {1e3 * (high - low):.2f}")



# FIGURES AND THE LARGEST LOSS HELD

def parse_log(text):
    """Figures printed as `name = number`; comment lines (#) and other text are skipped. A figure printed twice
    or a value that is not a finite number raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match["name"], match["value"]
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name}: unreadable value {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name}: {value}")
        if name in figures:
            raise ValueError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def margins(figures, losses, codes=(0, 1, 2, 3)):
    """{loss: {code: margin at 1e-12, UI}} from a model run's figures; a missing loss or code raises."""
    table = {}
    for loss in losses:
        row = {}
        for code in codes:
            name = f"margin_ui_{loss}db_code{code}"
            if name not in figures:
                raise ValueError(f"{name} was not printed")
            row[code] = figures[name]
        table[loss] = row
    return table


@dataclasses.dataclass
class Reach:
    status: str          # "crossing", "beyond" (holds to the grid's end) or "none" (holds nowhere)
    loss: float          # dB: interpolated at a crossing, the grid's end or start otherwise
    grid: int | None     # the largest grid loss held; the lane runs there
    text: str


def largest_held(by_corner):
    """The largest loss whose margin is above zero at every corner: {corner: {loss: margin}}, in any order.

    Between the largest grid loss held and the next one up the worst corner's margin is taken as straight, and
    the loss where it crosses zero is returned; a margin that never crosses zero says so and gives no
    interpolated loss.
    """
    if not by_corner:
        raise ValueError("no corner's margins")
    grids = {corner: sorted(values) for corner, values in by_corner.items()}
    losses = next(iter(grids.values()))
    if not losses or any(grid != losses for grid in grids.values()):
        raise ValueError("every corner needs margins at the same losses")
    worst = []
    for loss in losses:
        values = {corner: float(by_corner[corner][loss]) for corner in by_corner}
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"margin at {loss} dB is not a finite number")
        corner = min(values, key=values.get)
        worst.append((loss, values[corner], corner))
    held = [index for index, (_, value, _) in enumerate(worst) if value > 0]
    corners = " and ".join(by_corner)
    if not held:
        return Reach("none", float(losses[0]), None,
                     f"none: the margin at 1e-12 is at or below zero at {corners} from {losses[0]:g} dB on")
    last = held[-1]
    lower = [loss for loss, value, _ in worst[:last] if value <= 0]
    note = f" (it is at or below zero at {', '.join(f'{loss:g}' for loss in lower)} dB too)" if lower else ""
    if last == len(worst) - 1:
        return Reach("beyond", float(losses[-1]), losses[-1],
                     f"at least {losses[-1]:g} dB: the margin stays above zero at {corners} to the grid's end, "
                     f"so there is no crossing to interpolate{note}")
    (low, above, _), (high, below, corner) = worst[last], worst[last + 1]
    loss = low + (high - low) * above / (above - below)
    return Reach("crossing", float(loss), low,
                 f"{loss:.1f} dB, interpolated: {above:+.3f} UI at {low:g} dB, {below:+.3f} UI at {high:g} dB "
                 f"({corner}){note}")


# RUNS

def simulate(bench, corner, out, defines=()):
    """One signoff sim run of this configuration: (command.log text or None, the reason it failed or None, CPU s).

    CPU time is the run's own and its children's (os.wait4)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for define in defines:
        command[3:3] = ["-D", define]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    record = out.parent / f"{out.name}.txt"
    started = time_module.monotonic()
    with open(record, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    wall = time_module.monotonic() - started
    log = out / "spec" / bench / corner / "command.log"
    text = log.read_text(errors="replace") if log.is_file() else None
    printed = record.read_text(errors="replace")
    reason = None
    if process.returncode != 0 or text is None:
        told = [line for line in printed.splitlines()[1:] if re.search(r"exited|error|time", line, re.IGNORECASE)]
        reason = " ".join((told[0] if told else f"signoff sim exited with {process.returncode}").split())
        reason = reason.removeprefix(f"{bench} {corner}: ")
        reason += "" if text is not None else " (no command.log)"
    return text, reason, cpu, wall


def head():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=False).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "analog", "channel", "model", "octet", "benches"],
                           cwd=ROOT, capture_output=True, text=True, check=False).stdout.strip()
    return commit + (" with edits not committed" if dirty else "")


def outcome(data):
    """What the recorded runs give: (model {corner: (figures, margins)}, Reach or None, lane figures or None,
    failures). data is the study's record (study.json); the logs are read where the runs left them."""
    failures = list(data["check_failures"])
    runs = {(run["bench"], run["corner"]): run for run in data["runs"]}
    model = {}
    for corner in CORNERS:
        run = runs.get(("reach_model", corner))
        if run is None:
            failures.append(f"reach_model {corner}: not run")
        elif run["reason"]:
            failures.append(f"reach_model {corner}: {run['reason']}")
        else:
            try:
                figures = parse_log(Path(run["log"]).read_text(errors="replace"))
                model[corner] = (figures, margins(figures, LOSSES))
            except (ValueError, OSError) as error:
                failures.append(f"reach_model {corner}: {error}")
    reach, lane = None, None
    if len(model) == len(CORNERS):
        reach = largest_held({corner: {loss: row[LOGIC_CODE] for loss, row in model[corner][1].items()}
                              for corner in CORNERS})
    else:
        failures.append("largest loss held: not found, a model run failed")
    run = runs.get(("reach_lane", LANE_CORNER))
    if reach is not None and reach.grid is None:
        failures.append(f"reach_lane: not run, {reach.text}")
    elif reach is not None and run is None:
        failures.append(f"reach_lane {LANE_CORNER}: not run")
    elif run is not None and run["reason"]:
        failures.append(f"reach_lane {LANE_CORNER} at {run['loss']} dB: {run['reason']}")
    elif run is not None:
        try:
            lane = parse_log(Path(run["log"]).read_text(errors="replace"))
        except (ValueError, OSError) as error:
            failures.append(f"reach_lane {LANE_CORNER}: {error}")
        else:
            missing = [name for name, _, _ in LANE_FIGURES if name not in lane]
            if missing:
                failures.append(f"reach_lane {LANE_CORNER}: not printed: {', '.join(missing)}")
            if reach is not None and run["loss"] != reach.grid:
                failures.append(f"reach_lane {LANE_CORNER}: run at {run['loss']} dB, the largest held is {reach.grid}")
    return model, reach, lane, failures


def run_record(bench, corner, result, loss=None):
    text, reason, cpu, wall = result
    out = FOLDER / (f"model_{corner}" if bench == "reach_model" else f"lane_{corner}")
    return {"bench": bench, "corner": corner, "loss": loss, "reason": reason, "cpu_s": cpu, "wall_s": wall,
            "log": str(out / "spec" / bench / corner / "command.log")}


def study(jobs=2):
    """make reach: the channels and their checks, the model at tt and ss, the largest loss held, the lane there;
    the record in build/reach/study.json, then doc/reach.rst and doc/plots/reach.png. Returns the failures."""
    first = head()
    data = {"checks": {}, "check_failures": [], "runs": []}
    for loss in LOSSES:
        path = write_channel(loss)
        try:
            figures, missed = check_channel(path, FOLDER / "checks" / f"{loss}db")
        except (RuntimeError, ValueError, OSError) as error:
            figures, missed = {}, [f"check could not run: {error}"]
        data["checks"][str(loss)] = {name: float(value) for name, value in figures.items()}
        data["check_failures"] += [f"channel {loss} dB: {reason}" for reason in missed]
        print(f"channel {loss} dB: " + (", ".join(f"{k} {v:.3f}" for k, v in figures.items()) or "no figures")
              + ("" if not missed else " FAILED " + "; ".join(missed)), flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {corner: pool.submit(simulate, "reach_model", corner, FOLDER / f"model_{corner}")
                   for corner in CORNERS}
        for corner, future in pending.items():
            data["runs"].append(run_record("reach_model", corner, future.result()))
            run = data["runs"][-1]
            print(f"reach_model {corner}: {run['cpu_s'] / 60:.1f} CPU-minutes, {run['wall_s'] / 60:.1f} min"
                  + (f", {run['reason']}" if run["reason"] else ""), flush=True)
    _, reach, _, _ = outcome(data)
    if reach is not None:
        print(f"largest loss held at boost {LOGIC_CODE}: {reach.text}", flush=True)
    if reach is not None and reach.grid is not None:
        result = simulate("reach_lane", LANE_CORNER, FOLDER / f"lane_{LANE_CORNER}", (f"loss={reach.grid}",))
        data["runs"].append(run_record("reach_lane", LANE_CORNER, result, reach.grid))
        run = data["runs"][-1]
        print(f"reach_lane {LANE_CORNER} at {reach.grid} dB: {run['cpu_s'] / 60:.1f} CPU-minutes, "
              f"{run['wall_s'] / 60:.1f} min" + (f", {run['reason']}" if run["reason"] else ""), flush=True)
    last = head()
    data["commit"] = first if first == last else f"{first.split()[0]} to {last}"
    data["stamp"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    RECORD.write_text(json.dumps(data, indent=1) + "\n")
    return render()


def render():
    """doc/reach.rst and doc/plots/reach.png from the study's record and the logs it names; returns the failures."""
    if not RECORD.is_file():
        raise FileNotFoundError(f"{RECORD}: run the study first")
    data = json.loads(RECORD.read_text())
    model, reach, lane, failures = outcome(data)
    checks = {int(loss): figures for loss, figures in data["checks"].items()}
    plot(model, reach, lane, PLOT)
    DOC.write_text(document(checks, model, reach, lane, data["runs"], failures, data["commit"], data["stamp"]))
    for line in failures:
        print(f"FAILED {line}")
    print(f"{len(failures)} failed; {DOC.relative_to(ROOT)}, {PLOT.relative_to(ROOT)}")
    return failures


# REPORT

LANE_FIGURES = (("bits_simulated", "bits simulated", "{:.0f}"), ("bits_compared", "bits compared", "{:.0f}"),
                ("bit_errors", "bit errors among them", "{:.0f}"),
                ("band", "band code (the logic on the model)", "{:.0f}"),
                ("boost", "boost code (the logic on the model)", "{:.0f}"),
                ("eye_width_ui", "eye width at the CTLE output, UI", "{:.3f}"),
                ("eye_height_mvppd", "eye height at the CTLE output, mVppd", "{:.1f}"),
                ("model_eye_width_ui", "the model's eye width on the lane's own pattern, UI", "{:.3f}"),
                ("eye_width_agreement_pct", "eye width, model against transistors, %", "{:.1f}"),
                ("sampling_offset_ps", "sampling instant against the eye centre, ps", "{:+.1f}"),
                ("phase_start_ui", "sampling phase at the start of the compared bits, UI", "{:+.3f}"),
                ("phase_end_ui", "sampling phase at the end, UI", "{:+.3f}"),
                ("phase_excursion_ui", "largest distance of the sampling phase from the eye centre, UI", "{:.3f}"),
                ("sigdet_misses", "signal-detect strobes with no hit", "{:.0f}"),
                ("energy_pj_per_bit", "energy per bit, pJ", "{:.2f}"))


def cell(value, form="{:+.3f}"):
    return "" if value is None else form.format(value)


def document(checks, model, reach, lane, runs, failures, commit, stamp):
    """doc/reach.rst text."""
    lines = [
        "Reach: margin against channel loss",
        "==================================",
        "",
        f"Generated by ``make reach`` (``benches/reach.py``) on {stamp}, commit {commit}; do not edit. Each run is "
        f"``signoff sim {CONFIG} BENCH --corner X --samples 0 -j 1``, its log under ``build/reach/``.",
        "",
        "The channels are the bench channel with its board's length scaled (``channel/gen_channel.py --loss``) so "
        f"that its loss at 1 GHz pad to pad runs from {LOSSES[0]} to {LOSSES[-1]} dB; pads, escapes and connector "
        "stay. Each ladder is checked as the bench channel is: its loss against scikit-rf's at 1 GHz (0.2 dB) and "
        "to 5 GHz (0.3 dB), its pulse against the inverse FFT of S21 (peak 1 %, peak time 4 ps, rms 0.5 %).",
        "",
        "Margins and error rates are the model's (``model/lane.py``), built at each corner from that corner's own "
        "block runs (``benches/lane.py`` ``block_runs``: the logic's codes on its ring runs, ring, noise, sampler, "
        "replica delay and PFD, with the ring stage extracted from its layout and every other block schematic); "
        "the pulse response, all-ones level and CTLE noise at each boost code are rerun in ngspice through each "
        "channel, with pads, termination and CTLE as schematic transistors. Each pulse record is lengthened by "
        "its channel's latency beyond the bench channel's (whole UI) and its time moved back by it, so that the "
        "pulse's latency check, written for the bench channel, holds it to its own channel's; the model reads "
        "every cursor from the pulse's peak, and the 10 dB channel gives the bench channel's margins and eye. "
        "The margin is the worst sampler's "
        "distance to the 1e-12 contour at +-300 ppm (``estimate_300ppm``); rates are estimates: Gaussian random "
        "jitter and noise from ``.noise`` runs at the corner, PRBS-7's own ISI, every sampler at the worst mismatch "
        "sample's offset of the costlier sign, the ring's worst clock spacing and the loop's tracking at +-300 ppm; "
        "no sampler noise, supply ripple or D2 jitter beyond the gap classes. The lane row is one transistor run "
        "(``benches/lane.py lane --channel``), the ring stage extracted and every other block schematic, PRBS-7 with "
        "30 mVpp 40 MHz supply ripple; a short run proves no low error rate.",
        "",
        "Channels",
        "--------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - loss asked, dB",
        "     - board, cm",
        "     - scikit-rf, dB",
        "     - ladder (ngspice), dB",
        "     - ladder's largest error to 5 GHz, dB",
        "     - pulse peak / time / rms error",
    ]
    for loss in LOSSES:
        figures = checks.get(loss) or {}
        if not figures:
            lines += [f"   * - {loss}", "     - could not run", "     - ", "     - ", "     - ", "     - "]
            continue
        lines += [f"   * - {loss}", f"     - {figures['length_cm']:.2f}", f"     - {figures['loss_db']:.2f}",
                  f"     - {figures['ladder_loss_db']:.2f}", f"     - {figures['ladder_error_db']:.2f}",
                  f"     - {figures['pulse_peak_error_pct']:+.2f} % / {figures['pulse_time_error_ps']:+.0f} ps / "
                  f"{figures['pulse_rms_error_pct']:.2f} %"]
    lines += ["", "Margin at 1e-12 against loss (model)", "------------------------------------", ""]
    if not model:
        lines += ["No model run finished; see the failures below.", ""]
    else:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - loss, dB"]
        for corner in model:
            lines += [f"     - {corner}: margin at boost {LOGIC_CODE}, UI (log10 BER)",
                      f"     - {corner}: best code, margin, UI", f"     - {corner}: eye at 1e-12, boost {LOGIC_CODE}"]
        for loss in LOSSES:
            lines.append(f"   * - {loss}")
            for corner, (figures, table) in model.items():
                ber = figures.get(f"ber_log10_{loss}db_code{LOGIC_CODE}")
                rate = "below -30" if ber is not None and ber <= -30 else cell(ber, "{:.1f}") or "not printed"
                best = max(table[loss], key=table[loss].get)
                width, height = (figures.get(f"eye_{name}_1e12_{loss}db") for name in ("width_ui", "height_mv"))
                lines += [f"     - {table[loss][LOGIC_CODE]:+.3f} ({rate})",
                          f"     - {best}, {table[loss][best]:+.3f}",
                          f"     - {cell(width, '{:.2f}') or 'not printed'} UI, {cell(height, '{:.0f}')} mV"]
        lines.append("")
        lines += ["Margins at every code, UI (codes 0 / 1 / 2 / 3):", ""]
        for corner, (figures, table) in model.items():
            rows = [f"{loss} dB " + " / ".join(f"{table[loss][code]:+.3f}" for code in sorted(table[loss]))
                    for loss in LOSSES]
            lines.append(f"- {corner}: " + "; ".join(rows))
        lines.append("")
    lines += [f"Largest loss held at boost {LOGIC_CODE}, margin at 1e-12 above zero at "
              + " and ".join(CORNERS) + ": " + (reach.text if reach else "not found, a model run failed") + ".", ""]
    lines += ["Transistor lane at the largest grid loss held", "---------------------------------------------", ""]
    if lane is None:
        lines += ["Not run or failed; see the failures below.", ""]
    else:
        predicted = model.get(LANE_CORNER, ({}, {}))[0].get(f"model_eye_width_ui_{reach.grid}db")
        lines += [f"``{LANE_CORNER}``, the {reach.grid} dB channel, from the lane's lock state as the lane bench "
                  "starts it; the model's eye width at that loss from the model run is "
                  f"{cell(predicted, '{:.3f}')} UI (its own pattern eye on the lane's PRBS-7, no random terms, "
                  f"boost {LOGIC_CODE}).", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - value"]
        for name, label, form in LANE_FIGURES:
            lines += [f"   * - {label}", f"     - {cell(lane.get(name), form) or 'not printed'}"]
        lines.append("")
    lines += ["CPU", "---", "", ".. list-table::", "   :header-rows: 1", "", "   * - run", "     - CPU-minutes",
              "     - wall minutes"]
    for run in runs:
        where = run["corner"] + ("" if run["loss"] is None else f", {run['loss']} dB")
        lines += [f"   * - {run['bench']} at {where}" + (" (failed)" if run["reason"] else ""),
                  f"     - {run['cpu_s'] / 60:.1f}", f"     - {run['wall_s'] / 60:.1f}"]
    lines += ["", "Failed or could not run: " + ("; ".join(f.replace('*', '\\*') for f in failures) if failures
                                                 else "none") + "."]
    return "\n".join(lines) + "\n"


def plot(model, reach, lane, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {"tt": "tab:blue", "ss": "tab:red"}
    for corner, (_, table) in model.items():
        losses = sorted(table)
        axes.plot(losses, [table[loss][LOGIC_CODE] for loss in losses], "o-", color=colours.get(corner),
                  markersize=4, label=f"{corner}, boost {LOGIC_CODE}")
        axes.plot(losses, [max(table[loss].values()) for loss in losses], "--", color=colours.get(corner),
                  linewidth=1, label=f"{corner}, best code")
    axes.axhline(0, color="black", linewidth=0.8)
    title = "Margin against channel loss, model at " + " and ".join(model)
    if reach is not None and reach.status == "crossing":
        axes.axvline(reach.loss, color="grey", linestyle=":")
        axes.annotate(f"held to {reach.loss:.1f} dB\n(interpolated)", (reach.loss, 0), (reach.loss + 0.4, 0.05),
                      fontsize=8, arrowprops={"arrowstyle": "->"})
    elif reach is not None:
        title += f"; held: {reach.text.split(':')[0]}"
    if lane is not None and LANE_CORNER in model:
        margin = model[LANE_CORNER][1][reach.grid][LOGIC_CODE]
        axes.plot([reach.grid], [margin], "s", markersize=9, markerfacecolor="none", color="black",
                  label=f"transistor lane at {LANE_CORNER}: {lane['bit_errors']:.0f} errors in "
                        f"{lane['bits_compared']:.0f} bits")
    axes.set_xlabel("channel loss at 1 GHz, pad to pad (dB)")
    axes.set_ylabel("margin at 1e-12, +-300 ppm (UI)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="reach.py", description="Margin against channel loss, and one lane")
    parser.add_argument("mode", nargs="?", default="all", choices=("all", "model", "report"),
                        help="all: the study (make reach); model: the reach_model bench; report: the document and "
                             "plot again from the last study's record")
    parser.add_argument("--losses", type=lambda text: tuple(int(v) for v in text.split(",")), default=LOSSES,
                        help="dB at 1 GHz, whole, with commas, each channel written in build/reach/ (model)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="signoff sim runs at once")
    args = parser.parse_args(argv)
    if not args.losses or any(not 1 <= loss <= 40 for loss in args.losses) or len(set(args.losses)) < len(args.losses):
        parser.error("losses must be distinct whole dB from 1 to 40")
    return args


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    if args.mode == "model":
        model_run(args.losses)
        return 0
    if args.mode == "report":
        return 1 if render() else 0
    return 1 if study(args.jobs) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError, OSError, subprocess.CalledProcessError) as error:
        print(f"reach failed: {error}", file=sys.stderr)
        sys.exit(1)
