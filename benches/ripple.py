#!/usr/bin/env python3
import argparse
import datetime
import io
import json
import os
import pickle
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

CONFIG = "signoff/extra/ripple.toml"
RUNS = ROOT / "build" / "ripple"
RESULTS = ROOT / "doc" / "ripple.rst"
PLOT = ROOT / "doc" / "plots" / "ripple_sweep.png"
CORNERS = ("tt", "ss", "ff")
MODEL_BENCH = "ripple_model"
SPOT_VPP = 0.030
SPOT_CHECKS = {"ripple_lane10": 10e6, "ripple_lane100": 100e6}   # bench -> ripple frequency, Hz, at tt
REFERENCE = "ripple_lane0"     # the same lane run without ripple
SPOT_CORNER = "tt"
JOBS = 2
TABLE = "ripple_table.csv"
LANE_PICKLE = "lane_model.pickle"     # the model built in the run, for the spot checks' window
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")
LANE_FIGURES = ("ripple_mvpp", "ripple_mhz", "bits_compared", "bit_errors", "phase_start_ui", "phase_end_ui",
                "phase_excursion_ui", "sampling_offset_ps", "sampling_spread_ps", "tx_start_ns")
MODEL_FIGURES = ("pushing_up_mhz_per_v", "pushing_down_mhz_per_v", "loop_natural_mhz", "loop_damping",
                 "margin_ui_1e12", "margin_ui_no_ripple", "margin_ui_worst", "margin_worst_mhz", "margin_worst_mvpp",
                 "phase_peak_ui_worst", "phase_peak_ps_worst", "phase_ptp_ps_worst", "phase_worst_mhz",
                 "transfer_peak_ps_per_mv", "points_below_zero", "points_slipped") + tuple(
    f"spot_{frequency / 1e6:g}mhz_{name}" for frequency in SPOT_CHECKS.values()
    for name in ("phase_peak_ps", "phase_ptp_ps", "margin_ui"))


# FIGURES AND FILES

