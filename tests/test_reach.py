import importlib.util

import numpy as np
import pytest

from octet import blocks, ring

spec = importlib.util.spec_from_file_location("reach", ring.ROOT / "benches" / "reach.py")
reach = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reach)
gen_channel = reach.gen_channel


# LENGTH SCALING

def test_the_bench_channels_own_loss_gives_back_its_length():
    bench_loss = gen_channel.loss_db(1e9)[0]
    assert gen_channel.length_for_loss(bench_loss) == pytest.approx(gen_channel.LENGTH, abs=1e-5)


@pytest.mark.parametrize("loss", [6, 16])
def test_scaled_ladder_has_the_loss_asked_for(loss, tmp_path):
    length = gen_channel.length_for_loss(loss)
    assert gen_channel.loss_db(1e9, length=length)[0] == pytest.approx(loss, abs=0.01)
    text = gen_channel.channel_spice(gen_channel.Ladder(length))
    _, sdd21 = gen_channel.ngspice_sdd21(text, tmp_path, "lin 1 1g 1g")
    assert -20 * np.log10(np.abs(sdd21[0])) == pytest.approx(loss, abs=0.2)
    assert reach.board_length(text) == pytest.approx(length, rel=1e-5)


def test_twice_the_length_is_not_the_loss_asked_for(tmp_path):
    length = gen_channel.length_for_loss(8)
    text = gen_channel.channel_spice(gen_channel.Ladder(2 * length))
    _, sdd21 = gen_channel.ngspice_sdd21(text, tmp_path, "lin 1 1g 1g")
    assert -20 * np.log10(np.abs(sdd21[0])) > 8 + 5


def test_lengths_rise_with_loss_and_a_loss_out_of_reach_raises():
    lengths = [gen_channel.length_for_loss(loss) for loss in (6, 10, 16)]
    assert lengths[0] < lengths[1] < lengths[2]
    assert 0.26 < lengths[0] < 0.28 and 0.71 < lengths[2] < 0.73
    with pytest.raises(ValueError):
        gen_channel.length_for_loss(0.01)      # the pads alone lose more
    with pytest.raises(ValueError):
        gen_channel.length_for_loss(200)


def test_scaled_channel_keeps_the_subcircuit_and_says_what_it_is():
    length = gen_channel.length_for_loss(13)
    text = gen_channel.channel_spice(gen_channel.Ladder(length))
    assert ".subckt channel txp txn rxp rxn vss" in text and text.count("\nT") == 4
    assert "VARIANT: board 58.58 cm for 13.00 dB" in text
    assert "VARIANT" not in gen_channel.channel_spice()


def test_the_option_never_writes_over_the_bench_channel(tmp_path):
    with pytest.raises(SystemExit):
        gen_channel.main(["--loss", "12"])
    with pytest.raises(SystemExit):
        gen_channel.main(["--loss", "12", "--output", str(gen_channel.SPICE_PATH)])
    with pytest.raises(SystemExit):
        gen_channel.main(["--loss", "12", "--length", "50", "--output", str(tmp_path / "c.spice")])
    gen_channel.main(["--length", "30", "--output", str(tmp_path / "c.spice")])
    assert reach.board_length((tmp_path / "c.spice").read_text()) == pytest.approx(0.30)


def test_channel_check_passes_a_scaled_ladder_and_catches_a_broken_one(tmp_path):
    length = gen_channel.length_for_loss(14)
    good = tmp_path / "good.spice"
    good.write_text(gen_channel.channel_spice(gen_channel.Ladder(length)))
    figures, failures = reach.check_channel(good, tmp_path / "good")
    assert failures == [] and figures["ladder_loss_db"] == pytest.approx(14, abs=0.2)
    broken = tmp_path / "broken.spice"
    broken.write_text(gen_channel.channel_spice(gen_channel.Ladder(length), delay_scale=2.0))
    _, failures = reach.check_channel(broken, tmp_path / "broken")
    assert any("pulse" in failure for failure in failures)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(good.read_text().replace(".subckt channel", ".subckt lane"))
    with pytest.raises(ValueError):
        reach.check_channel(garbled, tmp_path / "garbled")


