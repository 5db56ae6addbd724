import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import aperture  # noqa: E402

PS = 1e-12


def test_bracket_finds_the_turn_in_either_order_of_the_offsets():
    offsets = np.array([-100, -50, 0, 50, 100]) * PS
    decided = np.array([True, True, True, False, False])
    assert aperture.bracket(offsets, decided) == pytest.approx((0.0, 50 * PS))
    assert aperture.bracket(offsets[::-1], decided[::-1]) == pytest.approx((0.0, 50 * PS))


def test_bracket_fails_on_decisions_out_of_order_or_without_a_turn():
    offsets = np.array([-100, -50, 0, 50]) * PS
    for decided in ([True, False, True, False], [True, True, True, True], [False, False, False, False],
                    [False, True, True, True]):
        with pytest.raises(ValueError):
            aperture.bracket(offsets, np.array(decided))


def test_rise_time_of_a_linear_edge():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.clip((time - 300e-12) / 200e-12, 0, 1) * 1.2      # 0 to 1.2 V in 200 ps from 300 ps
    assert aperture.rise_time(time, wave, 400e-12, 1.2) == pytest.approx(160e-12, abs=1.5e-12)
    with pytest.raises(ValueError):
        aperture.rise_time(time, wave, 900e-12, 1.2)               # no rise about 900 ps


def test_decisions_read_q_after_the_edge_and_refuse_an_undecided_output():
    time = np.linspace(0, 4e-9, 4001)
    waves = {"time": time}
    for i in range(8):
        waves[f"q{i}"] = np.where(time > 1.2e-9, 1.2 if i % 2 else 0.0, 0.6)
    edges = np.full(8, 0.5e-9)
    assert list(aperture.decisions(waves, 1.2, edges)) == [False, True] * 4
    with pytest.raises(ValueError, match="not decided"):
        aperture.decisions(waves, 1.2, np.full(8, 0.1e-9))        # q still at VDD/2 1 ns after


def test_step_lines_move_each_side_by_va_about_the_common_mode():
    lines = aperture.step_lines(3, 2e-9, 0.84)
    assert lines[0] == "Vap3p sap3p 0 PWL(0 0.815000 1.990000e-09 0.815000 2.010000e-09 0.865000)"
    assert lines[2] == "Vap3n sap3n 0 PWL(0 0.865000 1.990000e-09 0.865000 2.010000e-09 0.815000)"
    assert lines[1] == "Rap3p sap3p a3p 1" and lines[3] == "Rap3n sap3n a3n 1"
    with pytest.raises(ValueError):
        aperture.step_lines(0, 5e-12, 0.84)


RING_DECK = "\n".join(
    ["ring deck", "Vdp dsp 0 PWL(", "+ 0 0.79 1n 0.89)", "Vdn dsn 0 PWL(", "+ 0 0.89 1n 0.79)",
     "Rdp dsp outp 330", "Rdn dsn outn 330"]
    + [f"Xsmp{i} outp outn c{i} xsmp{i}_q xsmp{i}_qb vdd 0 sampler" for i in range(8)]
    + [".ic v(n0)=0.6", ".control", "tran 1e-11 1e-09 0 2e-11", "let i_ring = i(Vmring)", "wrdata ring.txt v(c0)",
       ".endc", ".end"]) + "\n"


def test_aperture_deck_cuts_the_shared_source_and_gives_each_sampler_its_step():
    deck = aperture.aperture_deck(RING_DECK, {i: (2 + 0.5 * i) * 1e-9 for i in range(8)}, 0.84, 7e-9)
    lines = deck.splitlines()
    assert not any(line.startswith(("Vdp", "Vdn", "Rdp", "Rdn", "+")) for line in lines)
    assert "Xsmp5 a5p a5n c5 xsmp5_q xsmp5_qb vdd 0 sampler" in lines
    assert "Cq5 xsmp5_q 0 12f" in lines
    assert sum(line.startswith("Vap") for line in lines) == 16
    assert "tran 1e-11 7e-09 0 2e-11" in lines
    assert any(line.startswith("wrdata aperture.txt v(c0)") and "v(xsmp7_q)" in line for line in lines)
    assert ".ic v(n0)=0.6" in lines


