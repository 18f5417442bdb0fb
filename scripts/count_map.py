#!/usr/bin/env python3
"""Sense count against the output capacitor"""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import signoff_runs
import sim_lines

BENCH = "sense_count"
DECK = "benches/sense_count.sp"
RTL = Path("rtl/ldo_ctrl.sv")
FOLDER = Path("build/count_map")

CORNERS = ["tt", "ss_cold", "ff_hot"]
NOMINAL = ["1n", "1.5n", "2.2n", "3.3n", "4.7n", "6.8n", "10n", "15n", "22n", "33n", "47n", "68n",
           "100n", "150n", "220n", "330n", "470n", "680n", "1u", "1.5u", "2.2u", "3.3u", "4.7u", "6.8u", "10u"]
SEED_CORNER = "tt"
SAMPLES = 20
# Seeds go to the capacitors whose nominal count at SEED_CORNER lies within this many counts of T1
# or T2. Every capacitor above the smallest one that saturates at T2 saturates too, so only that
# smallest one is seeded among them.
SEED_REACH = 2

FIELDS = ["corner", "cout", "seed", "count", "mode", "decision_us", "target", "note"]
FIGURES = ["count", "mode", "decision_us", "sense_cycles"]
FAILURE = r"\berror\b|time reversal|timestep too small"

# A clock edge sits within a few ns of its nominal time, so a SENSE length further than this from
# a whole number of 250 ns cycles is a misread.
CYCLE_TOLERANCE = 0.1

# Runs that halve the gap between known counts while a threshold capacitor is sought, at most
EDGE_RUNS = 3