def test_rereferenced_moves_a_record_by_the_channels_extra_latency():
    time = np.arange(0.0, 10e-9, 5e-12)
    run = blocks.PulseRun(2, time, np.exp(-((time - 3.5e-9) / 0.2e-9) ** 2), 0.0, 0.4)
    assert np.array_equal(reach.rereferenced(run, gen_channel.LENGTH).time, time)
    longer = gen_channel.length_for_loss(16)
    moved = reach.rereferenced(run, longer)
    extra = gen_channel.bulk_delay(longer) - gen_channel.bulk_delay()
    assert time[0] - moved.time[0] == pytest.approx(extra, abs=150e-12)   # later still by the added dispersion
    assert np.array_equal(moved.value, run.value) and moved.one_level == 0.4
    shorter = reach.rereferenced(run, gen_channel.length_for_loss(6))
    assert shorter.time[0] > 1e-9


# THE LARGEST LOSS HELD

def test_largest_held_interpolates_the_worst_corner_in_either_order():
    tt = {6: 0.30, 8: 0.20, 10: 0.10, 12: -0.10}
    ss = {6: 0.25, 8: 0.15, 10: 0.05, 12: -0.15}
    result = reach.largest_held({"tt": tt, "ss": ss})
    assert result.status == "crossing" and result.grid == 10
    assert result.loss == pytest.approx(10 + 2 * 0.05 / 0.20)
    assert "(ss)" in result.text and "interpolated" in result.text
    backwards = {corner: dict(reversed(list(values.items()))) for corner, values in (("ss", ss), ("tt", tt))}
    assert reach.largest_held(backwards).loss == pytest.approx(result.loss)
    swapped = reach.largest_held({"tt": ss, "ss": tt})
    assert swapped.loss == pytest.approx(result.loss) and "(tt)" in swapped.text


def test_largest_held_takes_the_last_grid_point_above_zero():
    result = reach.largest_held({"tt": {6: -0.05, 8: 0.10, 10: 0.02, 12: -0.02, 14: -0.2}})
    assert result.grid == 10 and result.loss == pytest.approx(11.0)
    assert "6 dB too" in result.text


def test_a_margin_that_never_crosses_zero_says_so():
    beyond = reach.largest_held({"tt": {6: 0.3, 16: 0.1}, "ss": {6: 0.2, 16: 0.05}})
    assert beyond.status == "beyond" and beyond.grid == 16 and "no crossing" in beyond.text
    assert beyond.text.startswith("at least 16 dB")
    none = reach.largest_held({"tt": {6: 0.1, 16: -0.1}, "ss": {6: -0.01, 16: -0.3}})
    assert none.status == "none" and none.grid is None and none.text.startswith("none")


def test_largest_held_refuses_missing_or_garbled_margins():
    with pytest.raises(ValueError):
        reach.largest_held({})
    with pytest.raises(ValueError):
        reach.largest_held({"tt": {6: 0.1, 8: 0.0}, "ss": {6: 0.1}})
    with pytest.raises(ValueError):
        reach.largest_held({"tt": {6: 0.1, 8: float("nan")}})
    with pytest.raises(ValueError):
        reach.largest_held({"tt": {}})


# FIGURES

LOG = """band = 18
# a comment = 3
margin_ui_6db_code0 = 0.1200
margin_ui_6db_code1 = 0.1500
margin_ui_6db_code2 = 0.1800
margin_ui_6db_code3 = -0.0500
"""


def test_parse_log_reads_figures_and_margins():
    figures = reach.parse_log(LOG)
    assert figures["band"] == 18 and "a" not in figures
    assert reach.margins(figures, (6,)) == {6: {0: 0.12, 1: 0.15, 2: 0.18, 3: -0.05}}