def test_aperture_deck_needs_eight_samplers_on_the_shared_inputs():
    with pytest.raises(ValueError):
        aperture.aperture_deck(RING_DECK.replace("Xsmp7 outp outn", "Xsmp7 inp inn"), {}, 0.84, 7e-9)
    with pytest.raises(ValueError):
        aperture.aperture_deck(RING_DECK.replace("Xsmp7 outp outn c7 xsmp7_q xsmp7_qb vdd 0 sampler\n", ""), {},
                               0.84, 7e-9)


def test_probed_edges_take_each_clocks_first_rise_after_the_settle():
    time = np.linspace(0, 8e-9, 8001)
    waves = {"time": time}
    for i in range(8):
        # C(i) high from (i * 0.5 + k * 4) ns for 2 ns, sharp edges
        waves[f"c{i}"] = np.where(((time - i * 0.5e-9) % 4e-9) < 2e-9, 1.2, 0.0) * (time >= i * 0.5e-9)
    edges = aperture.probed_edges(waves, 1.2, after=2.6e-9)
    # C0 to C5 rose at 0 to 2.5 ns, before 2.6 ns, so their next rise; C6 and C7 rise at 3.0 and 3.5 ns
    assert edges == pytest.approx([4.0e-9, 4.5e-9, 5.0e-9, 5.5e-9, 6.0e-9, 6.5e-9, 3.0e-9, 3.5e-9], abs=2e-12)
    waves["c3"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="c3"):
        aperture.probed_edges(waves, 1.2, after=2.6e-9)


def test_decision_delays_take_each_way_from_its_own_edge():
    time = np.linspace(0, 4e-9, 4001)
    waves = {"time": time}
    edges = np.array([1.0e-9 + 0.1e-9 * i for i in range(8)])
    for i, edge in enumerate(edges):
        # q rises (100 + 10 i) ps after its clock, and falls 1 ns later
        rise, fall = edge + (100 + 10 * i) * PS, edge + (100 + 10 * i) * PS + 1e-9
        waves[f"q{i}"] = np.interp(time, [0, rise - 10 * PS, rise + 10 * PS, fall - 10 * PS, fall + 10 * PS, 4e-9],
                                   [0, 0, 1.2, 1.2, 0, 0])
    assert aperture.decision_delays(waves, 1.2, edges, True) == pytest.approx(
        [(100 + 10 * i) * PS for i in range(8)], abs=1.5 * PS)
    # the fall comes 1 ns after the rise: past DECIDED from the edge, so it is not found
    with pytest.raises(ValueError, match="does not fall"):
        aperture.decision_delays(waves, 1.2, edges, False)
    assert aperture.decision_delays(waves, 1.2, edges, False, decided=1.5e-9) == pytest.approx(
        [(1100 + 10 * i) * PS for i in range(8)], abs=1.5 * PS)


def test_decision_delays_ignore_a_change_before_the_edge():
    time = np.linspace(0, 4e-9, 4001)
    waves = {"time": time, **{f"q{i}": np.where(time > 0.5e-9, 1.2, 0.0) for i in range(8)}}
    with pytest.raises(ValueError, match="does not rise"):
        aperture.decision_delays(waves, 1.2, np.full(8, 1.0e-9), True)


def test_probed_edges_take_one_time_a_clock():
    time = np.linspace(0, 10e-9, 10001)
    # every clock rises at 1, 5 and 9 ns
    waves = {"time": time, **{f"c{i}": np.where((time % 4e-9) > 1e-9, 1.2, 0.0) * (time % 4e-9 < 3e-9)
                              for i in range(8)}}
    after = np.array([0.5e-9] * 4 + [2e-9] * 4)
    edges = aperture.probed_edges(waves, 1.2, after)
    assert edges[:4] == pytest.approx([1e-9] * 4, abs=2e-12)
    assert edges[4:] == pytest.approx([5e-9] * 4, abs=2e-12)
    with pytest.raises(ValueError, match="does not rise"):
        aperture.probed_edges(waves, 1.2, np.full(8, 9.5e-9))
