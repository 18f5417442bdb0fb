"""Result lines of signoff sim"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import sim_lines

OUTPUT = """\
loadstep_modes tt cout=1n step_mode=1.0: undershoot_mv=61.5, overshoot_mv=48..52
loadstep_modes tt_extra cout=1n: undershoot_mv=999
loadstep_modes ss_cold cout=1n: undershoot_mv=70.25
loadstep tt cout=1n: undershoot_mv=12
loadstep_modes tt cout=15n step_mode=1.0: no value (ngspice stopped: timestep too small)
row miller_undershoot, met: 61.5 mV (at most 100) at tt
"""


def test_lines_of_one_bench_and_corner():
    print("sim_lines: two result lines of loadstep_modes at tt among others")
    found = list(sim_lines.bench_results(OUTPUT, "loadstep_modes", "tt"))
    assert len(found) == 2
    conditions, figures, _ = found[0]
    assert conditions == {"cout": "1n", "step_mode": "1.0"}
    assert figures == {"undershoot_mv": 61.5, "overshoot_mv": 48.0}


def test_line_without_figures_gives_its_text():
    _, figures, text = list(sim_lines.bench_results(OUTPUT, "loadstep_modes", "tt"))[1]
    assert figures is None
    assert "timestep too small" in text


def test_other_corner_is_not_taken():
    found = list(sim_lines.bench_results(OUTPUT, "loadstep_modes", "ss_cold"))
    assert [figures for _, figures, _ in found] == [{"undershoot_mv": 70.25}]


def test_garbled_figure_is_not_a_value():
    _, figures, text = next(sim_lines.bench_results("iq tt mode=1: iq_ua=abc\n", "iq", "tt"))
    assert figures is None and text == "iq_ua=abc"


def test_no_line_gives_nothing():
    assert list(sim_lines.bench_results("", "iq", "tt")) == []


@pytest.mark.parametrize("text, value", [("4.7u", 4.7e-6), ("-2.5m", -2.5e-3), ("1e-09", 1e-9), ("10meg", 1e7)])
def test_spice_numbers(text, value):
    assert sim_lines.spice_number(text) == pytest.approx(value)


def test_first_figures_need_every_wanted_name():
    print("sim_lines: the first line's figures, and no value where one is missing or no line is there")
    assert sim_lines.first_figures(OUTPUT, "loadstep_modes", "tt", ["undershoot_mv"])["undershoot_mv"] == 61.5
    with pytest.raises(ValueError, match="no result line"):
        sim_lines.first_figures(OUTPUT, "loadstep_modes", "ff_hot", ["undershoot_mv"])
    with pytest.raises(ValueError):
        sim_lines.first_figures(OUTPUT, "loadstep_modes", "tt", ["recover_up_us"])
