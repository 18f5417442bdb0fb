#!/usr/bin/env python3
"""Slack and violation rows of the controller's flow"""

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ["slow", "fast"]
ORFS_PATH = "ihp-sg13g2/ldo_ctrl/base"

# Clock tree synthesis adds these inverters as dummy loads, and their outputs drive no net.
DUMMY_LOAD = re.compile(r"clkload\d+/Y")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# The flow's final report counts these electrical rule violations.
FINAL_COUNTS = {
    "max slew": "finish__timing__drv__max_slew",
    "max capacitance": "finish__timing__drv__max_cap",
    "max fanout": "finish__timing__drv__max_fanout",
}


class FlowReportError(Exception):
    pass


def progress(text):
    print(f"ctrl_flow_rows: {text}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def sections(text, name):
    """Split an STA report into its '== NAME' sections."""
    found = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"== (.+)", line.strip())
        if match:
            current = match[1]
            if current in found:
                raise FlowReportError(f"{name}: section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    for wanted in ["annotation", "check_setup", "paths", "worst slack"]:
        if wanted not in found:
            raise FlowReportError(f"{name}: no '{wanted}' section")
    return found


def check_annotation(lines, name):
    """Every driver but the clock tree's dummy loads must have parasitics."""
    counts = {}
    listed = []
    for line in lines:
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if match:
            counts[match[2]] = int(match[1])
        elif line.strip():
            listed.append(line.strip())
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowReportError(f"{name}: annotation counts not found")
    if len(listed) != counts["unannotated"] + counts["partially unannotated"]:
        raise FlowReportError(f"{name}: annotation list does not match its counts")
    if counts["partially unannotated"]:
        raise FlowReportError(f"{name}: {counts['partially unannotated']} drivers partially unannotated")
    missing = [pin for pin in listed if not DUMMY_LOAD.fullmatch(pin)]
    if missing:
        raise FlowReportError(f"{name}: no parasitics on {', '.join(missing)}")


def sta_slacks(text, name="sta report"):
    """Worst setup and hold slack in ns from one corner's STA report."""
    found = sections(text, name)
    check_annotation(found["annotation"], name)
    warnings = [line.strip() for line in found["check_setup"] if line.strip()]
    if warnings:
        raise FlowReportError(f"{name}: check_setup reports {warnings[0]}")
    slack = {}
    for line in found["worst slack"]:
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise FlowReportError(f"{name}: cannot read '{line.strip()}'")
        if match[1] in slack:
            raise FlowReportError(f"{name}: worst {match[1]} slack given twice")
        slack[match[1]] = float(match[2])
    if set(slack) != {"max", "min"}:
        raise FlowReportError(f"{name}: worst setup or hold slack missing")
    return slack["max"], slack["min"]


def route_drc_count(text, name="route DRC report"):
    """Violations in the detailed router's report, each a type, sources and a box."""
    count = 0
    expect = "type"
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if expect == "bbox":
                raise FlowReportError(f"{name}: violation {count} has no box")
            count += 1
            expect = "srcs"
        elif expect == "srcs" and line.startswith("\tsrcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.fullmatch(
                rf"\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+", line):
            expect = "type"
        else:
            raise FlowReportError(f"{name}: cannot read '{line.strip()}'")
    if expect != "type":
        raise FlowReportError(f"{name}: the last violation is cut short")
    return count


def metric(metrics, key, name):
    if key not in metrics:
        raise FlowReportError(f"{name}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise FlowReportError(f"{name}: metric {key} is not a count ({value!r})")
    return int(value)


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None


def unrouted_count(text, name="routing report"):
    match = re.search(r"^unrouted nets: (\d+)$", text, re.MULTILINE)
    if not match:
        raise FlowReportError(f"{name}: no count of unrouted nets")
    return int(match[1])


def klayout_markers(path):
    """Markers in a KLayout report database, and their count by rule."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{path}: not a report database")
    rules = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        multiplicity = item.findtext("multiplicity") or "1"
        if not rule or not multiplicity.isdigit():
            raise FlowReportError(f"{path}: a marker without a rule or count")
        rules[rule] = rules.get(rule, 0) + int(multiplicity)
    return sum(rules.values()), rules


def check_drc_log(text, name):
    if "Total DRC Run time" not in text:
        raise FlowReportError(f"{name}: the KLayout DRC run did not finish")


def density_table(text, name="density log"):
    """Density of each layer in percent, with its limits, from the kit deck's density run."""
    table = {}
    for match in re.finditer(rf"(\w+)\s+Density % =\s*({NUMBER})%\s+\[([^\]]*)\]", text):
        table[match[1]] = (float(match[2]), match[3])
    if not table:
        raise FlowReportError(f"{name}: no density table")
    return table


def collect(work):
    """Every figure and count of one run, from the reports under build/flow."""
    work = Path(work)
    reports = work / "reports" / ORFS_PATH
    logs = work / "logs" / ORFS_PATH
    rows = {}

    # Slack at each corner
    for corner in CORNERS:
        setup, hold = sta_slacks(read_text(work / "sta" / f"{corner}.rpt"), f"{corner} STA report")
        rows[f"setup_{corner}_ns"] = setup
        rows[f"hold_{corner}_ns"] = hold

    # Router and flow counts
    counts = {}
    route_metrics = read_metrics(logs / "5_2_route.json")
    drc = route_drc_count(read_text(reports / "5_route_drc.rpt"))
    if drc != metric(route_metrics, "detailedroute__route__drc_errors", "route metrics"):
        raise FlowReportError("the route DRC report and the router's metric disagree")
    counts["detailed route DRC"] = drc
    counts["antenna nets"] = metric(route_metrics, "detailedroute__antenna__violating__nets", "route metrics")
    counts["unrouted nets"] = unrouted_count(read_text(work / "sta" / "routing.rpt"))
    final_metrics = read_metrics(logs / "6_report.json")
    for label, key in FINAL_COUNTS.items():
        counts[label] = metric(final_metrics, key, "final metrics")

    # Kit DRC deck
    check_drc_log(read_text(work / "drc" / "run_drc.log"), "KLayout DRC log")
    databases = sorted((work / "drc").glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise FlowReportError(f"{work / 'drc'}: expected one full report database, found {len(databases)}")
    markers, by_rule = klayout_markers(databases[0])
    counts["KLayout DRC markers"] = markers

    density = density_table(read_text(work / "density" / "run_drc.log"))
    rows["violations"] = sum(counts.values())
    return rows, counts, by_rule, density


def summary(counts, by_rule, density):
    lines = [f"{label}: {count}" for label, count in counts.items()]
    lines += [f"  KLayout rule {rule}: {count}" for rule, count in sorted(by_rule.items())]
    lines.append("Layer density (not counted, because the density rules are judged on the whole chip):")
    lines += [f"  {layer}: {value:.2f}% [{limits}]" for layer, (value, limits) in density.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow rows of the start-up controller.")
    parser.add_argument("--work", default="build/flow", help="the flow's work folder")
    parser.add_argument("--summary", help="file for the count of each kind of violation")
    args = parser.parse_args(argv)
    try:
        rows, counts, by_rule, density = collect(args.work)
    except FlowReportError as error:
        progress(f"error: {error}")
        return 1
    text = summary(counts, by_rule, density)
    if args.summary:
        Path(args.summary).write_text(text)
    sys.stderr.write(text)
    for name in ["setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"]:
        print(f"{name} = {rows[name]:.4f}")
    print(f"violations = {rows['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
