#!/usr/bin/env python3
"""Real-number model of the analog core: block runs, parameters, model runs and the transistor load step"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import model_fit
import signoff_runs
import sim_lines

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "ldo_model.sv"
BENCH_SOURCES = ["model/tb_ldo_model.sv", "rtl/ldo_ctrl.sv"]
CELL_MODELS = ["verilog/sg13g2_stdcell.v", "verilog/sg13g2_udp.v"]
SOURCES = ROOT / "benches" / "lib" / "sources.spice"
LOADSTEP = ROOT / "benches" / "loadstep.sp"

# Operating points of the model's tracking tail: pass currents at 0.9 V out
VSET = 0.9
TRACK_CURRENTS = {"a": 0.1e-3, "b": 10e-3, "c": 30e-3}
LOWEST_GATE = 0.25

# Output level at which the limit is read beside the short: the lower edge of the 4% window at 0.9 V
LIMIT_EDGE = 0.864

# Drops across the pass array for its sweep
DROPS = [0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]

# Distance from the rails at which the amplifier's limits are read, and the disabled pull-up's drop
RAIL_MARGIN = 0.1
OFF_DROP = 0.3

# VOUT steps of the feed-forward cell's run, from the set level
SMALL_STEP = 0.005
LARGE_STEP = 0.3

# Model runs: the specification's large start-up and load step
LARGE_COUT = 4.7e-6
LARGE_STOP_US = 1000.0
STEP_COUT = 100e-9
STEP_FROM = 0.1e-3
STEP_TO = 10e-3
STEP_AT_US = 150.0
STEP_WINDOW_US = 25.0
RIPPLE = 0.01

LEVELS = ["low", "boost", "high", "high_boost"]
MODES = ["none", "miller", "ff"]
POINTS = ["a", "b", "c"]


def log(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


class BenchError(Exception):
    """A block run, a fit or a model run that gave no usable value."""


def corner_environment():
    """The corner and the files that signoff hands to a command bench."""
    names = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "vref": "SIGNOFF_VREF", "fclk": "SIGNOFF_FCLK",
             "folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    found = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("vdd", "vref", "fclk"):
        found[key] = float(found[key])
    found["folder"] = Path(found["folder"])
    return found


def number(text):
    """A finite float, or BenchError."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r}")
    return value


# Block runs

