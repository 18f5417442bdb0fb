#!/usr/bin/env python3
"""Phase-margin sweep"""

import argparse
import csv
import sys
from pathlib import Path

import signoff_runs
import sim_lines
from count_map import expected_mode, farads_text, thresholds
from sim_lines import spice_number

CAPACITORS = ["1n", "1.5n", "2.2n", "3.3n", "4.7n", "6.8n", "10n", "15n", "22n", "33n", "47n", "68n",
              "100n", "150n", "220n", "330n", "470n", "680n", "1u", "1.5u", "2.2u", "3.3u", "4.7u", "6.8u", "10u"]
LOADS = ["0", "1m", "10m"]
SETTINGS = ["0", "1"]
MODES = {1: "Miller", 2: "feed-forward", 0: "none"}


def parse_line(line):
    """Conditions and figures of one result line of the stability bench, or None for any other line."""
    return sim_lines.parse_line(line, "stb")


def edge_capacitors(counts, corner):
    """The count map's capacitors at one corner that count on either side of a threshold."""
    return [row["cout"] for row in counts
            if row["corner"] == corner and row.get("target", "") not in ("", None) and row["cout"] not in CAPACITORS]


def sweep(config, corner, mode, jobs, folder, extra=()):
    """Run the stability bench at one corner over every capacitor, load and setting in one forced mode."""
    capacitors = CAPACITORS + [cout for cout in extra if cout not in CAPACITORS]
    print(f"pm_sweep: {corner}, mode {mode} ({MODES[mode]}), {len(capacitors) * len(LOADS) * len(SETTINGS)} runs", flush=True)
    done = signoff_runs.simulate(config, "stb", corner, folder, jobs=jobs,
                                 at={"cout": capacitors, "iload": LOADS, "vsel": SETTINGS, "sweep_mode": str(mode)})
    rows = []
    for line in done.stdout.splitlines():
        try:
            parsed = parse_line(line)
            note = ""
        except ValueError:
            # a run without a value (a time-out or a failed analysis) is recorded as such, with its line
            head, rest = line.strip().split(": ", 1)
            words = head.split()
            parsed = words[1], dict(word.split("=", 1) for word in words[2:]), {}
            note = "no value: " + rest[:160]
        if parsed is None:
            continue
        corner, conditions, figures = parsed
        if not note and "pm_deg" not in figures:
            raise SystemExit(f"pm_sweep: no pm_deg in {line!r}")
        rows.append({"corner": corner, "mode": mode, "cout": spice_number(conditions["cout"]), "iload": spice_number(conditions["iload"]),
                     "vsel": spice_number(conditions["vsel"]),
                     "pm_deg": figures.get("pm_deg"), "ugf_hz": figures.get("ugf_hz", ""), "note": note})
    expected = len(capacitors) * len(LOADS) * len(SETTINGS)
    if len(rows) != expected:
        print(done.stdout[-3000:], done.stderr[-3000:], file=sys.stderr)
        raise SystemExit(f"pm_sweep: {corner} mode {mode} gave {len(rows)} of {expected} results")
    return rows


def kept_rows(path, modes, extra=()):
    """The recorded table's rows of the modes not run again, and its header lines joined, for --modes."""
    if not path.exists():
        raise SystemExit(f"pm_sweep: --modes keeps the other modes from {path}, which does not exist")
    header = " / ".join(line.lstrip("# ") for line in path.read_text().splitlines() if line.startswith("#"))
    rows = []
    for row in read_table(path):
        if int(row["mode"]) in modes:
            continue
        rows.append({"mode": int(row["mode"]), "cout": spice_number(row["cout"]), "iload": spice_number(row["iload"]),
                     "vsel": spice_number(row["vsel"]), "pm_deg": float(row["pm_deg"]) if row["pm_deg"] else None,
                     "ugf_hz": row["ugf_hz"], "note": row.get("note", "") or ""})
    capacitors = len(CAPACITORS) + len([cout for cout in extra if cout not in CAPACITORS])
    expected = capacitors * len(LOADS) * len(SETTINGS) * (len(MODES) - len(modes))
    if len(rows) != expected:
        raise SystemExit(f"pm_sweep: {path} holds {len(rows)} rows of the modes kept, not {expected}")
    return rows, header


