#!/usr/bin/env python3
"""Start-up cases on the co-simulated circuit"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import mode_bounds
import signoff_runs
import sim_lines

BENCH = "startup_long"
RTL = Path("rtl/ldo_ctrl.sv")

# Reset release and the start of the pulse at the end of SENSE, 1.5 us before a saturating SENSE ends
RELEASE_S = 2e-6
PULSE_LEAD_S = 1.5e-6


def cases(values):
    """Every case as (name, corner, case, capacitor, parameters, expected mode, what it shows)."""
    end = mode_bounds.sense_end(values["T2"], values["ARM_CYCLES"], RELEASE_S) - PULSE_LEAD_S
    tpulse = f"{round(end * 1e9)}n"

    def mode(cout):
        return mode_bounds.mode_for(sim_lines.spice_number(cout), values)

    return [
        ("warm_100n", "tt", 1, "100n", {"twin": "470u"}, mode("100n"), "warm restart from 0.9 V"),
        # The ripple window and the 10 mA load start at twin, so twin lies past the run's end: a load during
        # the discharge wait pulls 4.7 uF below ground through the discharge devices (-134 mV when SENSE began).
        ("warm_4u7", "tt", 1, "4.7u", {"tdecide": "2.7m", "twin": "2.75m"}, mode("4.7u"), "warm restart from 0.9 V"),
        # From 80 mV SENSE had not begun by 480 us, so the discharge to 50 mV took over 125 us before the 350 us wait.
        ("warm_4u7_short", "tt", 1, "4.7u", {"vwarm": "60m", "tdecide": "600u", "twin": "620u"}, mode("4.7u"),
         "warm restart from 60 mV, just above the comparator's 50 mV, so the discharge is short"),
        ("pulse_sense_100n", "tt", 2, "100n", {"tpulse": "7u", "twin": "74u"}, mode("100n"), "1 us reset pulse in SENSE"),
        ("pulse_end_600n", "tt", 2, "600n", {"tpulse": tpulse, "tdecide": "50u"}, mode("600n"), "1 us reset pulse at the end of SENSE"),
        ("pulse_end_1u", "tt", 2, "1u", {"tpulse": tpulse, "tdecide": "50u"}, mode("1u"), "1 us reset pulse at the end of SENSE"),
        ("vin_ramp_1n", "tt", 3, "1n", {"twin": "74u"}, mode("1n"), "VIN ramping from 0 V with RST_N low"),
        ("vin_ramp_1n_ff", "ff_hot", 3, "1n", {"twin": "74u"}, mode("1n"), "VIN ramping from 0 V with RST_N low"),
        ("reset_load_1n", "tt", 4, "1n", {}, mode("1n"), "9 kOhm domain load in reset"),
        ("reset_load_1n_ff", "ff_hot", 4, "1n", {}, mode("1n"), "9 kOhm domain load in reset"),
        ("reset_load_100n_ff", "ff_hot", 4, "100n", {}, mode("100n"), "9 kOhm domain load in reset"),
    ]


FIGURES = ["mode", "mode_ok", "decision_us", "vout_sense_mv", "settle_us", "overshoot_mv", "ready_us", "ready_error_pct"]


def run_case(config, case, folder):
    """Run one case and return its row, with the message in place of figures if it gave none."""
    name, corner, number, cout, parameters, expected, about = case
    print(f"startup_cases: {name} at {corner} ({about}, {cout})", flush=True)
    done = signoff_runs.simulate(config, BENCH, corner, folder / name,
                                 at={"scase": str(number), "cout": cout, "vsel": "1", **parameters})
    row = {"case": name, "corner": corner, "cout": cout, "about": about, "expected_mode": expected}
    for _, figures, text in sim_lines.bench_results(done.stdout, BENCH, corner):
        if figures is None or "mode" not in figures:
            row["result"] = "no value: " + text[:200]
            return row
        row.update({key: figures.get(key, "") for key in FIGURES})
        row["result"] = "as expected" if int(figures["mode"]) == expected else "miss"
        return row
    row["result"] = "no value: no result line"
    print(done.stdout[-2000:], done.stderr[-2000:], file=sys.stderr)
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--only", help="comma-separated case names")
    args = parser.parse_args()

    print(f"startup_cases: reading T1, T2 and ARM_CYCLES from {RTL}", flush=True)
    values = mode_bounds.parameters(RTL.read_text())
    every_case = cases(values)
    chosen = every_case
    if args.only:
        wanted = set(args.only.split(","))
        chosen = [case for case in every_case if case[0] in wanted]
        if len(chosen) != len(wanted):
            raise SystemExit(f"startup_cases: unknown case in {args.only}")
    folder = Path("build/startup_cases")
    config = signoff_runs.config_file(folder / "cases.toml", [(BENCH, "benches/startup.sp", 240)])
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda case: run_case(config, case, folder), chosen))
    for row in rows:
        row["thresholds"] = f"{values['T1']}/{values['T2']}"

    # keep the recorded rows of the cases not run now
    if args.only and Path(args.out).exists():
        with open(args.out) as handle:
            recorded = {row["case"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
        recorded.update({row["case"]: row for row in rows})
        rows = [recorded[case[0]] for case in every_case if case[0] in recorded]

    # write the recorded table
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        handle.write("# generated by scripts/startup_cases.py (make startup-cases), startup bench co-simulated, "
                     f"{signoff_runs.netlist_note()}, commit {signoff_runs.run_tag()}; "
                     "each row's T1/T2 is the RTL's when it ran (empty for rows from before that column)\n")
        writer = csv.DictWriter(handle, fieldnames=["case", "corner", "cout", "about", "expected_mode", *FIGURES, "result",
                                                    "thresholds"])
        writer.writeheader()
        writer.writerows(rows)
    misses = [row["case"] for row in rows if row["result"] == "miss"]
    failed = [row["case"] for row in rows if row["result"].startswith("no value")]
    print(f"startup_cases: wrote {args.out}, {len(rows)} cases, misses: {', '.join(misses) or 'none'}")
    if failed:
        raise SystemExit(f"startup_cases: no value from {', '.join(failed)}")


if __name__ == "__main__":
    main()
