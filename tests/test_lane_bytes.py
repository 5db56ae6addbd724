import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
from octet.prbs import prbs7  # noqa: E402

PERIOD = 4e-9


def events_of(bits):
    """clk_byte rising at 1 ns + k PERIOD, and byte k set half a period before its rise, bit 0 first."""
    events = [(0.0, "rx", 0)]
    for k in range(bits.size // 8):
        rise = 1e-9 + (k + 1) * PERIOD
        value = int(sum(int(bit) << index for index, bit in enumerate(bits[8 * k:8 * k + 8])))
        events += [(rise - PERIOD / 2, "rx", value), (rise, "clk", 1), (rise + PERIOD / 2, "clk", 0)]
    return events


@pytest.mark.parametrize("flip", [None, 200])
def test_replayed_prbs7_bytes_sync_and_count_a_flipped_bit(tmp_path, flip):
    bits = prbs7(64 * 8).copy()
    if flip is not None:
        bits[flip] ^= 1
    words = logic.lane_bytes(events_of(bits), tmp_path)
    # 64 bytes give 32 words, less those the reset synchronisers take
    assert 28 <= len(words) <= 32
    assert words[-1]["sync"] == 1
    assert words[-1]["errors"] == (0 if flip is None else 1)
    assert any(not word["sync"] for word in words[:4])     # the checker seeds itself first


def test_a_replay_without_a_clock_gives_no_word(tmp_path):
    with pytest.raises(ValueError, match="no word"):
        logic.lane_bytes([(0.0, "rx", 0), (1e-9, "rx", 5)], tmp_path)
