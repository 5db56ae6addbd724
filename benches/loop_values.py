#!/usr/bin/env python3
import argparse
import datetime
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import lane as lane_model  # noqa: E402
from model import loop  # noqa: E402
from octet import delay, lanetiming  # noqa: E402

from datasheet import figures  # noqa: E402

UI = 500e-12
CORNERS = ("tt", "ss", "ff")
LOGS = ROOT / "build" / "signoff" / "lane.sim.model" / "spec" / "model"
RESULTS = ROOT / "doc" / "loop_values.rst"
ICP_NOW = lane_model.FILTER.icp          # the pump current the logged detector gain was measured at

# CANDIDATES
ICP = (10e-6, 12.5e-6, 15e-6, 20e-6, 25e-6)
R = (12e3, 16e3, 20e3, 24e3, 32e3, 40e3)
C1 = (1e-12, 1.5e-12, 2e-12, 3e-12, 4e-12)
RATIO = (10, 20, 40)

# CRITERIA
MARGIN_PRBS7 = 60.0                     # degrees at PRBS-7's qualified-edge density
MARGIN_DENSE = 45.0                     # at one qualified edge in 3 UI
STEP_LIMIT = 0.15                       # UI, a 60 mV supply step
JITTER_LIMIT = 3e-12                    # s rms, the pattern's own sampling jitter at lock
JITTER_SETTLE, JITTER_RUN = 8000, 24000  # UI
OTHERS = 8                              # candidates shown, simulated, beside those whose margins hold

NEEDED = ("kvco_model_mhz_per_v", "pushing_up_mhz_per_v", "pushing_down_mhz_per_v", "pd_gain_ua", "edge_density",
          "loop_delay_ns", "control_delay_ns", "control_natural_mhz", "control_damping", "d2_align_ps",
          "arm_before_ui", "arm_after_ui")


@dataclass(frozen=True)
class Corner:
    name: str
    ring: loop.RingValues
    gain_per_amp: float                 # detector gain (C per s of phase) per ampere of pump current
    density: float
    delay: float
    response: loop.ControlResponse
    terms: dict                         # gap class -> D2 - D1 offset at zero phase, s
    arm_before: float
    arm_after: float

    def detector(self, icp):
        offsets = np.linspace(-0.5, 0.5, 21) * UI
        return loop.Detector(offsets, -self.gain_per_amp * icp * offsets, self.terms, UI)


def corner_from_log(name, text):
    """The loop's parts at one corner from the model bench's printed figures; a missing figure fails."""
    found = figures(text)
    missing = [key for key in NEEDED if key not in found]
    if missing:
        raise ValueError(f"{name}: the model bench's log lacks " + ", ".join(missing))
    classes = {gap: found[f"d2_path_class{gap}_ps"] for gap in delay.CLASSES if f"d2_path_class{gap}_ps" in found}
    if not classes:
        raise ValueError(f"{name}: no D2 path delay of any gap class")
    pushing = max(found["pushing_up_mhz_per_v"], found["pushing_down_mhz_per_v"], key=abs) * 1e6
    ring = loop.RingValues(250e6, 0.6, found["kvco_model_mhz_per_v"] * 1e6, pushing, *lane_model.VCTRL_RANGE, 0.02)
    aperture = lanetiming.APERTURE[name]
    terms = {gap: 1e-12 * (value - found["d2_align_ps"]) + aperture - 2.5 * UI for gap, value in classes.items()}
    response = loop.ControlResponse(1e-9 * found["control_delay_ns"], 2e6 * np.pi * found["control_natural_mhz"],
                                    found["control_damping"])
    return Corner(name, ring, 1e-6 * found["pd_gain_ua"] / ICP_NOW, found["edge_density"],
                  1e-9 * found["loop_delay_ns"], response, terms, found["arm_before_ui"] * UI,
                  found["arm_after_ui"] * UI)


@dataclass(frozen=True)
class Result:
    margin: float                       # degrees, PRBS-7
    margin_dense: float
    step: float = np.nan                # UI
    step_arm: float = np.nan            # UI left of the arm's window at the step's extremes
    jitter: float = np.nan              # s rms

    def meets(self):
        return (self.margin >= MARGIN_PRBS7 and self.margin_dense >= MARGIN_DENSE and self.step <= STEP_LIMIT
                and self.step_arm > 0 and self.jitter <= JITTER_LIMIT)


