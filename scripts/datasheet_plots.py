#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from snm_square import Q_SWEEP, QB_SWEEP, read_curve  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_cold"]
SWEEP_TABLE = "model_sweep.csv"
SWEEP_COLUMNS = ["corner", "vdd", "access_ns", "p_bit", "p_macro"]
ACCESS_LIMIT_NS = 20.0
FLOOR = 1e-30
MACRO_BITS = 256
RUN = re.compile(r"(?P<corner>\w+?)(?:_temp_(?P<temp>[-\d.]+))?_vdd_(?P<vdd>[\d.]+)(?:_sample_(?P<sample>\d+))?")
HOLD = re.compile(r"^\s*hold_mv\s*=\s*(\S+)\s*$")
WAVEFORM = "macro.txt"
TRACES = ["time", "v(clk)", "v(sleep)", "v(xdut.vddp)", "v(dout0)", "v(dout15)"]
BEFORE_WAKE = 20e-9
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000

plt.rcParams["axes.titlesize"] = "medium"


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not finite: {text}")
    return value


def macro_from_bit(p_bit):
    with np.errstate(divide="ignore", invalid="ignore"):
        return -np.expm1(MACRO_BITS * np.log1p(-np.clip(p_bit, 0.0, 1.0)))


def bit_from_macro(p_macro):
    # Leave values above 1 as NaN, so no tick of the macro axis lands on the saturated top
    with np.errstate(divide="ignore", invalid="ignore"):
        return -np.expm1(np.log1p(-np.maximum(p_macro, 0.0)) / MACRO_BITS)


def floored(probabilities):
    """Probabilities with every value below FLOOR raised to it, and how many were raised."""
    values = np.asarray(probabilities, dtype=float)
    return np.maximum(values, FLOOR), int(np.count_nonzero(values < FLOOR))


# Model sweep table

def read_sweep(path, corners):
    """The table's columns per corner, {corner: {column: array}}, sorted by VDD."""
    print(f"reading {path}")
    if not path.is_file():
        raise PlotError(f"{path}: no model sweep table")
    points = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in SWEEP_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        for line, entry in enumerate(reader, 2):
            where = f"{path}:{line}"
            if None in entry or None in entry.values():
                raise PlotError(f"{where}: {len(reader.fieldnames)} fields expected")
            corner = entry["corner"].strip()
            if not corner:
                raise PlotError(f"{where}: no corner")
            row = {column: number(entry[column], f"{where} {column}") for column in SWEEP_COLUMNS[1:]}
            for column in ("p_bit", "p_macro"):
                if not 0 <= row[column] <= 1:
                    raise PlotError(f"{where}: {column} = {row[column]:g} is not a probability")
            if row["access_ns"] <= 0:
                raise PlotError(f"{where}: access_ns = {row['access_ns']:g} is not a positive time")
            if row["vdd"] in points.setdefault(corner, {}):
                raise PlotError(f"{where}: {corner} at {row['vdd']:g} V appears twice")
            points[corner][row["vdd"]] = row

    # Check every corner asked for against the others
    for corner in sorted(set(points) - set(corners)):
        print(f"note: {path} also holds corner {corner}, which is not plotted")
    supplies = None
    for corner in corners:
        if corner not in points:
            raise PlotError(f"{path}: no rows for corner {corner}")
        if len(points[corner]) < 2:
            raise PlotError(f"{path}: {corner} has a single supply")
        if supplies is not None and set(points[corner]) != supplies:
            raise PlotError(f"{path}: {corner} has other supplies than {corners[0]}")
        supplies = set(points[corner])

    # Check the macro figure against the bit figure, as the right-hand axis converts one into the other
    for corner in corners:
        for vdd, row in points[corner].items():
            expected = float(macro_from_bit(row["p_bit"]))
            if max(expected, row["p_macro"]) >= FLOOR and not math.isclose(expected, row["p_macro"], rel_tol=1e-3):
                raise PlotError(f"{path}: {corner} at {vdd:g} V has p_macro {row['p_macro']:g}, "
                                f"not 1 - (1 - p_bit)^{MACRO_BITS} = {expected:g}")

    table = {}
    for corner in corners:
        rows = [points[corner][vdd] for vdd in sorted(points[corner])]
        table[corner] = {column: np.array([row[column] for row in rows]) for column in SWEEP_COLUMNS[1:]}
    print(f"  {len(corners)} corners, {len(supplies)} supplies each")
    return table


# Snm runs

