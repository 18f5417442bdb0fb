"""Tests of the phase-margin sweep's result parser"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import pm_sweep


def test_reads_conditions_and_figures():
    corner, conditions, figures = pm_sweep.parse_line(
        "stb tt cout=1e-07 iload=0.01 vsel=1.0 sweep_mode=2: pm_deg=52.5, ugf_hz=3.1e+05, dc_gain_db=57.7..57.9")
    assert corner == "tt"
    assert conditions == {"cout": "1e-07", "iload": "0.01", "vsel": "1.0", "sweep_mode": "2"}
    assert figures == {"pm_deg": 52.5, "ugf_hz": 310000.0, "dc_gain_db": 57.7}


def test_range_keeps_least_in_either_order():
    assert pm_sweep.parse_line("stb tt cout=1e-09: pm_deg=61..48")[2]["pm_deg"] == 48.0
    assert pm_sweep.parse_line("stb tt cout=1e-09: pm_deg=48..61")[2]["pm_deg"] == 48.0


def test_ignores_other_lines():
    assert pm_sweep.parse_line("Not a sign-off. Configured netlists; runs in build/x") is None
    assert pm_sweep.parse_line("dcreg tt: error_pct=1.0") is None


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        pm_sweep.parse_line("stb tt cout=1e-09: pm_deg=nan?")


def test_spice_numbers():
    assert pm_sweep.spice_number("2.2u") == pytest.approx(2.2e-6)
    assert pm_sweep.spice_number("10m") == pytest.approx(0.01)
    assert pm_sweep.spice_number("1e-09") == pytest.approx(1e-9)
    assert pm_sweep.spice_number("4.7") == pytest.approx(4.7)
    assert pm_sweep.spice_number("1meg") == pytest.approx(1e6)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        pm_sweep.spice_number("1x")
    with pytest.raises(ValueError):
        pm_sweep.spice_number("")


def sweep_rows(margins):
    """Sweep rows from {(mode, cout): margin} at tt, one load and setting each."""
    return [{"corner": "tt", "mode": mode, "cout": cout, "pm_deg": margin} for (mode, cout), margin in margins.items()]


# three capacitors counting 2, 6 and 80; Miller good only at the first, none only at the last
SWEEPS = sweep_rows({(1, "1n"): 60, (2, "1n"): 10, (0, "1n"): -20,
                     (1, "22n"): 30, (2, "22n"): 50, (0, "22n"): 5,
                     (1, "4.7u"): 20, (2, "4.7u"): 40, (0, "4.7u"): 70})
COUNTS = [{"corner": "tt", "cout": "1n", "count": "2"}, {"corner": "tt", "cout": "22n", "count": "6"},
          {"corner": "tt", "cout": "4.7u", "count": "80"}]


def test_band_rows_select_mode_by_count(monkeypatch):
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "22n", "4.7u"])
    rows = pm_sweep.band_rows(SWEEPS, COUNTS, 5, 80, ["tt"])
    assert [(row["cout"], row["mode"], row["pm_min_deg"]) for row in rows] == [
        ("1n", "1", "60.0"), ("22n", "2", "50.0"), ("4.7u", "0", "70.0")]


def test_band_rows_take_both_modes_over_a_count_range(monkeypatch):
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "22n", "4.7u"])
    counts = COUNTS + [{"corner": "tt", "cout": "22n", "count": "4"}]
    row = pm_sweep.band_rows(SWEEPS, counts, 5, 80, ["tt"])[1]
    assert (row["count"], row["mode"], row["pm_min_deg"]) == ("4-6", "1/2", "30.0")


def test_band_rows_without_a_count_give_no_margin(monkeypatch):
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "22n", "4.7u"])
    row = pm_sweep.band_rows(SWEEPS, COUNTS[:2], 5, 80, ["tt"])[2]
    assert row["pm_min_deg"] == "" and row["note"]


def test_ranking_puts_the_thresholds_that_split_the_counts_first(monkeypatch):
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "22n", "4.7u"])
    worst, short, t1, t2 = pm_sweep.ranked_thresholds(SWEEPS, COUNTS, ["tt"], t2_max=80)[0]
    assert worst == 50.0 and short == 0
    assert 3 <= t1 <= 6 and t2 == 80
    # the worst of all: every capacitor in feed-forward or none where it is weakest
    assert pm_sweep.ranked_thresholds(SWEEPS, COUNTS, ["tt"], t2_max=80)[-1][0] == -20.0


class Done:
    """A finished `signoff sim` with one timed-out run and one with a value."""
    stdout = ("stb ss_cold cout=1n iload=1m sweep_mode=2.0 vsel=0.0: ngspice timed out; see build/x/run.log\n"
              "stb ss_cold cout=2.2n iload=1m sweep_mode=2.0 vsel=0.0: pm_deg=55.1, ugf_hz=1e5\n")
    stderr = ""


def test_a_run_without_a_value_is_recorded_as_such(monkeypatch):
    monkeypatch.setattr(pm_sweep.signoff_runs, "simulate", lambda *args, **kwargs: Done())
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "2.2n"])
    monkeypatch.setattr(pm_sweep, "LOADS", ["1m"])
    monkeypatch.setattr(pm_sweep, "SETTINGS", ["0"])
    rows = pm_sweep.sweep("config", "ss_cold", 2, 1, "folder")
    assert rows[0]["pm_deg"] is None and rows[0]["note"].startswith("no value: ngspice timed out")
    assert rows[1]["pm_deg"] == 55.1 and rows[1]["note"] == ""


def test_a_missing_result_line_fails(monkeypatch):
    monkeypatch.setattr(pm_sweep.signoff_runs, "simulate", lambda *args, **kwargs: Done())
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "2.2n", "3.3n"])
    monkeypatch.setattr(pm_sweep, "LOADS", ["1m"])
    monkeypatch.setattr(pm_sweep, "SETTINGS", ["0"])
    with pytest.raises(SystemExit):
        pm_sweep.sweep("config", "ss_cold", 2, 1, "folder")


def test_band_rows_skip_a_point_without_a_value(monkeypatch):
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "22n", "4.7u"])
    sweeps = SWEEPS + [{"corner": "tt", "mode": 2, "cout": "22n", "pm_deg": ""}]
    assert pm_sweep.band_rows(sweeps, COUNTS, 5, 80, ["tt"])[1]["pm_min_deg"] == "50.0"
    # a capacitor whose selected mode has no value at all gives no margin
    sweeps = [row for row in SWEEPS if (row["mode"], row["cout"]) != (2, "22n")]
    sweeps.append({"corner": "tt", "mode": 2, "cout": "22n", "pm_deg": ""})
    row = pm_sweep.band_rows(sweeps, COUNTS, 5, 80, ["tt"])[1]
    assert row["pm_min_deg"] == "" and row["note"]


def recorded_table(path, modes, header="# generated for a test"):
    """A sweep table with every capacitor, load and setting of the given modes, 50 deg each."""
    lines = [header, "mode,cout,iload,vsel,pm_deg,ugf_hz,note"]
    for mode in modes:
        for cout in pm_sweep.CAPACITORS:
            for load in pm_sweep.LOADS:
                for setting in pm_sweep.SETTINGS:
                    lines.append(f"{mode},{pm_sweep.spice_number(cout)},{pm_sweep.spice_number(load)},"
                                 f"{pm_sweep.spice_number(setting)},50.0,1e5,")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_modes_keep_the_other_modes_rows(tmp_path):
    table = recorded_table(tmp_path / "pm_sweep_tt.csv", [1, 2, 0])
    rows, header = pm_sweep.kept_rows(table, [0, 2])
    assert {row["mode"] for row in rows} == {1}
    assert len(rows) == len(pm_sweep.CAPACITORS) * len(pm_sweep.LOADS) * len(pm_sweep.SETTINGS)
    assert rows[0]["pm_deg"] == 50.0
    assert header == "generated for a test"


def test_modes_without_a_table_fail(tmp_path):
    with pytest.raises(SystemExit):
        pm_sweep.kept_rows(tmp_path / "pm_sweep_tt.csv", [0])


def test_modes_with_a_short_table_fail(tmp_path):
    table = recorded_table(tmp_path / "pm_sweep_tt.csv", [0])
    with pytest.raises(SystemExit):
        pm_sweep.kept_rows(table, [0])


def test_band_rows_add_the_threshold_capacitors(monkeypatch):
    print("pm_sweep: a capacitor of the count map off the E6 steps joins the band table in order")
    monkeypatch.setattr(pm_sweep, "CAPACITORS", ["1n", "22n", "4.7u"])
    sweeps = SWEEPS + sweep_rows({(1, "24.5n"): 47, (2, "24.5n"): 44, (0, "24.5n"): 1})
    counts = COUNTS + [{"corner": "tt", "cout": "24.5n", "count": "6", "target": "6"}]
    rows = pm_sweep.band_rows(sweeps, counts, 6, 80, ["tt"])
    assert [row["cout"] for row in rows] == ["1n", "22n", "24.5n", "4.7u"]
    assert (rows[2]["mode"], rows[2]["pm_min_deg"]) == ("2", "44.0")


def test_edge_capacitors_of_one_corner():
    counts = COUNTS + [{"corner": "tt", "cout": "24.5n", "count": "6", "target": "6"},
                       {"corner": "ff_hot", "cout": "130n", "count": "27", "target": "27"}]
    assert pm_sweep.edge_capacitors(counts, "tt") == ["24.5n"]
    assert pm_sweep.edge_capacitors(COUNTS, "tt") == []
