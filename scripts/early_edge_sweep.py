#!/usr/bin/env python3
"""Hoiram early wake edge sweep"""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from itertools import zip_longest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import benches  # noqa: E402
import macro_measure  # noqa: E402
from macro_measure import MeasureError  # noqa: E402

OUT = Path("build/early_edge")
CONFIG = OUT / "early_edge.toml"
BASE = "signoff/hoiram.toml"
CORNERS = ("ss_cold", "sf_cold")
# Peak resident size of one macro run, as .ci/run counts it
RUN_MB = 2660
TIME = "/usr/bin/time"

# Leads of the early edge over SLEEP's fall
PROBE_LEAD = 10e-9
STEP = 100e-12
STEPS = 5
REACH = 0.45
COARSE = 500e-12
SEARCH = 4e-9
EXTRA_ROUNDS = 12
GRID = 10e-12

# Nodes saved beside the read-back: the release and its latched copy, the early word's row and its
# enable, READY and iso, then in_iso and rail-good
EARLY_WORD = 5
PROBES = ("v(in_ok)", "v(xdut.wwl5)", "v(ready)", "v(xdut.rail_good)", "v(xdut.in_iso)", "v(xdut.iso)",
          "v(xdut.wwl_en)", "v(xdut.xcontrol.in_ok_l)")
FIGURES = ("errors", "access_ns", "vddp_start_mv", "wake_ns")
INCLUDE = ".include ../cells/hoiram.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([a-z_][a-z0-9_]*) = ({NUMBER})$")


class SweepError(Exception):
    pass


