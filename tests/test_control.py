import numpy as np
import pytest

from octet import control

T_STEP = 6e-9


def edges_of(frequency, stop=30e-9, step=1e-13, first=0.5e-9):
    """Rising edges, eight a period, of a ring whose frequency is frequency(t)."""
    grid = np.arange(0.0, stop, step)
    cycles = 8 * np.concatenate(([0.0], np.cumsum(0.5 * (frequency(grid[1:]) + frequency(grid[:-1])) * step)))
    times = np.interp(np.arange(np.ceil(cycles[0] + 0.3), np.floor(cycles[-1])), cycles, grid)
    return times[times > first]


@pytest.mark.parametrize("change", [19e6, -19e6])
def test_fit_finds_a_known_delay_and_poles(change):
    def frequency(t):
        return 250e6 + change * control.step_response(t - T_STEP, 1.2e-9, 2 * np.pi * 83e6, 0.3)

    found = control.fit_response(edges_of(frequency), T_STEP)
    assert found.before == pytest.approx(250e6, rel=1e-4)
    assert found.change == pytest.approx(change, rel=0.01)
    assert found.delay == pytest.approx(1.2e-9, rel=0.05)
    assert found.natural == pytest.approx(2 * np.pi * 83e6, rel=0.05)
    assert found.damping == pytest.approx(0.3, rel=0.05)
    assert found.residual < 0.1e-12


def test_fit_of_one_fast_pole():
    def frequency(t):
        return 250e6 + 10e6 * np.where(t > T_STEP + 0.5e-9, 1 - np.exp(-(t - T_STEP - 0.5e-9) / 1e-9), 0.0)

    found = control.fit_response(edges_of(frequency), T_STEP)
    assert found.lag == pytest.approx(1.5e-9, rel=0.1)
    assert found.residual < 1e-12


def test_step_response_ends_at_one_and_starts_after_the_delay():
    tau = np.array([0.0, 0.9e-9, 1.0e-9, 100e-9])
    value = control.step_response(tau, 1e-9, 1e9, 0.7)
    assert value[0] == value[1] == value[2] == 0.0
    assert value[3] == pytest.approx(1.0, abs=1e-9)
    late = np.linspace(0, 50e-9, 5001)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * np.diff(late) * (control.step_response(late[1:], 1e-9, 1e9, 1.0)
                                                                       + control.step_response(late[:-1], 1e-9, 1e9, 1.0)))))
    assert control.integrated_response(late[-1], 1e-9, 1e9, 1.0) == pytest.approx(integral[-1], rel=1e-4)


@pytest.mark.parametrize("times", [np.array([]), np.arange(10) * 0.5e-9, np.array([np.nan] * 40),
                                   np.arange(40)[::-1] * 0.5e-9])
def test_fit_refuses_garbled_edges(times):
    with pytest.raises(ValueError):
        control.fit_response(times, T_STEP)


def test_fit_needs_edges_on_both_sides_of_the_step():
    with pytest.raises(ValueError):
        control.fit_response(np.arange(60) * 0.5e-9 + 10e-9, T_STEP)


# BIAS LINES

def line(tau, sign=1.0, ringing=None, stop=24e-9, ripple=0.0):
    time = np.arange(0.0, stop, 5e-12)
    late = np.maximum(time - T_STEP, 0.0)
    if ringing is None:
        shape = 1 - np.exp(-late / tau)
    else:
        omega, zeta = ringing
        shape = control.step_response(late, 0.0, omega, zeta)
    value = 0.5 + sign * 0.03 * shape + ripple * np.sin(2 * np.pi * 4e9 * time)
    return time, value


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_one_pole(sign):
    time, value = line(0.5e-9, sign, ripple=5e-3)
    found = control.settling(time, value, T_STEP, 250e-12)
    assert found.change == pytest.approx(sign * 0.03, rel=0.02)
    # averaged over 250 ps the line lags by half that; ln(20) tau from the step
    assert found.time == pytest.approx(0.5e-9 * np.log(20) + 125e-12, rel=0.08)
    assert found.overshoot < 1e-6


def test_ringing_shows_as_overshoot_and_late_settling():
    time, value = line(None, ringing=(2 * np.pi * 83e6, 0.2), stop=80e-9)
    found = control.settling(time, value, T_STEP, 250e-12)
    assert found.overshoot == pytest.approx(np.exp(-np.pi * 0.2 / np.sqrt(1 - 0.04)), rel=0.05)
    assert found.time > 10e-9


def test_settling_refuses_a_flat_line_or_a_late_step():
    time = np.arange(0.0, 24e-9, 5e-12)
    with pytest.raises(ValueError):
        control.settling(time, np.full(time.size, 0.5), T_STEP, 250e-12)
    with pytest.raises(ValueError):
        control.settling(time, np.linspace(0, 1, time.size), 23e-9, 250e-12)
    with pytest.raises(ValueError):
        control.settling(time, np.linspace(0, 1, time.size - 1), T_STEP, 250e-12)
