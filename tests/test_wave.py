import numpy as np
import pytest

from octet.wave import crossings, frequency, read_wrdata


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * np.pi * 250e6 * time - 0.3)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    expected = (0.3 / (2 * np.pi) + np.arange(len(rise))) / 250e6
    assert np.allclose(rise, expected, atol=1e-13)
    assert np.allclose(fall - rise[: len(fall)], 2e-9, atol=1e-13)
    assert len(crossings(time, value, 0.0, "both")) == len(rise) + len(fall)


def test_level_and_frequency():
    time = np.linspace(0, 8e-9, 8001)
    value = 0.6 + 0.2 * np.sin(2 * np.pi * 500e6 * time)
    assert frequency(time, value, 0.6) == pytest.approx(500e6, rel=1e-6)
    assert len(crossings(time, value, 0.0)) == 0


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1])
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], edge="up")
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 1])
    with pytest.raises(ValueError):
        frequency(np.arange(3.0), np.array([-1.0, 1.0, 1.0]))
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    data = read_wrdata(path, ["a", "b"])
    assert data["b"][1] == 2.5
    with pytest.raises(ValueError):
        read_wrdata(path, ["a"])
    path.write_text("0 1 0 nan\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["a", "b"])
    path.write_text("0 1 x\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["a"])
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "missing.txt", ["a"])
