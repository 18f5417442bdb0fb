#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import signoff_runs
import sim_lines
from sim_lines import spice_number

FOLDER = Path("build/datasheet_curves")
RESULTS = Path("doc/results")
LIMITS = Path("signoff/ldo.limits.toml")
CONFIG = Path("signoff/ldo.toml")
BANDS = RESULTS / "bands.csv"
CORNERS = ["tt", "ss_cold", "ff_hot"]
MODES = {1: "Miller", 2: "feed-forward", 0: "none"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MODE_SHADES = {1: "#dbe9f6", 2: "#fde8cf", 0: "#e3f1dc"}
CURVES = ["phase_margin", "psrr", "startup"]

PSRR_BENCH = "psrr_sweep"
PSRR_DECK = "benches/psrr_sweep.sp"
PSRR_TRACE = "psrr_sweep.txt"
PSRR_LOWEST_HZ = 10.0
PSRR_POINTS_PER_DECADE = 5
PSRR_FIGURES = ["mode", "dc_db", "f100k_db", "f1m_db", "worst_db"]

STARTUP_BENCH = "startup_trace"
STARTUP_SOURCE = Path("benches/startup.sp")
STARTUP_DECK = FOLDER / "startup_trace.sp"
STARTUP_TRACE = "startup_trace.txt"
STARTUP_CORNER = "tt"
STARTUP_CAPACITORS = ["1n", "100n"]
STARTUP_SETTING = "1"
STARTUP_LEVEL = 0.9
STARTUP_FIGURES = ["mode", "mode_ok", "decision_us", "settle_us", "ready_us", "ready_error_pct"]
TRACE_COLUMNS = ["time", "v(vout)", "v(ready)", "v(mode1)", "v(mode0)", "v(xdut.loop_en)", "v(rst_n)"]
MODEL_COLUMNS = ["time", "vout", "ready", "mode"]

# The supply ripple of the start-up bench begins at twin, so the traces are drawn up to there only.
# The value is the bench's own default, given again here so that the plot knows where to stop.
RIPPLE_START = "64u"


# Limits and conditions

# The rows' figures name their frequency in kHz and MHz (f1m_db is read at 1 MHz), not in SPICE's
# suffixes, where m would be milli.
FIGURE_SCALES = {"": 1.0, "k": 1e3, "m": 1e6}


def spec_rows(text):
    """The [[spec]] rows of a limits file."""
    rows = tomllib.loads(text).get("spec", [])
    if not rows:
        raise ValueError("no [[spec]] rows in the limits file")
    return rows


def corner_supplies(text):
    """Each corner's supply voltage from a limits file."""
    supplies = {corner["name"]: float(corner["vdd"]) for corner in tomllib.loads(text).get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise ValueError(f"no corner {', '.join(missing)} in the limits file")
    return supplies


def phase_margin_limit(text):
    """The least phase margin that the stability row allows."""
    rows = [row for row in spec_rows(text) if row.get("figure") == "stb.pm_deg" and "min" in row]
    if len(rows) != 1:
        raise ValueError(f"expected one phase-margin row with a minimum, found {len(rows)}")
    return float(rows[0]["min"])


def figure_frequency(figure):
    """The frequency that a supply-rejection figure is read at (dc_db at the sweep's lowest, f100k_db at 100 kHz)."""
    if figure == "dc_db":
        return PSRR_LOWEST_HZ
    match = re.fullmatch(r"f([0-9.]+)(k|m)?_db", figure)
    if not match:
        raise ValueError(f"no frequency in the supply-rejection figure {figure!r}")
    return float(match[1]) * FIGURE_SCALES[match[2] or ""]


def psrr_limits(text):
    """The supply-rejection rows as (name, figure, frequency, minimum, stretch), and the conditions they share."""
    rows = [row for row in spec_rows(text) if str(row.get("figure", "")).startswith("psrr.")]
    if not rows:
        raise ValueError("no supply-rejection rows in the limits file")
    conditions = rows[0].get("at", {})
    limits = []
    for row in rows:
        if row.get("at", {}) != conditions:
            raise ValueError(f"row {row['name']} sets other conditions than {rows[0]['name']}")
        if "min" not in row:
            raise ValueError(f"row {row['name']} has no minimum")
        figure = row["figure"].split(".", 1)[1]
        limits.append((row["name"], figure, figure_frequency(figure), float(row["min"]), bool(row.get("stretch"))))
    for name, value in conditions.items():
        if isinstance(value, list):
            raise ValueError(f"the supply-rejection rows sweep {name}, and one curve a corner needs one value")
    return sorted(limits, key=lambda limit: limit[2]), conditions


# Recorded tables and traces

def read_table(path):
    """Rows of a recorded CSV table, skipping its comment lines."""
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def comment_lines(path):
    """The comment lines at the top of a recorded table, without their marks."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith("#"):
                break
            lines.append(line[1:].strip())
    return lines


def read_bands(path):
    """The band table's worst margins as (corner, farads, modes, margin), checking every row."""
    rows = read_table(path)
    if not rows:
        raise ValueError(f"{path} has no rows")
    needed = {"corner", "cout", "mode", "pm_min_deg"}
    if not needed <= set(rows[0]):
        raise ValueError(f"{path} lacks the columns {', '.join(sorted(needed - set(rows[0])))}")
    points = []
    for number, row in enumerate(rows, start=1):
        if row["corner"] not in CORNERS:
            raise ValueError(f"{path} row {number}: unknown corner {row['corner']!r}")
        if not re.fullmatch(r"[012](/[012])?", row["mode"] or ""):
            raise ValueError(f"{path} row {number}: no mode in {row['mode']!r} ({row.get('note', '')})")
        try:
            margin = float(row["pm_min_deg"])
        except ValueError:
            raise ValueError(f"{path} row {number}: no margin in {row['pm_min_deg']!r} ({row.get('note', '')})") from None
        if not math.isfinite(margin):
            raise ValueError(f"{path} row {number}: margin {row['pm_min_deg']!r}")
        modes = tuple(int(mode) for mode in row["mode"].split("/"))
        points.append((row["corner"], spice_number(row["cout"]), modes, margin))
    missing = [corner for corner in CORNERS if corner not in {point[0] for point in points}]
    if missing:
        raise ValueError(f"{path} has no rows at {', '.join(missing)}")
    return points


def read_trace(path, columns):
    """Columns of a whitespace table with a header line of vector names, as lists of floats."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds {max(len(lines) - 1, 0)} points")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    data = {name: [] for name in columns}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise ValueError(f"{path} line {number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: {' '.join(words)!r}")
        for name in columns:
            data[name].append(values[header.index(name)])
    scale = data[columns[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise ValueError(f"{path}: {columns[0]} does not rise from line to line")
    return data


def rising_crossing(times, values, level):
    """The first time a trace rises through a level, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise ValueError(f"the trace never rises through {level}")


def spice_trace(data, supply):
    """A start-up trace from the bench as time from RST_N release, VOUT, READY and the mode once latched."""
    half = supply / 2
    release = rising_crossing(data["time"], data["v(rst_n)"], half)
    modes = []
    for mode1, mode0, loop_enable in zip(data["v(mode1)"], data["v(mode0)"], data["v(xdut.loop_en)"]):
        latched = loop_enable > half
        modes.append(2 * (mode1 > half) + (mode0 > half) if latched else math.nan)
    return {"time": [time - release for time in data["time"]], "vout": data["v(vout)"], "ready": data["v(ready)"],
            "mode": modes, "end": spice_number(RIPPLE_START) - release}


def decimate(frequencies, values, per_decade):
    """The points of a log sweep nearest to per_decade even steps in each decade, each read once."""
    low, high = math.log10(frequencies[0]), math.log10(frequencies[-1])
    targets = [10 ** (math.ceil(low * per_decade - 1e-9) / per_decade + step / per_decade)
               for step in range(int(math.floor((high - low) * per_decade + 1e-9)) + 1)]
    chosen = []
    for target in targets:
        index = min(range(len(frequencies)), key=lambda place: abs(math.log10(frequencies[place] / target)))
        if abs(math.log10(frequencies[index] / target)) > 0.5 / per_decade:
            raise ValueError(f"the sweep has no point near {target:.4g} Hz")
        if not chosen or chosen[-1] != index:
            chosen.append(index)
    return [(frequencies[index], values[index]) for index in chosen]


# Runs

def trace_deck(text):
    """The start-up deck with its traces written into the run folder, measures unchanged."""
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if re.match(r"\s*save\s", line)]
    runs = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line)]
    if len(saves) != 1 or len(runs) != 1:
        raise ValueError(f"{STARTUP_SOURCE} has {len(saves)} save and {len(runs)} tran lines, not one each")
    lines[0] = f"{STARTUP_BENCH}: {lines[0].split(': ', 1)[-1]}, with its traces written (from {STARTUP_SOURCE})"
    lines[saves[0]] += " v(rst_n)"
    written = " ".join(TRACE_COLUMNS[1:])
    lines[runs[0] + 1:runs[0] + 1] = ["set wr_singlescale", "set wr_vecnames", f"wrdata {STARTUP_TRACE} {written}"]
    return "\n".join(lines) + "\n"