def read_figures(text, names=()):
    """`name = number` lines of a bench's output as floats; every name in `names` must be there.

    Lines starting with # are comments; a line that looks like a figure but holds no number fails.
    """
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match["name"]] = float(match["value"])
        except ValueError:
            raise ValueError(f"unreadable figure: {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return figures


def run_folder(bench, corner, runs=RUNS):
    return runs / f"{bench}.{corner}" / "spec" / bench / corner


def table_lines(rows):
    header = "corner,frequency_mhz,vpp_mv,phase_peak_ps,phase_ptp_ps,phase_peak_ui,transfer_ps_per_mv," \
             "theory_ps_per_mv,margin_ui,log10_ber,locked"
    lines = [header]
    for row in rows:
        lines.append(f"{row['corner']},{row['frequency_mhz']:.4f},{row['vpp_mv']:.1f},{row['phase_peak_ps']:.3f},"
                     f"{row['phase_ptp_ps']:.3f},{row['phase_peak_ui']:.5f},{row['transfer_ps_per_mv']:.5f},"
                     f"{row['theory_ps_per_mv']:.5f},{row['margin_ui']:.5f},{row['log10_ber']:.2f},"
                     f"{int(row['locked'])}")
    return lines


def read_table(text):
    """The sweep's rows from ripple_table.csv; a short, garbled or empty table fails."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("the sweep table is empty")
    names = lines[0].split(",")
    expected = table_lines([])[0].split(",")
    if names != expected:
        raise ValueError(f"the sweep table's columns are {names}, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = line.split(",")
        if len(values) != len(names):
            raise ValueError(f"sweep table line {number}: {len(values)} values, {len(names)} columns")
        row = {"corner": values[0]}
        for name, value in zip(names[1:], values[1:]):
            number_value = float(value)
            if not np.isfinite(number_value):
                raise ValueError(f"sweep table line {number}: {name} is {value}")
            row[name] = number_value
        row["locked"] = bool(row["locked"])
        rows.append(row)
    if not rows:
        raise ValueError("the sweep table holds no point")
    return rows


# THE MODEL BENCH

def model_bench():
    """Block runs at the corner, the model built from them (as the model bench does), then the ripple sweep."""
    import lane as lane_bench
    from model import lane as lane_model
    from octet import spice

    header, netlist, workdir, vdd, corner = spice.environment(with_corner=True)
    workdir.mkdir(parents=True, exist_ok=True)
    runs = lane_bench.block_runs(header, netlist, workdir, vdd, corner)
    inputs = lane_model.Inputs(runs["pulse"], runs["ring"], runs["ctle_noise"], runs["stage_noise"], runs["sampler"],
                               runs["delay"], runs["pfd"], runs["d1"], runs["leakage"],
                               lane_bench.APERTURE[corner], vdd,
                               runs["control"])
    lane = lane_model.build(inputs, runs["boost"])
    with (workdir / LANE_PICKLE).open("wb") as handle:
        pickle.dump(lane, handle)
    sweep_figures(lane, corner, workdir)


def sweep_figures(lane, corner, workdir):
    from model import lane as lane_model
    from model import ripple

    ui = lane_model.UI
    values = lane.ring_values
    print(f"pushing_up_mhz_per_v = {lane.ring.pushing_up / 1e6:.2f}")
    print(f"pushing_down_mhz_per_v = {lane.ring.pushing_down / 1e6:.2f}")
    print(f"pushing_model_mhz_per_v = {values.pushing / 1e6:.2f}")
    print(f"lock_point_ps = {1e12 * lane.lock.phase:.1f}")
    print(f"loop_natural_mhz = {lane.loop_figures.natural_frequency / 1e6:.3f}")
    print(f"loop_damping = {lane.loop_figures.damping:.3f}")
    grid = lane_model.statistical_eye(lane)

    tracking = [lane_model.tracking(lane, ppm) for ppm in (lane_model.PPM, -lane_model.PPM)]
    print(f"margin_ui_1e12 = {lane_model.estimate_300ppm(lane, grid, tracking)[1] / ui:.4f}")
    _, baseline, _ = ripple.margin(lane, grid, 0.0, ripple.FREQUENCIES[0])
    print(f"margin_ui_no_ripple = {baseline / ui:.4f}")
    points = ripple.sweep(lane, grid)
    rows = [dict(corner=corner, **point.row(ui)) for point in points]
    (workdir / TABLE).write_text("\n".join(table_lines(rows)) + "\n")
    print(f"# sweep table: {TABLE}, {len(rows)} points")

    worst = ripple.worst(points)
    largest = max(points, key=lambda point: point.phase.peak)
    theory = ripple.transfer(lane, np.geomspace(ripple.FREQUENCIES[0], ripple.FREQUENCIES[-1], 400))
    print(f"margin_ui_worst = {worst.margin / ui:.4f}")
    print(f"margin_worst_mhz = {worst.frequency / 1e6:.3f}")
    print(f"margin_worst_mvpp = {1e3 * worst.vpp:.1f}")
    print(f"phase_peak_ui_worst = {largest.phase.peak / ui:.4f}")
    print(f"phase_peak_ps_worst = {1e12 * largest.phase.peak:.2f}")
    print(f"phase_ptp_ps_worst = {1e12 * largest.phase.ptp:.2f}")
    print(f"phase_worst_mhz = {largest.frequency / 1e6:.3f}")
    print(f"phase_worst_mvpp = {1e3 * largest.vpp:.1f}")
    print(f"transfer_peak_ps_per_mv = {1e9 * np.max(theory):.4f}")
    print(f"points_below_zero = {sum(point.margin < 0 for point in points)}")
    print(f"points_slipped = {sum(not point.locked for point in points)}")

    for frequency in SPOT_CHECKS.values():
        label = f"{frequency / 1e6:g}mhz"
        spot = ripple.point(lane, grid, SPOT_VPP, frequency)
        print(f"spot_{label}_phase_peak_ps = {1e12 * spot.phase.peak:.2f}")
        print(f"spot_{label}_phase_ptp_ps = {1e12 * spot.phase.ptp:.2f}")
        print(f"spot_{label}_margin_ui = {spot.margin / ui:.4f}")
    print("# assumes: the ripple reaches the ring alone (the CTLE, samplers, replica delay and PFD see a clean"
          " supply); one pushing slope, the larger measured one with its sign, for both halves of the sine;")
    print("# the margin takes both ends of the settled excursion at +-300 ppm, as the tracking ripple is taken")


# THE SCRIPT: SIGNOFF SIM RUNS, TWO AT A TIME, THEN THE RESULTS FILE

def jobs(corners=CORNERS):
    return [(bench, SPOT_CORNER) for bench in [*SPOT_CHECKS, REFERENCE]] + [(MODEL_BENCH, corner) for corner in corners]


def simulate(bench, corner, runs=RUNS):
    """One signoff sim run; its output, command, CPU and wall time go beside its run folder."""
    out = runs / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    start = time_module.monotonic()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tree = git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if git("status", "--porcelain") else "")
    with (runs / f"{bench}.{corner}.txt").open("w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {"bench": bench, "corner": corner, "command": " ".join(command), "started": started, "tree": tree,
              "returncode": os.waitstatus_to_exitcode(status), "cpu_s": usage.ru_utime + usage.ru_stime,
              "wall_s": time_module.monotonic() - start}
    (runs / f"{bench}.{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} {corner}: exit {record['returncode']}, {record['cpu_s'] / 60:.1f} CPU-minutes", flush=True)
    return record


def run_all(corners=CORNERS):
    RUNS.mkdir(parents=True, exist_ok=True)
    for bench, corner in jobs(corners):
        for stale in (RUNS / f"{bench}.{corner}.json", RUNS / f"{bench}.{corner}.txt"):
            stale.unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda job: simulate(*job), jobs(corners)))
    return subprocess.run([sys.executable, str(Path(__file__).resolve()), "report"], cwd=ROOT).returncode


# THE RESULTS FILE

def run_record(bench, corner, runs=RUNS):
    """A run's record and output: (record, bench output, failure or None). A run not made is a failure."""
    path = runs / f"{bench}.{corner}.json"
    if not path.is_file():
        return None, "", "not run"
    record = json.loads(path.read_text())
    log = run_folder(bench, corner, runs) / "command.log"
    output = log.read_text() if log.is_file() else ""
    if record["returncode"] != 0:
        sim = (runs / f"{bench}.{corner}.txt").read_text() if (runs / f"{bench}.{corner}.txt").is_file() else ""
        lines = [line.strip() for line in (output + "\n" + sim).splitlines() if line.strip()]
        reason = next((line for line in lines if "failed" in line.lower() or "error" in line.lower()),
                      f"signoff sim exited with {record['returncode']}")
        return record, output, " ".join(reason.replace("*", "\\*").replace("`", "'").split())
    if not output:
        return record, output, f"no bench output in {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log}"
    return record, output, None


def lane_sampling_phase(folder, figures, corner=SPOT_CORNER):
    """The transistor lane's sampling instants and phase over its compared bits, every sampler's, measured from its
    waves (lane.txt) as the lane bench measures them. The phase's start must agree with its printed
    phase_start_ui."""
    import lane as lane_bench
    from octet import loop as loop_measure
    from octet import measure
    from octet.prbs import prbs7
    from octet.wave import read_wrdata

    ui = lane_bench.UI
    bits = prbs7(lane_bench.TX_BITS)
    names = lane_bench.lane_deck("header", "netlist", 1.2, 0, 0, 0.6, bits, 0.0, 1e-9, {}, True, "lane.txt",
                                 probes=lane_bench.LOOP_PROBES)[1]
    waves = read_wrdata(Path(folder) / "lane.txt", names)
    time = waves["time"]
    t0 = 1e-9 * figures["tx_start_ns"]
    t_settle, t_stop = t0 + lane_bench.SETTLE_BITS * ui, time[-1] - 2 * ui
    eye = measure.eye_opening(time, waves["vdiff"], ui, bits, t0 + lane_bench.EYE_BITS * ui, t_stop, t_sent=t0)
    instants, phase = lane_bench.sampling(waves, corner, eye.centre)
    start = loop_measure.phase_summary(instants, phase, ui, t_settle, t_stop).start_ui
    if abs(start - figures["phase_start_ui"]) > 1e-3:
        raise ValueError(f"{folder}: the phase read back starts at {start:.4f} UI, the lane printed "
                         f"{figures['phase_start_ui']:.4f}")
    keep = (instants >= t_settle) & (instants <= t_stop)
    return instants[keep], phase[keep]


def spot_comparison(lane, frequency, ui, lane_figures, model_figures, lane_phase, reference_phase, t_sent):
    """Model against transistors at one spot check, in ps and UI: the model settled on the ripple; the model over
    the lane's own run, with and without the ripple; the lane's printed figures; and the ripple's own part of
    the phase, the run with ripple minus the run without, for the model and the transistors."""
    from model import ripple

    label = f"{frequency / 1e6:g}mhz"
    window = ripple.lane_window(lane, SPOT_VPP, frequency, t_sent)
    settled = ripple.excursion(lane, SPOT_VPP, frequency)
    time, phi = ripple.lane_phase(lane, SPOT_VPP, frequency, t_sent)
    _, calm = ripple.lane_phase(lane, 0.0, frequency, t_sent)
    model_part = ripple.ripple_part(time + phi, phi, time + calm, calm, frequency, ui)
    lane_part = ripple.ripple_part(*lane_phase, *reference_phase, frequency, ui)
    spot = {
        "settled_peak_ps": model_figures[f"spot_{label}_phase_peak_ps"],
        "settled_ptp_ps": model_figures[f"spot_{label}_phase_ptp_ps"],
        "margin_ui": model_figures[f"spot_{label}_margin_ui"],
        "settled_sine_ps": 1e12 * settled.sine,
        "settled_cosine_ps": 1e12 * settled.cosine,
        "lock_ui": lane.lock.phase / ui,
        "window_start_ui": window.start / ui,
        "window_end_ui": window.end / ui,
        "window_excursion_ui": window.excursion / ui,
        "lane_start_ui": lane_figures["phase_start_ui"],
        "lane_end_ui": lane_figures["phase_end_ui"],
        "lane_excursion_ui": lane_figures["phase_excursion_ui"],
        "lane_offset_ps": lane_figures["sampling_offset_ps"],
        "lane_spread_ps": lane_figures["sampling_spread_ps"],
        "errors": int(lane_figures["bit_errors"]),
        "compared": int(lane_figures["bits_compared"]),
    }
    for name, part in (("model", model_part), ("lane", lane_part)):
        spot.update({f"{name}_low_ps": 1e12 * part.low, f"{name}_high_ps": 1e12 * part.high,
                     f"{name}_ptp_ps": 1e12 * part.ptp, f"{name}_sine_ps": 1e12 * part.sine,
                     f"{name}_cosine_ps": 1e12 * part.cosine})
    return spot


def reference_row(lane, ui, figures, t_sent):
    """The lane run without ripple beside the model over the same run."""
    from model import ripple

    window = ripple.lane_window(lane, 0.0, 1e6, t_sent)
    return {"window_start_ui": window.start / ui, "window_end_ui": window.end / ui,
            "window_excursion_ui": window.excursion / ui, "lane_start_ui": figures["phase_start_ui"],
            "lane_end_ui": figures["phase_end_ui"], "lane_excursion_ui": figures["phase_excursion_ui"],
            "lane_offset_ps": figures["sampling_offset_ps"], "lane_spread_ps": figures["sampling_spread_ps"],
            "errors": int(figures["bit_errors"]), "compared": int(figures["bits_compared"])}


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=False)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def report(runs=RUNS, results=RESULTS, plot=PLOT):
    """doc/ripple.rst and the sweep's plot from the run folders; exits non-zero when a run failed or is missing."""
    from model import lane as lane_model

    ui = lane_model.UI
    failures, cpu, model_rows, summaries, lane_runs = [], [], {}, {}, {}
    for bench, corner in jobs():
        record, output, failure = run_record(bench, corner, runs)
        cpu.append((bench, corner, record, failure))
        if failure is None:
            try:
                if bench == MODEL_BENCH:
                    summaries[corner] = read_figures(output, MODEL_FIGURES)
                    model_rows[corner] = read_table((run_folder(bench, corner, runs) / TABLE).read_text())
                else:
                    lane_runs[bench] = read_figures(output, LANE_FIGURES)
            except (ValueError, OSError) as error:
                failure = str(error)
        if failure is not None:
            failures.append((bench, corner, failure))

    spots, reference = {}, None
    if SPOT_CORNER in summaries and REFERENCE in lane_runs:
        with (run_folder(MODEL_BENCH, SPOT_CORNER, runs) / LANE_PICKLE).open("rb") as handle:
            spot_lane = pickle.load(handle)
        phases = {}
        for bench in [REFERENCE, *SPOT_CHECKS]:
            if bench not in lane_runs:
                continue
            try:
                phases[bench] = lane_sampling_phase(run_folder(bench, SPOT_CORNER, runs), lane_runs[bench])
            except (ValueError, OSError) as error:
                failures.append((bench, SPOT_CORNER, f"phase read-back: {error}"))
        if REFERENCE in phases:
            t_sent = 1e-9 * lane_runs[REFERENCE]["tx_start_ns"]
            reference = reference_row(spot_lane, ui, lane_runs[REFERENCE], t_sent)
            for bench, frequency in SPOT_CHECKS.items():
                if bench not in phases:
                    continue
                if lane_runs[bench]["tx_start_ns"] != lane_runs[REFERENCE]["tx_start_ns"]:
                    failures.append((bench, SPOT_CORNER, "its transmitter starts apart from the reference run's"))
                    continue
                try:
                    spots[bench] = spot_comparison(spot_lane, frequency, ui, lane_runs[bench], summaries[SPOT_CORNER],
                                                   phases[bench], phases[REFERENCE], t_sent)
                except ValueError as error:
                    failures.append((bench, SPOT_CORNER, f"against the reference run: {error}"))

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    made = sorted({(record.get("started", "not recorded"), record.get("tree", "not recorded"))
                   for _, _, record, _ in cpu if record})
    text = results_text(stamp, made, cpu, failures, summaries, model_rows, spots, reference)
    results.write_text("\n".join(text) + "\n")
    if model_rows:
        plot_sweep(model_rows, summaries, plot)
    for bench, spot in spots.items():
        print(f"{bench} at {SPOT_CORNER}, {1e3 * SPOT_VPP:g} mVpp {SPOT_CHECKS[bench] / 1e6:g} MHz: model settled "
              f"peak {spot['settled_peak_ps']:.1f} ps, {spot['settled_ptp_ps']:.1f} ps pp, margin {spot['margin_ui']:.3f} "
              f"UI; over the lane's run, the ripple's part (with minus without): model {spot['model_low_ps']:+.1f} to "
              f"{spot['model_high_ps']:+.1f} ps, sine / cosine {spot['model_sine_ps']:+.1f} / "
              f"{spot['model_cosine_ps']:+.1f} ps; transistors {spot['lane_low_ps']:+.1f} to {spot['lane_high_ps']:+.1f}"
              f" ps, sine / cosine {spot['lane_sine_ps']:+.1f} / {spot['lane_cosine_ps']:+.1f} ps; transistors "
              f"{spot['lane_start_ui']:+.3f} to {spot['lane_end_ui']:+.3f} UI ({spot['lane_excursion_ui']:.3f}), "
              f"offset {spot['lane_offset_ps']:.1f} ps, spread {spot['lane_spread_ps']:.1f} ps, "
              f"{spot['errors']} errors in {spot['compared']}")
    print(f"wrote {results}" + (f" and {plot}" if model_rows else ""))
    for bench, corner, failure in failures:
        print(f"{bench} {corner} failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def results_text(stamp, made, cpu, failures, summaries, model_rows, spots, reference):
    from model import ripple

    if made:
        first, last = made[0][0], made[-1][0]
        trees = sorted({tree for _, tree in made})
        when = f"from runs started {first}" + ("" if last == first else f" to {last}") + " at commit " + \
            " and ".join(trees)
    else:
        when = "with no run made"
    out = ["Supply ripple", "=============", "",
           f"Generated by ``make ripple`` (``benches/ripple.py``) on {stamp}, {when}. The model rows come from the "
           "lane's model, built at each corner from that corner's own block runs (``signoff sim "
           f"{CONFIG} {MODEL_BENCH} --corner X``: the ring stage extracted from its layout, every other block "
           "schematic). The spot checks are transistor lane runs at tt (``benches/lane.py lane`` with the ripple "
           "moved, the same netlists: extracted ring stage, schematic other blocks), without mismatch samples.",
           "",
           f"The ripple is vpp / 2 sin(2 pi f t) on the ring's supply, {len(ripple.FREQUENCIES)} frequencies from "
           f"{ripple.FREQUENCIES[0] / 1e6:g} to {ripple.FREQUENCIES[-1] / 1e6:g} MHz on a log grid and "
           f"{len(ripple.AMPLITUDES)} amplitudes from {1e3 * ripple.AMPLITUDES[0]:g} to "
           f"{1e3 * ripple.AMPLITUDES[-1]:g} mVpp (``model/ripple.py``). The phase error is phi - lock over a "
           f"window of at least {ripple.WINDOW_PERIODS} ripple periods and {ripple.WINDOW_UI} UI after "
           f"{ripple.SETTLE_UI} UI (or {ripple.SETTLE_PERIODS} periods) of settling, at 0 ppm: its peak is the "
           "larger end, its peak to peak the span, PRBS-7's own pattern wobble included. The margin is the "
           "model's margin at 1e-12 (``estimate_300ppm``: worst sampler, either sign of the sampler offset) "
           "with the settled excursion at +300 ppm and at -300 ppm, ripple and frequency offset in the same "
           "run, taken off at both its ends, as the 300 ppm tracking ripple is taken without ripple. The "
           "transfer is the phase's component at the ripple frequency over the ripple's peak, ps per mV, against "
           "the linearised loop's |phi / dvdd| (theory) at 10 mVpp.",
           "",
           "What the model assumes: the ripple reaches the ring alone (the CTLE, samplers, replica delay, PFD and "
           "pump see a clean supply); the ring's pushing is one signed slope, the larger of the measured up and "
           "down slopes of the ``push`` runs (60 mV steps), on both halves of the sine; the detector is the PFD "
           "block run's curve with the gap classes' D2 delays, which misses what runs the transistor lane away at "
           "ss and ff (``signoff/pending``: prbs_corners, review-model-detector), so the ss and ff rows describe "
           "a lane whose loop holds.", ""]

    out += ["Runs", "----", ""]
    rows = []
    for bench, corner, record, failure in cpu:
        rows.append([f"``{bench}``", corner,
                     f"{record['cpu_s'] / 60:.1f}" if record else "-",
                     f"{record['wall_s'] / 60:.1f}" if record else "-",
                     "failed: " + failure if failure else "ran"])
    out += rst_table(["bench", "corner", "CPU-minutes", "wall minutes", "result"], rows) + [""]

    if summaries:
        out += ["Model, each corner", "------------------", ""]
        rows = []
        for corner, figures in summaries.items():
            rows.append([corner, f"{figures['loop_natural_mhz']:.1f} MHz, {figures['loop_damping']:.2f}",
                         f"{figures['pushing_up_mhz_per_v']:.1f} / {figures['pushing_down_mhz_per_v']:.1f}",
                         f"{figures['transfer_peak_ps_per_mv']:.2f}",
                         f"{figures['margin_ui_no_ripple']:.3f} ({figures['margin_ui_1e12']:.3f})",
                         f"{figures['margin_ui_worst']:.3f} at {figures['margin_worst_mhz']:.1f} MHz, "
                         f"{figures['margin_worst_mvpp']:.0f} mVpp",
                         f"{figures['phase_peak_ps_worst']:.1f} ps ({figures['phase_peak_ui_worst']:.3f} UI), "
                         f"{figures['phase_ptp_ps_worst']:.1f} ps pp at {figures['phase_worst_mhz']:.1f} MHz",
                         f"{int(figures['points_below_zero'])}, {int(figures['points_slipped'])}"])
        out += rst_table(["corner", "loop fn, damping", "pushing up / down, MHz/V", "theory peak, ps/mV",
                          "margin, no ripple (model bench's), UI", "least margin, UI", "largest phase error",
                          "points below 0 UI, slipped"], rows) + [""]
        below = [(corner, row) for corner, rows_ in model_rows.items() for row in rows_ if row["margin_ui"] < 0]
        if below:
            out += ["Points where the margin at 1e-12 is below zero: " + "; ".join(
                f"{corner} {row['frequency_mhz']:.1f} MHz {row['vpp_mv']:.0f} mVpp ({row['margin_ui']:.3f} UI)"
                for corner, row in below) + ".", ""]
        else:
            out += ["No point of the grid leaves the margin at 1e-12 below zero.", ""]

    for corner, rows_ in model_rows.items():
        title = f"Sweep at {corner} (model): phase error peak, ps / margin at 1e-12, UI"
        out += [title, "-" * len(title), ""]
        amplitudes = sorted({row["vpp_mv"] for row in rows_})
        frequencies = sorted({row["frequency_mhz"] for row in rows_})
        by = {(row["frequency_mhz"], row["vpp_mv"]): row for row in rows_}
        table = []
        for frequency in frequencies:
            first = by[(frequency, amplitudes[0])]
            cells = [f"{frequency:.2f}", f"{first['theory_ps_per_mv']:.3f}", f"{first['transfer_ps_per_mv']:.3f}"]
            for amplitude in amplitudes:
                row = by.get((frequency, amplitude))
                cells.append("-" if row is None else f"{row['phase_peak_ps']:.1f} / {row['margin_ui']:.3f}"
                             + ("" if row["locked"] else " slipped"))
            table.append(cells)
        out += rst_table(["MHz", "theory ps/mV", "model ps/mV"] + [f"{amplitude:g} mVpp" for amplitude in amplitudes],
                         table) + [""]

    out += ["Spot checks at tt, 30 mVpp: model against transistors", "-" * 53, ""]
    if spots:
        out += ["The lane runs 147 ns from the calibration run's lock snapshot with the sampling instants on the "
                "eye centre. Over its compared bits the model runs the same run (ripple from t = 0, pump from the "
                "PFD's release at 10 ns, PRBS-7 from the lane's transmitter start, phase 0 at the start), read as "
                "the lane reads its phase: the mean of the first and last eight instants and the largest distance "
                f"from the eye centre. ``{REFERENCE}`` is the same lane run without ripple: the transistor loop "
                "wanders with the pattern there too, so the ripple's own part of the phase is the run with ripple "
                "minus the run without, instant by instant, for the transistors and for the model alike. At 10 MHz "
                "the run spans 1.5 ripple periods and begins on the ripple's switch-on, so neither shows the "
                "settled excursion, which the settled row gives; at 100 MHz it spans 15 periods. The transistor "
                "phase is every sampler's instant (the spread holds the ring's spacing); the model's is the loop's "
                "common phase.", ""]
        rows = []
        if reference is not None:
            rows.append(["none", "model, the lane's run",
                         f"{reference['window_start_ui']:+.3f} to {reference['window_end_ui']:+.3f} "
                         f"({reference['window_excursion_ui']:.3f})", ""])
            rows.append(["", "transistors",
                         f"{reference['lane_start_ui']:+.3f} to {reference['lane_end_ui']:+.3f} "
                         f"({reference['lane_excursion_ui']:.3f})",
                         f"offset {reference['lane_offset_ps']:.1f} ps, spread {reference['lane_spread_ps']:.1f} ps, "
                         f"{reference['errors']} errors in {reference['compared']}"])
        for bench, spot in spots.items():
            rows.append([f"{SPOT_CHECKS[bench] / 1e6:g} MHz", "model, settled",
                         f"lock {spot['lock_ui']:+.3f}, peak {spot['settled_peak_ps']:.1f} ps from it, "
                         f"{spot['settled_ptp_ps']:.1f} ps pp", f"margin {spot['margin_ui']:.3f} UI"])
            rows.append(["", "model, the lane's run",
                         f"{spot['window_start_ui']:+.3f} to {spot['window_end_ui']:+.3f} "
                         f"({spot['window_excursion_ui']:.3f})", ""])
            rows.append(["", "transistors",
                         f"{spot['lane_start_ui']:+.3f} to {spot['lane_end_ui']:+.3f} "
                         f"({spot['lane_excursion_ui']:.3f})",
                         f"offset {spot['lane_offset_ps']:.1f} ps, spread {spot['lane_spread_ps']:.1f} ps, "
                         f"{spot['errors']} errors in {spot['compared']}"])
        out += rst_table(["ripple", "from", "sampling phase, UI: start to end (largest distance from the eye centre)",
                          "margin or bits"], rows) + [""]
        out += ["The ripple's own part of the sampling phase, ps: its least and largest value and its component at "
                "the ripple frequency, a sin(2 pi f t) + b cos(2 pi f t) for a supply vdd + vpp / 2 sin(2 pi f t). "
                "The ring's pushing, integrated by the ring, gives the cosine term; a delay that follows the supply "
                "gives the sine term. The settled column is the model's phase once settled on the ripple (its "
                "component alone).", ""]
        rows = []
        for bench, spot in spots.items():
            rows.append([f"{SPOT_CHECKS[bench] / 1e6:g} MHz",
                         f"{spot['settled_sine_ps']:+.1f} / {spot['settled_cosine_ps']:+.1f}",
                         f"{spot['model_low_ps']:+.1f} to {spot['model_high_ps']:+.1f}; "
                         f"{spot['model_sine_ps']:+.1f} / {spot['model_cosine_ps']:+.1f}",
                         f"{spot['lane_low_ps']:+.1f} to {spot['lane_high_ps']:+.1f}; "
                         f"{spot['lane_sine_ps']:+.1f} / {spot['lane_cosine_ps']:+.1f}",
                         f"{spot['lane_ptp_ps'] / spot['model_ptp_ps']:.1f}" if spot["model_ptp_ps"] > 0 else "-"])
        out += rst_table(["ripple", "model, settled: a / b", "model, the lane's run: range; a / b",
                          "transistors, the lane's run: range; a / b", "range, transistors over model"], rows) + [""]
    else:
        out += ["No spot check could be compared: " + "; ".join(f"{bench} {corner}: {failure}"
                                                             for bench, corner, failure in failures) + ".", ""]

    out += ["Failures", "--------", ""]
    if failures:
        out += [f"- ``{bench}`` at {corner}: {failure}" for bench, corner, failure in failures] + [""]
    else:
        out += ["None: every run above finished and printed its figures.", ""]
    return out


def plot_sweep(model_rows, summaries, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = [corner for corner in CORNERS if corner in model_rows]
    figure, axes = pyplot.subplots(2, len(corners), figsize=(3.4 * len(corners), 5.4), dpi=80, sharex=True,
                                   squeeze=False)
    colours = pyplot.get_cmap("viridis")
    for column, corner in enumerate(corners):
        rows = model_rows[corner]
        amplitudes = sorted({row["vpp_mv"] for row in rows})
        for index, amplitude in enumerate(amplitudes):
            chosen = sorted((row for row in rows if row["vpp_mv"] == amplitude), key=lambda row: row["frequency_mhz"])
            frequency = [row["frequency_mhz"] for row in chosen]
            colour = colours(index / max(len(amplitudes) - 1, 1))
            axes[0][column].semilogx(frequency, [row["phase_peak_ps"] for row in chosen], "o-", color=colour,
                                     markersize=2.5, linewidth=1, label=f"{amplitude:g} mVpp")
            axes[0][column].semilogx(frequency, [row["theory_ps_per_mv"] * amplitude / 2 for row in chosen], "--",
                                     color=colour, linewidth=0.7)
            axes[1][column].semilogx(frequency, [row["margin_ui"] for row in chosen], "o-", color=colour,
                                     markersize=2.5, linewidth=1)
        axes[1][column].axhline(summaries[corner]["margin_ui_no_ripple"], color="grey", linestyle=":", linewidth=0.8)
        axes[1][column].axhline(0.0, color="tab:red", linewidth=0.8)
        axes[0][column].set_title(f"{corner}, model", fontsize=9)
        axes[1][column].set_xlabel("ripple frequency (MHz)", fontsize=8)
        for axis in axes[:, column]:
            axis.grid(True, which="both", linewidth=0.3)
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("phase error peak (ps)\ndashed: linear loop", fontsize=8)
    axes[1][0].set_ylabel("margin at 1e-12 (UI)\ndotted: no ripple", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="upper left")
    figure.suptitle("Supply ripple on the ring: sampling-phase error and margin, lane model", fontsize=9)
    figure.tight_layout()
    # a 64-colour palette keeps the committed plot small
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    pyplot.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ripple.py", description="Supply-ripple sweep on the model, spot-checked "
                                     "on the transistor lane")
    parser.add_argument("mode", nargs="?", default="run", choices=("run", "model", "report"))
    args = parser.parse_args(argv)
    if args.mode == "model":
        model_bench()
        return 0
    if args.mode == "report":
        return report()
    return run_all()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError, OSError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
