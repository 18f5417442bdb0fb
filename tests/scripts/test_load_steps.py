"""Tests of the load-step recorder"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import load_steps
import mode_bounds

LINE = ("loadstep_modes tt cout=1n step_mode=1.0 thold=200u vsel=1.0: before_v=0.89934, undershoot_mv=375.95, "
        "overshoot_mv=214.93, recover_up_us=9.875, recover_down_us=5.475\n")


def fake_run(stdout):
    def run(command, **options):
        assert "step_mode=1" in command and "cout=1n" in command
        return subprocess.CompletedProcess(command, 0, stdout=stdout, stderr="")
    return run


def test_figures_and_notice(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run(LINE))
    row = load_steps.run_case(tmp_path / "c.toml", "tt", 1, "1n")
    assert row["undershoot_mv"] == 375.95 and row["recover_up_us"] == 9.875
    assert row["note"] == "over 90 mV"


def test_quiet_step_has_no_notice():
    row = {"undershoot_mv": 40.0, "overshoot_mv": 30.0, "recover_up_us": 0.0, "recover_down_us": 21.0}
    assert load_steps.notice(row) == "over 20 us outside 4%"
    row["recover_down_us"] = 3.0
    assert load_steps.notice(row) == ""


def test_missing_figure_has_no_value(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run(LINE.replace(", recover_down_us=5.475", "")))
    assert load_steps.run_case(tmp_path / "c.toml", "tt", 1, "1n")["note"].startswith("no value")


def test_failed_run_has_no_value(monkeypatch, tmp_path):
    line = "loadstep_modes tt cout=1n step_mode=1.0: ngspice: Error: timestep too small\n"
    monkeypatch.setattr(subprocess, "run", fake_run(line))
    assert load_steps.run_case(tmp_path / "c.toml", "tt", 1, "1n")["note"].startswith("no value")


def test_capacitors_follow_the_thresholds():
    chosen = load_steps.mode_capacitors({"T1": 6, "T2": 55, "ARM_CYCLES": 8})
    assert chosen == [(1, "1n"), (1, "15n"), (2, "22n"), (2, "4.7u"), (0, "330n"), (0, "4.7u")]
    moved = load_steps.mode_capacitors({"T1": 4, "T2": 40, "ARM_CYCLES": 8})
    assert moved[1] == (1, "10n") and moved[2] == (2, "15n") and moved[4] == (0, "220n")
