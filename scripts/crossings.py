#!/usr/bin/env python3
"""Hoiram corner crossings"""

import argparse
import csv
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/crossings")
TIME = "/usr/bin/time"

# Crossings: name, process, supply, temperature, res and cap
CORNERS = [
    ("ss_hot", "ss", 1.08, 70, "high"),
    ("ff_cold", "ff", 1.32, 0, "low"),
    ("ff_hot_1v08", "ff", 1.08, 70, "low"),
    ("ss_cold_1v32", "ss", 1.32, 0, "high"),
    ("sf_hot", "sf", 1.08, 70, "typical"),
    ("sf_cold_1v32", "sf", 1.32, 0, "typical"),
    ("sf_hot_1v32", "sf", 1.32, 70, "typical"),
    ("fs_hot", "fs", 1.08, 70, "typical"),
    ("fs_cold_1v32", "fs", 1.32, 0, "typical"),
    ("fs_hot_1v32", "fs", 1.32, 70, "typical"),
    ("ss_cold_rc_low", "ss", 1.08, 0, "low"),
    ("ff_hot_rc_high", "ff", 1.32, 70, "high"),
]

# Run the whole macro worst first, to keep the slow corners in a set that is cut short
PATTERN_ORDER = [
    "ss_hot", "sf_hot", "fs_hot", "ss_cold_1v32", "ff_hot_1v08",
    "ss_cold_rc_low", "ff_hot_rc_high",
    "sf_hot_1v32", "fs_hot_1v32", "sf_cold_1v32", "fs_cold_1v32", "ff_cold",
]


@dataclass
class Bench:
    name: str
    config: str
    samples: int = 0
    figures: tuple = ()
    at_corner: bool = False
    lane: str = "short"


BENCHES = [
    Bench("write", "crossings/hoiram.toml", 40, ("write1_ns", "write0_ns", "time_ns")),
    Bench("halfselect", "crossings/hoiram.toml", 40, ("column_mv", "row_mv", "trip_margin_mv")),
    # Run the hold SNM at the crossing's own supply and temperature. The row's 1.08 V
    # at 0 and 70 C is already covered for every process by the sign-off corners.
    Bench("snm", "crossings/hoiram.toml", 40, ("lobe_low_mv", "lobe_high_mv", "hold_mv"), at_corner=True),
    Bench("header", "crossings/hoiram.toml", 0,
          ("errors", "rail_good_ns", "settle_ns", "delay_ns", "row_lead_ns", "row_lag_ns",
           "edge_ns", "dq_ns", "inrush_ma", "drop_mv", "glitch_mv", "off_ua")),
    Bench("column", "crossings/column.toml", 0, ("errors", "read_ns", "read0_ns", "read15_ns")),
    Bench("pattern", "crossings/hoiram.toml", 0, ("errors", "access_ns"), lane="macro"),
]