def write_deck(name, folder, env, fields):
    """Fill a deck of benches/model into the run folder; every @FIELD@ must be given."""
    text = (DECKS / f"{name}.sp").read_text()
    fields = {"HEADER": env["header"], "NETLIST": env["netlist"], "DIR": str(folder), "VDD": f"{env['vdd']:.6g}",
              "VREF": f"{env['vref']:.6g}", "VSET": f"{VSET:.6g}", **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise BenchError(f"{name}: no value for {', '.join(left)}")
    deck = folder / f"model_{name}.sp"
    deck.write_text(text)
    return deck


def spice_init(folder):
    """The kit's .spiceinit beside the decks, as ngspice needs it for the PSP models."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"no {source}")
    shutil.copyfile(source, folder / ".spiceinit")


def start_ngspice(deck, folder):
    """Start one deck on one thread, its output into a log beside it."""
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log_file = open(folder / f"{deck.stem}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                               env=environment)
    return process, log_file


def finish_ngspice(deck, folder, started):
    """Wait for a started deck and return its output; an error line or a non-zero exit fails it."""
    process, log_file = started
    process.wait()
    log_file.close()
    output = (folder / f"{deck.stem}.log").read_text()
    errors = [line for line in output.splitlines() if not line.startswith("Circuit:")
              and re.search(r"\berror\b|failed|aborted|too small", line, re.IGNORECASE)]
    if process.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: exit {process.returncode}; {' | '.join(errors[:3])}")
    return output


def ngspice(deck, folder):
    """Run one deck to its end and return its output."""
    return finish_ngspice(deck, folder, start_ngspice(deck, folder))


def tagged(output, tag, count):
    """Fields of every output line that starts with tag, each with count numbers after the tag's own words."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != count + 1:
                raise BenchError(f"{tag}: cannot read {line!r}")
            rows.append(words[1:])
    if not rows:
        raise BenchError(f"no {tag} lines")
    return rows


def named(output, tag):
    """Name and value of every line 'tag name value'."""
    return {name: number(value) for name, value in tagged(output, tag, 2)}


def wrdata_columns(path, count=2):
    """Rows of a wrdata file written with one scale column, each of count numbers."""
    if not path.is_file():
        raise BenchError(f"no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"[-+0-9.]", words[0]):
            continue
        if len(words) != count:
            raise BenchError(f"{path.name}: cannot read {line!r}")
        rows.append(tuple(number(word) for word in words))
    if not rows:
        raise BenchError(f"{path.name}: empty")
    return rows


def pass_points(folder, vdd):
    """Points (vsg, vsd, current) of the pass array's sweep."""
    rows = wrdata_columns(folder / "pass_dc.txt", 3)
    drops = sorted({round(vdd - vout, 4) for _, _, vout in rows})
    if len(drops) != len(DROPS) or len(rows) < 50 * len(DROPS):
        raise BenchError(f"pass array: {len(rows)} points at {len(drops)} drops")
    return [(vdd - gate, vdd - vout, current) for gate, current, vout in rows]


def fit_pass(points):
    """Fit the pass equation to the sweep in log current, over the currents that the model visits."""
    used = [point for point in points if point[2] > 5e-6]
    if len(used) < 50:
        raise BenchError(f"pass array: only {len(used)} points above 5 uA")

    def residual(values, point):
        vsg, vsd, current = point
        modelled = model_fit.pass_current(values, vsg, vsd)
        if modelled <= 0.0:
            return 10.0
        return math.log(modelled / current)

    start = [0.4, 0.04, 0.2, 1.0, 0.7, 0.06, 2.0, 0.1, 0.03]
    values, rms = model_fit.fit(residual, start, used)
    if not all(math.isfinite(value) for value in values) or rms > 0.2:
        raise BenchError(f"pass array: fit did not converge (rms {rms:.3g})")
    return dict(zip(model_fit.PASS_NAMES, values)), rms


def drive_for(values, current, drop):
    """Source-gate voltage that gives the current at the drop, by bisection on the fitted equation."""
    low, high = 0.0, 2.0
    ordered = [values[name] for name in model_fit.PASS_NAMES]
    if model_fit.pass_current(ordered, high, drop) < current:
        raise BenchError(f"pass array: {current * 1e3:g} mA out of reach at {drop:g} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if model_fit.pass_current(ordered, middle, drop) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def erramp_parameters(output, vdd, gates):
    """Transconductance, output conductance, balance drop and limits of each level at each GATE level."""
    parameters = {}
    rows = tagged(output, "ea", 8)
    for level, target, gate, offset, gain, resistance, source, sink in rows:
        name = LEVELS[int(number(level))]
        point = POINTS[min(range(3), key=lambda index: abs(gates[index] - number(target)))]
        gate, offset, gain, resistance = number(gate), number(offset), number(gain), number(resistance)
        source, sink = number(source), number(sink)
        if resistance <= 0.0 or gain <= 0.0 or source <= 0.0 or sink <= 0.0:
            raise BenchError(f"erramp {name} {point}: gain {gain:g}, Re {resistance:g}, limits {source:g} {sink:g}")
        conductance = 1.0 / resistance
        transconductance = gain * conductance
        # At the servo's point the output current is zero with INP - INN at the offset.
        drop = (vdd - gate) + transconductance * offset / conductance
        parameters.update({f"ea_{name}_gm_{point}": transconductance, f"ea_{name}_ge_{point}": conductance,
                           f"ea_{name}_drop_{point}": drop, f"ea_{name}_source_{point}": source,
                           f"ea_{name}_sink_{point}": sink})

    # knees: each rail's limit against the limit at the tracking point nearest that rail
    for level, source_rail, sink_rail in tagged(output, "ea_rail", 3):
        name = LEVELS[int(number(level))]
        source_share = number(source_rail) / parameters[f"ea_{name}_source_a"]
        sink_share = number(sink_rail) / parameters[f"ea_{name}_sink_c"]
        parameters[f"ea_{name}_source_knee"] = knee(RAIL_MARGIN, source_share)
        parameters[f"ea_{name}_sink_knee"] = knee(RAIL_MARGIN, sink_share)
    pullup = number(tagged(output, "ea_off", 1)[0][0])
    if pullup <= 0.0:
        raise BenchError(f"erramp: disabled pull-up {pullup:g}")
    parameters["ea_off_conductance"] = pullup / OFF_DROP
    expected = [f"ea_{name}_{field}_{point}" for name in LEVELS for field in ("gm", "ge", "drop", "source", "sink")
                for point in POINTS]
    missing = [name for name in expected if name not in parameters]
    if missing:
        raise BenchError(f"erramp: no value for {', '.join(missing[:4])}")
    return parameters


def knee(margin, share):
    """Knee voltage v of 1 - exp(-margin / v) = share, for a share clipped into 1% to 99%."""
    share = min(max(share, 0.01), 0.99)
    return margin / -math.log(1.0 - share)


def branch_admittance(resistance, capacitance, frequency):
    """Admittance of a series resistor and capacitor."""
    return 1.0 / complex(resistance, -1.0 / (2.0 * math.pi * frequency * capacitance))


def gate_parameters(output, gates, branches, frequency):
    """GATE's capacitance in each mode and at each level, less the mode's switched branch."""
    parameters = {}
    for mode, level, conductance, susceptance in tagged(output, "gate", 4):
        name = MODES[int(number(mode))]
        point = POINTS[min(range(3), key=lambda index: abs(gates[index] - number(level)))]
        admittance = complex(number(conductance), number(susceptance))
        if name in branches:
            admittance -= branch_admittance(*branches[name], frequency)
        capacitance = admittance.imag / (2.0 * math.pi * frequency)
        if capacitance <= 0.0:
            raise BenchError(f"gate {name} {point}: capacitance {capacitance:g}")
        parameters[f"gate_cap_{name}_{point}"] = capacitance
    return parameters


def miller_parameters(output):
    """Series resistance and Cc of the closed Miller path."""
    rows = {number(frequency): complex(number(real), number(imaginary))
            for frequency, real, imaginary in tagged(output, "miller", 3)}
    if set(rows) != {1e4, 1e6}:
        raise BenchError(f"miller: frequencies {sorted(rows)}")
    resistance = rows[1e6].real
    capacitance = -1.0 / (2.0 * math.pi * 1e4 * rows[1e4].imag)
    if resistance <= 0.0 or capacitance <= 0.0:
        raise BenchError(f"miller: R {resistance:g}, C {capacitance:g}")
    return {"miller_r": resistance, "miller_c": capacitance}


def lag_parameters(output):
    """Rl and Cl of the lag-lead from GATE's admittance at a low and a high frequency.

    The cell's own conductance and capacitance sit beside the branch, so the four are solved together.
    """
    rows = {number(frequency): complex(number(real), number(imaginary))
            for frequency, real, imaginary in tagged(output, "ffgm_y", 3)}
    if len(rows) != 2:
        raise BenchError(f"ffgm: frequencies {sorted(rows)}")
    low, high = sorted(rows)
    conductance, own = rows[low].real, 0.0
    resistance, capacitance = 1e4, rows[low].imag / (2.0 * math.pi * low)
    for _ in range(50):
        branch_high = rows[high] - conductance - 1j * 2.0 * math.pi * high * own
        resistance = (1.0 / branch_high).real
        branch_low = branch_admittance(resistance, capacitance, low)
        conductance = rows[low].real - branch_low.real
        capacitance = (rows[low].imag - 2.0 * math.pi * low * own) / (2.0 * math.pi * low)
        own = (rows[high].imag - branch_admittance(resistance, capacitance, high).imag) / (2.0 * math.pi * high)
    if resistance <= 0.0 or capacitance <= 0.0:
        raise BenchError(f"ffgm: lag-lead R {resistance:g}, C {capacitance:g}")
    return {"lag_r": resistance, "lag_c": capacitance}


def ffgm_parameters(path):
    """Transconductance, limits and time constant from the cell's current into GATE through the VOUT steps.

    Each step is read from the current just before it, because the previous step's tail has not quite died away.
    """
    trace = wrdata_columns(path)

    def response(start, stop):
        before = [current for time, current in trace if start - 0.2e-6 <= time < start]
        if not before:
            raise BenchError(f"ffgm: no current before {start:g} s")
        level = sum(before) / len(before)
        return [(time, current - level) for time, current in trace if start <= time < stop]

    small = response(5e-6, 8e-6)
    peak_time, peak = min(small, key=lambda row: row[1])
    if peak >= 0.0:
        raise BenchError(f"ffgm: VOUT falling gave {peak:g} A into GATE, which must be negative")
    gm = -peak / SMALL_STEP

    # time constant: from the peak to 1/e of it
    decayed = [time for time, current in small if time > peak_time and current > peak / math.e]
    if not decayed:
        raise BenchError("ffgm: the small step's current does not decay")
    tau = decayed[0] - peak_time
    rising = max(current for _, current in response(11e-6, 14e-6))
    sink = -min(current for _, current in response(17e-6, 20e-6))
    source = max(current for _, current in response(23e-6, 26e-6))
    if rising <= 0.0 or sink <= 0.0 or source <= 0.0:
        raise BenchError(f"ffgm: step currents {rising:g} {sink:g} {source:g}")
    if abs(rising / (gm * SMALL_STEP) - 1.0) > 0.2:
        raise BenchError(f"ffgm: small steps disagree ({rising:g} A up, {gm * SMALL_STEP:g} A down)")
    return {"ff_gm": gm, "ff_tau": tau, "ff_source": source, "ff_sink": sink}


def softstart_parameters(values, vref):
    """Delay, rate and knee of dREF/dt = rate (1 - exp(-(VREF - REF) / knee)) from the 10, 50 and 95% times."""
    t10, t50, t95 = values["t10"], values["t50"], values["t95"]
    if not 0.0 < t10 < t50 < t95:
        raise BenchError(f"softstart: times {t10:g} {t50:g} {t95:g}")

    def head(level, knee_v):
        # time to reach level at unit rate
        def distance(left):
            return left + knee_v * math.log(-math.expm1(-left / knee_v))
        return distance(vref) - distance(vref - level)

    def solved(knee_v):
        rate = (head(0.5 * vref, knee_v) - head(0.1 * vref, knee_v)) / (t50 - t10)
        delay = t10 - head(0.1 * vref, knee_v) / rate
        return rate, delay, delay + head(0.95 * vref, knee_v) / rate

    low, high = 1e-4, vref
    if not solved(low)[2] <= t95 <= solved(high)[2]:
        raise BenchError(f"softstart: no knee fits t95 = {t95:g}")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if solved(middle)[2] < t95:
            low = middle
        else:
            high = middle
    rate, delay, _ = solved(low)
    return {"ss_delay": max(delay, 0.0), "ss_rate": rate, "ss_knee": low}


def sense_parameters(values):
    """Source, comparator and discharge from the sense run."""
    slope_slow, slope_fast = 50e3, 1e6
    threshold = (values["trip_slow"] * slope_fast - values["trip_fast"] * slope_slow) / (slope_fast - slope_slow)
    delay = (values["trip_fast"] - values["trip_slow"]) / (slope_fast - slope_slow)
    source = values["source_000"]
    slope = (values["source_040"] - source) / 0.04
    discharge = [-values["dis_090"], -values["dis_030"], -values["dis_010"]]
    if source <= 0.0 or delay <= 0.0 or not 0.0 < threshold < 0.2 or min(discharge) <= 0.0:
        raise BenchError(f"sense: source {source:g}, threshold {threshold:g}, delay {delay:g}, discharge {discharge}")

    # discharge: peak * tanh(v / knee) through the 0.9 and 0.1 V points
    share = discharge[2] / discharge[0]
    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        if math.tanh(0.1 / middle) / math.tanh(0.9 / middle) > share:
            low = middle
        else:
            high = middle
    knee_v = low
    peak = discharge[0] / math.tanh(0.9 / knee_v)
    held = -values["hold_002"] - peak * math.tanh(0.02 / knee_v)
    if held <= 0.0:
        raise BenchError(f"sense: hold switch carries {held:g} A at 20 mV")
    return {"sense_current": source, "sense_slope": slope, "cmp_threshold": threshold, "cmp_delay": delay,
            "cmp_valid": values["valid"], "dis_current": peak, "dis_knee": knee_v, "hold_r": 0.02 / held}


def bias_parameters(output):
    """Minimum pass current with MEN, its rise with MHI, and the knee under 50 mV."""
    rows = {(int(number(high)), round(number(level), 3)): -number(current)
            for high, level, current in tagged(output, "bias", 3)}
    base, base_low = rows[(0, VSET)], rows[(0, 0.05)]
    both = rows[(1, VSET)]
    if base <= 0.0 or both <= base:
        raise BenchError(f"bias: minimum currents {base:g} {both:g}")
    knee_v = 0.05 / math.atanh(min(max(base_low / base, 0.01), 0.99))
    return {"min_current": base, "min_high_current": both - base, "min_knee": knee_v}


def ilim_parameters(output):
    """The limit in a short and at the lower edge of the 4% window, between which the model takes it as linear."""
    rows = {round(number(level), 4): number(current) for level, current in tagged(output, "ilim", 2)}
    if set(rows) != {0.0, round(LIMIT_EDGE, 4)}:
        raise BenchError(f"current limit: levels {sorted(rows)}")
    short, edge = rows[0.0], rows[round(LIMIT_EDGE, 4)]
    if not 5e-3 < edge < 100e-3 or not 5e-3 < short < 100e-3:
        raise BenchError(f"current limit: {short * 1e3:.3g} mA in a short and {edge * 1e3:.3g} mA at {LIMIT_EDGE:g} V")
    return {"ilim_short": short, "ilim_edge": edge, "ilim_edge_v": LIMIT_EDGE}


def output_network():
    """The benches' output capacitor network, read from bench_cout in benches/lib/sources.spice."""
    text = SOURCES.read_text()
    block = re.search(r"\.subckt bench_cout.*?\.ends", text, re.DOTALL)
    if not block:
        raise BenchError("no bench_cout in benches/lib/sources.spice")
    block = block[0]
    decap = re.search(r"^cdecap \S+ \S+ (\S+)", block, re.MULTILINE)
    esl = re.search(r"^lesl .*\{cout > ([0-9.]+n) \? ([0-9.]+n) :", block, re.MULTILINE)
    esr = re.search(r"^resr .*\{cout > [0-9.]+n \? ([0-9.]+m) :", block, re.MULTILINE)
    if not (decap and esl and esr):
        raise BenchError("bench_cout: cannot read the decap, ESL and ESR")
    return {"out_decap": spice_value(decap[1]), "out_esr": spice_value(esr[1]), "out_esl": spice_value(esl[2]),
            "out_split": spice_value(esl[1])}


def spice_value(text):
    try:
        return sim_lines.spice_number(text)
    except ValueError:
        raise BenchError(f"not a SPICE number: {text}") from None


def measure_blocks(env, folder):
    """Every block run in turn, and the parameter set they give."""
    spice_init(folder)
    vdd = env["vdd"]
    parameters = {}

    log("pass array")
    (folder / "pass_dc.txt").unlink(missing_ok=True)
    output = ngspice(write_deck("pass", folder, env, {"DROPS": " ".join(f"{drop:g}" for drop in DROPS)}), folder)
    fitted, rms = fit_pass(pass_points(folder, vdd))
    parameters.update(fitted)
    log(f"pass array fitted, rms error {100 * rms:.1f}% in current")
    drives = [drive_for(fitted, TRACK_CURRENTS[point], vdd - VSET) for point in POINTS]
    gates = [max(vdd - drive, LOWEST_GATE) for drive in drives]
    parameters.update({f"track_vsg_{point}": vdd - gate for point, gate in zip(POINTS, gates)})
    levels = " ".join(f"{gate:.4f}" for gate in gates)

    log("error amplifier")
    output = ngspice(write_deck("erramp", folder, env, {
        "GATE_LEVELS": levels, "NEAR_VIN": f"{vdd - RAIL_MARGIN:.4f}", "NEAR_VSS": f"{RAIL_MARGIN:.4f}",
        "OFF_LEVEL": f"{vdd - OFF_DROP:.4f}"}), folder)
    parameters.update(erramp_parameters(output, vdd, gates))

    log("Miller path")
    middle = f"{0.5 * (gates[0] + gates[1]):.4f}"
    parameters.update(miller_parameters(ngspice(write_deck("miller", folder, env, {"GATE_LEVEL": middle}), folder)))

    log("feed-forward cell")
    output = ngspice(write_deck("ffgm", folder, env, {
        "GATE_LEVEL": middle, "SMALL_LOW": f"{VSET - SMALL_STEP:g}", "SMALL_HIGH": f"{VSET + SMALL_STEP:g}",
        "LARGE_LOW": f"{VSET - LARGE_STEP:g}", "LARGE_HIGH": f"{VSET + LARGE_STEP:g}"}), folder)
    parameters.update(lag_parameters(output))
    parameters.update(ffgm_parameters(folder / "ffgm_steps.txt"))

    log("GATE node")
    frequency = 1e7
    output = ngspice(write_deck("gate", folder, env, {"GATE_LEVELS": levels, "FREQUENCY": f"{frequency:g}"}), folder)
    branches = {"miller": (parameters["miller_r"], parameters["miller_c"]),
                "ff": (parameters["lag_r"], parameters["lag_c"])}
    parameters.update(gate_parameters(output, gates, branches, frequency))

    log("soft start")
    parameters.update(softstart_parameters(named(ngspice(write_deck("softstart", folder, env, {}), folder),
                                                 "softstart"), env["vref"]))

    log("divider")
    divider = named(ngspice(write_deck("divider", folder, env, {}), folder), "divider")
    parameters.update({"div_ratio_high": divider["ratio_09"], "div_ratio_low": divider["ratio_08"],
                       "div_r": divider["resistance"]})

    log("sense block")
    parameters.update(sense_parameters(named(ngspice(write_deck("sense", folder, env, {}), folder), "sense")))

    log("minimum pass current")
    parameters.update(bias_parameters(ngspice(write_deck("bias", folder, env, {}), folder)))

    log("current limit")
    parameters.update(ilim_parameters(ngspice(write_deck("ilim", folder, env, {"EDGE": f"{LIMIT_EDGE:g}"}), folder)))

    parameters.update(output_network())
    return parameters, rms


def write_parameters(path, parameters, corner):
    """One `name value` a line in SI units, under a header that names its generator."""
    lines = [f"# generated by scripts/model_bench.py from block runs at {corner}, commit {signoff_runs.run_tag()}"]
    lines += [f"{name} {value:.9g}" for name, value in sorted(parameters.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a file written by write_parameters."""
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path}: cannot read {line!r}")
        parameters[words[0]] = number(words[1])
    return parameters


# Model runs

def compile_model(folder, model=MODEL):
    """Compile the model, its testbench and the controller with the kit's cell models."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    image = folder / "tb_ldo_model.vvp"
    if image.exists():
        image.unlink()
    sources = [str(model), *[str(ROOT / source) for source in BENCH_SOURCES],
               *[str(cells / name) for name in CELL_MODELS]]
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), "-s", "tb_ldo_model", *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    messages = [line for line in (done.stdout + done.stderr).splitlines() if "sorry: ifnone" not in line]
    if done.returncode != 0 or not image.exists():
        raise BenchError("iverilog: " + " | ".join(messages[:5]))
    return image


def run_model(image, params, env, case, cout, load=0.0, vsel=1, stop_us=None, step_us=STEP_AT_US, trace=None):
    """One model run; returns its figures."""
    arguments = [f"+params={params}", f"+case={case}", f"+vdd={env['vdd']:g}", f"+vref={env['vref']:g}",
                 f"+fclk={env['fclk']:g}", f"+supply_r={supply_resistance():g}", f"+cout={cout:g}",
                 f"+load={load:g}", f"+vsel={vsel}"]
    if case == "loadstep":
        arguments += [f"+step_us={step_us:g}", f"+step_load={STEP_TO:g}", f"+ripple={RIPPLE:g}",
                      f"+stop_us={step_us + STEP_WINDOW_US:g}"]
    else:
        arguments.append(f"+stop_us={stop_us or LARGE_STOP_US:g}")
    if trace:
        arguments.append(f"+trace={trace}")
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    return model_figures(done.stdout + done.stderr, done.returncode)


def supply_resistance():
    """The benches' source resistance of VIN, from bench_supply."""
    match = re.search(r"^rsrc VSRC mid (\S+)$", SOURCES.read_text(), re.MULTILINE)
    if not match:
        raise BenchError("bench_supply: cannot read rsrc")
    return spice_value(match[1])


def model_figures(output, returncode):
    """Figures of a model run, or BenchError for a run that stopped or printed none."""
    if returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise BenchError("model run: " + " | ".join(output.strip().splitlines()[-3:]))
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = number(match[2])
    if "settle_us" not in figures or "mode" not in figures:
        raise BenchError("model run: no figures")
    return figures


# Transistor load step

def loadstep_deck(env, folder):
    """benches/loadstep.sp with the corner's header and netlist, and its own files made absolute."""
    lines = LOADSTEP.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.fullmatch(r"\.include (\S+)", line.strip())
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        body.append(line)
    text = "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}", *body]) + "\n"
    deck = folder / "transistor_loadstep.sp"
    deck.write_text(text)
    return deck


def start_transistor_step(env, folder):
    """Start the transistor load step in a folder of its own."""
    run_folder = folder / "transistor"
    run_folder.mkdir(exist_ok=True)
    spice_init(run_folder)
    deck = loadstep_deck(env, run_folder)
    return deck, run_folder, start_ngspice(deck, run_folder)


def transistor_undershoot(output):
    """Undershoot of the transistor load step, as benches/loadstep.sp prints it."""
    match = re.search(r"^undershoot_mv = (\S+)$", output, re.MULTILINE)
    if not match:
        raise BenchError("transistor load step: no undershoot_mv")
    value = number(match[1])
    if value <= 0.0:
        raise BenchError(f"transistor load step: undershoot {value:g} mV")
    return value


def agreement(model_mv, transistor_mv):
    """Model's undershoot error against the transistors, in percent of theirs."""
    for name, value in (("model", model_mv), ("transistor", transistor_mv)):
        if value is None or not math.isfinite(value):
            raise BenchError(f"no {name} undershoot")
    if transistor_mv <= 0.0:
        raise BenchError(f"transistor undershoot {transistor_mv:g} mV")
    return abs(model_mv - transistor_mv) / transistor_mv * 100.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params-only", action="store_true", help="stop after the parameter file")
    parser.add_argument("--no-transistor", action="store_true", help="leave out the transistor load step")
    args = parser.parse_args()

    transistor = None
    try:
        env = corner_environment()
        folder = env["folder"]
        folder.mkdir(parents=True, exist_ok=True)

        # The transistor step is the long run, so it starts first and runs beside the blocks.
        if env["corner"] == "tt" and not (args.params_only or args.no_transistor):
            transistor = start_transistor_step(env, folder)
            log("transistor load step started")
        parameters, _ = measure_blocks(env, folder)
        params = folder / "model_params.txt"
        write_parameters(params, parameters, env["corner"])
        log(f"wrote {params}, {len(parameters)} parameters")
        if args.params_only:
            return

        image = compile_model(folder)
        log("model start-up, 4.7 uF")
        large = run_model(image, params, env, "startup", LARGE_COUT, trace=folder / "startup_4u7.csv")
        log("model load step, 100 nF")
        step = run_model(image, params, env, "loadstep", STEP_COUT, load=STEP_FROM)
        if step["mode"] != 2:
            raise BenchError(f"model load step latched mode {step['mode']:g}, not feed-forward")
        transistor_mv = None
        if transistor:
            log("waiting for the transistor load step")
            transistor_mv = transistor_undershoot(finish_ngspice(*transistor))
            transistor = None
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        if transistor:
            transistor[2][0].kill()

    print(f"settle_us = {large['settle_us']:.4f}")
    print(f"model_undershoot_mv = {step['undershoot_mv']:.4f}")
    if transistor_mv is not None:
        print(f"transistor_undershoot_mv = {transistor_mv:.4f}")
        print(f"undershoot_error_pct = {agreement(step['undershoot_mv'], transistor_mv):.4f}")


if __name__ == "__main__":
    main()