def evaluate(corner, filter, simulate=True):
    """Phase margins at both densities, then (simulate) the 60 mV step and the pattern jitter at lock."""
    gain = corner.gain_per_amp * filter.icp
    margins = [loop.phase_margin(filter, corner.ring, gain, density, UI, corner.delay, corner.response).phase_margin
               for density in (corner.density, lane_model.DENSE)]
    if not simulate:
        return Result(*margins)
    detector = corner.detector(filter.icp)
    kwargs = dict(delay=corner.delay, response=corner.response)
    step = loop.supply_step(detector, filter, corner.ring, lane_model.PATTERN, lane_model.SUPPLY_STEP,
                            lane_model.STEP_SETTLE, lane_model.STEP_RUN, **kwargs)
    arm = min(corner.arm_before - max(step.up.latest, step.down.latest),
              corner.arm_after + min(step.up.earliest, step.down.earliest))
    lock = loop.lock_point(detector, lane_model.PATTERN)
    trace = loop.simulate(detector, filter, corner.ring, lane_model.PATTERN, JITTER_SETTLE + JITTER_RUN, lock.phase,
                          corner.ring.vctrl_for(1 / (8 * UI)), **kwargs)
    settled = trace.phi[JITTER_SETTLE:]
    return Result(*margins, step.worst.peak / UI, arm / UI, float(np.std(settled)))


def scan(corners):
    """Every candidate on every corner: the margins first, the simulations only where both margins hold."""
    rows = []
    for icp, r, c1, ratio in itertools.product(ICP, R, C1, RATIO):
        filter = loop.FilterValues(icp, r, c1, c1 / ratio)
        results = {corner.name: evaluate(corner, filter, simulate=False) for corner in corners}
        if all(result.margin >= MARGIN_PRBS7 and result.margin_dense >= MARGIN_DENSE for result in results.values()):
            results = {corner.name: evaluate(corner, filter) for corner in corners}
        rows.append((filter, results))
    return rows


def report(rows, corners, source):
    """The scan's table: every candidate whose margins hold at every corner, best step first, then the best few
    of the rest by their worst margin."""
    def worst(results, key):
        return max(getattr(result, key) for result in results.values())

    passing = [row for row in rows if all(np.isfinite(result.step) for result in row[1].values())]
    passing.sort(key=lambda row: worst(row[1], "step"))
    others = sorted((row for row in rows if row not in passing),
                    key=lambda row: -min(result.margin for result in row[1].values()))[:OTHERS]
    others = [(filter, {corner.name: evaluate(corner, filter) for corner in corners}) for filter, _ in others]
    lines = ["Loop values", "===========", "",
             f"Generated by ``benches/loop_values.py`` ({datetime.date.today().isoformat()}) from {source}. Model: the loop "
             "sampled at each qualified edge with the D2 path's delay and the ring's fitted control response at "
             "each corner, a linear detector of the logged gain (scaled with the pump current) and class terms.",
             "Criteria: phase margin at least 60 degrees at PRBS-7's edge density and 45 at one edge in 3 UI, a 60 mV "
             "supply step at most 0.15 UI with the arm's window kept, pattern jitter at lock at most 3 ps rms.", ""]
    header = "icp uA  r kohm  c1 pF  c1/c2  " + "  ".join(
        f"{c.name}: PM/PMd deg, step UI, arm UI, jit ps" for c in corners)
    lines += [".. code-block:: text", "", "   " + header]

    def line(filter, results):
        cells = []
        for corner in corners:
            result = results[corner.name]
            cells.append(f"{result.margin:5.1f}/{result.margin_dense:5.1f} {result.step:6.3f} {result.step_arm:6.3f} "
                         f"{1e12 * result.jitter:5.2f}")
        verdict = "meets" if all(result.meets() for result in results.values()) else ""
        return (f"   {1e6 * filter.icp:6.1f} {1e-3 * filter.r:6.1f} {1e12 * filter.c1:6.2f} "
                f"{filter.c1 / filter.c2:6.0f}  " + "  ".join(cells) + f"  {verdict}")

    lines += [line(*row) for row in passing] + ["", "   best of the rest by worst PRBS-7 margin:"]
    lines += [line(*row) for row in others] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop_values.py", description="Scan of the loop values on the model")
    parser.add_argument("--logs", type=Path, default=LOGS, help="folder of the model bench's corner folders")
    parser.add_argument("--out", type=Path, default=RESULTS)
    parser.add_argument("--run", default=None, help="how the logs were made, for the results' first paragraph")
    args = parser.parse_args(argv)
    corners = []
    for name in CORNERS:
        log = args.logs / name / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log}: run the model bench at {name} first (make model CORNER={name})")
        corners.append(corner_from_log(name, log.read_text()))
    rows = scan(corners)
    source = args.run or f"the model bench's logs in {args.logs}"
    text = report(rows, corners, source)
    args.out.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"loop values failed: {error}", file=sys.stderr)
        sys.exit(1)
