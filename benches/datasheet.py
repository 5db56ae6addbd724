#!/usr/bin/env python3
"""The datasheet's results tables (doc/datasheet_results.rst) from one `signoff run`'s bench logs."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)$")
WORD = re.compile(r"^[A-Za-z_]\w*$")      # a state printed by name (logic_state = DATA), not a figure
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_sample_(?P<sample>\d+))?$")

# where each bench's figures come from
SOURCE = {"lane": "transistors, extracted stage",
          "ring": "transistors, extracted stage", "push": "transistors, extracted stage",
          "delay": "transistors, extracted stage", "stage": "transistors, drawn stage extracted",
          "model": "model (block runs on the extracted stage)", "pfd": "transistors, schematic",
          "offset": "transistors, schematic", "sigdet": "transistors, schematic",
          "logic": "RTL in Icarus around the model", "flow": "routed logic (OpenROAD)"}


@dataclass(frozen=True)
class Row:
    label: str
    bench: str
    figures: tuple          # figure names, shown together as "a / b"
    digits: int = 2
    unit: str = ""
    worst: str = "max"      # over mismatch samples: max, min or absmax
    samples: bool = False   # worst over the mismatch samples, not the corner's nominal run
    corners: tuple = CORNERS


RESULTS = (
    Row("band code found by the logic on the model", "lane", ("band",), 0),
    Row("bits simulated / compared, PRBS-7 through pads and channel", "lane", ("bits_simulated", "bits_compared"), 0),
    Row("bit errors among the bits compared", "lane", ("bit_errors",), 0),
    Row("the lane's bytes replayed into the logic: words / PRBS-7 errors counted in sync", "lane",
        ("logic_words", "logic_prbs_errors"), 0),
    Row("rxbyte against clk_byte: least setup / hold", "lane", ("rxbyte_setup_ns", "rxbyte_hold_ns"), 3, "ns"),
    Row("sampling phase against the eye centre: start / end / largest distance", "lane",
        ("phase_start_ui", "phase_end_ui", "phase_excursion_ui"), 3, "UI"),
    Row("qualified D1 / D2 edges at the PFD", "lane", ("qualified_d1_edges", "qualified_d2_edges"), 0),
    Row("UP / DN pulses per qualified edge", "lane", ("up_pulses_per_edge", "dn_pulses_per_edge"), 2),
    Row("eye at the CTLE output, 30 mVpp 40 MHz ripple: width / height", "lane",
        ("eye_width_ui", "eye_height_mvppd"), 2, "UI / mVppd"),
    Row("eye width, model / transistors / disagreement", "lane",
        ("model_eye_width_ui", "eye_width_ui", "eye_width_agreement_pct"), 2, "UI / UI / %"),
    Row("signal-detect strobes with no hit / strobes", "lane", ("sigdet_misses", "sigdet_strobes"), 0),
    Row("energy per bit / power, analog lane with ring and loops", "lane", ("energy_pj_per_bit", "power_mw"), 2,
        "pJ/bit / mW"),
    Row("statistical eye at 1e-12: width / height", "model", ("eye_width_ui_1e12", "eye_height_mv_1e12"), 2,
        "UI / mV"),
    Row("estimated BER at +-300 ppm, log10 (floored at -30)", "model", ("ber_log10_300ppm",), 1),
    Row("margin at 1e-12, worst sampler at +-300 ppm", "model", ("margin_ui_1e12",), 3, "UI"),
    Row("random jitter / noise assumed", "model", ("rj_ps_rms", "noise_mv_rms"), 2, "ps rms / mV rms"),
    Row("power-on to data lock, logic in the loop, worst of eight strobe phases", "model", ("lock_time_us",), 1,
        "us"),
    Row("lock point from the block delays", "model", ("lock_point_ps",), 0, "ps"),
    Row("phase peak for a 60 mV supply step", "model", ("supply_step_ui",), 3, "UI"),
    Row("loop natural frequency / damping", "model", ("loop_natural_mhz", "loop_damping"), 2, "MHz / -"),
    Row("sustained 1010 at +300 ppm, pump held: time to use the margin", "model", ("hold_1010_us",), 2, "us"),
    Row("vctrl over a -40 to 125 C ramp: lowest / highest", "model", ("ramp_vctrl_min_v", "ramp_vctrl_max_v"), 2,
        "V"),
    Row("Kvco at the band", "model", ("kvco_mhz_per_v",), 0, "MHz/V"),
    Row("replica delay, gap class farthest from 750 ps / D2 spread", "delay", ("input_delay_ps", "d2_spread_ps"), 0,
        "ps"),
    Row("clock spacing error, worst of eight, worst mismatch sample", "ring", ("spacing_error_ps",), 1, "ps",
        samples=True),
    Row("ring frequency shift for a 60 mV supply step", "push", ("freq_shift_pct",), 2, "%"),
    Row("stage delay, eight drawn stages closed as the ring", "stage", ("stage_delay_ps",), 1, "ps"),
    Row("PFD input edge to UP or DN / UP against DN latency", "pfd", ("edge_to_pump_ps", "latency_mismatch_ps"), 1,
        "ps"),
    Row("PFD charge-curve zero / gain", "pfd", ("zero_ps", "gain_ua"), 1, "ps / uA"),
    Row("PFD correct-sign / monotonic range", "pfd", ("sign_range_ui", "monotonic_range_ui"), 3, "UI"),
    Row("PFD orphan limit L / an orphan's net charge against Icp L", "pfd", ("limit_ui", "orphan_charge_pct"), 3,
        "UI / %"),
    Row("lane: qualified D1 / D2 edges over the compared bits", "lane", ("qualified_d1_edges", "qualified_d2_edges"),
        0),
    Row("lane: pull-in from 0.25 UI off / sampling offset at lock", "lane", ("pull_in_ns", "sampling_offset_ps"), 1,
        "ns / ps"),
    Row("lane's detector, loop opened: zero against the eye centre / gain", "lane",
        ("pdcurve_pd_zero_ps", "pdcurve_pd_gain_fc_per_ui"), 1, "ps / fC/UI"),
    Row("lane's detector: wrong-sign width within 0.35 UI of its zero", "lane", ("pdcurve_wrong_sign_ui",), 3, "UI"),
    Row("sampler offset, worst of the mismatch samples", "offset", ("offset_mv",), 1, "mV", "absmax", True, ("tt",)),
    Row("signal-detect threshold, hit_p / hit_n", "sigdet", ("threshold_p_mv", "threshold_n_mv"), 1, "mV"),
    Row("signal-detect hits in 1000 quiet decisions, worst sample", "sigdet", ("quiet_hits",), 0, "", "max", True,
        ("tt",)),
    Row("signal-detect strobes with no hit on PRBS-7, of 40", "sigdet", ("prbs_misses",), 0),
    Row("signal-detect decision after its clkbuf's output", "sigdet", ("decision_ps",), 0, "ps"),
    Row("signal-detect decision at the locked lane's phase, against the eye centre", "sigdet",
        ("prbs_decision_offset_ui",), 3, "UI"),
    Row("signal detect on the data's crossings: misses of 70 / fewest hits in 64 strobes", "sigdet",
        ("crossing_misses", "crossing_window_hits_min"), 0),
    Row("logic bench: cases / failed checks / unknown outputs after reset", "logic",
        ("cases", "failures", "reset_unknown_outputs"), 0, corners=("tt",)),
    Row("routed logic: setup / hold slack at the slow library", "flow",
        ("setup_slack_slow_ns", "hold_slack_slow_ns"), 3, "ns", corners=("tt",)),
    Row("routed logic: setup / hold slack at the fast library", "flow",
        ("setup_slack_fast_ns", "hold_slack_fast_ns"), 3, "ns", corners=("tt",)),
    Row("routed logic: route violations / derate", "flow", ("route_violations", "derate_pct"), 0, "- / %",
        corners=("tt",)),
    Row("routed logic: cells / core area", "flow", ("cell_count", "core_area_um2"), 0, "- / um2", corners=("tt",)),
)

ENERGY_GROUPS = (("fe", "front end: pads, termination, CTLE, signal detect"), ("lim", "limiter"),
                 ("ring", "ring and replica bias"), ("clk", "converters and clock buffers"),
                 ("smp", "samplers and retimer"), ("pd", "replica delay, re-serialiser, PFD, pump"))


def figures(log_text):
    """Every `name = number` line of a bench's output, as floats; a name printed as a word is no figure, and a
    number that doesn't read raises."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or WORD.match(match["value"]):
            continue
        try:
            found[match["name"]] = float(match["value"])
        except ValueError:
            raise ValueError(f"unreadable figure line {line.strip()!r}") from None
    return found


