"""Tests of the datasheet curves' readers"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_curves


# band table

def test_bands_give_every_point_and_split_modes():
    points = datasheet_curves.read_bands(CASES / "datasheet_bands.csv")
    assert len(points) == 9
    assert points[1] == ("tt", pytest.approx(22e-9), (1, 2), 53.4)
    assert points[7] == ("ff_hot", pytest.approx(22e-9), (2,), 48.6)


def test_band_without_margin_fails():
    with pytest.raises(ValueError, match="row 2: no margin"):
        datasheet_curves.read_bands(CASES / "datasheet_bands_garbled.csv")


def test_mode_spans_mark_the_split_capacitor():
    points = datasheet_curves.read_bands(CASES / "datasheet_bands.csv")
    spans = datasheet_curves.mode_spans(points)
    assert [span[2] for span in spans] == [1, None, 0]
    assert spans[0][1] == pytest.approx(math.sqrt(1e-9 * 22e-9))
    assert spans[-1][1] == pytest.approx(4.7e-6)


# limits

def test_limits_of_supply_rejection_in_frequency_order():
    limits, conditions = datasheet_curves.psrr_limits((CASES / "datasheet_limits.toml").read_text())
    assert conditions == {"vdd": 1.14}
    assert [(limit[1], limit[2], limit[3], limit[4]) for limit in limits] == [
        ("dc_db", 10.0, 36.0, False), ("f100k_db", pytest.approx(1e5), 20.0, False),
        ("f1m_db", pytest.approx(1e6), 10.0, True)]
    assert datasheet_curves.phase_margin_limit((CASES / "datasheet_limits.toml").read_text()) == 45.0
    assert datasheet_curves.corner_supplies((CASES / "datasheet_limits.toml").read_text())["ff_hot"] == 1.32


def test_project_limits_read():
    text = (ROOT / "signoff" / "ldo.limits.toml").read_text()
    limits, conditions = datasheet_curves.psrr_limits(text)
    assert conditions == {"vdd": 1.14} and len(limits) == 3
    assert datasheet_curves.phase_margin_limit(text) == 45.0


def test_figure_without_frequency_fails():
    text = (CASES / "datasheet_limits_garbled.toml").read_text()
    with pytest.raises(ValueError, match="fhigh_db"):
        datasheet_curves.psrr_limits(text)
    with pytest.raises(ValueError, match="no corner ss_cold, ff_hot"):
        datasheet_curves.corner_supplies(text)


def test_rows_at_other_conditions_fail():
    text = (CASES / "datasheet_limits.toml").read_text().replace('"psrr.f100k_db"\nmin = 20.0\nat = {vdd = 1.14}',
                                                                 '"psrr.f100k_db"\nmin = 20.0\nat = {vdd = 1.32}')
    with pytest.raises(ValueError, match="other conditions"):
        datasheet_curves.psrr_limits(text)


# supply-rejection sweep

def test_sweep_reads_and_decimates():
    sweep = datasheet_curves.read_trace(CASES / "datasheet_psrr_sweep.txt", ["frequency", "rejection"])
    assert len(sweep["frequency"]) == 41 and sweep["rejection"][0] == pytest.approx(39.995177)
    points = datasheet_curves.decimate(sweep["frequency"], sweep["rejection"], 5)
    assert [round(point[0], 1) for point in points] == [10.0, 15.8, 25.1, 39.8, 63.1, 100.0, 158.5, 251.2, 398.1,
                                                       631.0, 1000.0]
    assert points[-1][1] == pytest.approx(40 - 10 * math.log10(1 + (1000 / 300) ** 2))


def test_sweep_with_nan_fails():
    with pytest.raises(ValueError, match="line 11"):
        datasheet_curves.read_trace(CASES / "datasheet_psrr_garbled.txt", ["frequency", "rejection"])


def test_sweep_without_a_column_fails():
    with pytest.raises(ValueError, match="no column phase"):
        datasheet_curves.read_trace(CASES / "datasheet_psrr_sweep.txt", ["frequency", "phase"])


def test_coarse_sweep_cannot_be_decimated():
    with pytest.raises(ValueError, match="no point near"):
        datasheet_curves.decimate([10.0, 100.0, 1000.0], [1.0, 2.0, 3.0], 5)


# start-up trace

def test_startup_trace_from_release():
    data = datasheet_curves.read_trace(CASES / "datasheet_startup_trace.txt", datasheet_curves.TRACE_COLUMNS)
    trace = datasheet_curves.spice_trace(data, 1.2)
    assert trace["time"][0] == pytest.approx(-2.001e-6)
    assert trace["end"] == pytest.approx(datasheet_curves.sim_lines.spice_number(datasheet_curves.RIPPLE_START) - 2.001e-6)
    assert math.isnan(trace["mode"][0]) and trace["mode"][-1] == 1


def test_startup_trace_going_back_in_time_fails():
    with pytest.raises(ValueError, match="does not rise"):
        datasheet_curves.read_trace(CASES / "datasheet_startup_garbled.txt", datasheet_curves.TRACE_COLUMNS)


def test_reset_never_released_fails():
    data = datasheet_curves.read_trace(CASES / "datasheet_startup_trace.txt", datasheet_curves.TRACE_COLUMNS)
    data["v(rst_n)"] = [0.0] * len(data["time"])
    with pytest.raises(ValueError, match="never rises"):
        datasheet_curves.spice_trace(data, 1.2)


def test_trace_deck_keeps_the_measures():
    source = (ROOT / "benches" / "startup.sp").read_text()
    deck = datasheet_curves.trace_deck(source)
    assert deck.startswith("startup_trace: ")
    kept = [line for line in source.splitlines()[1:] if line.lstrip().startswith(("meas", "let", "echo", "tran"))]
    assert kept == [line for line in deck.splitlines()[1:] if line.lstrip().startswith(("meas", "let", "echo", "tran"))]
    assert "wrdata startup_trace.txt v(vout) v(ready) v(mode1) v(mode0) v(xdut.loop_en) v(rst_n)" in deck


def test_trace_deck_with_two_runs_fails():
    source = (ROOT / "benches" / "startup.sp").read_text().replace("tran 25n", "tran 1n 1u\ntran 25n")
    with pytest.raises(ValueError, match="2 tran lines"):
        datasheet_curves.trace_deck(source)


# result lines

def finished(stdout):
    return subprocess.CompletedProcess([], 0, stdout=stdout, stderr="")


def test_result_line_gives_figures():
    done = finished("psrr_sweep tt vdd=1.14: dc_db=37.874..37.874, f100k_db=28.6, f1m_db=21.7, worst_db=19.5, mode=2\n")
    figures = datasheet_curves.result_figures(done, "psrr_sweep", "tt", datasheet_curves.PSRR_FIGURES)
    assert figures["dc_db"] == 37.874 and figures["mode"] == 2


def test_failed_run_raises():
    done = finished("psrr_sweep tt vdd=1.14: ngspice: Error: timestep too small\n")
    with pytest.raises(ValueError, match="timestep too small"):
        datasheet_curves.result_figures(done, "psrr_sweep", "tt", datasheet_curves.PSRR_FIGURES)
    with pytest.raises(ValueError, match="no result line"):
        datasheet_curves.result_figures(finished("Not a sign-off.\n"), "psrr_sweep", "tt", ["dc_db"])


def test_missing_figure_raises():
    done = finished("psrr_sweep tt vdd=1.14: dc_db=37.9, f100k_db=28.6, mode=2\n")
    with pytest.raises(ValueError):
        datasheet_curves.result_figures(done, "psrr_sweep", "tt", datasheet_curves.PSRR_FIGURES)


def test_table_names_its_commit(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("# generated by scripts/datasheet_curves.py on commit abc1234, psrr_sweep bench\ncorner\ntt\n")
    assert datasheet_curves.run_name(table) == "abc1234"
    table.write_text("# generated by hand\ncorner\ntt\n")
    with pytest.raises(ValueError, match="does not name"):
        datasheet_curves.run_name(table)
