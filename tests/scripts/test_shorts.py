"""Output shorts in each mode"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import shorts

FIGURES = {"supply_short_ma": 24.3, "vout_short_mv": 2.4, "iout_short_ma": 24.2, "iout_peak_ma": 48.0,
           "recover_us": 20.3, "recover_bound_us": 53.7, "overshoot_mv": 1.3, "end_error_pct": 0.2}


def test_window_follows_the_capacitor():
    print("shorts: 4.7 uF at 15 mA takes 282 us, so its window is longer than the 100 us floor")
    assert shorts.window("1n") == "100u"
    assert shorts.window("4.7u") == f"{round(1.5 * (4.7e-6 * 0.9 / 15e-3 + 50e-6) * 1e6, -1):g}u"


def test_a_good_short_has_nothing_to_notice():
    assert shorts.judged(dict(FIGURES)) == ""


@pytest.mark.parametrize("change, words", [({"supply_short_ma": 41.0}, "supply over"),
                                           ({"end_error_pct": -12.0}, "not back"),
                                           ({"recover_us": 60.0}, "after the bound"),
                                           ({"overshoot_mv": 40.0}, "4% window above")])
def test_each_miss_is_named(change, words):
    assert words in shorts.judged({**FIGURES, **change})


def test_missing_figure_has_no_value(monkeypatch):
    class Done:
        stdout = "short tt cout=1n rshort=0.1 short_mode=1: supply_short_ma=24\n"
        stderr = ""

    monkeypatch.setattr(shorts.signoff_runs, "simulate", lambda *args, **kwargs: Done())
    row = shorts.run_case("x.toml", "tt", 1, "1n", "0.1")
    assert row["note"].startswith("no value")


def test_figures_are_taken(monkeypatch):
    class Done:
        stdout = "short tt cout=1n rshort=0.1 short_mode=1: " + ", ".join(f"{k}={v}" for k, v in FIGURES.items()) + "\n"
        stderr = ""

    monkeypatch.setattr(shorts.signoff_runs, "simulate", lambda *args, **kwargs: Done())
    row = shorts.run_case("x.toml", "tt", 1, "1n", "0.1")
    assert row["supply_short_ma"] == 24.3 and row["note"] == ""