def run_folder(out, bench, name):
    """The one run folder of a single-run `signoff sim` and the file it wrote there."""
    found = sorted((Path(out) / "spec" / bench).glob(f"*/{name}"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} files {name} under {out}/spec/{bench}, not one")
    return found[0]


def result_figures(done, bench, corner, wanted):
    """The figures of a `signoff sim` run's result line, or a ValueError with what it printed."""
    try:
        return sim_lines.first_figures(done.stdout, bench, corner, wanted)
    except ValueError as error:
        raise ValueError(f"{bench} at {corner}: {error}\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}") from None


def run_psrr(config, corner, conditions):
    """One supply-rejection sweep: its figures and the sweep it wrote."""
    out = FOLDER / f"psrr_{corner}"
    print(f"datasheet_curves: supply rejection at {corner}", flush=True)
    done = signoff_runs.simulate(config, PSRR_BENCH, corner, out, at={key: str(value) for key, value in conditions.items()})
    figures = result_figures(done, PSRR_BENCH, corner, PSRR_FIGURES)
    sweep = read_trace(run_folder(out, PSRR_BENCH, PSRR_TRACE), ["frequency", "rejection"])
    print(f"datasheet_curves: supply rejection at {corner}: {figures['dc_db']:.1f} dB at DC, "
          f"{figures['f100k_db']:.1f} dB at 100 kHz, {figures['f1m_db']:.1f} dB at 1 MHz, "
          f"least {figures['worst_db']:.1f} dB", flush=True)
    return corner, figures, sweep


def run_startup(config, cout):
    """One co-simulated start-up: its figures, and the trace left in its run folder."""
    out = FOLDER / f"startup_{cout}"
    print(f"datasheet_curves: start-up with {cout} at {STARTUP_CORNER}", flush=True)
    done = signoff_runs.simulate(config, STARTUP_BENCH, STARTUP_CORNER, out,
                                 at={"cout": cout, "vsel": STARTUP_SETTING, "twin": RIPPLE_START})
    figures = result_figures(done, STARTUP_BENCH, STARTUP_CORNER, STARTUP_FIGURES)
    trace = run_folder(out, STARTUP_BENCH, STARTUP_TRACE)
    print(f"datasheet_curves: start-up with {cout}: mode {int(figures['mode'])} at {figures['decision_us']:.2f} us, "
          f"settled at {figures['settle_us']:.1f} us", flush=True)
    return cout, figures, trace


# Plots

def farads_text(farads):
    """A capacitance in the units a datasheet gives it: 1e-09 as 1 nF, 4.7e-06 as 4.7 uF."""
    for scale, unit in ((1e-6, "uF"), (1e-9, "nF"), (1e-12, "pF")):
        if farads >= scale * 0.999:
            return f"{farads / scale:.3g} {unit}"
    return f"{farads:.3g} F"


def mode_spans(points):
    """Spans of capacitance in which every corner latches one mode, and those in which they differ.

    Each span runs between the geometric means of neighbouring capacitors, as (low, high, mode or None).
    """
    capacitors = sorted({point[1] for point in points})
    modes = {farads: {mode for point in points if point[1] == farads for mode in point[2]} for farads in capacitors}
    edges = [capacitors[0]] + [math.sqrt(low * high) for low, high in zip(capacitors, capacitors[1:])] + [capacitors[-1]]
    spans = []
    for index, farads in enumerate(capacitors):
        mode = next(iter(modes[farads])) if len(modes[farads]) == 1 else None
        if spans and spans[-1][2] == mode:
            spans[-1] = (spans[-1][0], edges[index + 1], mode)
        else:
            spans.append((edges[index], edges[index + 1], mode))
    return spans


def plot_phase_margin(points, limit, caption, path):
    """Worst phase margin against output capacitance, one line a corner, over the mode bands."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)

    # shade the bands
    for low, high, mode in mode_spans(points):
        if mode is None:
            axes.axvspan(low, high, facecolor="none", edgecolor="0.6", hatch="///", linewidth=0)
            axes.text(math.sqrt(low * high), 97, "either", ha="center", fontsize=6, color="0.4")
        else:
            axes.axvspan(low, high, color=MODE_SHADES[mode], linewidth=0)
            axes.text(math.sqrt(low * high), 97, MODES[mode], ha="center", fontsize=8)

    # draw the corners
    for corner in CORNERS:
        rows = sorted((point for point in points if point[0] == corner), key=lambda point: point[1])
        axes.semilogx([row[1] for row in rows], [row[3] for row in rows], marker="o", markersize=3,
                      color=COLOURS[corner], label=corner)
        split = [row for row in rows if len(row[2]) > 1]
        if split:
            axes.plot([row[1] for row in split], [row[3] for row in split], linestyle="none", marker="o",
                      markersize=7, markerfacecolor="none", color=COLOURS[corner])

    axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.text(4.4e-6, limit + 1, f"{limit:g} deg, the specification's least", fontsize=7, ha="right")
    axes.set_xlim(1e-9, 4.7e-6)
    axes.set_ylim(30, 102)
    axes.set_xlabel("output capacitance (F)")
    axes.set_ylabel("worst phase margin (deg)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", title="open ring: count near a threshold,\nworse of the two modes",
                title_fontsize=6)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_psrr(sweeps, limits, caption, path):
    """Supply rejection against frequency, one line a corner, with the limits marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in CORNERS:
        points = sweeps[corner]
        axes.semilogx([point[0] for point in points], [point[1] for point in points], marker="o", markersize=2.5,
                      color=COLOURS[corner], label=corner)
    for name, figure_name, frequency, least, stretch in limits:
        axes.plot([frequency], [least], marker="^", markersize=9, color="black", linestyle="none")
        axes.annotate(f"{'DC' if figure_name == 'dc_db' else hertz_text(frequency)}: {least:g} dB"
                      f"{' (stretch)' if stretch else ''}", (frequency, least), textcoords="offset points",
                      xytext=(4, -14), fontsize=7)
    axes.set_xlim(8, 1.25e8)
    axes.set_ylim(0, 80)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", title="triangle: the specification's least", title_fontsize=6)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def hertz_text(hertz):
    """A frequency as a datasheet writes it: 100000 as 100 kHz."""
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:g} {unit}"
    return f"{hertz:g} Hz"


