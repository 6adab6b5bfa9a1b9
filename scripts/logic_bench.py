#!/usr/bin/env python3
"""Logic benches in Icarus, on the RTL and on the kit-cell netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
TIMEOUT_S = 300


@dataclass(frozen=True)
class Logic:
    """A logic block. A block of parts is a top module that only wires its parts together,
    and each part is synthesised to its own kit-cell netlist."""
    design: str
    folder: str
    benches: tuple
    kit_in_rtl: bool
    parts: tuple = ()

    @property
    def rtl(self):
        return Path(f"rtl/{self.design}.sv")

    @property
    def synthesised(self):
        """Each synthesised module with its RTL and its netlist."""
        return [(Path(f"rtl/{name}.sv"), Path(self.folder) / f"{name}.v") for name in self.parts or (self.design,)]

    @property
    def netlists(self):
        return [netlist for _, netlist in self.synthesised]

    def build(self, netlist):
        return f"python3 scripts/logic_spice.py {netlist.stem} {self.folder}"


# Each sign-off bench names its figures after itself, as sequencer.failures
# and bank_logic.unknowns. A testbench is (name, source, figure).
LOGIC = {
    "sequencer": Logic("hoiram_sequencer", "build/sequencer", (
        ("sequencer_tb", Path("benches/sequencer_tb.sv"), "failures"),
        ("sequencer_reset_tb", Path("benches/sequencer_reset_tb.sv"), "unknowns"),
    ), kit_in_rtl=False),
    "bank_logic": Logic("hoiram1k_banks", "build/bank_block", (
        ("bank_logic_tb", Path("benches/bank_logic_tb.sv"), "failures"),
        ("bank_logic_reset_tb", Path("benches/bank_logic_reset_tb.sv"), "unknowns"),
    ), kit_in_rtl=True, parts=("hoiram1k_bank_ctrl", "hoiram1k_bank_iso", "hoiram1k_dout_mux")),
}


class BenchError(Exception):
    pass


def owner(bench):
    for name, logic in LOGIC.items():
        if any(bench == testbench for testbench, _, _ in logic.benches):
            return name
    raise BenchError(f"no logic block has a testbench {bench}")


def parse_log(text, bench, figure):
    """Return N from the one line 'NAME.FIGURE = N', which the bench's end marker must follow."""
    key = f"{owner(bench)}.{figure}"
    lines = [line.strip() for line in text.splitlines()]
    found = [index for index, line in enumerate(lines) if line.startswith(key)]
    if not found:
        raise BenchError(f"{bench}: no {key} line")
    if len(found) > 1:
        raise BenchError(f"{bench}: {len(found)} {key} lines")
    match = re.fullmatch(rf"{re.escape(key)} = (\d+)", lines[found[0]])
    if not match:
        raise BenchError(f"{bench}: garbled line: {lines[found[0]]}")
    if not any(line.startswith(f"{bench}: end") for line in lines[found[0] + 1:]):
        raise BenchError(f"{bench}: stopped before its end marker")
    return int(match.group(1))


def designs(logic):
    """Each view to simulate, as (view, sources, defines)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(root) / KIT_MODELS
    kit = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    sources = [rtl for rtl, _ in logic.synthesised]
    wiring = [logic.rtl] if logic.parts else []
    for path in [*wiring, *sources, *(source for _, source, _ in logic.benches)] + kit:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    for rtl, netlist in logic.synthesised:
        if not netlist.is_file():
            raise BenchError(f"missing {netlist}, run {logic.build(netlist)}")
        if netlist.stat().st_mtime < rtl.stat().st_mtime:
            raise BenchError(f"{netlist} is older than {rtl}, run {logic.build(netlist)}")
    rtl = ("rtl", kit + wiring + sources, NETLIST_DEFINES) if logic.kit_in_rtl else ("rtl", wiring + sources, [])
    return [rtl, ("netlist", kit + wiring + logic.netlists, NETLIST_DEFINES)]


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


def simulate(work, view, sources, defines, bench, testbench, figure):
    # compile
    image = work / f"{bench}_{view}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines, "-o", str(image),
               str(testbench), *map(str, sources)]
    run(command, work / f"{bench}_{view}_compile.log")

    # simulate and echo progress
    output = run(["vvp", "-n", str(image)], work / f"{bench}_{view}.log")
    for line in output.splitlines():
        if line.startswith(f"{bench}:"):
            print(f"{view}: {line}", flush=True)
    count = parse_log(output, bench, figure)
    print(f"logic_bench: {bench} on the {view}: {count} {figure}", flush=True)
    return count


def main():
    names = {name: name for name in LOGIC} | {logic.design: name for name, logic in LOGIC.items()}
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(names), help="sign-off bench or its design")
    args = parser.parse_args()
    name = names[args.name]
    logic = LOGIC[name]

    work = Path(os.environ.get("SIGNOFF_DIR") or f"build/{name}_bench")
    work.mkdir(parents=True, exist_ok=True)
    totals = {figure: 0 for _, _, figure in logic.benches}
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        for view, sources, defines in designs(logic):
            for bench, testbench, figure in logic.benches:
                print(f"logic_bench: {bench} on the {view}", flush=True)
                totals[figure] += simulate(work.resolve(), view, sources, defines, bench, testbench, figure)
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")

    # sign-off prefixes each figure with the bench's name
    for figure, total in totals.items():
        print(f"{figure} = {total}")


if __name__ == "__main__":
    main()
