#!/usr/bin/env python3
"""Recorded runs of the real-number model: 4.7 uF start-ups under load, and a capacitor sweep"""

import argparse
import csv
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model_bench
import signoff_runs

FOLDER = Path("build/model_records")
LIMITS = Path("signoff/ldo.limits.toml")
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS_MA = [0, 1, 2, 5, 10]
SWEEP_NF = [10, 15, 22, 33, 68, 100, 150, 220]
CELLS = ["ldo_pass", "ldo_erramp", "ldo_miller", "ldo_ffgm", "ldo_sense", "ldo_divider", "ldo_softstart", "ldo_bias", "ldo_ilim", "ldo_slew"]

# The step comes 100 us after READY, so that every mode steps in RUN.
STEP_AFTER_READY_US = 100.0
SWEEP_STOP_US = 600.0

STARTUP_FIGURES = ["count", "mode", "decision_us", "settle_us", "ready_us", "vout_end_v"]
SWEEP_FIGURES = ["count", "mode", "decision_us", "settle_us", "ready_us", "undershoot_mv"]


def corner_values(name):
    """Supply, reference and clock of a corner, from the locked limits."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return {"vdd": corner["vdd"], "vref": corner["params"]["vref"], "fclk": corner["params"]["fclk"]}
    raise SystemExit(f"model_records: no corner {name} in {LIMITS}")


def parameters(corner):
    """Run the block runs at a corner through signoff sim and return the parameter file they wrote."""
    extra = ('\n[[bench]]\nname = "model_params"\ncommand = "python3 scripts/model_bench.py --params-only"\n'
             f'cell = {CELLS!r}\nminutes = 10\n').replace("'", '"')
    config = signoff_runs.config_file(FOLDER / "records.toml", extra=extra)
    print(f"model_records: block runs at {corner}", flush=True)
    done = signoff_runs.simulate(config, "model_params", corner, FOLDER / corner)
    path = FOLDER / corner / "spec" / "model_params" / corner / "model_params.txt"
    if done.returncode != 0 or not path.is_file():
        print(done.stdout[-3000:], done.stderr[-3000:], file=sys.stderr)
        raise SystemExit(f"model_records: no parameters at {corner}")
    return path


def row_of(figures, names):
    """The figures of a row, with the count and mode as integers and a missing figure empty."""
    row = {name: figures.get(name, "") for name in names}
    for name in ("count", "mode"):
        if name in row and row[name] != "":
            row[name] = int(row[name])
    return row


def startups(image, params, jobs):
    """The 4.7 uF start-up at each corner and load."""
    tasks = [(corner, load) for corner in CORNERS for load in LOADS_MA]

    def run(task):
        corner, load = task
        print(f"model_records: 4.7 uF start-up at {corner}, {load} mA", flush=True)
        trace = FOLDER / "startup_4u7_tt.csv" if (corner, load) == ("tt", 0) else None
        figures = model_bench.run_model(image, params[corner], corner_values(corner), "startup",
                                        model_bench.LARGE_COUT, load=load * 1e-3, trace=trace)
        return {"corner": corner, "load_ma": load, **row_of(figures, STARTUP_FIGURES)}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, tasks))


def sweep(image, params, jobs):
    """Start-up and load step at each capacitor of the sweep at tt."""
    env = corner_values("tt")

    def run(nanofarads):
        cout = nanofarads * 1e-9
        print(f"model_records: {nanofarads} nF at tt", flush=True)
        start = model_bench.run_model(image, params, env, "startup", cout, stop_us=SWEEP_STOP_US)
        if "ready_us" not in start:
            raise model_bench.BenchError(f"{nanofarads} nF: READY never rose")
        step_at = 2.0 + start["ready_us"] + STEP_AFTER_READY_US
        step = model_bench.run_model(image, params, env, "loadstep", cout, load=model_bench.STEP_FROM,
                                     step_us=step_at)
        return {"cout_nf": nanofarads, **row_of(start, SWEEP_FIGURES[:-1]), "step_us": round(step_at, 3),
                "undershoot_mv": step["undershoot_mv"]}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, SWEEP_NF))


def write_table(path, rows, header):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"model_records: wrote {path}, {len(rows)} rows", flush=True)


def plot(trace, path):
    """VOUT, GATE and READY of the 4.7 uF start-up at tt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(trace) as handle:
        rows = list(csv.DictReader(handle))
    time = [float(row["time_us"]) - 2.0 for row in rows]
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(time, [float(row["vout"]) for row in rows], label="VOUT")
    axes.plot(time, [float(row["gate"]) for row in rows], label="GATE")
    axes.plot(time, [1.2 * int(row["ready"]) for row in rows], label="READY (high at 1.2 V)", linestyle="--")
    axes.axhspan(0.864, 0.936, color="0.85", label="0.9 V within 4%")
    axes.set_xlabel("us from RST_N release")
    axes.set_ylabel("V")
    axes.set_title("Model start-up, 4.7 uF, 0.9 V, no load, tt", fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"model_records: wrote {path}", flush=True)


def datasheet_trace(trace, path, mode):
    """The tt start-up trace in the datasheet curves' format: seconds from RST_N release, VOUT, READY at 1.2 V, MODE."""
    with open(trace) as handle:
        rows = list(csv.DictReader(handle))
    lines = ["time vout ready mode"]
    for row in rows:
        lines.append(f"{(float(row['time_us']) - 2.0) * 1e-6:.9e} {row['vout']} {1.2 * int(row['ready']):.1f} {mode}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"model_records: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["startup", "sweep"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    FOLDER.mkdir(parents=True, exist_ok=True)
    run = signoff_runs.run_tag()
    corners = CORNERS if args.what == "startup" else ["tt"]
    params = {corner: parameters(corner) for corner in corners}
    image = model_bench.compile_model(FOLDER)
    try:
        if args.what == "startup":
            rows = startups(image, params, args.jobs)
            write_table("doc/results/model_startup.csv", rows,
                        f"# generated by scripts/model_records.py (make model-startup) on commit {run}: the model's "
                        "4.7 uF start-up at 0.9 V, the load drawn from LOOP_EN on, parameters from block runs at "
                        "each corner; times from RST_N release")
            plot(FOLDER / "startup_4u7_tt.csv", "doc/results/model_startup_4u7.png")
            latched = next(row["mode"] for row in rows if (row["corner"], row["load_ma"]) == ("tt", 0))
            datasheet_trace(FOLDER / "startup_4u7_tt.csv", FOLDER / "startup_4u7_tt.txt", latched)
        else:
            rows = sweep(image, params["tt"], args.jobs)
            write_table("doc/results/model_sweep.csv", rows,
                        f"# generated by scripts/model_records.py (make model-sweep) on commit {run}: the model at "
                        "tt and 0.9 V, start-up with no load, then 0.1 to 10 mA with 1 us edges 100 us after READY "
                        "(step_us from RST_N release); parameters from block runs at tt")
    except model_bench.BenchError as error:
        raise SystemExit(f"model_records: {error}")


if __name__ == "__main__":
    main()
