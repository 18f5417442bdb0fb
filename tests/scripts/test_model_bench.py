"""Tests of the model bench's measurements"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench
import model_fit

ENV = {"vdd": 1.2, "vref": 0.7, "fclk": 4e6}


# Feed-forward cell: 275 uS, 0.9 us, 37 uA sourced and 34 uA sunk in the synthetic trace

def test_feed_forward_steps_give_their_known_answer():
    found = model_bench.ffgm_parameters(CASES / "model_ffgm_steps.txt")
    assert found["ff_gm"] == pytest.approx(275e-6, rel=0.03)
    assert found["ff_tau"] == pytest.approx(0.9e-6, rel=0.05)
    assert found["ff_source"] == pytest.approx(37e-6, rel=0.06)
    assert found["ff_sink"] == pytest.approx(34e-6, rel=0.06)


def test_feed_forward_with_its_sign_swapped_fails(tmp_path):
    swapped = tmp_path / "swapped.txt"
    rows = model_bench.wrdata_columns(CASES / "model_ffgm_steps.txt")
    swapped.write_text("".join(f"{time:.8e} {-current:.8e}\n" for time, current in rows))
    with pytest.raises(model_bench.BenchError, match="must be negative"):
        model_bench.ffgm_parameters(swapped)


def test_feed_forward_with_its_edges_swapped_fails(tmp_path):
    swapped = tmp_path / "swapped.txt"
    rows = model_bench.wrdata_columns(CASES / "model_ffgm_steps.txt")
    shifted = {round(time * 1e9): current for time, current in rows}
    # Move the small up step (at 11 us) in place of the small down step (at 5 us)
    text = ""
    for time, current in rows:
        nanoseconds = round(time * 1e9)
        if 4800 <= nanoseconds < 8000:
            current = shifted[nanoseconds + 6000]
        text += f"{time:.8e} {current:.8e}\n"
    swapped.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.ffgm_parameters(swapped)


def test_garbled_trace_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1e-7\n1e-8 nan\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.wrdata_columns(garbled)
    garbled.write_text("0.0 1e-7 3\n")
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.wrdata_columns(garbled)


# Other blocks, each from figures of a known answer

def test_comparator_threshold_and_delay_from_two_ramps():
    threshold, delay = 0.050, 15e-9
    values = {"trip_slow": threshold + 50e3 * delay, "trip_fast": threshold + 1e6 * delay, "source_000": 0.98e-3,
              "source_040": 0.979e-3, "dis_090": -2.0e-3, "dis_030": -1.2e-3, "dis_010": -0.5e-3,
              "hold_002": -1.5e-3, "valid": 110e-9}
    found = model_bench.sense_parameters(values)
    assert found["cmp_threshold"] == pytest.approx(threshold, rel=1e-6)
    assert found["cmp_delay"] == pytest.approx(delay, rel=1e-6)
    assert found["sense_slope"] == pytest.approx(-1e-6 / 0.04, rel=1e-6)
    assert found["dis_current"] * math.tanh(0.1 / found["dis_knee"]) == pytest.approx(0.5e-3, rel=1e-3)
    values["source_000"] = -0.98e-3
    with pytest.raises(model_bench.BenchError):
        model_bench.sense_parameters(values)


def test_soft_start_recovers_its_rate_knee_and_delay():
    rate, knee, delay, vref = 30e3, 0.03, 0.4e-6, 0.7

    def time_to(level):
        def distance(left):
            return left + knee * math.log(-math.expm1(-left / knee))
        return delay + (distance(vref) - distance(vref - level)) / rate

    found = model_bench.softstart_parameters({"t10": time_to(0.07), "t50": time_to(0.35), "t95": time_to(0.665)}, vref)
    assert found["ss_rate"] == pytest.approx(rate, rel=1e-3)
    assert found["ss_knee"] == pytest.approx(knee, rel=1e-2)
    assert found["ss_delay"] == pytest.approx(delay, rel=1e-2)


def test_lag_lead_beside_the_cells_own_admittance():
    resistance, capacitance, conductance, own = 9.4e3, 28e-12, 0.3e-6, 1.1e-12
    lines = ""
    for frequency in (1e2, 1e7):
        admittance = (conductance + 2j * math.pi * frequency * own
                      + model_bench.branch_admittance(resistance, capacitance, frequency))
        lines += f"ffgm_y {frequency:g} {admittance.real:.9g} {admittance.imag:.9g}\n"
    found = model_bench.lag_parameters(lines)
    assert found["lag_r"] == pytest.approx(resistance, rel=1e-3)
    assert found["lag_c"] == pytest.approx(capacitance, rel=1e-3)


def test_pass_fit_returns_the_equation_it_was_made_from():
    known = [0.42, 0.033, 0.18, 0.27, 0.68, 0.054, 1.9, 0.26, 0.033]
    points = [(vsg / 100, vsd, model_fit.pass_current(known, vsg / 100, vsd))
              for vsd in (0.02, 0.1, 0.3, 0.6, 1.1) for vsg in range(30, 121, 5)]
    values, rms = model_bench.fit_pass(points)
    assert rms < 0.01
    for vsg, vsd in ((0.4, 0.3), (0.65, 0.3), (1.2, 1.1)):
        fitted = model_fit.pass_current([values[name] for name in model_fit.PASS_NAMES], vsg, vsd)
        assert fitted == pytest.approx(model_fit.pass_current(known, vsg, vsd), rel=0.02)


# Figures

def test_error_is_absolute_for_the_model_above_and_below():
    assert model_bench.agreement(40.0, 36.8) == pytest.approx(100 * 3.2 / 36.8)
    assert model_bench.agreement(33.6, 36.8) == pytest.approx(100 * 3.2 / 36.8)
    assert model_bench.agreement(73.6, 36.8) == pytest.approx(100.0)


@pytest.mark.parametrize("model_mv, transistor_mv", [(None, 36.8), (30.0, float("nan")), (30.0, 0.0), (30.0, -5.0)])
def test_error_without_both_undershoots_fails(model_mv, transistor_mv):
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement(model_mv, transistor_mv)


def test_transistor_log_gives_its_undershoot():
    output = (CASES / "model_loadstep.log").read_text()
    assert model_bench.transistor_undershoot(output) == pytest.approx(36.844)


@pytest.mark.parametrize("replace", ["undershoot_mv = 36.844|undershoot_mv = nan",
                                     "undershoot_mv = 36.844|undershoot = 36.844",
                                     "undershoot_mv = 36.844|undershoot_mv = 3x.8",
                                     "undershoot_mv = 36.844|undershoot_mv = -36.844"])
def test_transistor_log_without_a_figure_fails(replace):
    old, new = replace.split("|")
    output = (CASES / "model_loadstep.log").read_text().replace(old, new)
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_undershoot(output)


@pytest.mark.parametrize("output, returncode", [
    ("count = 27\nmode = 0\n", 0),
    ("count = 27\nmode = 0\nsettle_us = nan\n", 0),
    ("count = 27\nmode = 0\nsettle_us = 57.8\n", 1),
    ("FATAL: ldo_model: parameter pass_vt missing from p.txt\nmode = 0\nsettle_us = 57.8\n", 0)])
def test_model_run_without_its_figures_fails(output, returncode):
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures(output, returncode)


def test_block_output_lines_must_be_complete():
    assert model_bench.named("divider ratio_09 0.7778\n", "divider") == {"ratio_09": 0.7778}
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.tagged("miller 1e4 9926.24\n", "miller", 3)
    with pytest.raises(model_bench.BenchError, match="no miller"):
        model_bench.tagged("Error: no such vector\n", "miller", 3)


# The testbench's own measurements, on a stand-in core of known output

@pytest.fixture(scope="module")
def stub_image(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("stub"), CASES / "model_stub.sv")


def test_settling_is_the_last_exit_from_the_band(stub_image, tmp_path):
    params = tmp_path / "unused.txt"
    params.write_text("")
    figures = model_bench.run_model(stub_image, params, ENV, "startup", 4.7e-6, stop_us=120)
    assert figures["settle_us"] == pytest.approx(figures["decision_us"] + 40.0, abs=0.01)


def test_undershoot_is_measured_below_the_level_before_the_step(stub_image, tmp_path):
    params = tmp_path / "unused.txt"
    params.write_text("")
    figures = model_bench.run_model(stub_image, params, ENV, "loadstep", 100e-9, load=0.1e-3)
    assert figures["mode"] == 2
    assert figures["undershoot_mv"] == pytest.approx(40.0, abs=0.05)


# The model itself refuses a parameter file with a name missing, unknown or garbled

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("change", ["drop pass_vt", "add pass_spare 1.0", "garble hold_r"])
def test_model_stops_on_a_bad_parameter_file(model_image, tmp_path, change):
    lines = (CASES / "model_params_tt.txt").read_text().splitlines()
    action, name, *value = change.split()
    if action == "drop":
        lines = [line for line in lines if not line.startswith(name + " ")]
    elif action == "add":
        lines.append(f"{name} {value[0]}")
    else:
        lines = [f"{name} 2.3e-x" if line.startswith(name + " ") else line for line in lines]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError, match=name):
        model_bench.run_model(model_image, params, ENV, "startup", 1e-9, stop_us=5)
