import re
import subprocess

import numpy as np
import pytest

from octet.prbs import prbs7
from octet.tx import UI, emf_waveforms, source_lines, write_sources
from octet.wave import crossings


def parse_pwl(line):
    """(name, node, ground, time, value) from one generated PWL source line."""
    head, body = line.split("PWL(", 1)
    name, node, ground = head.split()
    numbers = re.findall(r"([-+0-9.eE]+)(p?)", body.replace("+", " "))
    values = [float(number) * (1e-12 if suffix else 1.0) for number, suffix in numbers]
    return name, node, ground, np.array(values[0::2]), np.array(values[1::2])


def sampled(time, value, step=0.1e-12):
    grid = np.arange(0, time[-1], step)
    return grid, np.interp(grid, time, value)


def test_levels_and_polarity():
    time, v_p, v_n = emf_waveforms([1, 0, 0, 1], t0=1e-9)
    assert set(np.round(v_p, 9)) == {1.2, 0.4}
    assert np.allclose(v_p + v_n, 1.6)
    assert v_p[0] == pytest.approx(1.2) and v_n[0] == pytest.approx(0.4)
    grid, p = sampled(time, v_p)
    assert np.interp(1e-9 + 1.5 * UI, grid, p) == pytest.approx(0.4)
    assert np.interp(1e-9 + 3.5 * UI, grid, p) == pytest.approx(1.2)


def test_boundaries_and_edge_time_from_the_source_text():
    bits = prbs7(40)
    t0 = 0.7e-9
    line_p, line_n = source_lines(bits, t0)
    name_p, node_p, ground, time, v_p = parse_pwl(line_p)
    name_n, node_n, _, time_n, v_n = parse_pwl(line_n)
    assert (name_p, node_p, name_n, node_n, ground) == ("Vtxp", "emfp", "Vtxn", "emfn", "vss")
    assert np.allclose(time, time_n)
    grid, p = sampled(time, v_p)
    _, n = sampled(time_n, v_n)
    edges = crossings(grid, p - n, 0.0, "both")
    change = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    assert np.allclose(edges, t0 + change * UI, atol=0.2e-12)
    rise_20 = crossings(grid, p, 0.4 + 0.2 * 0.8, "rise")
    rise_80 = crossings(grid, p, 0.4 + 0.8 * 0.8, "rise")
    assert np.allclose(rise_80 - rise_20, 60e-12, atol=0.2e-12)
    fall_80 = crossings(grid, p, 0.4 + 0.8 * 0.8, "fall")
    fall_20 = crossings(grid, p, 0.4 + 0.2 * 0.8, "fall")
    assert np.allclose(fall_20 - fall_80, 60e-12, atol=0.2e-12)
    first_rise = t0 + change[bits[change] == 1][0] * UI
    assert rise_20[0] == pytest.approx(first_rise - 30e-12, abs=0.2e-12)


def test_ngspice_reads_the_sources(tmp_path):
    bits = [0, 1, 1, 0, 1]
    write_sources(tmp_path / "sources.inc", bits, t0=0.5e-9)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text("""tx source check
.include sources.inc
Vss vss 0 0
Rsp emfp txp 50
Rsn emfn txn 50
Rlp txp vss 50
Rln txn vss 50
.tran 5p 3.5n
.control
run
meas tran mid_bit1 find v(txp) at=1.25n
meas tran mid_bit3 find v(txp) at=2.25n
meas tran p_bit0 find v(txp) at=0.75n
meas tran n_bit0 find v(txn) at=0.75n
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    assert float(found["mid_bit1"]) == pytest.approx(0.6, abs=1e-6)
    assert float(found["mid_bit3"]) == pytest.approx(0.2, abs=1e-6)
    assert float(found["p_bit0"]) - float(found["n_bit0"]) == pytest.approx(-0.4, abs=1e-6)


def test_long_pattern_stays_on_continuation_lines():
    line_p, _ = source_lines(prbs7(127), 0.0)
    assert all(row.startswith("+ ") for row in line_p.splitlines()[1:])
    assert max(len(row) for row in line_p.splitlines()) < 200


@pytest.mark.parametrize("bits, t0, ui", [
    ([], 0.0, UI),
    ([0, 1, 2], 0.0, UI),
    ([0, 0.5, 1], 0.0, UI),
    (["0", "1"], 0.0, UI),
    ([[0, 1], [1, 0]], 0.0, UI),
    ([0, 1], 0.0, -UI),
    ([0, 1], 0.0, 0.0),
    ([0, 1], 0.0, 80e-12),
    ([0, 1], -1e-9, UI),
    ([0, 1], float("nan"), UI),
])
def test_bad_input_fails(bits, t0, ui):
    with pytest.raises(ValueError):
        emf_waveforms(bits, t0, ui)
    with pytest.raises(ValueError):
        source_lines(bits, t0, ui)