def read_bench(folder):
    """{(corner, sampled): [figures of each run]} from a bench's run folders (CORNER or CORNER_sample_N), each
    holding a deck's run.log or a command's command.log."""
    runs = {}
    for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        match = FOLDER.match(run.name)
        if not match:
            raise ValueError(f"unexpected run folder {run}")
        logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
        if len(logs) != 1:
            raise ValueError(f"{run} holds {len(logs)} of run.log and command.log")
        key = (match["corner"], match["sample"] is not None)
        runs.setdefault(key, []).append(figures(logs[0].read_text(errors="replace")))
    return runs


def worst(values, how):
    if not values:
        return None
    if how == "max":
        return max(values)
    if how == "min":
        return min(values)
    if how == "absmax":
        return max(values, key=abs)
    raise ValueError(f"unknown worst {how!r}")


def cell(row, runs):
    """The row's text at one corner's runs, and the figures it could not find."""
    texts, missing = [], []
    for name in row.figures:
        value = worst([run[name] for run in runs if name in run], row.worst)
        if value is None:
            texts.append("none")
            missing.append(name)
        else:
            texts.append(f"{value:.{row.digits}f}")
    return " / ".join(texts), missing


def results_table(benches):
    """reST list-table lines for RESULTS, and the (bench, corner, figure) that no run printed. A row judged at
    fewer corners leaves the others blank."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - unit", "     - tt", "     - ss",
             "     - ff", "     - from"]
    absent = []
    for row in RESULTS:
        runs = benches.get(row.bench, {})
        cells = []
        for corner in CORNERS:
            if corner not in row.corners:
                cells.append("")
                continue
            corner_runs = runs.get((corner, row.samples), [])
            if not corner_runs:
                cells.append("not run")
                absent.append((row.bench, corner, "run"))
                continue
            text, missing = cell(row, corner_runs)
            cells.append(text)
            absent += [(row.bench, corner, name) for name in missing]
        lines += [f"   * - {row.label}", f"     - {row.unit}"] + [f"     - {text}" for text in cells]
        lines.append(f"     - ``{row.bench}``, {SOURCE[row.bench]}")
    return lines, absent


def energy_table(lane_runs):
    """Power by supply group at each corner, mW, from the lane bench's ammeters."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - supply group", "     - tt (mW)", "     - ss (mW)",
             "     - ff (mW)"]
    for group, label in ENERGY_GROUPS + (("", "total"),):
        name = f"power_{group}_mw" if group else "power_mw"
        values = []
        for corner in CORNERS:
            runs = lane_runs.get((corner, False), [])
            value = runs[0].get(name) if runs else None
            values.append("none" if value is None else f"{value:.3f}")
        lines += [f"   * - {label}"] + [f"     - {value}" for value in values]
    return lines


