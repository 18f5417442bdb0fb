"""Tests of the start-up case runner"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import sim_lines
import startup_cases

CASE = ("pulse_end_600n", "tt", 2, "600n", {"tpulse": "23u"}, 0, "reset pulse")


def fake_run(stdout):
    def run(command, **options):
        assert "--at" in command and "scase=2" in command and "tpulse=23u" in command
        return subprocess.CompletedProcess(command, 0, stdout=stdout, stderr="")
    return run


def test_expected_mode(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run("startup_long tt cout=6e-07: decision_us=22.5, mode=0, mode_ok=1\n"))
    row = startup_cases.run_case(tmp_path / "c.toml", CASE, tmp_path)
    assert row["result"] == "as expected" and row["decision_us"] == 22.5


def test_wrong_mode_is_a_miss(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run("startup_long tt cout=6e-07: decision_us=40.1, mode=2, mode_ok=0\n"))
    assert startup_cases.run_case(tmp_path / "c.toml", CASE, tmp_path)["result"] == "miss"


def test_failed_run_has_no_value(monkeypatch, tmp_path):
    line = "startup_long tt cout=6e-07: ngspice: Error: time reversal (2.45e-05->2.44e-05) in Icarus Shim VPI!\n"
    monkeypatch.setattr(subprocess, "run", fake_run(line))
    assert startup_cases.run_case(tmp_path / "c.toml", CASE, tmp_path)["result"].startswith("no value")


def test_missing_line_has_no_value(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run("Not a sign-off.\n"))
    assert startup_cases.run_case(tmp_path / "c.toml", CASE, tmp_path)["result"].startswith("no value")


def test_other_bench_lines_are_ignored():
    assert sim_lines.parse_line("startup tt cout=1e-07: mode=2", "startup_long") is None
    assert sim_lines.parse_line("startup_long tt cout=1e-07: mode=2", "startup") is None


def test_error_line_does_not_parse():
    with pytest.raises(ValueError):
        sim_lines.parse_line("startup tt cout=1e-07: ngspice: Error: timestep too small", "startup")
