"""The channel from its RLGC description (scikit-rf): loss, bulk delay and the pulse at the receiver's pins."""

import importlib.util
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("gen_channel", ROOT / "channel" / "gen_channel.py")
description = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(description)

UI = 500e-12
STEP = 2e-12
RECORD = 12e-9


def loss_db(frequency_hz):
    """SDD21 loss pad to pad, dB."""
    return float(description.loss_db(frequency_hz)[0])


def pin_pulse(ui=UI, length=description.LENGTH):
    """Time and voltage at the receiver pin for a lone one-UI bit launched at t = 0 (inverse FFT of S21), through
    the bench channel or its board scaled to length (m)."""
    time = np.arange(0.0, RECORD, STEP)
    return time, description.pulse_reference(time, 0.0, bit=ui, length=length)


def pin_peak_time(ui=UI, length=description.LENGTH):
    """Launch to the peak of the pin's pulse, s: the channel's share of the lane's latency."""
    time, value = pin_pulse(ui, length)
    return float(time[int(np.argmax(value))])


def board_length(path):
    """Board length, m, of a channel netlist that channel/gen_channel.py wrote (its header names it)."""
    match = re.search(r"^\* TX pad .*?, (\S+) cm FR-4 stripline", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no board length in the channel's header")
    return float(match.group(1)) / 100
