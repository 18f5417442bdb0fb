"""Tests of the block bench collector"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import block_benches


def test_figures_become_rows():
    rows = block_benches.collect("softstart ss_cold: ramp_us=27.432, overshoot_pct=-0.028\n")
    assert [(row["corner"], row["figure"], row["value"]) for row in rows] == [
        ("ss_cold", "ramp_us", 27.432), ("ss_cold", "overshoot_pct", -0.028)]


def test_failed_run_keeps_its_message():
    rows = block_benches.collect("discharge ff_hot: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
    assert len(rows) == 1 and rows[0]["corner"] == "ff_hot" and rows[0]["note"].startswith("no value")


def test_other_lines_are_ignored():
    assert block_benches.collect("Not a sign-off. Schematic of ldo_bias\nrow x, met\nstartup tt: mode=1\n") == []
