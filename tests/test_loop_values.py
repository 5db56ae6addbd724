import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_values  # noqa: E402
from model import loop  # noqa: E402

LOG = """band = 18
kvco_model_mhz_per_v = 187.0
pushing_up_mhz_per_v = -20.0
pushing_down_mhz_per_v = -25.0
pd_gain_ua = 33.0
edge_density = 0.126
loop_delay_ns = 1.4
control_delay_ns = 0.3
control_natural_mhz = 300.0
control_damping = 0.8
d2_path_class3_ps = 1700.0
d2_path_class4_ps = 1710.0
d2_path_class5_ps = 1710.0
d2_path_class7_ps = 1712.0
d2_align_ps = 500.0
arm_before_ui = 0.38
arm_after_ui = 0.40
# a comment = 3
"""


def test_corner_from_the_model_log():
    corner = loop_values.corner_from_log("tt", LOG)
    assert corner.ring.kvco == pytest.approx(187e6)
    assert corner.ring.pushing == pytest.approx(-25e6)            # the larger of the two, signed
    assert corner.gain_per_amp * loop_values.ICP_NOW == pytest.approx(33e-6)
    assert corner.delay == pytest.approx(1.4e-9)
    assert corner.response.natural == pytest.approx(2 * np.pi * 300e6)
    # D2 - D1 at zero phase: class delay less d2_align, plus the aperture, less 2.5 UI
    assert corner.terms[4] - corner.terms[3] == pytest.approx(10e-12)
    assert corner.terms[3] == pytest.approx(1700e-12 - 500e-12 + 39.2e-12 - 1250e-12)
    assert corner.arm_after == pytest.approx(0.40 * 500e-12)


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError, match="control_damping"):
        loop_values.corner_from_log("tt", LOG.replace("control_damping = 0.8\n", ""))
    with pytest.raises(ValueError):
        loop_values.corner_from_log("tt", LOG.replace("edge_density = 0.126", "edge_density = 0.1.26"))
    with pytest.raises(ValueError):
        loop_values.corner_from_log("tt", "\n".join(line for line in LOG.splitlines() if "d2_path" not in line))


def test_evaluate_scales_the_detector_with_the_pump():
    corner = loop_values.corner_from_log("tt", LOG)
    filter = loop.FilterValues(12.5e-6, 24e3, 3e-12, 75e-15)
    found = loop_values.evaluate(corner, filter, simulate=False)
    expected = loop.phase_margin(filter, corner.ring, 33e-6 * 12.5e-6 / loop_values.ICP_NOW, 0.126, 500e-12, 1.4e-9,
                                 corner.response)
    assert found.margin == pytest.approx(expected.phase_margin)
    assert np.isnan(found.step)
    simulated = loop_values.evaluate(corner, filter)
    assert simulated.margin == found.margin
    assert 0 < simulated.step < 1 and simulated.jitter >= 0
