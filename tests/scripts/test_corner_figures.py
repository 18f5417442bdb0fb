"""Tests of the per-corner table of a sign-off run's values"""

import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import corner_figures

CASE = ROOT / "tests/cases/corner_values.csv"


def values():
    with open(CASE) as handle:
        return list(csv.DictReader(handle))


def test_least_and_greatest_at_each_corner():
    rows = {(row["row"], row["corner"]): row for row in corner_figures.corner_rows(values())}
    assert (rows["vout_accuracy", "tt"]["least"], rows["vout_accuracy", "tt"]["greatest"]) == ("-0.78", "0.75")
    assert (rows["vout_accuracy", "ss_cold"]["least"], rows["vout_accuracy", "ss_cold"]["greatest"]) == ("-2.11", "1")
    assert (rows["phase_margin", "tt"]["least"], rows["phase_margin", "tt"]["greatest"]) == ("49.6", "89.8")
    assert rows["ea_tail_headroom", "ss_cold"]["netlist"] == "configured"


def test_rows_keep_the_run_order_and_corners_their_order():
    rows = corner_figures.corner_rows(values())
    assert [(row["row"], row["corner"]) for row in rows] == [
        ("vout_accuracy", "tt"), ("vout_accuracy", "ss_cold"), ("phase_margin", "tt"), ("phase_margin", "ff_hot"),
        ("ea_tail_headroom", "ss_cold")]


def test_a_value_that_is_no_number_fails():
    bad = values()
    bad[2]["value"] = "n/a"
    with pytest.raises(ValueError):
        corner_figures.corner_rows(bad)


def test_missing_or_garbled_file_fails(tmp_path):
    script = ROOT / "scripts/corner_figures.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.csv"), "--run", "x",
                              "--out", str(tmp_path / "out.csv")], capture_output=True, text=True)
    assert missing.returncode != 0 and not (tmp_path / "out.csv").exists()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name,number\nphase_margin,45\n")
    done = subprocess.run([sys.executable, str(script), str(garbled), "--run", "x", "--out", str(tmp_path / "out.csv")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.csv").exists()
