import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import logic_tb  # noqa: E402

UI = 500e-12
STEP = 32e-9
LOCK_PHASE = 100e-12


def records(count, lock=lambda t: 0, state=lambda t: 4, phase=lambda t: LOCK_PHASE, lost=lambda t: 0):
    """One record every 32 ns, its fields functions of time."""
    times = [k * STEP for k in range(count)]
    return [dict(t=t, lock=lock(t), state=state(t), phase=phase(t), lost=lost(t)) for t in times]


def after(time, yes=1, no=0):
    return lambda t: yes if t >= time - 1e-15 else no


# FIRST

def test_first():
    trace = records(100, lock=after(64 * STEP))
    assert logic_tb.first(trace, lambda r: r["lock"]) == pytest.approx(64 * STEP)
    assert logic_tb.first(trace, lambda r: r["t"] > 0, after=10 * STEP) == pytest.approx(10 * STEP)
    assert logic_tb.first(trace, lambda r: r["state"] == 5) is None
    assert logic_tb.first([], lambda r: True) is None


# LOCK TIME

def test_lock_time_flag_later_than_phase():
    trace = records(100, lock=after(60 * STEP), phase=after(20 * STEP, LOCK_PHASE, -LOCK_PHASE))
    assert logic_tb.lock_time(trace, LOCK_PHASE) == pytest.approx(60 * STEP)


def test_lock_time_phase_later_than_flag():
    trace = records(100, lock=after(20 * STEP), phase=after(60 * STEP, LOCK_PHASE, -LOCK_PHASE))
    assert logic_tb.lock_time(trace, LOCK_PHASE) == pytest.approx(60 * STEP)


@pytest.mark.parametrize("offset, settled", [(0.09, 30), (-0.09, 30), (0.11, 70), (-0.11, 70)])
def test_lock_time_window_is_a_tenth_ui_around_the_lock_phase(offset, settled):
    # far off before 30, offset from the lock phase from 30, on it from 70
    def phase(t):
        return 0.0 if t < 30 * STEP - 1e-15 else LOCK_PHASE + (offset * UI if t < 70 * STEP - 1e-15 else 0.0)

    trace = records(100, lock=after(10 * STEP), phase=phase)
    assert logic_tb.lock_time(trace, LOCK_PHASE, UI) == pytest.approx(settled * STEP)


def test_lock_time_counts_data_and_hold_states_only():
    # the phase sits at the lock point throughout; the lane reaches DATA (4) at 40, HOLD (5) at 60
    state = lambda t: 3 if t < 40 * STEP - 1e-15 else (4 if t < 60 * STEP - 1e-15 else 5)
    trace = records(100, lock=after(10 * STEP), state=state)
    assert logic_tb.lock_time(trace, LOCK_PHASE) == pytest.approx(40 * STEP)
    # back to REF (2) at 80: settled again only when DATA returns at 90
    state = lambda t: 2 if 80 * STEP - 1e-15 <= t < 90 * STEP - 1e-15 else 4
    trace = records(100, lock=after(10 * STEP), state=state)
    assert logic_tb.lock_time(trace, LOCK_PHASE) == pytest.approx(90 * STEP)


def test_lock_time_flag_that_drops_resets_it():
    lock = lambda t: 1 if 10 * STEP - 1e-15 <= t < 50 * STEP - 1e-15 or t >= 70 * STEP - 1e-15 else 0
    trace = records(100, lock=lock)
    assert logic_tb.lock_time(trace, LOCK_PHASE) == pytest.approx(70 * STEP)


def test_lock_time_none_when_either_never_settles():
    assert logic_tb.lock_time(records(100), LOCK_PHASE) is None
    # the flag drops at the last record
    assert logic_tb.lock_time(records(100, lock=lambda t: int(t < 99 * STEP - 1e-15)), LOCK_PHASE) is None
    # the phase at minus the lock phase: a swapped sign would call it inside
    assert logic_tb.lock_time(records(100, lock=after(0.0), phase=lambda t: -LOCK_PHASE), LOCK_PHASE) is None
    assert logic_tb.lock_time(records(100, lock=after(0.0), state=lambda t: 3), LOCK_PHASE) is None
    assert logic_tb.lock_time([], LOCK_PHASE) is None


# BITS LOST WHILE LOCKED

LOCKS = [0, 1, 1, 0, 1, 1]
LOST = [0, 2, 5, 9, 14, 20]


def stepped():
    return [dict(t=k * STEP, lock=lock, state=4, phase=0.0, lost=lost)
            for k, (lock, lost) in enumerate(zip(LOCKS, LOST))]


def test_lost_while_locked_counts_intervals_locked_at_both_ends():
    # intervals 1-2 (3 bits) and 4-5 (6 bits); 0-1, 2-3 and 3-4 have an end unlocked
    assert logic_tb.lost_while_locked(stepped()) == 9


def test_lost_while_locked_honours_excused_spans():
    assert logic_tb.lost_while_locked(stepped(), [(STEP, 2 * STEP)]) == 6
    assert logic_tb.lost_while_locked(stepped(), [(0.5 * STEP, 1.5 * STEP), (3.5 * STEP, 4.5 * STEP)]) == 0
    # a span ending where an interval starts does not excuse it
    assert logic_tb.lost_while_locked(stepped(), [(3 * STEP, 4 * STEP)]) == 9


def test_lost_while_locked_short_records():
    assert logic_tb.lost_while_locked([]) == 0
    assert logic_tb.lost_while_locked(stepped()[:1]) == 0


# LOGIC BENCH OUTPUT

def test_reset_count():
    assert logic.reset_count("VCD info\nreset_unknown_outputs = 3\nlogic_reset.sv:80: $finish\n") == 3
    assert logic.reset_count("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "logic_reset.sv:80: $finish\n",
    "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
    "reset_unknown_outputs = x\n",
    "reset_unknown_outputs = -1\n",
    "reset_unknown_outputs = 3x\n",
    "reset_unknown_outputs =\n",
    "# reset_unknown_outputs = 0\n",
])
def test_reset_count_rejects_none_two_or_garbled(text):
    with pytest.raises(ValueError):
        logic.reset_count(text)


def case(name, failures=(), summary=None):
    return dict(name=name, failures=list(failures), summary=summary or {})


def test_cases_figures(capsys):
    result = dict(cases=[case("power_on_tt", summary=dict(band=17, lock_us=6.25)), case("dead_ring", ["cal_fail late"]),
                         case("no_reference", ["crashed: ValueError: x"]), case("reset_in_data")])
    assert logic.cases_figures(result) == (2, 4)
    out = capsys.readouterr().out
    assert "# power_on_tt: ok (band 17, lock_us 6.25)" in out
    assert "# dead_ring: FAILED: cal_fail late" in out


@pytest.mark.parametrize("result", [dict(cases=[]), {}])
def test_cases_figures_rejects_no_case(result):
    with pytest.raises(ValueError):
        logic.cases_figures(result)