# Limits: bench, figure, statistic, least, greatest
LIMITS = [
    ("write", "time_ns", "every", None, 40),
    ("halfselect", "column_mv", "every", 0, None),
    ("halfselect", "row_mv", "every", 0, None),
    ("snm", "hold_mv", "3sigma", 200, None),
    ("header", "errors", "every", None, 0),
    ("header", "rail_good_ns", "every", None, 30),
    ("column", "errors", "every", None, 0),
    ("pattern", "errors", "every", None, 0),
    ("pattern", "access_ns", "every", None, 20),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
USAGE_START = re.compile(r"^Total (elapsed|analysis) time")
MORE = re.compile(r"^(.*) and (\d+) more$")


class CrossingError(Exception):
    pass


@dataclass
class Run:
    bench: Bench
    corner: str
    figures: dict = field(default_factory=dict)
    samples: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    cores: int = 1
    missed: list = field(default_factory=list)

    @property
    def folder(self):
        return OUT / self.bench.name / self.corner

    @property
    def log(self):
        return OUT / self.bench.name / f"{self.corner}.log"

    @property
    def timing(self):
        return OUT / self.bench.name / f"{self.corner}.time"


def corner_table():
    return {name: (process, vdd, temp, passives) for name, process, vdd, temp, passives in CORNERS}


def command(run, cores):
    bench = run.bench
    words = ["signoff", "sim", bench.config, bench.name, "--corner", run.corner]
    if bench.samples:
        words += ["--samples", str(bench.samples)]
    if bench.at_corner:
        _, vdd, temp, _ = corner_table()[run.corner]
        words += ["--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    words += ["-j", str(cores), "--out", str(run.folder)]
    return words


def check_configs(benches):
    """Each configuration must hold the crossings exactly as the table gives them."""
    table = corner_table()
    for config in sorted({bench.config for bench in benches}):
        path = ROOT / config
        if not path.exists():
            raise CrossingError(f"missing configuration {config}")
        with open(path, "rb") as handle:
            corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
        for name, (process, vdd, temp, passives) in table.items():
            entry = corners.get(name)
            if entry is None:
                raise CrossingError(f"{config} has no corner {name}")
            found = (entry.get("process"), entry.get("vdd"), entry.get("temp"),
                     entry.get("res", "typical"), entry.get("cap", "typical"))
            if found != (process, vdd, temp, passives, passives):
                raise CrossingError(f"{config} corner {name} is {found}, expected "
                                    f"{(process, vdd, temp, passives, passives)}")


# Running

class Progress:
    def __init__(self, total):
        self.total = total
        self.done = 0
        self.lock = threading.Lock()
        self.start = time.monotonic()

    def say(self, text):
        with self.lock:
            minutes = (time.monotonic() - self.start) / 60
            print(f"[{minutes:6.1f} min] {text}", flush=True)

    def finish(self, run, status):
        with self.lock:
            self.done += 1
            count = self.done
        self.say(f"{count}/{self.total} {run.bench.name} {run.corner}: {status}")


def execute(run, progress):
    words = command(run, run.cores)
    run.log.parent.mkdir(parents=True, exist_ok=True)
    run.timing.unlink(missing_ok=True)
    progress.say(f"start {run.bench.name} {run.corner}: {' '.join(words)}")
    with open(run.log, "w") as log:
        result = subprocess.run([TIME, "-f", "%U %S %e", "-o", str(run.timing)] + words,
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    status = "done" if result.returncode == 0 else f"exit status {result.returncode}"
    try:
        cpu, wall, _ = read_timing(run)
        status += f", {wall:.0f} s wall, {cpu:.0f} s CPU"
    except CrossingError:
        pass
    progress.finish(run, status)
    return result.returncode


def plan(runs, cores):
    """Give one core to each of two macro runs and the rest to the short lane."""
    macro = [run for run in runs if run.bench.lane == "macro"]
    lanes = min(2, len(macro), max(cores // 2, 1)) if macro else 0
    for run in runs:
        run.cores = 1 if run.bench.lane == "macro" else max(cores - lanes, 1)
    return lanes


def run_all(runs, cores):
    lanes = plan(runs, cores)
    short = [run for run in runs if run.bench.lane == "short"]
    macro = sorted((run for run in runs if run.bench.lane == "macro"),
                   key=lambda run: PATTERN_ORDER.index(run.corner))
    progress = Progress(len(runs))
    progress.say(f"{len(short)} short runs on {cores - lanes} cores, {len(macro)} macro runs {lanes} at a time")

    queue = list(macro)
    lock = threading.Lock()

    def short_lane():
        for run in short:
            execute(run, progress)

    def macro_lane():
        while True:
            with lock:
                if not queue:
                    return
                run = queue.pop(0)
            execute(run, progress)

    threads = [threading.Thread(target=short_lane)] + [threading.Thread(target=macro_lane) for _ in range(lanes)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


# Reading back

def read_timing(run):
    if not run.timing.exists():
        raise CrossingError(f"{run.timing} missing")
    lines = [line.strip() for line in run.timing.read_text().splitlines() if line.strip()]
    status = 0
    for line in lines:
        if "terminated by signal" in line:
            raise CrossingError(f"{run.bench.name} {run.corner}: {line}")
        if line.startswith("Command exited with non-zero status"):
            status = int(line.split()[-1])
    try:
        user, system, wall = (float(word) for word in lines[-1].split())
    except (IndexError, ValueError):
        raise CrossingError(f"{run.timing} holds no times, so the run did not finish") from None
    return user + system, wall, status


def read_summary(run):
    """Figure names and count from signoff's own summary, to check the log parser against."""
    if not run.log.exists():
        raise CrossingError(f"{run.log} missing")
    names, total, rows = [], 0, []
    head = f"{run.bench.name} {run.corner}"
    for line in run.log.read_text().splitlines():
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            raise CrossingError(f"{run.bench.name} {run.corner}: {line.strip()}")
        if line.startswith("row "):
            rows.append(line.strip())
            continue
        if not line.startswith(head) or line[len(head):len(head) + 1] not in (" ", ":"):
            continue
        body = line.split(": ", 1)[1].strip()
        more = MORE.match(body)
        extra = 0
        if more:
            body, extra = more.group(1), int(more.group(2))
        shown = [item.split("=", 1)[0].strip() for item in body.split(", ")]
        names.extend(name for name in shown if name not in names)
        total = max(total, len(shown) + extra)
    if not names:
        raise CrossingError(f"{run.bench.name} {run.corner}: no figures in {run.log}")
    return names, total, rows


def parse_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if USAGE_START.match(line):
            break
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def collect(run):
    try:
        run.cpu_s, run.wall_s, status = read_timing(run)
        names, total, run.rows = read_summary(run)
    except CrossingError as error:
        run.problems.append(str(error))
        return

    # Tell a missed row, which signoff also exits 1 for, from a run that did not run
    verdicts = [row.split(", ", 1)[1] if ", " in row else row for row in run.rows]
    unmeasured = [row for row, verdict in zip(run.rows, verdicts) if verdict.startswith("not measured")]
    run.missed = [row for row, verdict in zip(run.rows, verdicts) if verdict.startswith("missed")]
    if unmeasured:
        run.problems.append(f"{run.bench.name} {run.corner}: {unmeasured[0]}")
        return
    if status != 0 and not run.missed:
        run.problems.append(f"{run.bench.name} {run.corner}: signoff sim exited with status {status}, see {run.log}")
        return

    # Read every sample's log and post-processing output
    folders = sorted(folder for folder in (run.folder / "spec" / run.bench.name).glob(f"{run.corner}*")
                     if folder.name == run.corner or folder.name.startswith(run.corner + "_"))
    if not folders:
        run.problems.append(f"{run.bench.name} {run.corner}: no run folders under {run.folder}")
        return
    run.samples = len(folders)
    expected = run.bench.samples or 1
    if run.samples != expected:
        run.problems.append(f"{run.bench.name} {run.corner}: {run.samples} runs, expected {expected}")
    order = []
    for folder in folders:
        figures = {}
        for name in ("run.log", "post.log"):
            if (folder / name).exists():
                for figure, values in parse_figures(folder / name).items():
                    figures.setdefault(figure, []).extend(values)
        for figure in run.bench.figures:
            if figure not in figures:
                run.problems.append(f"{run.bench.name} {run.corner}: {figure} missing in {folder.name}")
        for figure, values in figures.items():
            if figure not in order:
                order.append(figure)
            run.figures.setdefault(figure, []).extend(values)

    # Check the parser against the names and count that signoff printed
    if order[:len(names)] != names or len(order) != total:
        run.problems.append(f"{run.bench.name} {run.corner}: read {len(order)} figures "
                            f"({', '.join(order[:5])}...), signoff printed {total} ({', '.join(names[:5])}...)")


def judge(runs):
    verdicts = []
    for bench_name, figure, statistic, least, greatest in LIMITS:
        chosen = [run for run in runs if run.bench.name == bench_name and figure in run.figures]
        if not chosen:
            continue
        values = []
        for run in chosen:
            data = run.figures[figure]
            if statistic == "3sigma":
                spread = statistics.stdev(data) if len(data) > 1 else 0.0
                values.append((statistics.mean(data) - 3 * spread, run.corner))
            else:
                values += [(value, run.corner) for value in data]
        if least is not None:
            worst, where = min(values)
        else:
            worst, where = max(values)
        if len({corner for _, corner in values}) > 1 and all(value == worst for value, _ in values):
            where = "every corner"
        met = (least is None or worst >= least) and (greatest is None or worst <= greatest)
        missed = sorted({corner for value, corner in values
                         if (least is not None and value < least) or (greatest is not None and value > greatest)})
        verdicts.append({"bench": bench_name, "figure": figure, "statistic": statistic,
                         "least": least, "greatest": greatest, "worst": worst, "where": where,
                         "met": met, "missed_at": missed})
    return verdicts


# Tables

def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    return f"{value:.4g}"


def cell(values):
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def write_tables(runs, verdicts, folder):
    parts = []

    # Worst figures against their limits
    rows = []
    for verdict in verdicts:
        bound = []
        if verdict["least"] is not None:
            bound.append(f"at least {number(verdict['least'])}")
        if verdict["greatest"] is not None:
            bound.append(f"at most {number(verdict['greatest'])}")
        figure = f"{verdict['bench']}.{verdict['figure']}"
        if verdict["statistic"] == "3sigma":
            figure += " (mean - 3 sigma)"
        rows.append([figure, number(verdict["worst"]), verdict["where"], ", ".join(bound),
                     "met" if verdict["met"] else "missed at " + ", ".join(verdict["missed_at"])])
    parts.append(rst_table("Worst figure over the crossings", ["Figure", "Worst", "Corner", "Limit", "Status"], rows))

    # Every figure, by bench, in tables of six corners
    by_bench = {}
    for run in runs:
        by_bench.setdefault(run.bench.name, []).append(run)
    for bench in BENCHES:
        chosen = [run for run in by_bench.get(bench.name, []) if run.figures]
        if not chosen:
            continue
        figures = []
        for run in chosen:
            figures += [name for name in run.figures if name not in figures]
        parts.append(f"{bench.name}\n{'~' * len(bench.name)}\n")
        for first in range(0, len(chosen), 6):
            group = chosen[first:first + 6]
            rows = [[name] + [cell(run.figures[name]) if name in run.figures else "missing" for run in group]
                    for name in figures]
            parts.append(rst_table(f"{bench.name}, {group[0].corner} to {group[-1].corner}",
                                   ["Figure"] + [run.corner for run in group], rows))

    # CPU time by corner and bench
    names = [bench.name for bench in BENCHES if bench.name in by_bench]
    cpu = {(run.corner, run.bench.name): run.cpu_s for run in runs if run.samples}
    rows = []
    for corner, *_ in CORNERS:
        if any((corner, name) in cpu for name in names):
            rows.append([corner] + [f"{cpu[corner, name]:.0f}" if (corner, name) in cpu else "not run"
                                    for name in names])
    rows.append(["total"] + [f"{sum(cpu.get((corner, name), 0) for corner, *_ in CORNERS):.0f}" for name in names])
    parts.append(rst_table("CPU time (s)", ["Corner"] + names, rows))
    (folder / "tables.rst").write_text("\n".join(parts))


def write_results(runs, verdicts, folder):
    with open(folder / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "index", "value"])
        for run in runs:
            for figure, values in run.figures.items():
                for index, value in enumerate(values):
                    writer.writerow([run.bench.name, run.corner, figure, index, f"{value:.6g}"])
    summary = {
        "runs": [{"bench": run.bench.name, "corner": run.corner, "command": " ".join(command(run, run.cores)),
                  "samples": run.samples, "wall_s": run.wall_s, "cpu_s": run.cpu_s,
                  "rows": run.rows, "missed": run.missed, "problems": run.problems} for run in runs],
        "limits": verdicts,
    }
    (folder / "results.json").write_text(json.dumps(summary, indent=1) + "\n")


def print_summary(runs, verdicts):
    print("\nbench       corner           runs     wall s      CPU s  figures")
    for run in runs:
        print(f"{run.bench.name:<11} {run.corner:<16} {run.samples:>4} {run.wall_s:>10.0f} "
              f"{run.cpu_s:>10.0f}  {len(run.figures)}")
    print("\nlimit                          worst        corner           status")
    for verdict in verdicts:
        status = "met" if verdict["met"] else "MISSED at " + ", ".join(verdict["missed_at"])
        print(f"{verdict['bench'] + '.' + verdict['figure']:<30} {number(verdict['worst']):<12} "
              f"{verdict['where']:<16} {status}")
    print(f"\ntotal: {sum(run.wall_s for run in runs):.0f} s of run wall time, "
          f"{sum(run.cpu_s for run in runs):.0f} s CPU")


def main():
    parser = argparse.ArgumentParser(description="Run the sample, block and macro benches at the corner crossings.")
    parser.add_argument("--benches", default=",".join(bench.name for bench in BENCHES),
                        help="benches, with commas between them")
    parser.add_argument("--corners", default=",".join(name for name, *_ in CORNERS),
                        help="crossings, with commas between them")
    parser.add_argument("--cores", type=int, default=4, help="cores in all, two of them for macro runs")
    parser.add_argument("--report", action="store_true", help="read back the runs in build/crossings only")
    options = parser.parse_args()

    known = {bench.name: bench for bench in BENCHES}
    corners = corner_table()
    try:
        benches = [known[name] for name in options.benches.split(",")]
        chosen = options.corners.split(",")
        for name in chosen:
            if name not in corners:
                raise KeyError(name)
    except KeyError as error:
        print(f"crossings: unknown bench or corner {error}", file=sys.stderr)
        return 2

    runs = [Run(bench, corner) for bench in benches for corner in chosen]
    plan(runs, options.cores)
    try:
        check_configs(benches)
        if not options.report:
            for tool in ("signoff", TIME):
                if shutil.which(tool) is None:
                    raise CrossingError(f"missing tool {tool}")
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # Run, then read back every run whatever its exit status
    started = time.monotonic()
    if not options.report:
        run_all(runs, options.cores)
    for run in runs:
        collect(run)
    verdicts = judge([run for run in runs if not run.problems])
    folder = ROOT / OUT
    folder.mkdir(parents=True, exist_ok=True)
    write_results(runs, verdicts, folder)
    write_tables(runs, verdicts, folder)
    print_summary(runs, verdicts)
    if not options.report:
        print(f"whole set: {time.monotonic() - started:.0f} s wall")

    problems = [problem for run in runs for problem in run.problems]
    for run in runs:
        for row in run.missed:
            print(f"crossings: {run.bench.name} {run.corner}: {row}")
    for problem in problems:
        print(f"crossings: error: {problem}", file=sys.stderr)
    print(f"tables in {OUT / 'tables.rst'}, every value in {OUT / 'values.csv'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
