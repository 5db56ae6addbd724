"""The equaliser's pulse response at each boost code, from the transistor runs of channel, pads and CTLE."""

import numpy as np

from model import channel
from model.eye import Pulse

FRONT_END_LATENCY = (0.0, 250e-12)     # pins to CTLE output peak: termination, pads and one stage
TAIL_FIT_UI = 8
TAIL_FLOOR = 1e-6                      # V


def pulse(run, ui, length=channel.description.LENGTH):
    """eye.Pulse from a pulse run (octet.blocks.PulseRun), its latency checked against the channel's (board
    length in m).

    A balanced pattern swings about the midpoint of the all-zeros and all-ones levels; the record's tail is
    continued so that the ISI it would leave out is kept.
    """
    time = np.asarray(run.time, dtype=float)
    value = np.asarray(run.value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError(f"pulse run at code {run.code}: garbled record")
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-3 * ui:
        raise ValueError("the pulse's time step does not divide the UI")
    if not (np.isfinite(run.zero_level) and np.isfinite(run.one_level)):
        raise ValueError(f"pulse run at code {run.code}: the all-zeros or all-ones level is missing")
    time, value = continue_tail(time, value, per_ui)
    result = Pulse(time, value, ui, 0.5 * (run.zero_level + run.one_level))
    check_latency(result, ui, length)
    return result


def continue_tail(time, value, per_ui, fit_ui=TAIL_FIT_UI, floor=TAIL_FLOOR):
    """The record continued past its end by the skin-effect tail's own decay, UI by UI.

    The ratio of the last UI to the one fit_ui earlier gives the decay a UI; the last UI's shape is
    repeated with that factor until it is below floor. A tail that does not decay raises.
    """
    if time.size < (fit_ui + 1) * per_ui:
        raise ValueError("pulse record shorter than its tail fit")
    last = value[-per_ui:]
    earlier = value[-(fit_ui + 1) * per_ui:-fit_ui * per_ui]
    if np.mean(np.abs(last)) < floor:
        return time, value
    ratio = (np.mean(last) / np.mean(earlier)) ** (1.0 / fit_ui)
    if not 0 < ratio < 1:
        raise ValueError(f"the pulse's tail does not decay (ratio {ratio:.3f} a UI)")
    count = int(np.ceil(np.log(floor / np.mean(np.abs(last))) / np.log(ratio)))
    extension = np.concatenate([last * ratio ** (k + 1) for k in range(count)])
    step = time[1] - time[0]
    return (np.concatenate([time, time[-1] + step * np.arange(1, extension.size + 1)]),
            np.concatenate([value, extension]))


def check_latency(result, ui, length=channel.description.LENGTH):
    """The peak must come the channel's latency plus the front end's after launch, within half a UI."""
    expected = channel.pin_peak_time(ui, length)
    low, high = expected + FRONT_END_LATENCY[0] - ui / 2, expected + FRONT_END_LATENCY[1] + ui / 2
    if not low <= result.peak_time <= high:
        raise ValueError(f"pulse peak {result.peak_time * 1e9:.3f} ns after launch, expected "
                         f"{low * 1e9:.3f} to {high * 1e9:.3f} ns: the record is shifted")


def main_cursor(result):
    return float(np.max(result.value))
