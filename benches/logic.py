"""The logic bench: rx_logic in Icarus with cocotb around the lane's model (benches/logic_tb.py), and the reset
test (benches/logic_reset.sv). Also runs the logic on one corner's model for the lane and model benches."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from octet.ring import VCTRL_STEP as KVCO_STEP  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "rx_logic"


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require(tool):
    if shutil.which(tool) is None:
        raise RuntimeError(f"{tool} is not installed")


def cocotb_run(run, folder, inputs=None, only=None, timeout=900):
    """Build rx_logic and run benches/logic_tb.py's LOGIC_RUN in Icarus; returns its JSON output."""
    require("iverilog")
    require("vvp")
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{run}.json"
    if out.exists():
        out.unlink()
    environment = {"LOGIC_RUN": run, "LOGIC_OUT": str(out),
                   "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    if inputs is not None:
        (folder / f"{run}_in.json").write_text(json.dumps(inputs, indent=1))
        environment["LOGIC_IN"] = str(folder / f"{run}_in.json")
    if only:
        environment["LOGIC_CASES"] = only
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True,
                 build_args=["-g2012"], log_file=folder / f"build_{run}.log")
    runner.test(test_module="logic_tb", hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                testcase=run if run == "cases" else None, extra_env=environment, timescale=("1ns", "1ps"),
                results_xml=str(folder / f"{run}_results.xml"), log_file=folder / f"{run}.log")
    if not out.exists():
        raise RuntimeError(f"the {run} run wrote no results; see {folder / (run + '.log')}")
    return json.loads(out.read_text())


def reset_test(folder):
    """Unknown output bits of the reset test, from its printed line."""
    require("iverilog")
    require("vvp")
    binary = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_reset",
                    str(ROOT / "benches" / "logic_reset.sv"), *map(str, RTL)], check=True, capture_output=True,
                   text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    return reset_count(result.stdout)


def reset_count(text):
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the reset test printed no single count of unknown outputs")
    return int(found[0])


def cases_figures(result):
    """failures (failed cases) and cases, with one comment line a case."""
    cases = result.get("cases")
    if not cases:
        raise ValueError("the logic bench ran no case")
    for case in cases:
        verdict = "ok" if not case["failures"] else "FAILED: " + "; ".join(case["failures"])
        summary = ", ".join(f"{key} {value:.2f}" if isinstance(value, float) else f"{key} {value}"
                            for key, value in case["summary"].items())
        print(f"# {case['name']}: {verdict} ({summary})")
    return sum(1 for case in cases if case["failures"]), len(cases)


# THE LOGIC ON ONE CORNER'S MODEL

TRAINING_STOP = 40e-6            # s of power-on within which the handover must come
POWER_ON_STOP = 25e-6


def train(header, netlist, workdir, vdd, pushing=0.0):
    """The logic from power-on to the handover on this corner's ring runs. Returns the run's summary: band,
    boost, vctrl (the model's C1 voltage at the handover), seen {(band, vctrl): Hz} and the records."""
    inputs = dict(header=str(header), netlist=str(netlist), workdir=str(Path(workdir) / "ring"), vdd=vdd,
                  pushing=pushing, duration=TRAINING_STOP)
    result = cocotb_run("training", Path(workdir), inputs)
    if result["cal_fail"] or result.get("handover_us") is None:
        raise RuntimeError(f"the logic found no band on the model: state {result['state']}, band {result['band']}, "
                           f"cal_fail {result['cal_fail']}")
    result["seen"] = {tuple(json.loads(key)): value for key, value in result["seen"].items()}
    return result


def power_on(header, netlist, workdir, vdd, seen, detector, lock_phase, eye_half, signal_detect, t_first,
             pushing=0.0):
    """The logic from power-on to data lock on this corner's model (ring runs seeded with `seen`), the signal detect
    the corner's (model.plant.SignalDetect) and bit 0's eye centre at t_first (s): while the reference loop holds
    the ring, the strobe stands -t_first from an eye centre (modulo a UI)."""
    pulse = signal_detect.pulse
    inputs = dict(header=str(header), netlist=str(netlist), workdir=str(Path(workdir) / "ring"), vdd=vdd,
                  pushing=pushing, duration=POWER_ON_STOP, lock_phase=lock_phase, eye_half=eye_half, t_first=t_first,
                  seen={json.dumps(list(key)): value for key, value in seen.items()},
                  detector=dict(offsets=list(map(float, detector.offsets)), charges=list(map(float, detector.charges)),
                                terms={str(gap): value for gap, value in detector.class_terms.items()},
                                span=float(detector.span), orphan=float(detector.orphan),
                                arm=None if detector.arm is None else list(map(float, detector.arm))),
                  signal_detect=dict(time=list(map(float, pulse.time)), value=list(map(float, pulse.value)),
                                     mean=float(pulse.mean), centre=float(signal_detect.centre),
                                     threshold_p=float(signal_detect.threshold_p),
                                     threshold_n=float(signal_detect.threshold_n)))
    return cocotb_run("power_on", Path(workdir), inputs)


def lane_bytes(events, workdir):
    """The transistor lane's clk_byte and rxbyte (octet.measure.byte_events) replayed into rx_logic: the words
    seen at clk_word, each {data, sync, errors} with the PRBS-7 checker's sync and its count of errors since sync
    (a word's errors are counted one word later, so the last word's are not in it)."""
    result = cocotb_run("lane_bytes", Path(workdir), dict(events=[list(event) for event in events]))
    words = result.get("words")
    if not words:
        raise ValueError("the replay gave no word at clk_word")
    return words


def trace_plot(records, path, title, lock_phase=None):
    """Band, vctrl, state and sampling phase against time from power-on (the training trace); data lock
    shaded."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = [1e6 * record["t"] for record in records]
    figure, axes = pyplot.subplots(4, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    axes[0].step(time, [record["band"] for record in records], where="post")
    axes[0].set_ylabel("band")
    axes[1].plot(time, [record["v2"] for record in records], linewidth=0.8)
    axes[1].set_ylabel("vctrl (V)")
    axes[2].step(time, [record["state"] for record in records], where="post")
    axes[2].set_yticks(range(7), ["BIAS", "SEARCH", "REF", "HANDOVER", "DATA", "HOLD", "FAIL"], fontsize=7)
    axes[3].plot(time, [record["phase"] / 500e-12 for record in records], ".", markersize=1.5)
    if lock_phase is not None:
        axes[3].axhline(lock_phase / 500e-12, color="tab:red", linewidth=0.8, linestyle="--", label="lock point")
        axes[3].legend(fontsize=7, loc="lower right")
    axes[3].set_ylabel("phase (UI)")
    axes[3].set_xlabel("time from power-on (us)")
    locked = [t for t, record in zip(time, records) if record["lock"]]
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        if locked:
            axis.axvspan(locked[0], time[-1], color="tab:green", alpha=0.12, linewidth=0)
    axes[0].set_title(title + " (shaded: data lock)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main():
    folder = work_folder()
    failures, cases = cases_figures(cocotb_run("cases", folder, only=os.environ.get("LOGIC_CASES")))
    unknown = reset_test(folder)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
