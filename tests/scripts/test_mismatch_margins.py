"""Supply rejection and phase margin under mismatch"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import mismatch_margins


def test_sample_value_reads_the_echoed_figure():
    print("mismatch_margins: a sample's log with the figure once")
    text = "dc_db               =  4.057922e+01\nf100k_db = 28.9\ndc_db = 40.5792\n"
    assert mismatch_margins.sample_value(text, "dc_db") == 40.5792


def test_sample_value_missing_or_doubled_fails():
    with pytest.raises(ValueError):
        mismatch_margins.sample_value("f100k_db = 28.9\n", "dc_db")
    with pytest.raises(ValueError):
        mismatch_margins.sample_value("dc_db = 1\ndc_db = 2\n", "dc_db")


def test_stepping_warnings_keep_the_value():
    text = "Warning: singular matrix:  check node xdut.xff.n1\nNote: Starting source stepping\ndc_db = 36.48\n"
    assert mismatch_margins.sample_value(text, "dc_db") == 36.48


def test_failed_run_is_no_value():
    with pytest.raises(ValueError):
        mismatch_margins.sample_value("doAnalyses: TRAN:  Timestep too small\npm_deg = 50\n", "pm_deg")


def test_statistics_of_a_known_spread():
    spread = mismatch_margins.statistics([44.0, 46.0, 48.0])
    assert spread["least"] == 44.0 and spread["mean"] == 46.0
    assert spread["sigma"] == pytest.approx(2.0)
    assert spread["low3"] == pytest.approx(40.0)
    assert mismatch_margins.statistics([48.0, 44.0, 46.0]) == spread


def test_statistics_need_two_samples():
    with pytest.raises(ValueError):
        mismatch_margins.statistics([45.0])


def test_rows_of_a_run(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch_margins, "FOLDER", tmp_path)
    monkeypatch.setattr(mismatch_margins, "SAMPLES", 2)

    class Done:
        stdout = "psrr ff_hot vdd=1.14: dc_db=36.25, f100k_db=29\n"
        stderr = ""

    def fake(config, bench, corner, folder, **kwargs):
        for seed, text in ((1, "dc_db = 36.5\n"), (2, "Note: Transient op started\npm_deg = 50\n")):
            log = folder / "spec" / bench / f"{corner}_vdd_1.14_sample_{seed}" / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(text)
        return Done()

    monkeypatch.setattr(mismatch_margins.signoff_runs, "simulate", fake)
    rows = mismatch_margins.run_case("x.toml", "ff_hot", "psrr", "dc_db", {"vdd": "1.14"}, 1)
    assert [(row["seed"], row["value"]) for row in rows] == [("nominal", "36.25"), (1, "36.5"), (2, "")]
    assert "run failed" in rows[2]["note"]
