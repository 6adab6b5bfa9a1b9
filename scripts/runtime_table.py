#!/usr/bin/env python3
"""Bench run-time table

Reads ngspice's own usage lines (rusage all) from every run log of
a sign-off folder and prints a Markdown table of CPU time and peak size for
each bench, with a total line. With --slots N it also packs the runs' elapsed
times, longest first, onto N parallel slots and prints the wall time of that
packing. Usage: runtime_table.py [FOLDER] [--slots N] (default
build/signoff/hoiram).
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.M)
SIZE = re.compile(r"^Maximum ngspice program size = *([0-9.eE+-]+) MB", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)", re.M)


class TableError(Exception):
    pass


def usage(text):
    """(CPU seconds, peak MB) of one ngspice log."""
    times, sizes = TIME.findall(text), SIZE.findall(text)
    if len(times) != 1 or len(sizes) != 1:
        raise TableError("the log has no single rusage report")
    return float(times[0]), float(sizes[0])


def collect(folder, without=None):
    """{bench: [(point, seconds, megabytes)]} for every run log under folder/spec.

    Benches whose logs have no usage report go into the set without, when one is given.
    """
    found = defaultdict(list)
    logs = sorted(Path(folder, "spec").glob("*/*/run.log"))
    if not logs:
        raise TableError(f"no run logs under {folder}/spec")
    for log in logs:
        try:
            seconds, megabytes = usage(log.read_text(errors="replace"))
        except TableError:
            if without is not None:
                without.add(log.parent.parent.name)
            continue
        found[log.parent.parent.name].append((log.parent.name, seconds, megabytes))
    if not found:
        raise TableError(f"no run log under {folder}/spec has an rusage report")
    return found


def elapsed(folder):
    """Elapsed seconds of every run log under folder/spec that has a usage report."""
    times = []
    for log in sorted(Path(folder, "spec").glob("*/*/run.log")):
        found = ELAPSED.findall(log.read_text(errors="replace"))
        if len(found) == 1:
            times.append(float(found[0]))
    if not times:
        raise TableError(f"no run log under {folder}/spec has an elapsed time")
    return times


def packed(times, slots):
    """Wall time of the runs placed longest first, each on the slot that frees first."""
    if slots < 1:
        raise TableError("at least one slot is needed")
    loads = [0.0] * slots
    for seconds in sorted(times, reverse=True):
        loads[loads.index(min(loads))] += seconds
    return max(loads)


def table(found):
    lines = ["| Bench | Runs | CPU time a run, s (largest) | CPU time, all runs, s | Peak size, MB |", "|---|---|---|---|---|"]
    for bench, runs in sorted(found.items()):
        seconds = [run[1] for run in runs]
        lines.append(f"| {bench} | {len(runs)} | {max(seconds):.0f} | {sum(seconds):.0f} | {max(run[2] for run in runs):.0f} |")
    runs = [run for bench in found.values() for run in bench]
    lines.append(f"| total | {len(runs)} | | {sum(run[1] for run in runs):.0f} | {max(run[2] for run in runs):.0f} |")
    return "\n".join(lines)


def main(argv):
    slots = None
    if "--slots" in argv:
        at = argv.index("--slots")
        try:
            slots = int(argv[at + 1])
        except (IndexError, ValueError):
            raise TableError("--slots needs a whole number") from None
        argv = argv[:at] + argv[at + 2:]
    folder = argv[1] if len(argv) > 1 else "build/signoff/hoiram"
    without = set()
    print(table(collect(folder, without)))
    if without:
        print(f"\nNot in the table, because their logs have no usage report: {', '.join(sorted(without))}.")
    if slots is not None:
        times = elapsed(folder)
        print(f"\n{len(times)} runs, {sum(times):.0f} s of ngspice elapsed time, {packed(times, slots):.0f} s of wall "
              f"time packed longest first on {slots} slots")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"runtime_table: error: {error}", file=sys.stderr)
        sys.exit(1)
