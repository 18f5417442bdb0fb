#!/usr/bin/env python3
"""Load steps in each mode at the smallest and largest capacitor it takes"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import mode_bounds
import signoff_runs
import sim_lines
from sim_lines import spice_number

BENCH = "loadstep_modes"
FOLDER = Path("build/load_steps")
RTL = Path("rtl/ldo_ctrl.sv")
CORNERS = ["tt", "ss_cold", "ff_hot"]
CAPACITORS = ["1n", "1.5n", "2.2n", "3.3n", "4.7n", "6.8n", "10n", "15n", "22n", "33n", "47n", "68n",
              "100n", "150n", "220n", "330n", "470n", "680n", "1u", "1.5u", "2.2u", "3.3u", "4.7u"]
MODES = {1: "Miller", 2: "feed-forward", 0: "none"}
FIGURES = ["undershoot_mv", "overshoot_mv", "recover_up_us", "recover_down_us"]
HOLD = "200u"

# A user of a logic domain notices a dip of more than 10% of 0.9 V, or a wait of more than 20 us to get back within 4%
NOTICE_MV = 90
NOTICE_US = 20


def mode_capacitors(values):
    """The smallest and largest capacitor of the E6 steps that each mode takes.

    Feed-forward and none take capacitors up to 4.7 uF, because a short reset leaves charge that only shortens a count.
    """
    modes = {mode: [cout for cout in CAPACITORS if mode_bounds.mode_for(spice_number(cout), values) == mode]
             for mode in MODES}
    chosen = {1: [modes[1][0], modes[1][-1]], 2: [modes[2][0], "4.7u"], 0: [modes[0][0], "4.7u"]}
    return [(mode, cout) for mode in MODES for cout in dict.fromkeys(chosen[mode])]


def run_case(config, corner, mode, cout):
    """Run one load step and return its row, with the message in place of figures if it gave none."""
    name = f"{corner}_mode{mode}_{cout}"
    print(f"load_steps: {corner}, {MODES[mode]}, {cout}", flush=True)
    done = signoff_runs.simulate(config, BENCH, corner, FOLDER / name,
                                 at={"cout": cout, "step_mode": str(mode), "vsel": "1", "thold": HOLD})
    row = {"corner": corner, "mode": mode, "cout": spice_number(cout)}
    return filled(row, done, BENCH, corner, FIGURES, notice)


def filled(row, done, bench, corner, names, judge):
    """The row with the run's figures and what judge notices in them, or the message in place of figures."""
    try:
        figures = sim_lines.first_figures(done.stdout, bench, corner, names)
    except ValueError as error:
        row["note"] = f"no value: {error}"
        print(done.stdout[-2000:], done.stderr[-2000:], file=sys.stderr)
        return row
    row.update({name: round(figures[name], 3) for name in names})
    row["note"] = judge(row)
    return row


def notice(row):
    """What a user of a logic domain would notice in one load step."""
    found = []
    if max(row["undershoot_mv"], row["overshoot_mv"]) > NOTICE_MV:
        found.append(f"over {NOTICE_MV} mV")
    if max(row["recover_up_us"], row["recover_down_us"]) > NOTICE_US:
        found.append(f"over {NOTICE_US} us outside 4%")
    return ", ".join(found)


def farads_text(farads):
    """A capacitance as the E6 steps write it: 1e-09 as 1n, 4.7e-06 as 4.7u."""
    for scale, suffix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if farads >= scale * 0.999:
            return f"{farads / scale:.3g}{suffix}"
    return f"{farads:.3g}"