def test_garbled_or_missing_figures_fail():
    with pytest.raises(ValueError):
        reach.parse_log("margin_ui_6db_code2 = 0.18UI\n")
    with pytest.raises(ValueError):
        reach.parse_log("margin_ui_6db_code2 = nan\n")
    with pytest.raises(ValueError):
        reach.parse_log(LOG + "band = 19\n")
    with pytest.raises(ValueError):
        reach.margins(reach.parse_log(LOG), (6, 7))
    with pytest.raises(ValueError):
        reach.margins(reach.parse_log(LOG.replace("code3", "codeX")), (6,))


def test_arguments_refuse_a_bad_grid():
    assert reach.arguments(["model", "--losses", "10,16"]).losses == (10, 16)
    for bad in (["model", "--losses", "10,10"], ["model", "--losses", "0"], ["model", "--losses", "ten"],
                ["--jobs", "3"]):
        with pytest.raises(SystemExit):
            reach.arguments(bad)


def test_the_lane_bench_reads_the_channel_the_study_writes():
    import tomllib

    config = tomllib.loads((ring.ROOT / reach.CONFIG).read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert set(benches) == {"reach_model", "reach_lane"}
    command = benches["reach_lane"]["command"].replace("${loss}", "13")
    assert command.startswith("python3 benches/lane.py lane --channel ")
    assert ring.ROOT / command.split()[-1] == reach.channel_path(13)
    assert config["vars"]["loss"].isdigit() and int(config["vars"]["loss"]) in reach.LOSSES


def test_the_pulse_record_grows_with_the_channels_latency_and_is_given_back():
    bench = blocks.PULSE_TAIL
    with reach.record_for(gen_channel.length_for_loss(16)):
        assert blocks.PULSE_TAIL == bench + 4                # 1.9 ns later, whole UI
    assert blocks.PULSE_TAIL == bench
    with reach.record_for(gen_channel.length_for_loss(6)):
        assert blocks.PULSE_TAIL == bench                    # never shorter than the bench channel's
    with pytest.raises(RuntimeError):
        with reach.record_for(gen_channel.length_for_loss(16)):
            raise RuntimeError("a failed run")
    assert blocks.PULSE_TAIL == bench


def record(tmp_path, lane_reason=None, lane_loss=14, tt_log=None):
    rows = []
    for corner in reach.CORNERS:
        text = "".join(f"margin_ui_{loss}db_code{code} = {0.3 - 0.02 * loss:.4f}\n"
                       for loss in reach.LOSSES for code in range(4))
        path = tmp_path / f"{corner}.log"
        path.write_text(tt_log if (tt_log is not None and corner == "tt") else text)
        rows.append({"bench": "reach_model", "corner": corner, "loss": None, "reason": None, "cpu_s": 60,
                     "wall_s": 60, "log": str(path)})
    lane = tmp_path / "lane.log"
    lane.write_text("".join(f"{name} = 1\n" for name, _, _ in reach.LANE_FIGURES))
    rows.append({"bench": "reach_lane", "corner": "tt", "loss": lane_loss, "reason": lane_reason, "cpu_s": 60,
                 "wall_s": 60, "log": str(lane)})
    return {"check_failures": [], "runs": rows}


def test_outcome_reads_the_recorded_runs_and_names_each_failure(tmp_path):
    model, result, lane, failures = reach.outcome(record(tmp_path))
    assert failures == [] and set(model) == {"tt", "ss"} and lane["bits_compared"] == 1
    assert result.status == "crossing" and result.grid == 14 and result.loss == pytest.approx(15.0)
    _, _, lane, failures = reach.outcome(record(tmp_path, lane_reason="lane bench failed: x"))
    assert lane is None and failures == ["reach_lane tt at 14 dB: lane bench failed: x"]
    _, _, _, failures = reach.outcome(record(tmp_path, lane_loss=12))
    assert failures and "largest held is 14" in failures[0]
    _, result, _, failures = reach.outcome(record(tmp_path, tt_log="margin_ui_6db_code0 = 0.1\n"))
    assert result is None and any("was not printed" in failure for failure in failures)
