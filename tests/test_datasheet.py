import importlib.util

import pytest

from octet import ring

spec = importlib.util.spec_from_file_location("datasheet", ring.ROOT / "benches" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figures_read_name_equals_number_only():
    text = ("band = 18\n# edge 1.2 ns phase +0.1 UI\nbits_compared = 272\nnote: x = y z\nzero_ps = -6.25\n"
            "logic_state = DATA\n")
    assert datasheet.figures(text) == {"band": 18.0, "bits_compared": 272.0, "zero_ps": -6.25}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        datasheet.figures("zero_ps = -6.2.5\n")


def test_worst_in_both_orders():
    assert datasheet.worst([-12.0, 7.0], "absmax") == -12.0
    assert datasheet.worst([7.0, -12.0], "absmax") == -12.0
    assert datasheet.worst([38.1, 40.8], "max") == 40.8
    assert datasheet.worst([40.8, 38.1], "max") == 40.8
    assert datasheet.worst([0.3, 0.5], "min") == 0.3
    assert datasheet.worst([], "max") is None
    with pytest.raises(ValueError):
        datasheet.worst([1.0], "median")


def test_samples_kept_apart_from_the_nominal_run(tmp_path):
    bench = tmp_path / "ring"
    write_run(bench / "tt", "spacing_error_ps = 1.0\n")
    write_run(bench / "tt_sample_1", "spacing_error_ps = 38.1\n")
    write_run(bench / "tt_sample_2", "spacing_error_ps = 40.8\n")
    runs = datasheet.read_bench(bench)
    assert [run["spacing_error_ps"] for run in runs[("tt", False)]] == [1.0]
    row = datasheet.Row("spacing", "ring", ("spacing_error_ps",), 1, "ps", samples=True)
    assert datasheet.cell(row, runs[("tt", True)]) == ("40.8", [])


def test_command_log_read_as_a_run(tmp_path):
    folder = tmp_path / "logic" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# a case: ok\nfailures = 0\ncases = 19\n")
    assert datasheet.read_bench(tmp_path / "logic") == {("tt", False): [{"failures": 0.0, "cases": 19.0}]}


def test_unexpected_run_folder_fails(tmp_path):
    write_run(tmp_path / "bench" / "tt-sample-1", "x = 1\n")
    with pytest.raises(ValueError):
        datasheet.read_bench(tmp_path / "bench")


def test_run_folder_without_a_log_fails(tmp_path):
    (tmp_path / "bench" / "ss").mkdir(parents=True)
    with pytest.raises(ValueError):
        datasheet.read_bench(tmp_path / "bench")


def test_missing_figure_and_missing_corner_are_said(tmp_path):
    lane = tmp_path / "lane"
    write_run(lane / "tt", "bit_errors = 0\nband = 18\n")
    write_run(lane / "ss", "band = 27\n")
    benches = {"lane": datasheet.read_bench(lane)}
    lines, absent = datasheet.results_table(benches)
    errors = lines.index("   * - bit errors among the bits compared")
    assert lines[errors + 2:errors + 5] == ["     - 0", "     - none", "     - not run"]
    assert ("lane", "ss", "bit_errors") in absent
    assert ("lane", "ff", "run") in absent


def test_row_at_one_corner_leaves_the_others_blank(tmp_path):
    write_run(tmp_path / "offset" / "tt_sample_1", "offset_mv = 4.0\n")
    write_run(tmp_path / "offset" / "tt_sample_2", "offset_mv = -10.7\n")
    lines, _ = datasheet.results_table({"offset": datasheet.read_bench(tmp_path / "offset")})
    at = lines.index("   * - sampler offset, worst of the mismatch samples")
    assert lines[at + 2:at + 5] == ["     - -10.7", "     - ", "     - "]


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.main(["--run", str(tmp_path), "--name", "a run", "--out", str(tmp_path / "out.rst")])


def test_rows_table_takes_signoff_words():
    report = {"checks": {"spec": {"items": [
        {"name": "energy", "status": "pass", "text": "4.78 pJ/bit (at most 10) at tt"},
        {"name": "prbs_corners", "status": "fail", "text": "118 bits (at most 0) at ff"},
        {"name": "corners", "status": "pass", "text": "tt, ss, ff"}],
        "notes": ["stretch row margin_1e12, missed on the schematic: 0.12 UI (at least 0.3) at ff", "other"]}}}
    lines = datasheet.rows_table([("lane", report)])
    assert "   * - ``prbs_corners`` (lane)" in lines
    assert lines[lines.index("   * - ``prbs_corners`` (lane)") + 1] == "     - fail"
    assert "   * - ``corners`` (lane)" not in lines
    assert "   * - ``margin_1e12`` (lane, stretch)" in lines


def test_report_without_spec_fails():
    with pytest.raises(ValueError):
        datasheet.rows_table([("lane", {"checks": {}})])


def test_pending_items_listed_with_their_reasons():
    text = "lane:spec:spacing_error      ring bench: worst 38.1 ps\n\npfd-nine-nand   one attempt\n"
    assert datasheet.pending_list(text) == ["- ``lane:spec:spacing_error``: ring bench: worst 38.1 ps",
                                            "- ``pfd-nine-nand``: one attempt"]
    with pytest.raises(ValueError):
        datasheet.pending_list("corners-extra\n")