def hold_figure(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = [match.group(1) for match in map(HOLD.match, path.read_text().splitlines()) if match]
    if not found:
        raise PlotError(f"{path}: no hold_mv line")
    if len(found) > 1:
        raise PlotError(f"{path}: {len(found)} hold_mv lines")
    return number(found[0], f"{path} hold_mv")


def worst_sample(folder):
    """(hold_mv, folder, name match) of the run with the smallest hold SNM."""
    print(f"reading hold SNM runs in {folder}")
    if not folder.is_dir():
        raise PlotError(f"{folder}: no snm run folder")
    runs = []
    for run in sorted(folder.iterdir()):
        if not run.is_dir():
            continue
        match = RUN.fullmatch(run.name)
        if not match:
            raise PlotError(f"{run}: not the name of a run")
        runs.append((hold_figure(run / "post.log"), run, match))
    if not runs:
        raise PlotError(f"{folder}: no runs")
    worst = min(runs, key=lambda entry: entry[0])
    print(f"  {len(runs)} runs, smallest hold_mv {worst[0]:g} in {worst[1].name}")
    return worst


def read_butterfly(folder):
    """Both halves of a butterfly: (Q forced, QB response) and (QB forced, Q response)."""
    try:
        return read_curve(folder / Q_SWEEP), read_curve(folder / QB_SWEEP)
    except (OSError, ValueError) as error:
        raise PlotError(str(error)) from None


def describe_run(match):
    parts = [match["corner"]]
    if match["temp"] is not None:
        parts.append(f"{match['temp']} C")
    parts.append(f"{match['vdd']} V")
    if match["sample"] is not None:
        parts.append(f"sample {match['sample']}")
    return ", ".join(parts)


# Powerdown run

def read_waveforms(path, names):
    """Named columns of an ngspice wrdata file whose first line names its vectors."""
    print(f"reading {path}")
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise PlotError(f"{path}:{line_number}: {len(words)} columns, the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{line_number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than 2 time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    columns = {name: data[:, header.index(name)] for name in names}
    if np.any(np.diff(columns["time"]) < 0):
        raise PlotError(f"{path}: time runs backwards")
    return columns


def read_schedule(path):
    """(wake, end) in s: when SLEEP falls, and the end of the second read after it."""
    print(f"reading {path}")
    try:
        schedule = json.loads(path.read_text())
        wake = number(schedule["wake"], f"{path} wake")
        reads = sorted((number(read["edge"], f"{path} edge"), number(read["until"], f"{path} until"))
                       for read in schedule["reads"])
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: garbled schedule ({type(error).__name__}: {error})") from None
    after = [read for read in reads if read[0] > wake]
    if len(after) < 2:
        raise PlotError(f"{path}: {len(after)} reads after the wake at {wake:g} s, 2 needed")
    return wake, after[1][1]


def wake_window(path, schedule):
    """The traces from BEFORE_WAKE ahead of the wake request to the end of the second read."""
    columns = read_waveforms(path, TRACES)
    wake, end = read_schedule(schedule)
    start = wake - BEFORE_WAKE
    time = columns["time"]
    if time[0] > start or time[-1] < end:
        raise PlotError(f"{path}: the run covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                        f"not {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = (time >= start) & (time <= end)
    count = np.count_nonzero(inside)
    if count < 10:
        raise PlotError(f"{path}: only {count} points from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    window = {name: values[inside] for name, values in columns.items()}
    window["time"] = (window["time"] - wake) * 1e9
    print(f"  {count} points from {-BEFORE_WAKE * 1e9:g} to {(end - wake) * 1e9:.1f} ns after the wake")
    return window


# Drawing

def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    print(f"wrote {path} ({size / 1000:.1f} kB)")
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, above {MAX_BYTES}")


def plot_access(table, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    for index, (corner, columns) in enumerate(table.items()):
        axes.plot(columns["vdd"], columns["access_ns"], marker="o", markersize=3, color=f"C{index}", label=corner)
    axes.axhline(ACCESS_LIMIT_NS, color="black", linestyle="--", linewidth=1, label=f"limit {ACCESS_LIMIT_NS:g} ns")
    highest = max(float(columns["access_ns"].max()) for columns in table.values())
    axes.set_ylim(0, 1.1 * max(highest, ACCESS_LIMIT_NS))
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access time (ns)")
    axes.set_title("Read access (error model, block simulations)")
    axes.legend(fontsize="small")
    save(figure, path)


def plot_failure(table, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    raised = 0
    for index, (corner, columns) in enumerate(table.items()):
        values, count = floored(columns["p_bit"])
        raised += count

        # Draw floored points as open markers off the line, so no slope runs into the floor
        low = columns["p_bit"] < FLOOR
        axes.plot(columns["vdd"], np.where(low, np.nan, values), marker="o", markersize=3, color=f"C{index}",
                  label=corner)
        axes.plot(columns["vdd"][low], values[low], linestyle="none", marker="o", markersize=4,
                  markerfacecolor="none", color=f"C{index}")
    print(f"  {raised} points of p_bit below {FLOOR:g} drawn at the floor")
    axes.set_yscale("log")
    axes.set_ylim(FLOOR / 10, 1)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("bit failure probability")
    axes.text(0.99, 0.07, f"open markers: below {FLOOR:g}, drawn at {FLOOR:g}", transform=axes.transAxes,
              horizontalalignment="right", fontsize="small")
    right = axes.secondary_yaxis("right", functions=(macro_from_bit, bit_from_macro))
    right.set_ylabel(f"macro failure probability ({MACRO_BITS} bits)")
    axes.set_title("Bit failure (error model, block simulations)")
    axes.legend(fontsize="small", loc="upper right")
    save(figure, path)


def plot_butterfly(worst, curves, path):
    hold, _, match = worst
    (q_forced, qb_response), (qb_forced, q_response) = curves
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    axes.plot(q_forced, qb_response, label="QB, Q forced")
    axes.plot(q_response, qb_forced, label="Q, QB forced")
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Worst hold butterfly: {describe_run(match)}, {hold:.1f} mV")
    axes.legend(fontsize="small", loc="upper right")
    save(figure, path)


def plot_wake(window, corner, path):
    time = window["time"]
    figure, panels = plt.subplots(3, 1, sharex=True, sharey=True, figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    groups = [("CLK, SLEEP", [("v(clk)", "CLK"), ("v(sleep)", "SLEEP")]),
              ("VDDP", [("v(xdut.vddp)", "VDDP")]),
              ("DOUT", [("v(dout0)", "DOUT0"), ("v(dout15)", "DOUT15")])]
    for axes, (title, traces) in zip(panels, groups):
        for name, label in traces:
            axes.plot(time, window[name], linewidth=1, label=label)
        axes.set_ylabel(f"{title} (V)", fontsize="small")
        if len(traces) > 1:
            axes.legend(fontsize="x-small", loc="center left", bbox_to_anchor=(1.0, 0.5))
    panels[0].set_title(f"Wake from power-down, {corner}")
    panels[-1].set_xlabel("time from SLEEP falling (ns)")
    panels[-1].set_xlim(time[0], time[-1])
    save(figure, path)


def arguments_of(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", type=Path, default=ROOT / "build/model_sweep",
                        help=f"folder of the model sweep's {SWEEP_TABLE}")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners drawn from the sweep table")
    parser.add_argument("--snm", type=Path, default=ROOT / "build/signoff/hoiram/spec/snm",
                        help="folder of the snm runs")
    parser.add_argument("--powerdown", type=Path, default=ROOT / "build/signoff/hoiram/spec/powerdown",
                        help=f"folder of the powerdown runs, one {WAVEFORM} per corner folder")
    parser.add_argument("--wake-corner", default="sf_cold", help="corner of the wake plot")
    parser.add_argument("--schedule", type=Path, default=ROOT / "benches/powerdown.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = arguments_of(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        raise PlotError("no corner to draw")

    # Read every input before the first plot is written
    inputs, errors = {}, []
    loaders = {
        "sweep": lambda: read_sweep(arguments.sweep / SWEEP_TABLE, corners),
        "worst": lambda: worst_sample(arguments.snm),
        "wake": lambda: wake_window(arguments.powerdown / arguments.wake_corner / WAVEFORM, arguments.schedule),
    }
    for name, load in loaders.items():
        try:
            inputs[name] = load()
        except (PlotError, OSError, UnicodeDecodeError) as error:
            errors.append(str(error))
    if "worst" in inputs:
        try:
            inputs["curves"] = read_butterfly(inputs["worst"][1])
        except PlotError as error:
            errors.append(str(error))
    if errors:
        raise PlotError("\n  ".join(["no plot written:", *errors]))

    # Draw the plots
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_access(inputs["sweep"], arguments.out / "datasheet_access_vdd.png")
    plot_failure(inputs["sweep"], arguments.out / "datasheet_failure_vdd.png")
    plot_butterfly(inputs["worst"], inputs["curves"], arguments.out / "datasheet_butterfly.png")
    plot_wake(inputs["wake"], arguments.wake_corner, arguments.out / "datasheet_wake.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        sys.exit(1)
