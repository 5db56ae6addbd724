"""The pfd bench's orphan-limit, count and window measurements on waves with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfd as bench  # noqa: E402

UI = bench.UI
VDD = 1.2


def pulses_wave(time, pulses):
    wave = np.zeros(time.shape)
    for start, width in pulses:
        wave = np.where((time >= start) & (time < start + width), VDD, wave)
    return wave


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def orphan_case(lone_d1, doublet_d1, lone_d2, doublet_d2):
    time = np.arange(0, 10e-9, 1e-12)
    # orphan_d1 at 2 ns: DN alone then the UP doublet; orphan_d2 at 6 ns: UP alone then the DN doublet
    up = pulses_wave(time, [(2e-9 + lone_d1 + 100e-12, doublet_d1), (6e-9, lone_d2)])
    dn = pulses_wave(time, [(2e-9, lone_d1), (6e-9 + lone_d2 + 100e-12, doublet_d2)])
    plan = [("orphan_d1", 0.0), ("orphan_d2", 0.0)]
    edges = [(2e-9, 2e-9, None), (6e-9, None, 6e-9)]
    gain = 25e-6
    charges = [gain * (doublet_d1 - lone_d1), gain * (lone_d2 - doublet_d2)]
    return {"time": time, "up": up, "dn": dn}, plan, edges, charges, gain


def test_orphan_limit_known_answer(capsys):
    waves, plan, edges, charges, gain = orphan_case(300e-12, 290e-12, 330e-12, 300e-12)
    bench.orphan_limit(waves, VDD, plan, edges, charges, gain)
    values = figures(capsys.readouterr().out)
    assert values["orphan_d1_lone_ui"] == pytest.approx(0.6, abs=0.005)
    assert values["orphan_d2_doublet_ui"] == pytest.approx(0.6, abs=0.005)
    assert values["limit_ui"] == pytest.approx(0.66, abs=0.005)      # the lone pulse farther from 0.6 UI
    assert values["orphan_charge_pct"] == pytest.approx(100 * 30 / 330, abs=0.2)


def test_orphan_limit_worst_in_both_orders(capsys):
    waves, plan, edges, charges, gain = orphan_case(330e-12, 300e-12, 300e-12, 290e-12)
    bench.orphan_limit(waves, VDD, plan, edges, charges, gain)
    values = figures(capsys.readouterr().out)
    assert values["limit_ui"] == pytest.approx(0.66, abs=0.005)
    assert values["orphan_charge_pct"] == pytest.approx(100 * 30 / 330, abs=0.2)


def test_orphan_limit_fails_without_a_doublet():
    waves, plan, edges, charges, gain = orphan_case(300e-12, 290e-12, 330e-12, 300e-12)
    waves["dn"] = pulses_wave(waves["time"], [(2e-9, 300e-12)])      # orphan_d2's doublet missing
    with pytest.raises(ValueError):
        bench.orphan_limit(waves, VDD, plan, edges, charges, gain)


def test_counts_take_only_armed_d1_edges(capsys):
    time = np.arange(0, 10e-9, 1e-12)
    pb = np.where(((time > 3e-9) & (time < 4e-9)) | ((time > 5e-9) & (time < 6e-9)), VDD, 0.0) + \
        np.where(time < 1e-9, VDD, 0.0)
    pa = np.where((time > 3e-9) & (time < 4e-9), VDD, 0.0) + np.where(time < 1e-9, VDD, 0.0)
    pmaskb = np.where((time > 5.9e-9) & (time < 6.1e-9), 0.0, VDD)   # the D1 edge at 6 ns is masked
    edges = [(0.0, None, None), (0.0, None, None), (2.5e-9, None, None)]
    bench.counts({"time": time, "pa": pa, "pb": pb, "pmaskb": pmaskb}, VDD, None, edges)
    values = figures(capsys.readouterr().out)
    assert (values["qualified_d1_edges"], values["qualified_d2_edges"]) == (1, 1)
    assert values["qualified_count_difference"] == 0


def test_charge_windows_span_four_ui_from_before_the_slot():
    windows = bench.charge_windows([(10e-9, None, None), (12e-9, None, None)])
    assert windows[0] == pytest.approx((10e-9 - 1.0 * UI, 10e-9 + 3.0 * UI))
    assert windows[1][1] - windows[1][0] == pytest.approx(4 * UI)