def machine_jobs(meminfo="/proc/meminfo", cores=None):
    """Macro runs at a time that the machine holds: one a core, and RUN_MB of memory each."""
    cores = os.cpu_count() if cores is None else cores
    try:
        with open(meminfo) as handle:
            total = next(int(line.split()[1]) for line in handle if line.startswith("MemTotal:"))
    except (OSError, StopIteration, IndexError, ValueError) as error:
        raise SweepError(f"no MemTotal in {meminfo}: {error}")
    return max(1, min(cores or 1, total // 1024 // RUN_MB))


# Measures

def figures_of(text):
    """Figures that macro_measure printed, as a dict; any other line is refused."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("reading "):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"unexpected line in the read-back: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"the read-back has no {', '.join(missing)}")
    return figures


def sleep_fall(table, wake, vdd):
    """SLEEP's falling crossing of VDD/2 at the wake request."""
    falls = macro_measure.crossings(table["time"], macro_measure.trace(table, "v(sleep)"), vdd / 2,
                                    wake - 2e-9, wake + 2e-9, "fall")
    if not falls:
        raise MeasureError(f"no falling SLEEP edge near {wake * 1e9:.3f} ns")
    return falls[0]


def first_rise(table, name, start, vdd):
    """The first rising crossing of VDD/2 after start, by a node that is low at start."""
    time, volts = table["time"], macro_measure.trace(table, name)
    if macro_measure.level_at(time, volts, start) > vdd / 2:
        raise MeasureError(f"{name} is already high at {start * 1e9:.3f} ns")
    rises = macro_measure.crossings(time, volts, vdd / 2, start, time[-1], "rise")
    if not rises:
        raise MeasureError(f"{name} never rises after {start * 1e9:.3f} ns")
    return rises[0]


def peak(table, name, start, stop):
    """Highest level of a node in [start, stop]."""
    time, volts = table["time"], macro_measure.trace(table, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    inside = volts[(time >= start) & (time <= stop)]
    ends = np.interp([start, stop], time, volts)
    return float(max(ends.max(), inside.max(initial=-np.inf)))


def time_above(table, name, level, start, stop):
    """Time in [start, stop] that a node spends above level."""
    time, volts = table["time"], macro_measure.trace(table, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    points = [start, *macro_measure.crossings(time, volts, level, start, stop), stop]
    return sum(after - before for before, after in zip(points, points[1:])
               if np.interp((before + after) / 2, time, volts) > level)


def word_read(table, read, vdd):
    """The word on DOUT where macro_measure samples a read."""
    when = read["until"] - macro_measure.SAMPLE_BEFORE
    word = 0
    for bit in range(benches.BITS):
        volts = macro_measure.trace(table, f"v(dout{bit})")
        if macro_measure.level_at(table["time"], volts, when) > vdd / 2:
            word |= 1 << bit
    return word


def word_state(word, kept, written):
    if word == kept:
        return "kept"
    if word == written:
        return "written"
    return "neither"


def early_edge_facts(schedule, table, lead, vdd):
    """Timing of the early edge against the in_ok release, and what it did to its word."""
    fall = sleep_fall(table, schedule["wake"], vdd)
    edge = macro_measure.clock_edge(table, schedule["wake"] + lead, vdd)
    release = first_rise(table, "v(in_ok)", fall, vdd)
    ready = first_rise(table, "v(ready)", fall, vdd)
    read = schedule["reads"][EARLY_WORD]
    kept = read["word"]
    written = next((word for word in read.get("either", []) if word != kept), None)
    if written is None:
        raise MeasureError(f"the read of word {EARLY_WORD} lists no word that the early edge may write")
    word = word_read(table, read, vdd)
    return {"in_ok_ns": (release - fall) * 1e9, "edge_ns": (edge - fall) * 1e9,
            "edge_to_in_ok_ns": (edge - release) * 1e9, "word": word, "word_state": word_state(word, kept, written),
            "wwl_peak_v": peak(table, f"v(xdut.wwl{EARLY_WORD})", edge, edge + benches.PERIOD),
            "wwl_en_peak_v": peak(table, "v(xdut.wwl_en)", edge, edge + benches.PERIOD),
            "wwl_high_ns": time_above(table, f"v(xdut.wwl{EARLY_WORD})", vdd / 2, edge, edge + benches.PERIOD) * 1e9,
            "ready_edge": math.floor((ready - edge) / benches.PERIOD) + 1}


# Decks and configuration

def bench_name(lead):
    return f"early_{round(lead * 1e12)}ps"


def write_bench(lead):
    text, schedule = benches.powerdown_early(lead, PROBES, trtol=4, reltol=None)
    try:
        text = benches.inline_shared(text)
    except (ValueError, OSError) as error:
        raise SweepError(f"the early-edge deck's shared include: {error}") from None
    if text.count(INCLUDE + "\n") != 1:
        raise SweepError(f"the early-edge deck no longer holds the line '{INCLUDE}'")

    # Reach the top level from two folders down
    text = text.replace(INCLUDE, ".include ../../cells/hoiram.spice")
    name = bench_name(lead)
    (ROOT / OUT / f"{name}.sp").write_text(text)
    (ROOT / OUT / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")
    return name


def write_config(leads):
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    lines = ["# Early wake edge sweep, one bench for each lead of the early edge over SLEEP's fall",
             f'include = "{BASE}"', 'name = "early_edge"', ""]
    for lead in sorted(set(leads)):
        name = write_bench(lead)
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{OUT / name}.sp"',
                  f'post = "python3 scripts/macro_measure.py {OUT / name}.json"', "minutes = 90", ""]
    (ROOT / CONFIG).write_text("\n".join(lines))


def corner_supplies(path=BASE):
    try:
        with open(ROOT / path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"can't read {path}: {error}") from None
    supplies = {entry["name"]: float(entry["vdd"]) for entry in data.get("corner", [])}
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        supplies |= corner_supplies(other)
    return supplies


# Runs

@dataclass
class Run:
    corner: str
    lead: float
    vdd: float
    cpu_s: float = 0.0
    wall_s: float = 0.0
    figures: dict = field(default_factory=dict)
    facts: dict = field(default_factory=dict)
    problem: str = ""
    netlists: str = ""

    @property
    def name(self):
        return bench_name(self.lead)

    @property
    def folder(self):
        return OUT / "runs" / f"{self.name}_{self.corner}"

    @property
    def log(self):
        return self.folder.with_name(self.folder.name + ".log")

    @property
    def timing(self):
        return self.folder.with_name(self.folder.name + ".time")

    @property
    def results(self):
        return ROOT / self.folder / "spec" / self.name / self.corner

    def command(self):
        return ["signoff", "sim", str(CONFIG), self.name, "--corner", self.corner, "--out", str(self.folder), "-j", "1"]

    def summary(self):
        if self.problem:
            return f"FAILED: {self.problem}"
        return (f"in_ok at {self.facts['in_ok_ns']:.3f} ns, edge {self.facts['edge_to_in_ok_ns']:+.3f} ns from it, "
                f"errors {self.figures['errors']:g}, word {EARLY_WORD} {self.facts['word_state']}, "
                f"wake_ns {self.figures['wake_ns']:.1f}, {self.cpu_s:.0f} s CPU")


class Progress:
    def __init__(self):
        self.start = time.monotonic()
        self.lock = threading.Lock()

    def say(self, text):
        with self.lock:
            print(f"[{(time.monotonic() - self.start) / 60:6.1f} min] {text}", flush=True)


def execute(run):
    (ROOT / run.log).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / run.timing).unlink(missing_ok=True)
    with open(ROOT / run.log, "w") as log:
        result = subprocess.run([TIME, "-f", "%U %S %e", "-o", str(run.timing)] + run.command(),
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode


def fingerprint(run):
    """Hash of the cells and the top level that a run simulated."""
    cells = (run.results / "cells.spice").read_text()
    deck = (run.results / "run.sp").read_text()
    start = deck.index(".subckt hoiram ")
    lines = (cells + deck[start:deck.index(".ends", start)]).splitlines()
    return hashlib.sha256("\n".join(line for line in lines if not line.startswith("*")).encode()).hexdigest()[:12]


def reusable(run, netlists):
    """A finished run of the same netlists whose simulated deck holds every source, node and step line of the deck."""
    simulated = run.results / "run.sp"
    if not (ROOT / run.timing).exists() or not simulated.exists() or not (run.results / "cells.spice").exists():
        return False
    try:
        if fingerprint(run) != netlists:
            return False
    except ValueError:
        return False
    lines = set(simulated.read_text().splitlines())
    deck = (ROOT / OUT / f"{run.name}.sp").read_text().splitlines()
    return all(line in lines for line in deck if line.startswith(("V", "R", "C", ".ic", ".save", ".tran", "wrdata")))


def collect(run):
    """Read back one run; a run without every figure gets a problem."""
    run.figures, run.facts, run.problem = {}, {}, ""
    try:
        lines = (ROOT / run.timing).read_text().split()
        run.cpu_s, run.wall_s = float(lines[-3]) + float(lines[-2]), float(lines[-1])
    except (OSError, IndexError, ValueError):
        run.problem = f"no CPU time in {run.timing}, so the run did not finish"
        return run
    try:
        post = run.results / "post.log"
        if not post.exists():
            raise MeasureError(f"{post.relative_to(ROOT)} missing, see {run.log}")
        run.figures = figures_of(post.read_text())
        with open(ROOT / OUT / f"{run.name}.json") as handle:
            schedule = json.load(handle)
        table = macro_measure.load(run.results / "macro.txt")
        run.facts = early_edge_facts(schedule, table, run.lead, run.vdd)
        run.netlists = fingerprint(run)
    except (MeasureError, OSError, ValueError, KeyError, IndexError) as error:
        run.problem = str(error)
    return run


def run_all(runs, jobs, progress, total, done, netlists=None):
    def one(run):
        if netlists and reusable(run, netlists) and not collect(run).problem:
            progress.say(f"kept {run.name} {run.corner} from an earlier run")
            return 0
        progress.say(f"start {run.name} {run.corner}: {' '.join(run.command())}")
        status = execute(run)
        collect(run)
        return status

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(one, run): run for run in runs}
        for future in as_completed(pending):
            run = pending[future]
            status = future.result()
            if status and not run.problem:
                run.problem = f"signoff sim exited with status {status}, see {run.log}"
            done.append(run)
            progress.say(f"{len(done)}/{total} {run.name} {run.corner}: {run.summary()}")


def changeover(runs, outcome):
    """Leads that resolve where outcome first changes along runs, ordered from the in_ok crossing outwards:
    a coarse step further out while it has not changed, then 100 ps steps across the first change."""
    for inner, outer in zip(runs, runs[1:]):
        if outcome(inner) != outcome(outer):
            gap = round(abs(outer.lead - inner.lead) / STEP)
            toward = 1 if outer.lead > inner.lead else -1
            return [inner.lead + toward * step * STEP for step in range(1, gap)]
    last = runs[-1]
    if abs(last.facts["edge_to_in_ok_ns"]) * 1e-9 + COARSE > SEARCH:
        return []
    return [last.lead + (COARSE if last.lead > runs[0].lead else -COARSE)]


def more_leads(swept):
    """Leads to add to one corner. Before the crossing, the search is for the earliest edge at which the
    control block still starts the write, and after it for the first edge that the sequencer takes as well.
    A step of 100 ps is also added on a side that the grid leaves short of REACH, because the early edge
    itself delays in_ok a little."""
    finished = sorted((run for run in swept if not run.problem), key=lambda run: run.lead)
    if not finished or len(finished) < len(swept):
        return []
    leads = []
    if finished[0].facts["edge_to_in_ok_ns"] > -REACH:
        leads.append(finished[0].lead - STEP)
    else:
        leads += changeover(finished[::-1], lambda run: run.facts["wwl_en_peak_v"] > run.vdd / 2)
    if finished[-1].facts["edge_to_in_ok_ns"] < REACH:
        leads.append(finished[-1].lead + STEP)
    else:
        leads += changeover(finished, lambda run: run.facts["ready_edge"] == 1)
    return [round(lead / GRID) * GRID for lead in leads]


def sweep_leads(probe):
    """Leads that step the edge across the in_ok crossing, centred from the probe's own timing."""
    offset = probe.lead * 1e9 - probe.facts["edge_ns"]
    centre = round((probe.facts["in_ok_ns"] + offset) * 1e-9 / GRID) * GRID
    return [round((centre + step * STEP) / GRID) * GRID for step in range(-STEPS, STEPS + 1)]


# Results

COLUMNS = ["corner", "lead_ns", "bench", "in_ok_ns", "edge_ns", "edge_to_in_ok_ns", "errors", "word5", "word5_state",
           "wwl_en_peak_v", "wwl5_peak_v", "wwl5_high_ns", "ready_edge", "wake_ns", "access_ns", "vddp_start_mv",
           "cpu_s", "netlists", "problem"]


def row_of(run):
    row = {"corner": run.corner, "lead_ns": f"{run.lead * 1e9:.3f}", "bench": run.name, "cpu_s": f"{run.cpu_s:.0f}",
           "netlists": run.netlists, "problem": run.problem}
    if not run.problem:
        facts, figures = run.facts, run.figures
        row |= {"in_ok_ns": f"{facts['in_ok_ns']:.4f}", "edge_ns": f"{facts['edge_ns']:.4f}",
                "edge_to_in_ok_ns": f"{facts['edge_to_in_ok_ns']:.4f}", "errors": f"{figures['errors']:g}",
                "word5": f"0x{facts['word']:04X}", "word5_state": facts["word_state"],
                "wwl_en_peak_v": f"{facts['wwl_en_peak_v']:.3f}", "wwl5_peak_v": f"{facts['wwl_peak_v']:.3f}",
                "wwl5_high_ns": f"{facts['wwl_high_ns']:.2f}",
                "ready_edge": str(facts["ready_edge"]),
                "wake_ns": f"{figures['wake_ns']:.2f}", "access_ns": f"{figures['access_ns']:.3f}",
                "vddp_start_mv": f"{figures['vddp_start_mv']:.2f}"}
    return row


def write_results(runs):
    runs = sorted(runs, key=lambda run: (CORNERS.index(run.corner) if run.corner in CORNERS else 99, run.lead))
    with open(ROOT / OUT / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        for run in runs:
            writer.writerow(row_of(run))

    # Tables for the user guide, one a corner
    header = ["Lead (ns)", "Edge from in_ok (ns)", "Errors", f"Word {EARLY_WORD}", "wwl_en peak (V)",
              f"WWL{EARLY_WORD} high (ns)", "READY after edge", "wake_ns"]
    lines = []
    for corner in dict.fromkeys(run.corner for run in runs):
        rows = []
        for run in (run for run in runs if run.corner == corner):
            if run.problem:
                rows.append([f"{run.lead * 1e9:.2f}", "no figures"] + [""] * (len(header) - 2))
                continue
            facts = run.facts
            rows.append([f"{run.lead * 1e9:.2f}", f"{facts['edge_to_in_ok_ns']:+.2f}", f"{run.figures['errors']:g}",
                         facts["word_state"], f"{facts['wwl_en_peak_v']:.2f}", f"{facts['wwl_high_ns']:.1f}",
                         str(facts["ready_edge"]), f"{run.figures['wake_ns']:.1f}"])
        widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
        rule = "  ".join("=" * width for width in widths)
        lines += [corner, "", rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
        lines += [rule, ""]
    (ROOT / OUT / "table.rst").write_text("\n".join(lines) + "\n")


def summarize(done):
    print("\ncorner    lead ns   edge - in_ok ns  errors  word 5   wwl_en V  WWL5 ns  READY  wake_ns    CPU s")
    for run in sorted(done, key=lambda run: (run.corner, run.lead)):
        if run.problem:
            print(f"{run.corner:<9} {run.lead * 1e9:7.2f}   FAILED: {run.problem}")
            continue
        print(f"{run.corner:<9} {run.lead * 1e9:7.2f}   {run.facts['edge_to_in_ok_ns']:+15.3f}  "
              f"{run.figures['errors']:6g}  {run.facts['word_state']:<8} {run.facts['wwl_en_peak_v']:8.3f}  "
              f"{run.facts['wwl_high_ns']:7.2f}  {run.facts['ready_edge']:5d}  {run.figures['wake_ns']:7.1f}  "
              f"{run.cpu_s:7.0f}")
    print(f"\n{len(done)} runs, {sum(run.cpu_s for run in done):.0f} s CPU; results in {OUT / 'results.csv'}, "
          f"table in {OUT / 'table.rst'}")


def run_sweep(options, supplies, progress, done):
    """Probe each corner, step the edge across in_ok, then extend; raises SweepError when a run fails."""
    limit = machine_jobs()
    jobs = max(1, min(options.jobs or limit, limit))

    def launch(runs, netlists=None):
        if options.report:
            done.extend(collect(run) for run in runs)
        else:
            run_all(runs, jobs, progress, len(done) + len(runs), done, netlists if options.resume else None)
        failed = [run for run in runs if run.problem]
        if failed:
            raise SweepError(f"{failed[0].name} {failed[0].corner}: {failed[0].problem}")

    # Find the in_ok crossing at each corner from a fresh probe at the present lead
    probes = [Run(corner, PROBE_LEAD, supplies[corner]) for corner in options.corners.split(",")]
    write_config([PROBE_LEAD])
    launch(probes)
    netlists = {run.netlists for run in probes}
    if len(netlists) != 1:
        raise SweepError("the probes simulated different netlists")
    netlists = netlists.pop()

    # Step the edge across that crossing, the corners taken in turn
    sweeps = []
    for run in probes:
        leads = sweep_leads(run)
        progress.say(f"{run.corner}: in_ok crosses VDD/2 {run.facts['in_ok_ns']:.3f} ns after SLEEP falls; "
                     f"leads {leads[0] * 1e9:.2f} to {leads[-1] * 1e9:.2f} ns")
        sweeps.append([Run(run.corner, lead, run.vdd) for lead in leads if bench_name(lead) != run.name])
    order = [run for step in zip_longest(*sweeps) for run in step if run]
    write_config([PROBE_LEAD] + [run.lead for run in order])
    launch(order, netlists)

    # Extend each corner past the edges at which the control block and the sequencer take in_ok
    for _ in range(options.extra_rounds):
        extra = []
        for probe in probes:
            swept = [run for run in done if run.corner == probe.corner and run is not probe]
            extra += [Run(probe.corner, lead, probe.vdd) for lead in more_leads(swept)]
        if not extra:
            break
        order += extra
        write_config([PROBE_LEAD] + [run.lead for run in order])
        progress.say("added " + ", ".join(f"{run.name} {run.corner}" for run in extra))
        launch(extra, netlists)

    # Every run must have simulated the probes' netlists
    changed = [run for run in done if run.netlists != netlists]
    if changed:
        raise SweepError(f"{changed[0].name} {changed[0].corner} simulated other netlists than the probes "
                         f"({changed[0].netlists}, not {netlists}), so the cells changed during the sweep")


def main():
    parser = argparse.ArgumentParser(description="Sweep the early wake edge across the rise of in_ok.")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=0,
                        help="macro runs at a time; at most, and by default, one a core and 2.6 GB each")
    parser.add_argument("--report", action="store_true", help="read back the runs in build/early_edge only")
    parser.add_argument("--resume", action="store_true",
                        help="keep finished runs of the same netlists as this invocation's probes")
    parser.add_argument("--extra-rounds", type=int, default=EXTRA_ROUNDS,
                        help="rounds of added steps at most, after the planned grid")
    options = parser.parse_args()
    progress, done = Progress(), []

    # Check the tools and corners, then sweep
    try:
        supplies = corner_supplies()
        for corner in options.corners.split(","):
            if corner not in supplies:
                raise SweepError(f"{BASE} has no corner {corner}")
        if not options.report:
            for tool in ("signoff", TIME):
                if shutil.which(tool) is None:
                    raise SweepError(f"missing tool {tool}")
        run_sweep(options, supplies, progress, done)
    except SweepError as error:
        print(f"early_edge_sweep: error: {error}", file=sys.stderr)
        if done:
            write_results(done)
            summarize(done)
        return 1
    write_results(done)
    summarize(done)

    # A run that errs or tears the early word is a design failure
    broken = [run for run in done if run.figures["errors"] or run.facts["word_state"] == "neither"]
    for run in broken:
        print(f"early_edge_sweep: {run.name} {run.corner}: errors {run.figures['errors']:g}, "
              f"word {EARLY_WORD} read 0x{run.facts['word']:04X}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
