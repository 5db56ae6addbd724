import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("gen_channel", ROOT / "channel" / "gen_channel.py")
gen_channel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_channel)

# pulse comparison limits; the nominal ladder is about ten times inside them
PEAK_TOLERANCE = 0.01        # fraction of the scikit-rf peak
PEAK_TIME_TOLERANCE = 4e-12  # s, two samples
RMS_TOLERANCE = 0.005        # fraction of the scikit-rf peak

STEP = 2e-12
STOP = 14e-9
START = 0.5e-9               # first 50 % crossing of the bit


@pytest.fixture(scope="module")
def ladder():
    return gen_channel.Ladder()


@pytest.fixture(scope="module")
def reference():
    time = np.arange(0, STOP, STEP)
    return time, gen_channel.pulse_reference(time, START)


def pulse_deck():
    """One 500 ps differential bit, 100 ps linear edges (60 ps 20-80 %), 1 V EMF, 50 ohm ends."""
    corners = [0, START - 50e-12, START + 50e-12, START + 450e-12, START + 550e-12]
    high = [0.8, 0.8, 1.3, 1.3, 0.8]
    low = [0.8, 0.8, 0.3, 0.3, 0.8]
    def pwl(levels):
        return " ".join(f"{t * 1e12:g}p {v:g}" for t, v in zip(corners, levels))
    return f"""channel pulse
.include channel.spice
Vsp sp 0 PWL({pwl(high)})
Vsn sn 0 PWL({pwl(low)})
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn 0 channel
Cpadp rxp 0 200f
Cpadn rxn 0 200f
Rlp rxp vt 50
Rln rxn vt 50
Vt vt 0 0.8
.tran {STEP * 1e12:g}p {STOP * 1e9:g}n 0 {STEP * 1e12:g}p
.control
run
wrdata pulse.txt v(rxp)-v(rxn)
.endc
.end
"""


def ngspice_pulse(netlist, folder, time):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.spice").write_text(netlist)
    gen_channel.run_ngspice(pulse_deck(), folder)
    table = np.loadtxt(folder / "pulse.txt", ndmin=2)
    return np.interp(time, table[:, 0], table[:, 1])


def within_limits(errors):
    peak_error, time_error, rms_error = errors
    return (abs(peak_error) < PEAK_TOLERANCE and abs(time_error) <= PEAK_TIME_TOLERANCE
            and rms_error < RMS_TOLERANCE)


def test_loss_at_1_ghz_ngspice_and_scikit_rf(ladder, tmp_path):
    scikit_rf = gen_channel.loss_db(1e9)[0]
    frequency, sdd21 = gen_channel.ngspice_sdd21(gen_channel.channel_spice(ladder), tmp_path, "lin 1 1g 1g")
    ngspice = -20 * np.log10(np.abs(sdd21[0]))
    assert frequency[0] == pytest.approx(1e9)
    assert scikit_rf == pytest.approx(10.0, abs=0.3)
    assert ngspice == pytest.approx(10.0, abs=0.3)
    assert ngspice == pytest.approx(scikit_rf, abs=0.2)


def test_ladder_follows_scikit_rf_to_5_ghz(ladder, tmp_path):
    frequency, sdd21 = gen_channel.ngspice_sdd21(gen_channel.channel_spice(ladder), tmp_path,
                                                 "dec 10 10meg 5g")
    error = -20 * np.log10(np.abs(sdd21)) - gen_channel.loss_db(frequency)
    assert np.max(np.abs(error)) < 0.3


def test_pulse_response_matches_scikit_rf(ladder, reference, tmp_path):
    time, expected = reference
    simulated = ngspice_pulse(gen_channel.channel_spice(ladder), tmp_path, time)
    errors = gen_channel.pulse_errors(time, expected, simulated)
    assert within_limits(errors), errors


@pytest.mark.parametrize("variant", [{"dielectric": False}, {"delay_scale": 2.0}],
                         ids=["no_dielectric", "double_delay"])
def test_pulse_comparison_catches_a_broken_ladder(ladder, reference, tmp_path, variant):
    time, expected = reference
    simulated = ngspice_pulse(gen_channel.channel_spice(ladder, **variant), tmp_path, time)
    errors = gen_channel.pulse_errors(time, expected, simulated)
    assert not within_limits(errors), errors


def test_pulse_errors_known_answers():
    time = np.arange(0, 2e-9, 1e-12)
    pulse = np.exp(-((time - 1e-9) / 100e-12) ** 2)
    assert np.allclose(gen_channel.pulse_errors(time, pulse, pulse), 0)
    peak, shift, rms = gen_channel.pulse_errors(time, pulse, 1.05 * pulse)
    assert peak == pytest.approx(0.05) and shift == 0 and rms > 0.01
    late = np.exp(-((time - 1.02e-9) / 100e-12) ** 2)
    assert gen_channel.pulse_errors(time, pulse, late)[1] == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        gen_channel.pulse_errors(time, pulse, pulse[:-1])
    with pytest.raises(ValueError):
        gen_channel.pulse_errors(time, -pulse, pulse)


def test_pulse_reference_known_answers():
    time = np.arange(0, 8e-9, 2e-12)
    response = gen_channel.pulse_reference(time, 1e-9)
    long_time = np.arange(0, 100e-9, 20e-12)
    settled = gen_channel.pulse_reference(long_time, 1e-9, bit=100e-9)[-1]    # the step's slow tail
    assert settled == pytest.approx(gen_channel.dc_transfer() / 2, rel=0.002)
    assert np.abs(response[time < 1e-9 + 2.5e-9]).max() < 1e-3          # nothing before the bulk delay
    assert gen_channel.pulse_reference(time, 1e-9, amplitude=2.0).max() == pytest.approx(2 * response.max())
    with pytest.raises(ValueError):
        gen_channel.pulse_reference(time[1:], 1e-9)


def test_committed_model_is_the_generator_output(ladder):
    def parse(text):
        rows = [line.split(";")[0].split() for line in text.splitlines()
                if line.strip() and not line.startswith("*")]
        def value(row):
            if row[0][0] == "T":
                return float(next(word for word in row if word.startswith("TD="))[3:])
            return float(row[3]) if row[0][0] in "RLC" else 0.0
        return [(row[:5] if row[0][0] == "T" else row[:3], value(row)) for row in rows]
    committed_text = (ROOT / "channel" / "channel.spice").read_text()
    committed = parse(committed_text)
    generated = parse(gen_channel.channel_spice(ladder))
    assert [names for names, _ in committed] == [names for names, _ in generated]
    assert np.allclose([value for _, value in committed], [value for _, value in generated], rtol=1e-4, atol=0)
    assert re.match(r"\* Generated by channel/gen_channel\.py; do not edit", committed_text)


def test_model_sizes(ladder):
    text = gen_channel.channel_spice(ladder)
    assert text.count("\nT") == 4
    assert gen_channel.SECTIONS <= 30
    corners = gen_channel.POLES[ladder.branches() > 0]
    assert 1 / (2 * np.pi * corners.max()) > 1e-12                      # shortest L/R and R'C'
    assert ladder.delay == pytest.approx(gen_channel.bulk_delay(), rel=0.02)
