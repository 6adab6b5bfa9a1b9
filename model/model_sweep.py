#!/usr/bin/env python3
"""Hoiram error model sweep"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import hoiram_model as model  # noqa: E402

CONFIG = "signoff/hoiram.toml"
SWEEP_CONFIG = "model/sweep.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_cold"]
SUPPLIES = [round(1.0 + 0.04 * k, 2) for k in range(9)]
SAMPLES = 40
HOLD_TEMPERATURES = [0, 70]
PULSE_NS = 40.0

# Margins: name, bench, row in values.csv or figure in post.log, and how a sample becomes a margin
MARGINS = {
    "hold_snm": ("snm", "hold_mv", lambda value: value),
    "write": ("write", "write", lambda value: PULSE_NS - value),
    "halfselect_column": ("halfselect", "halfselect_column", lambda value: value),
    "halfselect_row": ("halfselect", "halfselect_row", lambda value: value),
}
WHERE = re.compile(r"(?P<corner>\w+?)(?: temp=(?P<temp>[-\d.]+))? vdd=(?P<vdd>[\d.]+) sample (?P<sample>\d+)$")
FOLDER = re.compile(r"(?P<corner>\w+?)(?:_temp_(?P<temp>[-\d.]+))?_vdd_(?P<vdd>[\d.]+)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SweepError(Exception):
    pass


def signoff_sim(config, benches, corner, out, jobs, extra=()):
    words = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(jobs), "--out", str(out),
             "--at", "vdd=" + ",".join(f"{v:g}" for v in SUPPLIES), *extra]
    print(f"sweep: {' '.join(words)}", flush=True)
    started = time.time()
    with open(f"{out}.log", "w") as log:
        result = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"sweep: {corner} {' '.join(benches)} done in {time.time() - started:.0f} s, exit {result.returncode}", flush=True)
    return result.returncode


def figure_lines(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{path}: garbled figure line: {line.strip()}") from None
    return figures


def read_values(csv_path, rows):
    """Samples of the named rows from signoff's values.csv, keyed by (row, vdd)."""
    samples = {}
    with open(csv_path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] not in rows:
                continue
            match = WHERE.match(entry["where"])
            if not match:
                continue
            samples.setdefault((entry["row"], float(match["vdd"])), []).append(float(entry["value"]))
    return samples


def read_runs(folder, figure, log):
    """A figure from every run folder of one bench, keyed by (vdd, temp)."""
    samples = {}
    for run in sorted(Path(folder).iterdir()):
        match = FOLDER.match(run.name)
        if not run.is_dir() or not match:
            continue
        figures = figure_lines(run / log) if (run / log).is_file() else {}
        if figure not in figures:
            raise SweepError(f"{run / log} has no {figure}")
        key = (float(match["vdd"]), float(match["temp"]) if match["temp"] else None)
        samples.setdefault(key, []).append(figures[figure])
    return samples


def corner_margins(folder, corner, samples=SAMPLES):
    """Margin samples of one corner, keyed by (margin, vdd); the hold SNM keeps the worse temperature."""
    margins = {}
    values = read_values(folder / "cells" / "spec" / "values.csv", {"write", "halfselect_column", "halfselect_row"})
    for name, (_, row, to_margin) in MARGINS.items():
        if name == "hold_snm":
            continue
        for vdd in SUPPLIES:
            found = values.get((row, vdd), [])
            if len(found) != samples:
                raise SweepError(f"{corner}: {row} at {vdd} V has {len(found)} samples, not {samples}")
            margins[name, vdd] = [to_margin(value) for value in found]
    hold = read_runs(folder / "snm" / "spec" / "snm", "hold_mv", "post.log")
    for vdd in SUPPLIES:
        temps = [hold.get((vdd, float(temp)), []) for temp in HOLD_TEMPERATURES]
        if any(len(found) != samples for found in temps):
            raise SweepError(f"{corner}: hold SNM at {vdd} V lacks samples")
        margins["hold_snm", vdd] = max(temps, key=lambda found: model.margin_failure(*model.margin_statistics(found)))
    return margins


def corner_access(folder):
    access = read_runs(folder / "access" / "spec" / "model_blocks", "access_ns", "command.log")
    return {vdd: found[0] for (vdd, _), found in access.items()}


def table(folder_of, corners=CORNERS, samples=SAMPLES):
    rows = []
    for corner in corners:
        margins, access = corner_margins(folder_of(corner), corner, samples), corner_access(folder_of(corner))
        for vdd in SUPPLIES:
            row = {"corner": corner, "vdd": vdd, "access_ns": access.get(vdd, float("nan"))}
            probabilities = []
            for name in MARGINS:
                mu, sigma = model.margin_statistics(margins[name, vdd])
                p = model.margin_failure(mu, sigma)
                row |= {f"{name}_mu": mu, f"{name}_sigma": sigma, f"{name}_p": p}
                probabilities.append(p)
            row["p_bit"] = model.bit_failure(probabilities)
            row["p_macro"] = model.macro_failure(row["p_bit"])
            rows.append(row)
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    print(f"sweep: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_sweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--table-only", action="store_true", help="read the runs already in --out")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    corners = arguments.corners.split(",")

    # Margin benches with their samples, then the access blocks, at every corner and supply
    if not arguments.table_only:
        failed = []
        for corner in corners:
            folder = out / corner
            folder.mkdir(exist_ok=True)
            steps = [(CONFIG, ["write", "halfselect"], folder / "cells", ["--samples", str(arguments.samples)]),
                     (CONFIG, ["snm"], folder / "snm", ["--samples", str(arguments.samples), "--at", "temp=0,70"]),
                     (SWEEP_CONFIG, ["model_blocks"], folder / "access", [])]
            for config, benches, where, extra in steps:
                if signoff_sim(config, benches, corner, where, arguments.jobs, extra) not in (0, 1):
                    failed.append(f"{corner} {' '.join(benches)}")
        if failed:
            print(f"sweep: runs that could not be read: {', '.join(failed)}", flush=True)

    rows = table(lambda corner: out / corner, corners, arguments.samples)
    write_table(rows, out / "model_sweep.csv")
    for row in rows:
        print(f"{row['corner']:8} {row['vdd']:.2f} V  access {row['access_ns']:.2f} ns  P_bit {row['p_bit']:.3g}  "
              f"P_macro {row['p_macro']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, model.ModelError, OSError) as error:
        print(f"model_sweep: error: {error}", file=sys.stderr)
        sys.exit(1)
