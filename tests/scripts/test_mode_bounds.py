"""Mode boundaries follow the thresholds in the RTL"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import mode_bounds
import startup_cases

RTL = ROOT / "rtl/ldo_ctrl.sv"
PROBES = ["1n", "10n", "15n", "20n", "22n", "100n", "190n", "200n", "265n", "270n", "330n", "4.7u"]


def moved_rtl(folder, t1, t2):
    """A copy of the controller's RTL with other thresholds."""
    text = RTL.read_text()
    text = re.sub(r"parameter int T1 = \d+", f"parameter int T1 = {t1}", text)
    text = re.sub(r"parameter int T2 = \d+", f"parameter int T2 = {t2}", text)
    path = folder / f"ldo_ctrl_{t1}_{t2}.sv"
    path.write_text(text)
    return path


def spice_modes(folder, rtl):
    """The mode that ngspice's latched_mode gives each probe capacitor, from the bounds generated for rtl."""
    bounds = folder / f"{rtl.stem}_bounds.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/mode_bounds.py"), "--rtl", str(rtl), "--out", str(bounds)],
                   check=True, capture_output=True, text=True)
    lines = [f".csparam m{index} = {{latched_mode({cout})}}" for index, cout in enumerate(PROBES)]
    lines += [".csparam t1 = {rtl_t1}", ".csparam t2 = {rtl_t2}"]
    echo = " ".join(f"$&m{index}" for index in range(len(PROBES))) + " $&t1 $&t2"
    deck = folder / f"{rtl.stem}.sp"
    deck.write_text("mode bounds probe\n" f".include {bounds}\n" + "\n".join(lines) +
                    "\nr1 1 0 1\nv1 1 0 1\n.control\nop\n" f'echo "modes = {echo}"\n.endc\n.end\n')
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    match = re.search(r"^modes = (.*)$", done.stdout, re.MULTILINE)
    assert match, done.stdout[-2000:] + done.stderr[-2000:]
    words = [int(float(word)) for word in match[1].split()]
    return {**dict(zip(PROBES, words)), "T1": words[-2], "T2": words[-1]}


def test_moving_thresholds_moves_the_bench_modes(tmp_path):
    print("mode_bounds: thresholds of the RTL and a copy with T1 = 4, T2 = 40")
    today = spice_modes(tmp_path, RTL)
    moved = spice_modes(tmp_path, moved_rtl(tmp_path, 4, 40))
    values = mode_bounds.parameters(RTL.read_text())
    for cout in PROBES:
        mode = today[cout]
        assert mode == mode_bounds.mode_for(startup_cases.sim_lines.spice_number(cout), values), cout
    assert moved["10n"] == 1 and moved["15n"] == 2 and moved["190n"] == 2 and moved["200n"] == 0
    assert (today["T1"], today["T2"]) == (values["T1"], values["T2"]) and (moved["T1"], moved["T2"]) == (4, 40)
    assert today != moved


def test_moving_t2_moves_the_reset_pulse(tmp_path):
    today = mode_bounds.parameters(RTL.read_text())
    moved = mode_bounds.parameters(moved_rtl(tmp_path, today["T1"], today["T2"] + 10).read_text())
    pulse = {case[0]: case[4].get("tpulse") for case in startup_cases.cases(today)}
    pulse_moved = {case[0]: case[4].get("tpulse") for case in startup_cases.cases(moved)}
    shift = startup_cases.sim_lines.spice_number(pulse_moved["pulse_end_600n"]) \
        - startup_cases.sim_lines.spice_number(pulse["pulse_end_600n"])
    assert shift == pytest.approx(10 * mode_bounds.CLOCK_S)
    assert pulse["pulse_sense_100n"] == pulse_moved["pulse_sense_100n"]


def test_moving_t1_moves_the_expected_modes(tmp_path):
    today = mode_bounds.parameters(RTL.read_text())
    moved = mode_bounds.parameters(moved_rtl(tmp_path, 30, today["T2"]).read_text())
    expected = {case[0]: case[5] for case in startup_cases.cases(moved)}
    assert expected["warm_100n"] == 1 and expected["reset_load_100n_ff"] == 1


def test_missing_threshold_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(RTL.read_text().replace("parameter int T2", "parameter int T_TWO"))
    with pytest.raises(ValueError):
        mode_bounds.parameters(broken.read_text())


@pytest.mark.parametrize("deck", ["benches/stb.sp", "benches/startup.sp"])
def test_benches_take_modes_from_the_rtl(deck):
    text = (ROOT / deck).read_text()
    assert ".include build/logic/mode_bounds.spice" in text
    assert "latched_mode(cout)" in text
    assert not re.search(r"cout\s*[<>]=?\s*[0-9.]+[pnu]", text), "a capacitance boundary is set by hand"