def plot(rows, path):
    """Draw the worst margin over loads and settings against capacitance, one line a mode."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for mode, label in MODES.items():
        worst = {}
        for row in rows:
            if row["mode"] == mode and row["pm_deg"] is not None:
                farads = row["cout"]
                worst[farads] = min(worst.get(farads, 999.0), row["pm_deg"])
        caps = sorted(worst)
        axes.semilogx(caps, [worst[c] for c in caps], marker="o", label=label)
    axes.axhline(45, color="gray", linestyle="--", linewidth=1)
    axes.set_xlabel("output capacitance (F)")
    axes.set_ylabel("worst phase margin (deg)")
    axes.set_ylim(-30, 110)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def read_table(path):
    """Rows of a recorded CSV table, skipping its comment line."""
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def band_inputs(sweeps, counts):
    """The worst margin of each corner, mode and capacitor, and the counts of each corner and capacitor."""
    worst = {}
    for row in sweeps:
        if row["pm_deg"] in ("", None):
            continue
        key = (row["corner"], int(row["mode"]), round(spice_number(str(row["cout"])), 15))
        worst[key] = min(worst.get(key, 999.0), float(row["pm_deg"]))
    seen = {}
    for row in counts:
        if row.get("count", "") == "":
            continue
        key = (row["corner"], round(spice_number(row["cout"]), 15))
        seen.setdefault(key, []).append(int(row["count"]))
    return worst, seen


def band_rows(sweeps, counts, t1, t2, corners):
    """One row for each corner and capacitor up to 4.7 uF: count range, selected modes and their worst margin."""
    return selected_rows(*band_inputs(sweeps, counts), t1, t2, corners)


def selected_rows(worst, seen, t1, t2, corners):
    """The band table's rows for one T1 and T2, from band_inputs."""
    rows = []
    for corner in corners:
        edges = sorted({farads for (place, farads) in seen if place == corner} -
                       {round(spice_number(text), 15) for text in CAPACITORS})
        texts = sorted(CAPACITORS + [farads_text(farads) for farads in edges], key=spice_number)
        for text in texts:
            farads = round(spice_number(text), 15)
            if farads > 4.7e-6 * 1.001:
                continue
            found = seen.get((corner, farads))
            if not found:
                rows.append({"corner": corner, "cout": text, "count": "", "mode": "", "pm_min_deg": "",
                             "note": "no count in the count map"})
                continue
            low, high = min(found), max(found)
            modes = sorted({expected_mode(low, t1, t2), expected_mode(high, t1, t2)}, key=[1, 2, 0].index)
            margins = [worst.get((corner, mode, farads)) for mode in modes]
            note = "" if None not in margins else "no sweep in the selected mode"
            rows.append({"corner": corner, "cout": text, "count": str(low) if low == high else f"{low}-{high}",
                         "mode": "/".join(str(mode) for mode in modes),
                         "pm_min_deg": "" if note else f"{min(margins):.1f}", "note": note})
    return rows


