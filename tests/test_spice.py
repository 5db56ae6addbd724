import pytest

from octet import spice


def bench_env(monkeypatch, tmp_path, corner="ss"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* ss\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
              "SIGNOFF_VDD": "1.14", "SIGNOFF_CORNER": corner}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return header, netlist


def test_environment_reads_the_bench_inputs(monkeypatch, tmp_path):
    header, netlist = bench_env(monkeypatch, tmp_path)
    assert spice.environment() == (header, netlist, tmp_path / "run", 1.14)
    assert spice.environment(with_corner=True) == (header, netlist, tmp_path / "run", 1.14, "ss")


def test_environment_refuses_a_missing_variable_or_file(monkeypatch, tmp_path):
    header, _ = bench_env(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert len(spice.environment()) == 4
    with pytest.raises(RuntimeError):
        spice.environment(with_corner=True)
    header.unlink()
    with pytest.raises(FileNotFoundError):
        spice.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(RuntimeError):
        spice.environment()
