import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN_CONFIG = ROOT / "flow" / "config.mk"
LAYOUT_SCRIPT = ROOT / "flow" / "layout_image.py"
PLOT = ROOT / "doc" / "plots" / "logic_layout.png"
PLATFORM = "ihp-sg13g2"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")
NUM_CORES = 2

NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\S+)\s*$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")


# REPORTS

def sections(text):
    """A report's sections, each opened by a line '==== NAME', as {NAME: text}."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("==== "):
            name = line[5:].strip()
            if name in found:
                raise ValueError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def worst_slack(text):
    """The least slack among the paths of a report_checks section. A slack line that does not parse, a sign
    that disagrees with MET or VIOLATED, or a section without any path raises ValueError."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable slack line: {line.strip()!r}")
        if not NUMBER.match(match.group(1)):
            raise ValueError(f"unreadable slack: {line.strip()!r}")
        value = float(match.group(1))
        if match.group(1).startswith("-") != (match.group(2) == "VIOLATED"):
            raise ValueError(f"slack and verdict disagree: {line.strip()!r}")
        if match.group(2) == "VIOLATED" and value == 0:
            raise ValueError(f"violated by less than the report's last digit: {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise ValueError("no path in the section")
    return min(slacks)


def corner_slacks(text, corner):
    """(setup, hold) worst slacks in ns from one corner's timing report (flow/corner_timing.tcl)."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ValueError(f"the report is not the {corner} corner's")
    found = sections(text)
    slacks = []
    for check in ("setup", "hold"):
        name = f"{check} {corner}"
        if name not in found:
            raise ValueError(f"no '{name}' section")
        slacks.append(worst_slack(found[name]))
    return tuple(slacks)


def electrical_count(text, corner):
    """Slew, capacitance and fanout limits broken at one corner: the '(VIOLATED)' lines of the report's
    electrical section."""
    found = sections(text)
    name = f"electrical {corner}"
    if name not in found:
        raise ValueError(f"no '{name}' section")
    return sum(1 for line in found[name].splitlines() if line.rstrip().endswith("(VIOLATED)"))


def drc_count(text):
    """Violations in the detailed router's DRC report: one 'violation type:' line each, with indented detail
    lines. Any other line raises ValueError."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise ValueError(f"unreadable DRC report line: {line.strip()!r}")
    return count


def antenna_count(log_text, report_text):
    """Nets that break the antenna rule after detailed routing: the last 'Found N net violations' of the route
    log, which the final check_antennas prints beside its report file. A count of 0 beside a report that
    lists anything, or no readable count, raises ValueError."""
    counts = []
    for line in log_text.splitlines():
        if "net violations" in line:
            match = ANTENNA_LINE.match(line.strip())
            if not match or not match.group(1).isdigit():
                raise ValueError(f"unreadable antenna count: {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ValueError("the route log holds no antenna count")
    if counts[-1] == 0 and report_text.strip():
        raise ValueError("the antenna report lists violations beside a count of 0")
    return counts[-1]


def derate_percent(sdc_text):
    """The least on-chip-variation derate, in %, that covers cell and net delays of data and clock paths, early
    and late, from set_timing_derate lines as the flow writes its SDC. A kind left uncovered raises ValueError."""
    factors = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable derate: {line.strip()!r}")
        options = match.group(1).split()
        if not NUMBER.match(match.group(2)):
            raise ValueError(f"unreadable derate factor: {line.strip()!r}")
        factor = float(match.group(2))
        if "-cell_check" in options:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if len(sides) != 1:
            raise ValueError(f"a derate must be early or late: {line.strip()!r}")
        delays = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        paths = [kind for kind in ("data", "clock") if f"-{kind}" in options] or ["data", "clock"]
        for delay in delays:
            for path in paths:
                factors[(sides[0], delay, path)] = factor
    margins = []
    for side in ("early", "late"):
        for delay in ("cell", "net"):
            for path in ("data", "clock"):
                if (side, delay, path) not in factors:
                    raise ValueError(f"no {side} derate on {delay} delays of {path} paths")
                factor = factors[(side, delay, path)]
                margins.append(100 * (1 - factor) if side == "early" else 100 * (factor - 1))
    return min(margins)


def figures(work):
    """The bench's figures from a finished run under `work` (its WORK_HOME). Any missing or unreadable report
    raises."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    values = {}
    for corner in CORNERS:
        text = read(reports / f"6_timing_{corner}.rpt")
        setup, hold = corner_slacks(text, corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
        values[f"electrical_violations_{corner}"] = electrical_count(text, corner)
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    antenna = antenna_count(read(logs / "5_2_route.log"), read(reports / "drt_antennas.log"))
    values["route_drc"] = drc
    values["route_antenna_nets"] = antenna
    values["route_violations"] = drc + antenna
    values["derate_pct"] = derate_percent(read(results / "6_1_fill.sdc"))
    metrics = json.loads(read(logs / "6_report.json"))
    for name, key in (("cell_count", "finish__design__instance__count__stdcell"),
                      ("core_area_um2", "finish__design__core__area")):
        if not isinstance(metrics.get(key), (int, float)):
            raise ValueError(f"the flow's metrics hold no {key}")
        values[name] = metrics[key]
    return values


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing report {path}")
    return path.read_text(errors="replace")


# RUN

def flow_home():
    folder = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (folder / "Makefile").is_file():
        raise RuntimeError(f"{folder} does not hold OpenROAD-flow-scripts; set FLOW_HOME")
    return folder


def run_flow(work):
    """The stock flow on flow/config.mk with its results, logs, reports and objects under `work`."""
    home = flow_home()
    environment = dict(os.environ, FLOW_HOME=str(home), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (Path(environment["PDK_ROOT"]) / "ihp-sg13g2").is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {environment['PDK_ROOT']}")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment, check=False)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise RuntimeError(f"the flow failed (exit {result.returncode}); {log}:\n" + "\n".join(tail))


def layout_image(work, png):
    """doc/plots/logic_layout.png from a run's final GDS, drawn by KLayout in batch mode."""
    gds = work / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
    layers = flow_home() / "platforms" / PLATFORM / "sg13g2.lyp"
    for path in (gds, layers):
        if not path.is_file():
            raise FileNotFoundError(path)
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout is not installed")
    subprocess.run(["klayout", "-zz", "-r", str(LAYOUT_SCRIPT), "-rd", f"gds={gds}", "-rd", f"layers={layers}",
                    "-rd", f"png={png}"], check=True, capture_output=True, text=True, timeout=600)
    if not Path(png).is_file():
        raise RuntimeError(f"KLayout wrote no {png}")


def main(arguments):
    if arguments[:1] == ["plot"]:
        if len(arguments) != 2:
            raise SystemExit("usage: benches/flow.py plot RUN_FOLDER")
        layout_image(Path(arguments[1]).resolve(), PLOT)
        print(f"wrote {PLOT}")
        return
    if arguments:
        raise SystemExit("usage: benches/flow.py [plot RUN_FOLDER]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    work = Path(folder).resolve() / "orfs"
    start, cpu_start = time.monotonic(), os.times()
    run_flow(work)
    wall, cpu_end = time.monotonic() - start, os.times()
    cpu = cpu_end.children_user + cpu_end.children_system - cpu_start.children_user - cpu_start.children_system
    values = figures(work)
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {values[name]:.4f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"derate_pct = {round(values['derate_pct'], 6):g}")
    print(f"route_drc = {values['route_drc']}")
    print(f"route_antenna_nets = {values['route_antenna_nets']}")
    for corner in CORNERS:
        print(f"electrical_violations_{corner} = {values[f'electrical_violations_{corner}']}")
    print(f"cell_count = {values['cell_count']}")
    print(f"core_area_um2 = {values['core_area_um2']:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
