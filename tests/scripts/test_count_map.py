"""Tests of the sense count map"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import count_map
from sim_lines import spice_number

FIGURES = {"count": 2.0, "mode": 1.0, "decision_us": 3.2537, "sense_cycles": 2.9998}


def row():
    return {"corner": "tt", "cout": "1n", "seed": ""}


# count from the length of SENSE

def test_comparator_exit_drops_the_last_edge():
    assert count_map.latched_count(2.9998, 1, 80) == 2
    assert count_map.latched_count(6.0003, 2, 80) == 5


def test_saturated_count_keeps_every_edge():
    assert count_map.latched_count(80.0, 0, 80) == 80
    assert count_map.latched_count(80.0, 2, 80) == 79


def test_mode_zero_before_saturation_fails():
    with pytest.raises(ValueError):
        count_map.latched_count(40.0, 0, 80)


def test_length_off_the_clock_fails():
    with pytest.raises(ValueError):
        count_map.latched_count(2.5, 1, 80)
    with pytest.raises(ValueError):
        count_map.latched_count(81.0, 0, 80)


def test_mode_follows_thresholds_on_both_sides():
    assert [count_map.expected_mode(count, 5, 80) for count in (4, 5, 79, 80)] == [1, 2, 2, 0]


def test_thresholds_from_rtl():
    assert count_map.thresholds("    parameter int T1 = 6,\n    parameter int T2 = 55,\n") == (6, 55)
    t1, t2 = count_map.thresholds((ROOT / "rtl/ldo_ctrl.sv").read_text())
    assert 1 <= t1 < t2 <= 80
    with pytest.raises(ValueError):
        count_map.thresholds("parameter int T1 = 5,\n")


# rows from the figures

def test_row_takes_the_figures():
    filled = count_map.checked_row(row(), dict(FIGURES), 5, 80)
    assert (filled["count"], filled["mode"], filled["decision_us"]) == (2, 1, "3.254")
    assert "note" not in filled


def test_doubled_clock_period_is_caught():
    assert "note" in count_map.checked_row(row(), {**FIGURES, "sense_cycles": 6.0}, 5, 80)


def test_deck_count_one_off_is_caught():
    assert "deck printed" in count_map.checked_row(row(), {**FIGURES, "count": 3.0}, 5, 80)["note"]


def test_missing_figure_is_caught():
    figures = dict(FIGURES)
    del figures["sense_cycles"]
    assert "no sense_cycles" in count_map.checked_row(row(), figures, 5, 80)["note"]


def test_nominal_lines():
    stdout = ("sense_count tt cout=1n vsel=1.0: count=2, mode=1, decision_us=3.2535, sense_cycles=2.9998\n"
              "sense_count tt cout=470n vsel=1.0: ngspice: Error: timestep too small\n"
              "sense_count ff_hot cout=10u vsel=1.0: count=80, mode=0, decision_us=22.5, sense_cycles=80\n")
    rows = count_map.nominal_rows(stdout, "tt", ["1n", "470n", "10u"], 5, 80)
    assert rows[0]["count"] == 2 and "note" not in rows[0]
    assert rows[1]["note"].startswith("no value")
    assert rows[2]["note"] == "no result line"


def test_garbled_line_is_caught():
    stdout = "sense_count tt cout=1n vsel=1.0: count=two, mode=1\n"
    assert count_map.nominal_rows(stdout, "tt", ["1n"], 5, 80)[0]["note"].startswith("no value")


# seeded runs from their logs

def seeded_folder(tmp_path, counts, broken=None):
    for seed, count in enumerate(counts, start=1):
        folder = tmp_path / "spec" / "sense_count" / f"tt_cout_1n_vsel_1.0_sample_{seed}"
        folder.mkdir(parents=True)
        text = f"count = {count}\nmode = 1\ndecision_us = 3.25\nsense_cycles = {count + 1}.0002\n"
        if seed == broken:
            text = "Error: no such vector latch_t\n"
        (folder / "run.log").write_text(text)
    return tmp_path


def test_seeded_rows(monkeypatch, tmp_path):
    monkeypatch.setattr(count_map, "SAMPLES", 3)
    folder = seeded_folder(tmp_path, [2, 3, 2])
    summary = "sense_count tt cout=1n vsel=1.0 mismatch: count=2..3, mode=1\n"
    rows = count_map.sampled_rows(summary, folder, "tt", "1n", 5, 80)
    assert [(row["seed"], row["count"]) for row in rows] == [(1, 2), (2, 3), (3, 2)]


def test_seed_range_against_summary(monkeypatch, tmp_path):
    monkeypatch.setattr(count_map, "SAMPLES", 3)
    folder = seeded_folder(tmp_path, [2, 3, 2])
    summary = "sense_count tt cout=1n vsel=1.0 mismatch: count=2, mode=1\n"
    assert all("note" in row for row in count_map.sampled_rows(summary, folder, "tt", "1n", 5, 80))


def test_failed_or_missing_seed(monkeypatch, tmp_path):
    monkeypatch.setattr(count_map, "SAMPLES", 4)
    folder = seeded_folder(tmp_path, [2, 2, 2], broken=2)
    summary = "sense_count tt cout=1n vsel=1.0 mismatch: count=2, mode=1\n"
    rows = count_map.sampled_rows(summary, folder, "tt", "1n", 5, 80)
    assert "note" not in rows[0] and rows[1]["note"].startswith("run failed") and "0 run logs" in rows[3]["note"]


def test_one_failed_seed_keeps_the_others(monkeypatch, tmp_path):
    monkeypatch.setattr(count_map, "SAMPLES", 3)
    folder = seeded_folder(tmp_path, [2, 2, 3], broken=3)
    (folder / "spec/sense_count/tt_cout_1n_vsel_1.0_sample_3/run.log").write_text(
        "count = 3\ndoAnalyses: TRAN:  Timestep too small; time = 4.4e-06\n")
    summary = "sense_count tt cout=1n vsel=1.0 mismatch: 1 of 3 runs failed: ngspice: Timestep too small\n"
    rows = count_map.sampled_rows(summary, folder, "tt", "1n", 5, 80)
    assert [row.get("count") for row in rows] == [2, 2, None] and rows[2]["note"].startswith("run failed")


def test_no_summary_line(monkeypatch, tmp_path):
    monkeypatch.setattr(count_map, "SAMPLES", 2)
    folder = seeded_folder(tmp_path, [2, 2])
    assert all(row["note"] == "no value: no result line" for row in count_map.sampled_rows("", folder, "tt", "1n", 5, 80))


# the controller's own count, in Icarus

BENCH = """
`timescale 1ns/1ps
module tb;
    logic clk = 0, rst_n = 0, cmp = 0;
    logic cmp_en, dis, sense_en, loop_en, boost, hi, miller_en, ff_en, miller_clr, miller_short, minp_hi;
    logic ss_done, ready;
    logic [1:0] mode;
    real trip, sense_on, sense_off;
    integer latched = -1;
    ldo_ctrl dut (.*);
    always #125 clk = !clk;
    always @(negedge clk) if (dut.state == 3'b011) latched = dut.count;
    initial begin
        if (!$value$plusargs("trip=%f", trip)) $fatal(1, "no trip");
        #2000 rst_n = 1;
        @(posedge sense_en) sense_on = $realtime;
        #(trip) cmp = 1;
    end
    initial begin
        @(posedge sense_en);
        @(negedge sense_en) sense_off = $realtime;
        @(posedge loop_en) #50;
        $display("sense_cycles=%0.4f mode=%0d count=%0d", (sense_off - sense_on) / 250.0, mode, latched);
        $finish;
    end
endmodule
"""


def test_count_matches_rtl(tmp_path):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    (tmp_path / "tb.sv").write_text(BENCH)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), "-s", "tb", str(ROOT / "rtl/ldo_ctrl.sv"),
                    str(tmp_path / "tb.sv"), str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")],
                   capture_output=True, text=True)
    assert image.exists(), "the controller's RTL did not compile"

    t1, t2 = count_map.thresholds((ROOT / "rtl/ldo_ctrl.sv").read_text())
    # trips near every edge, and across the edge where the count saturates
    trips = [step * 250 + offset for step in range(0, 82, 3) for offset in (3, 247)] + [19510, 19740, 19760]
    print(f"test_count_map: {len(trips)} comparator trips against the RTL")
    for trip in trips:
        done = subprocess.run(["vvp", "-n", str(image), f"+trip={trip}"], capture_output=True, text=True, check=True)
        line = next(line for line in done.stdout.splitlines() if line.startswith("sense_cycles="))
        figures = dict(word.split("=") for word in line.split())
        count = count_map.latched_count(float(figures["sense_cycles"]), int(figures["mode"]), t2)
        # The comparator is sampled at the first edge after the trip and seen two edges later.
        assert count == int(figures["count"]) == min(math.ceil(trip / 250) + 1, t2), line
        assert int(figures["mode"]) == count_map.expected_mode(count, t1, t2)


def test_table_order_and_header(tmp_path):
    rows = [{"corner": "tt", "cout": "470n", "seed": "", "count": 80, "mode": 0},
            {"corner": "tt", "cout": "1n", "seed": 2, "count": 2, "mode": 1},
            {"corner": "tt", "cout": "1n", "seed": "", "count": 2, "mode": 1},
            {"corner": "ss_cold", "cout": "1n", "seed": "", "note": "no result line"}]
    path = tmp_path / "map.csv"
    count_map.write_table(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by scripts/count_map.py (make count-map)") and "tt, ss_cold" in lines[0]
    assert lines[1] == "corner,cout,seed,count,mode,decision_us,target,note"
    assert [line.split(",")[:3] for line in lines[2:]] == [["tt", "1n", ""], ["tt", "470n", ""], ["tt", "1n", "2"],
                                                            ["ss_cold", "1n", ""]]


def test_seeds_go_near_the_thresholds_and_to_the_first_saturated():
    counts = {"1n": 2, "15n": 4, "22n": 6, "33n": 8, "47n": 11, "220n": 53, "330n": 55, "470n": 55}
    rows = [{"corner": "tt", "cout": cout, "seed": "", "count": count} for cout, count in counts.items()]
    rows += [{"corner": "ss_cold", "cout": "47n", "seed": "", "count": 6}]
    assert count_map.seeded(rows, list(counts), 6, 55) == ["15n", "22n", "33n", "220n", "330n"]


def test_seeds_need_every_nominal_count():
    rows = [{"corner": "tt", "cout": "1n", "seed": "", "count": 2}, {"corner": "tt", "cout": "15n", "seed": "", "count": ""}]
    with pytest.raises(SystemExit):
        count_map.seeded(rows, ["1n", "15n"], 6, 55)


# capacitors on either side of each threshold

COUNTS_TT = {1e-9: 2, 15e-9: 4, 22e-9: 6, 33e-9: 8, 100e-9: 21, 150e-9: 27, 220e-9: 27}


def test_edge_bracket_gives_the_known_neighbours():
    print("count_map: 100 nF counts 21 and 150 nF saturates at 27, so 26 lies between them")
    assert count_map.edge_bracket(COUNTS_TT, 26, 27) == (100e-9, 150e-9, None)
    assert count_map.edge_bracket(COUNTS_TT, 5, 27) == (15e-9, 22e-9, None)


def test_edge_bracket_takes_a_capacitor_that_counts_the_target():
    assert count_map.edge_bracket(COUNTS_TT, 6, 27) == (None, None, 22e-9)


def test_edge_bracket_at_saturation_takes_the_smallest_saturated():
    assert count_map.edge_bracket(COUNTS_TT, 27, 27) == (100e-9, 150e-9, None)


def test_edge_bracket_needs_counts_on_both_sides():
    with pytest.raises(ValueError):
        count_map.edge_bracket(COUNTS_TT, 40, 80)
    with pytest.raises(ValueError):
        count_map.edge_bracket({1e-9: 2}, 1, 27)


def test_edge_targets_straddle_each_threshold():
    assert count_map.edge_targets(6, 27) == [5, 6, 26, 27]


def fake_counts(law):
    """A run_task stand-in whose count follows law(farads), and the list of capacitors it was asked for."""
    asked = []

    def task(config, job, t1, t2, jobs=1):
        cout = job[1][0]
        asked.append(cout)
        return [{"corner": job[0], "cout": cout, "seed": "", "count": law(spice_number(cout)), "mode": 2}]
    return task, asked


def tt_rows():
    return [{"corner": "tt", "cout": cout, "seed": "", "count": count}
            for cout, count in {"1n": 2, "15n": 4, "22n": 6, "33n": 8, "100n": 21, "150n": 27, "220n": 27}.items()]


def test_edge_run_halves_the_gap_until_it_hits(monkeypatch):
    task, asked = fake_counts(lambda farads: min(27, int(farads / 5e-9) + 1))
    monkeypatch.setattr(count_map, "run_task", task)
    monkeypatch.setattr(count_map, "edge_targets", lambda t1, t2: [26])
    found = count_map.corner_edges(None, "tt", tt_rows(), 6, 27)
    assert asked[0] == "125n"
    assert found[0]["target"] == 26 and found[0]["count"] == 26 and "note" not in found[0]


def test_edge_run_that_never_hits_says_so(monkeypatch):
    task, asked = fake_counts(lambda farads: 25 if farads < 140e-9 else 27)
    monkeypatch.setattr(count_map, "run_task", task)
    monkeypatch.setattr(count_map, "edge_targets", lambda t1, t2: [26])
    found = count_map.corner_edges(None, "tt", tt_rows(), 6, 27)
    assert len(asked) == count_map.EDGE_RUNS
    assert "no capacitor counting 26" in found[0]["note"]


def test_saturation_edge_is_the_smallest_saturated(monkeypatch):
    task, asked = fake_counts(lambda farads: 27 if farads >= 130e-9 else 25)
    monkeypatch.setattr(count_map, "run_task", task)
    monkeypatch.setattr(count_map, "edge_targets", lambda t1, t2: [27])
    found = count_map.corner_edges(None, "tt", tt_rows(), 6, 27)
    assert spice_number(found[0]["cout"]) < 150e-9 and found[0]["count"] == 27 and "note" not in found[0]