def plot(rows, path):
    """Undershoot and overshoot of every case, one panel per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(7.5, 3.2), dpi=100, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        cases = [row for row in rows if row["corner"] == corner and "undershoot_mv" in row]
        labels = [f"{MODES[row['mode']]} {farads_text(row['cout'])}" for row in cases]
        places = range(len(cases))
        axes.bar([place - 0.2 for place in places], [row["undershoot_mv"] for row in cases], 0.4, label="undershoot")
        axes.bar([place + 0.2 for place in places], [row["overshoot_mv"] for row in cases], 0.4, label="overshoot")
        axes.set_xticks(list(places), labels, rotation=60, fontsize=7)
        axes.set_title(corner, fontsize=9)
        axes.grid(True, axis="y", linewidth=0.3)
    panels[0].set_ylabel("mV, 0.1 to 10 mA and back")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def read_table(path):
    """The recorded table's header lines, joined, and its rows with numbers as numbers."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = " / ".join(line.lstrip("# ") for line in lines if line.startswith("#"))
    rows = [{"corner": row["corner"], "mode": int(row["mode"]), "cout": float(row["cout"]),
             **{name: float(row[name]) for name in FIGURES if row[name] != ""}, "note": row["note"]}
            for row in csv.DictReader(line for line in lines if not line.startswith("#"))]
    return header, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/results/load_steps.csv")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--mode", help="comma-separated modes to run again (1 Miller, 2 feed-forward, 0 none); "
                                       "the other rows are kept from the recorded table")
    parser.add_argument("--plot-only", action="store_true", help="redraw the plot from the recorded table")
    args = parser.parse_args()

    if args.plot_only:
        rows = read_table(args.out)[1]
        picture = Path(args.out).with_suffix(".png")
        plot(rows, picture)
        print(f"load_steps: redrew {picture} from {args.out}")
        return

    print(f"load_steps: reading T1 and T2 from {RTL}", flush=True)
    values = mode_bounds.parameters(RTL.read_text())
    modes = [int(mode) for mode in args.mode.split(",")] if args.mode else list(MODES)
    if any(mode not in MODES for mode in modes):
        raise SystemExit(f"load_steps: unknown mode in {args.mode}")
    # The 410 us steps here take the bench's time-out, which the sign-off configuration sets for them.
    config = signoff_runs.SIGNOFF_CONFIG
    cases = [(corner, mode, cout) for corner in CORNERS for mode, cout in mode_capacitors(values)]
    tasks = [case for case in cases if case[1] in modes]

    # rows of the modes not run again come from the recorded table, read before the runs
    earlier, kept = "", {}
    if len(tasks) < len(cases):
        earlier, recorded = read_table(args.out)
        kept = {(row["corner"], row["mode"], row["cout"]): row for row in recorded}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        made = {(row["corner"], row["mode"], row["cout"]): row
                for row in pool.map(lambda task: run_case(config, *task), tasks)}
    rows = []
    for corner, mode, cout in cases:
        name = (corner, mode, spice_number(cout))
        rows.append(made.get(name) or kept.get(name) or {"corner": corner, "mode": mode, "cout": name[2],
                                                          "note": "no value: not in the recorded table"})

    # write the recorded table and its plot
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# generated by scripts/load_steps.py (make load-steps), loadstep_modes bench at 0.9 V with the "
                     f"mode forced, T1 = {values['T1']} and T2 = {values['T2']}, quiet supply, "
                     f"{signoff_runs.netlist_note()}, commit {signoff_runs.run_tag()}\n")
        if earlier:
            handle.write(f"# rows of modes other than {', '.join(MODES[mode] for mode in modes)} are kept from the "
                         f"table before, whose header read: {earlier}\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "mode", "cout", *FIGURES, "note"])
        writer.writeheader()
        writer.writerows(rows)
    picture = Path(args.out).with_suffix(".png")
    plot(rows, picture)
    failed = [f"{row['corner']} mode {row['mode']} {row['cout']}" for row in made.values()
              if row["note"].startswith("no value")]
    print(f"load_steps: wrote {args.out} and {picture}, {len(made)} cases run, "
          f"{sum(bool(row['note']) and not row['note'].startswith('no value') for row in made.values())} "
          f"with a figure to notice")
    if failed:
        raise SystemExit(f"load_steps: no value from {', '.join(failed)}")


if __name__ == "__main__":
    main()