def thresholds(text):
    """T1 and T2 as the RTL declares them."""
    values = {}
    for name in ("T1", "T2"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ValueError(f"no parameter {name} in the controller's RTL")
        values[name] = int(match[1])
    return values["T1"], values["T2"]


def latched_count(sense_cycles, mode, t2):
    """The count that the controller latched, from the length of SENSE in clock cycles and the mode.

    Every edge in SENSE counts but the one at which the synchronised comparator reads high. A count
    that saturates at T2 counts all of them, and only it latches mode 0.
    """
    edges = round(sense_cycles)
    if abs(sense_cycles - edges) > CYCLE_TOLERANCE:
        raise ValueError(f"SENSE lasted {sense_cycles:g} cycles, not a whole number")
    if edges < 1 or edges > t2:
        raise ValueError(f"SENSE lasted {edges} cycles, outside 1 to T2 = {t2}")
    if mode == 0:
        if edges != t2:
            raise ValueError(f"mode 0 after {edges} cycles, before the count reached T2 = {t2}")
        return t2
    return edges - 1


def expected_mode(count, t1, t2):
    """The mode that the LATCH state sets for a count."""
    if count < t1:
        return 1
    if count < t2:
        return 2
    return 0


def checked_row(row, figures, t1, t2):
    """Fill a row from a run's figures, or give the reason in its note."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        row["note"] = f"no {', '.join(missing)} in the run's output"
        return row
    mode = int(figures["mode"])
    try:
        count = latched_count(figures["sense_cycles"], mode, t2)
    except ValueError as error:
        row["note"] = str(error)
        return row
    if int(figures["count"]) != count:
        row["note"] = f"deck printed count {figures['count']:g} against {count} from SENSE's length"
        return row
    if expected_mode(count, t1, t2) != mode:
        row["note"] = f"mode {mode} does not follow count {count}"
        return row
    row.update(count=count, mode=mode, decision_us=f"{figures['decision_us']:.4g}")
    return row


def log_figures(text):
    """Figures that one run's log prints as 'name = number'."""
    if re.search(FAILURE, text, re.IGNORECASE):
        line = next(line for line in text.splitlines() if re.search(FAILURE, line, re.IGNORECASE))
        raise ValueError(f"run failed: {line.strip()[:160]}")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if match:
            figures[name] = float(match[1])
    return figures


def edge_targets(t1, t2):
    """The counts on either side of each threshold, at which a handover between modes happens."""
    return [t1 - 1, t1, t2 - 1, t2]


def corner_counts(rows, corner):
    """Nominal counts of one corner's capacitors of the E6 steps, as {farads: count}."""
    return {sim_lines.spice_number(row["cout"]): int(row["count"]) for row in rows
            if row["corner"] == corner and row["seed"] == "" and row["cout"] in NOMINAL and str(row.get("count", "")) != ""}


def edge_bracket(counts, target, t2):
    """The known capacitors on either side of a target count, or one that counts it already.

    Below the saturation count the target is hit exactly. T2 itself is the count of every capacitor
    above the handover, so there the smallest capacitor known to saturate is the answer.
    """
    below = [farads for farads, count in counts.items() if count < target]
    if target >= t2:
        above = [farads for farads, count in counts.items() if count >= target]
    else:
        exact = sorted(farads for farads, count in counts.items() if count == target)
        if exact:
            return None, None, exact[0]
        above = [farads for farads, count in counts.items() if count > target]
    if not below or not above:
        raise ValueError(f"no nominal counts on both sides of {target}")
    low, high = max(below), min(above)
    if high < low:
        raise ValueError(f"counts do not rise with capacitance around {target}")
    return low, high, None


def farads_text(farads):
    """A capacitance in nF or uF with three digits, as the tables write it."""
    return f"{farads * 1e6:.3g}u" if farads >= 1e-6 else f"{farads * 1e9:.3g}n"


def run_edges(config, corners, rows, t1, t2, jobs=1):
    """Find and run, at each corner, a capacitor that counts each of T1 - 1, T1, T2 - 1 and T2."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [row for batch in pool.map(lambda corner: corner_edges(config, corner, rows, t1, t2), corners)
                for row in batch]


def corner_edges(config, corner, rows, t1, t2):
    """The threshold capacitors of one corner, each found by halving the gap between known counts."""
    found = []
    counts = corner_counts(rows, corner)
    known = {farads: row for row in rows for farads in [sim_lines.spice_number(row["cout"])]
             if row["corner"] == corner and row["seed"] == "" and row["cout"] in NOMINAL}
    for target in edge_targets(t1, t2):
        row = None
        for _ in range(EDGE_RUNS):
            low, high, exact = edge_bracket(counts, target, t2)
            if exact is not None:
                row = dict(known[exact])
                break
            cout = farads_text(0.5 * (low + high))
            if sim_lines.spice_number(cout) in counts:
                break
            row = run_task(config, (corner, [cout], False), t1, t2)[0]
            if str(row.get("count", "")) == "":
                break
            counts[sim_lines.spice_number(cout)] = int(row["count"])
            known[sim_lines.spice_number(cout)] = row
        low, high, exact = edge_bracket(counts, target, t2)
        if exact is not None:
            row = dict(known[exact])
        elif target >= t2:
            row = dict(known[high])
        elif row is None or str(row.get("count", "")) == "" or int(row["count"]) != target:
            row = dict(row or known[high])
            row["note"] = f"no capacitor counting {target} found between {farads_text(low)} and {farads_text(high)} in {EDGE_RUNS} runs"
        row["target"] = target
        found.append(row)
    return found


def config_file(folder):
    """A configuration that adds the sense count bench to the sign-off one."""
    return signoff_runs.config_file(folder / "count_map.toml", [(BENCH, DECK, 30)])


def nominal_rows(stdout, corner, couts, t1, t2):
    """One row for each capacitor of a nominal sweep."""
    rows = {cout: {"corner": corner, "cout": cout, "seed": "", "note": "no result line"} for cout in couts}
    for conditions, figures, text in sim_lines.bench_results(stdout, BENCH, corner):
        if conditions.get("cout") not in rows:
            continue
        row = rows[conditions["cout"]]
        if figures is None:
            row["note"] = "no value: " + text[:160]
            continue
        row.pop("note")
        checked_row(row, figures, t1, t2)
    return [rows[cout] for cout in couts]


def sampled_rows(stdout, folder, corner, cout, t1, t2):
    """One row for each seed of a mismatch run, from the runs' own logs."""
    rows = []
    summary = next((line for line in stdout.splitlines()
                    if line.startswith(f"{BENCH} {corner} ") and f" cout={cout} " in line), None)
    counts = re.search(r"\bcount=(\d+)(?:\.\.(\d+))?", summary or "")
    for seed in range(1, SAMPLES + 1):
        row = {"corner": corner, "cout": cout, "seed": seed}
        logs = list((folder / "spec" / BENCH).glob(f"{corner}_*cout_{cout}_*_sample_{seed}/run.log"))
        if not summary:
            row["note"] = "no value: no result line"
        elif len(logs) != 1:
            row["note"] = f"{len(logs)} run logs for the seed"
        else:
            try:
                checked_row(row, log_figures(logs[0].read_text(errors="replace")), t1, t2)
            except ValueError as error:
                row["note"] = str(error)
        rows.append(row)

    # hold the logs to the printed range
    found = [row["count"] for row in rows if "count" in row]
    if counts and found and (min(found), max(found)) != (int(counts[1]), int(counts[2] or counts[1])):
        for row in rows:
            row.setdefault("note", f"seeds give {min(found)}..{max(found)}, printed {counts[0]}")
    return rows


def run_task(config, task, t1, t2, jobs=1):
    """Run one corner's nominal sweep or one capacitor's seeds, and return their rows."""
    corner, couts, sampled = task
    name = f"{corner}_{couts[0]}_seeds" if sampled else f"{corner}_nominal_{'_'.join(couts)}"
    folder = FOLDER / name
    print(f"count_map: {corner} {','.join(couts)}{f' with {SAMPLES} seeds' if sampled else ''}", flush=True)
    done = signoff_runs.simulate(config, BENCH, corner, folder, jobs=jobs, at={"cout": couts, "vsel": "1", "t2": str(t2)},
                                 samples=SAMPLES if sampled else None)
    if sampled:
        rows = sampled_rows(done.stdout, folder, corner, couts[0], t1, t2)
    else:
        rows = nominal_rows(done.stdout, corner, couts, t1, t2)
    if any(row.get("note") for row in rows):
        print(done.stdout[-2000:], done.stderr[-2000:], file=sys.stderr)
    for row in rows:
        print(f"count_map: {corner} {row['cout']} seed {row['seed'] or '-'}: "
              f"count {row.get('count', '-')}, mode {row.get('mode', '-')}{'  ' + row['note'] if row.get('note') else ''}",
              flush=True)
    return rows


def seeded(rows, couts, t1, t2):
    """Capacitors to seed: nominal count at SEED_CORNER within SEED_REACH of T1 or T2."""
    nominal = {row["cout"]: int(row["count"]) for row in rows
               if row["corner"] == SEED_CORNER and row["seed"] == "" and str(row.get("count", "")) != ""}
    missing = [cout for cout in couts if cout not in nominal]
    if missing:
        raise SystemExit(f"count_map: no nominal count at {SEED_CORNER} for {', '.join(missing)}, so no seeds chosen")
    chosen = [cout for cout in couts if abs(nominal[cout] - t1) <= SEED_REACH or t2 - SEED_REACH <= nominal[cout] < t2]
    saturated = [cout for cout in couts if nominal[cout] >= t2]
    return chosen + saturated[:1]


def nominal_tasks(corners, couts):
    """Nominal runs, the long ones first, so that the pool ends together."""
    return [(corner, [cout], False) for corner in corners for cout in reversed(NOMINAL) if cout in couts]


def run_nominal(config, corners, couts, jobs, t1, t2):
    """Nominal runs, one core each."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [row for batch in pool.map(lambda task: run_task(config, task, t1, t2), nominal_tasks(corners, couts))
                for row in batch]


def key(row):
    return row["corner"], row["cout"], str(row["seed"])


def write_table(path, rows, kept_from=""):
    """Write the recorded table, ordered by corner, seed and capacitance."""
    corners = [corner for corner in CORNERS if any(row["corner"] == corner and row["seed"] == "" for row in rows)]
    rows = sorted(rows, key=lambda row: (CORNERS.index(row["corner"]), row["seed"] != "",
                                         int(row["seed"] or 0), sim_lines.spice_number(row["cout"])))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by scripts/count_map.py (make count-map), {BENCH} bench co-simulated "
                     f"({signoff_runs.netlist_note()}, commit {signoff_runs.run_tag()}), "
                     f"nominal at {', '.join(corners)}, seeds 1 to {SAMPLES} at {SEED_CORNER} for the capacitors "
                     f"whose nominal count there is within {SEED_REACH} of T1 or T2 (of those that saturate at T2, "
                     f"the smallest), and at each corner a capacitor that counts each of T1 - 1, T1, T2 - 1 and T2 "
                     f"(target)\n")
        if kept_from:
            handle.write(f"# rows not run in this invocation are kept from the table before, whose header read: "
                         f"{kept_from}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/results/count_map.csv")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--corner", help="comma-separated corners")
    parser.add_argument("--only", help="comma-separated capacitors, merged into the recorded table")
    parser.add_argument("--stage", choices=["all", "nominal", "seeds", "edges"], default="all",
                        help="seeds: choose and run the seeds from the recorded nominal counts; edges: find the "
                             "capacitors that count on either side of each threshold from them")
    args = parser.parse_args()

    corners = args.corner.split(",") if args.corner else CORNERS
    couts = args.only.split(",") if args.only else NOMINAL
    unknown = [name for name in corners if name not in CORNERS] + [cout for cout in couts if cout not in NOMINAL]
    if unknown:
        raise SystemExit(f"count_map: unknown corner or capacitor {', '.join(unknown)}")
    t1, t2 = thresholds(RTL.read_text())
    print(f"count_map: T1 = {t1}, T2 = {t2} from {RTL}", flush=True)

    FOLDER.mkdir(parents=True, exist_ok=True)
    config = config_file(FOLDER)
    out = Path(args.out)
    recorded = {}
    earlier = ""
    if out.exists() and (args.only or args.corner or args.stage in ("seeds", "edges")):
        with open(out) as handle:
            lines = handle.read().splitlines()
        earlier = " / ".join(line.lstrip("# ") for line in lines if line.startswith("#"))
        recorded = {key(row): row for row in csv.DictReader(line for line in lines if not line.startswith("#"))}
    made = set()

    # each stage is written as it ends, so that a stopped run keeps what it made
    def record(rows):
        recorded.update({key(row): row for row in rows})
        made.update(key(row) for row in rows)
        kept = earlier if any(name not in made for name in recorded) else ""
        write_table(out, list(recorded.values()), kept)

    if args.stage in ("all", "nominal"):
        record(run_nominal(config, corners, couts, args.jobs, t1, t2))
    if args.stage in ("all", "seeds") and SEED_CORNER in corners:
        chosen = seeded(list(recorded.values()), [cout for cout in NOMINAL if cout in couts], t1, t2)
        print(f"count_map: seeding {', '.join(chosen)} at {SEED_CORNER}", flush=True)
        # one capacitor at a time, its seeds spread over the cores
        for cout in chosen:
            record(run_task(config, (SEED_CORNER, [cout], True), t1, t2, args.jobs))
    if args.stage in ("all", "edges"):
        print(f"count_map: capacitors counting {', '.join(str(n) for n in edge_targets(t1, t2))}", flush=True)
        stale = [name for name, row in recorded.items() if row.get("target", "") != "" and row["corner"] in corners]
        for name in stale:
            del recorded[name]
        record(run_edges(config, corners, list(recorded.values()), t1, t2, args.jobs))
    rows = list(recorded.values())

    failed = [f"{row['corner']} {row['cout']} seed {row['seed'] or '-'}" for row in rows if row.get("note")]
    print(f"count_map: wrote {out}, {len(rows)} rows, {len(failed)} without a count")
    if failed:
        raise SystemExit(f"count_map: no count from {', '.join(failed)}")


if __name__ == "__main__":
    main()