def ranked_thresholds(sweeps, counts, corners, t2_max=80):
    """Every (T1, T2) with its worst margin and its rows under 45 degrees, best first."""
    inputs = band_inputs(sweeps, counts)
    ranked = []
    for t2 in range(2, t2_max + 1):
        for t1 in range(1, t2):
            rows = selected_rows(*inputs, t1, t2, corners)
            margins = [float(row["pm_min_deg"]) for row in rows if row["pm_min_deg"] != ""]
            if len(margins) != len(rows):
                continue
            ranked.append((min(margins), -sum(margin < 45 for margin in margins), t1, t2))
    ranked.sort(reverse=True)
    return ranked


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/ldo.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="default doc/results/pm_sweep_CORNER.csv")
    parser.add_argument("--plot", help="default beside --out as .png")
    parser.add_argument("-j", "--jobs", type=int, default=6)
    parser.add_argument("--plot-only", action="store_true", help="redraw the plot from the recorded table")
    parser.add_argument("--bands", help="write the band table here from the recorded sweeps and count map")
    parser.add_argument("--counts", default="doc/results/count_map.csv")
    parser.add_argument("--rank", action="store_true", help="rank every T1 and T2 by the band table's worst margin")
    parser.add_argument("--rtl", default="rtl/ldo_ctrl.sv")
    parser.add_argument("--modes", help="run only these modes (comma list, 1 Miller, 2 feed-forward, 0 none) and keep "
                                        "the other modes' rows of the recorded table, with its header")
    args = parser.parse_args()
    out = Path(args.out or f"doc/results/pm_sweep_{args.corner}.csv")
    picture = Path(args.plot or out.with_suffix(".png"))

    if args.bands:
        corners = ["tt", "ss_cold", "ff_hot"]
        sweeps = []
        for corner in corners:
            sweeps += [dict(row, corner=corner) for row in read_table(out.parent / f"pm_sweep_{corner}.csv")]
        t1, t2 = thresholds(Path(args.rtl).read_text())
        if args.rank:
            for worst, short, rank_t1, rank_t2 in ranked_thresholds(sweeps, read_table(args.counts), corners)[:10]:
                print(f"pm_sweep: T1 = {rank_t1}, T2 = {rank_t2}: worst {worst:.1f} deg, {-short} rows under 45")
            return
        rows = band_rows(sweeps, read_table(args.counts), t1, t2, corners)
        with open(args.bands, "w", newline="") as handle:
            handle.write(f"# generated by scripts/pm_sweep.py --bands (make bands) from doc/results/pm_sweep_*.csv, "
                         f"{args.counts} and T1 = {t1}, T2 = {t2}, "
                         f"{signoff_runs.netlist_note()}, commit {signoff_runs.run_tag()}\n")
            writer = csv.DictWriter(handle, fieldnames=["corner", "cout", "count", "mode", "pm_min_deg", "note"])
            writer.writeheader()
            writer.writerows(rows)
        short = [row for row in rows if row["pm_min_deg"] == "" or float(row["pm_min_deg"]) < 45]
        print(f"pm_sweep: wrote {args.bands}, {len(short)} of {len(rows)} rows under 45 degrees or without a value")
        return

    if args.plot_only:
        rows = [{**row, "mode": int(row["mode"]), "cout": spice_number(row["cout"]),
                 "pm_deg": float(row["pm_deg"]) if row["pm_deg"] else None} for row in read_table(out)]
        plot(rows, picture)
        print(f"pm_sweep: redrew {picture} from {out}")
        return

    modes = list(MODES) if not args.modes else [int(mode) for mode in args.modes.split(",")]
    if any(mode not in MODES for mode in modes):
        raise SystemExit(f"pm_sweep: --modes takes {', '.join(str(mode) for mode in MODES)}, not {args.modes}")
    extra = edge_capacitors(read_table(args.counts), args.corner) if Path(args.counts).exists() else []
    if extra:
        print(f"pm_sweep: threshold capacitors of the count map at {args.corner}: {', '.join(extra)}", flush=True)
    kept, kept_from = kept_rows(out, modes, extra) if args.modes else ([], "")
    rows = []
    for mode in modes:
        rows += sweep(args.config, args.corner, mode, args.jobs, Path("build/pm_sweep") / f"{args.corner}_mode{mode}",
                      extra)
    rows = sorted(rows + kept, key=lambda row: list(MODES).index(row["mode"]))

    # write the recorded table
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by scripts/pm_sweep.py (make pm-sweep CORNER={args.corner}), stb bench at "
                     f"{args.corner}, "
                     f"{signoff_runs.netlist_note(Path(args.config).read_text())}, commit {signoff_runs.run_tag()}\n")
        if kept_from:
            handle.write(f"# modes {', '.join(str(mode) for mode in modes)} ran here (--modes); the other modes' rows "
                         f"are kept from the table before, whose header read: {kept_from}\n")
        writer = csv.DictWriter(handle, fieldnames=["mode", "cout", "iload", "vsel", "pm_deg", "ugf_hz", "note"])
        writer.writeheader()
        writer.writerows([{key: value for key, value in row.items() if key != "corner"} for row in rows])
    under = sum(row["pm_deg"] is not None and row["pm_deg"] < 45 for row in rows)
    missing = sum(row["pm_deg"] is None for row in rows)
    print(f"pm_sweep: wrote {out}, {under} of {len(rows)} points under 45 degrees, {missing} without a value")
    plot(rows, picture)
    print(f"pm_sweep: wrote {picture}")


if __name__ == "__main__":
    main()
