#!/usr/bin/env python3
"""Sequencer logic benches in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/hoiram_sequencer.sv")
NETLIST = Path("build/sequencer/hoiram_sequencer.v")
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCHES = [
    ("sequencer_tb", Path("benches/sequencer_tb.sv"), "failures"),
    ("sequencer_reset_tb", Path("benches/sequencer_reset_tb.sv"), "unknowns"),
]
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def parse_log(text, bench, figure):
    """Return N from the one line 'sequencer.FIGURE = N', which the bench's end marker must follow."""
    lines = [line.strip() for line in text.splitlines()]
    found = [index for index, line in enumerate(lines) if line.startswith(f"sequencer.{figure}")]
    if not found:
        raise BenchError(f"{bench}: no sequencer.{figure} line")
    if len(found) > 1:
        raise BenchError(f"{bench}: {len(found)} sequencer.{figure} lines")
    match = re.fullmatch(rf"sequencer\.{figure} = (\d+)", lines[found[0]])
    if not match:
        raise BenchError(f"{bench}: garbled line: {lines[found[0]]}")
    if not any(line.startswith(f"{bench}: end") for line in lines[found[0] + 1:]):
        raise BenchError(f"{bench}: stopped before its end marker")
    return int(match.group(1))


def designs():
    """Each design to simulate, as (name, sources, defines)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(root) / KIT_MODELS
    kit = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in [RTL, NETLIST] + kit:
        if not path.is_file():
            raise BenchError(f"missing {path}" + (", run make sequencer" if path == NETLIST else ""))
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{NETLIST} is older than {RTL}, run make sequencer")
    return [
        ("rtl", [RTL], []),
        ("netlist", kit + [NETLIST], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    ]


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {TIMEOUT_S} s, see {log}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.stdout.write(done.stderr)
        raise BenchError(f"{command[0]} failed with code {done.returncode}, see {log}")
    return done.stdout


def simulate(work, design, sources, defines, bench, testbench, figure):
    # compile
    image = work / f"{bench}_{design}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines, "-o", str(image),
               str(testbench), *map(str, sources)]
    run(command, work / f"{bench}_{design}_compile.log")

    # simulate and echo progress
    output = run(["vvp", "-n", str(image)], work / f"{bench}_{design}.log")
    for line in output.splitlines():
        if line.startswith(f"{bench}:"):
            print(f"{design}: {line}", flush=True)
    count = parse_log(output, bench, figure)
    print(f"sequencer_bench: {bench} on the {design}: {count} {figure}", flush=True)
    return count


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/sequencer_bench")
    work.mkdir(parents=True, exist_ok=True)
    totals = {figure: 0 for _, _, figure in BENCHES}
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        for design, sources, defines in designs():
            for bench, testbench, figure in BENCHES:
                print(f"sequencer_bench: {bench} on the {design}", flush=True)
                totals[figure] += simulate(work.resolve(), design, sources, defines, bench, testbench, figure)
    except BenchError as error:
        sys.exit(f"sequencer_bench: {error}")

    # sign-off names the figures after the bench, as sequencer.failures and sequencer.unknowns
    for figure, total in totals.items():
        print(f"{figure} = {total}")


if __name__ == "__main__":
    main()