def rows_table(reports):
    """reST list-table lines of every row signoff judged, in its own words: each configuration's spec items
    and its stretch rows' notes. A report without a spec check raises."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - verdict", "     - worst figure, as signoff gives it"]
    for name, report in reports:
        spec = report.get("checks", {}).get("spec")
        if not spec or not spec.get("items"):
            raise ValueError(f"the {name} report holds no spec items")
        for item in spec["items"]:
            if item["name"] == "corners":
                continue
            lines += [f"   * - ``{item['name']}`` ({name})", f"     - {item['status']}", f"     - {item['text']}"]
        for note in spec.get("notes", []):
            match = re.match(r"^stretch row (\S+), (.*)$", note)
            if match:
                lines += [f"   * - ``{match[1]}`` ({name}, stretch)", "     - printed", f"     - {match[2]}"]
    return lines


def pending_list(text):
    """reST bullets of signoff/pending: each open item's key and its reason (best figure, attempts). A line
    without a reason raises."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ValueError(f"pending item {key!r} gives no reason")
        lines.append(f"- ``{key}``: {reason.strip()}")
    return lines


def document(benches, run_name, reports=(), pending=None):
    results, absent = results_table(benches)
    lines = ["..", f"   Generated by benches/datasheet.py from {run_name}; edit the generator, not this file.", "",
             f"Every figure below is from {run_name}, bench by bench; the last column names the bench and "
             "whether the figure is the model's, the transistors' on the schematic, or on the extracted ring stage. "
             "\"none\" means the run printed no such figure (the bench failed there or has no such point).", ""]
    if reports:
        lines += ["Every row that the run judged, with signoff's verdict (a failed row stands in ``signoff/pending``):",
                  ""] + rows_table(reports) + ["", "Figures by bench:", ""]
    lines += results + ["", "Power by supply group (``lane``, transistors, extracted stage), from the ammeters "
                        "between the rail and each group over the compared bits:", ""]
    lines += energy_table(benches.get("lane", {}))
    if pending is not None:
        lines += ["", "Open items, as ``signoff/pending`` holds them when this file was made: every row not met with "
                  "its best figure, its attempts and its reason, and every part not built yet.", ""]
        lines += pending_list(pending)
    if absent:
        lines += ["", "Figures the run did not print: " +
                  "; ".join(f"{bench} {corner} {name}" for bench, corner, name in absent) + "."]
    return "\n".join(lines) + "\n", absent


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's results from one signoff run")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff",
                        help="signoff's output folder holding lane/ and ring_stage/")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_results.rst")
    args = parser.parse_args(argv)
    spec = args.run / "lane" / "spec"
    stage = args.run / "ring_stage" / "spec" / "stage"
    for folder in (spec, stage):
        if not folder.is_dir():
            raise FileNotFoundError(f"no signoff run in {folder}")
    benches = {bench: read_bench(spec / bench) for bench in sorted(SOURCE) if (spec / bench).is_dir()}
    benches["stage"] = read_bench(stage)
    reports = []
    for name in ("lane", "ring_stage"):
        path = args.run / name / "report.json"
        if not path.is_file():
            raise FileNotFoundError(f"no {path}")
        reports.append((name, json.loads(path.read_text())))
    text, absent = document(benches, args.name, reports, (ROOT / "signoff" / "pending").read_text())
    args.out.write_text(text)
    print(f"{args.out}: {len(RESULTS)} rows, {len(absent)} figures not printed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, FileNotFoundError, KeyError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