def plot_startup(panels, caption, path, model=None):
    """VOUT, READY and the latched mode against time from RST_N release, one panel a capacitor.

    panels holds (capacitor, trace, figures) for each transistor run. model, when given, is a trace
    file of the real-number model at 4.7 uF with the columns time (from RST_N release), vout, ready and mode.
    The model's mode is drawn over the whole run, because it has no enable trace to show the latch.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, columns = plt.subplots(1, 3, figsize=(9.6, 3.4), dpi=100)
    model_panel = None
    if model is not None:
        trace = read_trace(model, MODEL_COLUMNS)
        model_panel = ("4.7u", dict(trace, end=trace["time"][-1]), None)
    for axes, (cout, trace, figures) in zip(columns, list(panels) + ([model_panel] if model_panel else [])):
        times = [time * 1e6 for time in trace["time"]]
        axes.axhspan(0.96 * STARTUP_LEVEL, 1.04 * STARTUP_LEVEL, color="tab:blue", alpha=0.12, linewidth=0)
        axes.plot(times, trace["vout"], color="tab:blue", label="VOUT")
        axes.plot(times, trace["ready"], color="tab:green", linewidth=0.9, label="READY")
        axes.set_xlim(-1, trace["end"] * 1e6)
        axes.set_ylim(-0.05, 1.4)
        axes.set_xlabel("time from RST_N release (us)")
        axes.grid(True, linewidth=0.3)
        mode_axes = axes.twinx()
        mode_axes.plot(times, trace["mode"], color="tab:red", linewidth=1.5, label="MODE")
        mode_axes.set_ylim(-0.2, 2.8)
        mode_axes.set_yticks([0, 1, 2], ["none", "Miller", "feed-fwd"], fontsize=7, color="tab:red")
        title = f"{farads_text(spice_number(cout))}"
        if figures:
            axes.axvline(figures["decision_us"], color="tab:red", linestyle=":", linewidth=0.8)
            axes.axvline(figures["settle_us"], color="tab:blue", linestyle=":", linewidth=0.8)
            title += f": latched {MODES[int(figures['mode'])]} at {figures['decision_us']:.2f} us, " \
                     f"within 4% at {figures['settle_us']:.1f} us"
        else:
            title += f", real-number model ({Path(model).name})"
        axes.set_title(title, fontsize=7.5)
        if axes is columns[0]:
            axes.legend(handles=axes.get_lines()[:2] + mode_axes.get_lines(), fontsize=7, loc="center right")
    columns[0].set_ylabel("VOUT, READY (V)")
    if model_panel is None:
        columns[2].axis("off")
        columns[2].text(0.5, 0.5, "4.7 uF\n\nThis panel is absent until the\nreal-number model gives the trace.",
                        ha="center", va="center", fontsize=8, transform=columns[2].transAxes)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def run_name(path):
    """The generator's commit as its table's comment gives it."""
    match = re.search(r"on commit (\w+(?: with uncommitted changes)?)", " ".join(comment_lines(path)))
    if not match:
        raise ValueError(f"{path} does not name the commit that made it")
    return match[1]


# Curves

def phase_margin_curve(tag, limits_text, plot_only):
    """Phase-margin table and plot from the band table."""
    out = RESULTS / "phase_margin.csv"
    points = read_bands(BANDS)
    limit = phase_margin_limit(limits_text)
    if not plot_only:
        origin = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(BANDS)], capture_output=True, text=True,
                                check=True).stdout.strip() or "uncommitted"
        with open(out, "w", newline="") as handle:
            handle.write(f"# generated by scripts/datasheet_curves.py (make datasheet-curves) on commit {tag}, "
                         f"from {BANDS} as of commit {origin}, no simulation\n")
            handle.write(f"# that table's own header: {' / '.join(comment_lines(BANDS))}\n")
            writer = csv.writer(handle)
            writer.writerow(["corner", "cout", "mode", "pm_min_deg"])
            for corner, farads, modes, margin in points:
                writer.writerow([corner, f"{farads:.3g}", "/".join(str(mode) for mode in modes), f"{margin:.1f}"])
        print(f"datasheet_curves: wrote {out}, {len(points)} points, worst {min(point[3] for point in points):.1f} deg")
    caption = (f"scripts/datasheet_curves.py on commit {run_name(out)}, from doc/results/bands.csv (make bands)\n"
               "Worst over 0, 1 and 10 mA and both settings, in the mode that the count latches")
    picture = out.with_suffix(".png")
    plot_phase_margin(points, limit, caption, picture)
    print(f"datasheet_curves: wrote {picture}")


def psrr_curve(tag, limits_text, config_text, plot_only, jobs):
    """Supply-rejection sweeps at the three corners, their table and plot."""
    out = RESULTS / "psrr_sweep.csv"
    limits, conditions = psrr_limits(limits_text)
    if not plot_only:
        config = signoff_runs.config_file(FOLDER / "psrr.toml", [(PSRR_BENCH, PSRR_DECK, 5)])
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = list(pool.map(lambda corner: run_psrr(config, corner, conditions), CORNERS))
        settings = ", ".join(f"{key}={value}" for key, value in conditions.items())
        with open(out, "w", newline="") as handle:
            handle.write(f"# generated by scripts/datasheet_curves.py (make datasheet-curves) on commit {tag}, "
                         f"{PSRR_BENCH} bench ({PSRR_DECK}) through signoff sim at {', '.join(CORNERS)} with {settings}, "
                         f"10 mA, 0.9 V, 100 nF in mode {int(runs[0][1]['mode'])} ({MODES[int(runs[0][1]['mode'])]}), "
                         f"{PSRR_POINTS_PER_DECADE} of its 20 points a decade, {signoff_runs.netlist_note(config_text)}\n")
            writer = csv.writer(handle)
            writer.writerow(["corner", "frequency_hz", "rejection_db"])
            for corner, figures, sweep in runs:
                for frequency, rejection in decimate(sweep["frequency"], sweep["rejection"], PSRR_POINTS_PER_DECADE):
                    writer.writerow([corner, f"{frequency:.4g}", f"{rejection:.2f}"])
        print(f"datasheet_curves: wrote {out}")
    sweeps = {corner: [] for corner in CORNERS}
    for row in read_table(out):
        sweeps[row["corner"]].append((float(row["frequency_hz"]), float(row["rejection_db"])))
    empty = [corner for corner, points in sweeps.items() if not points]
    if empty:
        raise ValueError(f"{out} has no points at {', '.join(empty)}")
    settings = ", ".join(f"VIN = {value} V" if key == "vdd" else f"{key} = {value}" for key, value in conditions.items())
    caption = (f"scripts/datasheet_curves.py on commit {run_name(out)}, {PSRR_BENCH} through signoff sim at each corner\n"
               f"{settings}, 10 mA, 0.9 V setting, 100 nF. "
               "The peak near 22 MHz is the 100 nF capacitor's series resonance with its 0.5 nH lead.")
    picture = RESULTS / "psrr.png"
    plot_psrr(sweeps, limits, caption, picture)
    print(f"datasheet_curves: wrote {picture}")


def startup_curve(tag, limits_text, config_text, plot_only, jobs, model):
    """Co-simulated start-ups at 1 nF and 100 nF, their figures and plot."""
    out = RESULTS / "startup_curves.csv"
    supply = corner_supplies(limits_text)[STARTUP_CORNER]
    if not plot_only:
        FOLDER.mkdir(parents=True, exist_ok=True)
        STARTUP_DECK.write_text(trace_deck(STARTUP_SOURCE.read_text()))
        config = signoff_runs.config_file(FOLDER / "startup.toml", [(STARTUP_BENCH, str(STARTUP_DECK), 15)])
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = list(pool.map(lambda cout: run_startup(config, cout), STARTUP_CAPACITORS))
        with open(out, "w", newline="") as handle:
            handle.write(f"# generated by scripts/datasheet_curves.py (make datasheet-curves) on commit {tag}, "
                         f"{STARTUP_SOURCE} with its traces written, through signoff sim at {STARTUP_CORNER}, "
                         f"0.9 V, controller co-simulated at gate level, {signoff_runs.netlist_note(config_text)}; "
                         f"times from RST_N release\n")
            writer = csv.writer(handle)
            writer.writerow(["corner", "cout", *STARTUP_FIGURES])
            for cout, figures, trace in runs:
                writer.writerow([STARTUP_CORNER, cout, *(f"{figures[name]:.4g}" for name in STARTUP_FIGURES)])
        print(f"datasheet_curves: wrote {out}")
    recorded = {row["cout"]: row for row in read_table(out)}
    panels = []
    for cout in STARTUP_CAPACITORS:
        if cout not in recorded:
            raise ValueError(f"{out} has no row for {cout}")
        trace = run_folder(FOLDER / f"startup_{cout}", STARTUP_BENCH, STARTUP_TRACE)
        figures = {name: float(recorded[cout][name]) for name in STARTUP_FIGURES}
        panels.append((cout, spice_trace(read_trace(trace, TRACE_COLUMNS), supply), figures))
    caption = (f"scripts/datasheet_curves.py on commit {run_name(out)}, {STARTUP_SOURCE} through signoff sim at "
               f"{STARTUP_CORNER}, 0.9 V, no load, up to the supply ripple window\n"
               "MODE is drawn once latched. Dotted lines: the latch (red) and the last exit from the 4% band (blue).")
    picture = RESULTS / "startup.png"
    plot_startup(panels, caption, picture, model)
    print(f"datasheet_curves: wrote {picture}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help=f"comma list of {', '.join(CURVES)}")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--plot-only", action="store_true",
                        help="redraw from the recorded tables, and the start-up traces left in build/")
    parser.add_argument("--model-trace", help="the real-number model's 4.7 uF start-up for the third panel, with "
                                              "the columns time (s, from RST_N release), vout and ready (V) and mode (0, 1 or 2)")
    args = parser.parse_args()
    chosen = CURVES if not args.only else args.only.split(",")
    unknown = [name for name in chosen if name not in CURVES]
    if unknown:
        raise SystemExit(f"datasheet_curves: unknown curve {', '.join(unknown)}")

    tag = signoff_runs.run_tag()
    limits_text = LIMITS.read_text()
    config_text = CONFIG.read_text()
    print(f"datasheet_curves: {', '.join(chosen)} on commit {tag}", flush=True)
    try:
        if "phase_margin" in chosen:
            phase_margin_curve(tag, limits_text, args.plot_only)
        if "psrr" in chosen:
            psrr_curve(tag, limits_text, config_text, args.plot_only, args.jobs)
        if "startup" in chosen:
            startup_curve(tag, limits_text, config_text, args.plot_only, args.jobs, args.model_trace)
    except ValueError as error:
        raise SystemExit(f"datasheet_curves: {error}")
    print("datasheet_curves: done")


if __name__ == "__main__":
    main()
