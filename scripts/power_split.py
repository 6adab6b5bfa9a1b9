#!/usr/bin/env python3
"""Energy of a write cycle and of a read cycle of the macro, by block

Takes the run folder that `signoff sim signoff/hoiram.toml march --corner tt --out OUT` leaves
(OUT/spec/march/tt: run.sp, which holds the hoiram subcircuit, and the leaf cells in cells.spice), and writes a copy of its deck into a folder
split/ beside them in which each block of the macro draws from a supply source of its own:

- the sequencer, the header, the row decoder, schematic columns 1 to 14 and the far (drawn) column 15
  each get their own VDD source, the control block one for each section of its netlist, and schematic
  column 0 one for each of its stages;
- the gated rail VDDP leaves the header and reaches each of those through a 0 V source, so what the
  header passes on is known by block.

The copy runs the march's first cycles, from the start of its power window, and the table gives,
for each source, the mean energy of a write cycle and of a read cycle, E = VDD * integral of
the delivered current over each 100 ns cycle from its rising edge, and the mean power over those
cycles. A block's share of VDDP is counted at VDD, since the header draws it from VDD. The
header's own share is its VDD source less what leaves it on VDDP.

Run from the project root:
    python3 scripts/power_split.py OUT/spec/march/tt [--cycles 16]
"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import macro_measure

PERIOD = 100e-9

# Block instance in the hoiram subcircuit -> name of its supply in the split copy
BLOCKS = {"Xsequencer": "seq", "Xheader": "hdr", "Xcontrol": "ctl", "Xrowdec": "row"}
FAR_COLUMN = "Xcol15"
SUPPLIES = ["seq", "hdr", "row", "col", "far"]
GATED = ["row", "col", "far"]

# Column 0 is split further, stage by stage, into the stages of cells/hoiram_column.spice, named by the
# prefix of each device's name: a device's drain or source on VDD or VDDP goes to that stage's source, and
# the PMOS bodies on VDD to one source of their own (well). The cells draw from cell.
STAGES = ["iso", "dl", "wbl", "fcs1", "fcs2", "pre", "keep", "sense", "ol", "out", "cell", "well"]
SPLIT_COLUMN = "Xcol0"

# The control block is split by the sections of cells/hoiram_control.spice, each a comment line before its
# devices (the run folder's copy has lost its comments, so the sections are read from the project's file)
CONTROL = Path(__file__).resolve().parents[1] / "cells/hoiram_control.spice"


class SplitError(Exception):
    pass


def block_of(instance):
    if instance in BLOCKS:
        return BLOCKS[instance]
    if instance == FAR_COLUMN:
        return "far"
    if instance == SPLIT_COLUMN:
        return "c0"
    if re.fullmatch(r"Xcol\d+", instance):
        return "col"
    raise SplitError(f"instance {instance} of the hoiram subcircuit belongs to no block of the split")


def split_subckt(deck, control=()):
    """The hoiram subcircuit of the deck rewritten as hoiram_split, with a supply pin for each block; control
    holds the rails of hoiram_control_sections."""
    match = re.search(r"^\.subckt hoiram (.*?)^\.ends", deck, re.S | re.M)
    if not match:
        raise SplitError("the deck holds no .subckt hoiram")
    lines = ("* " + match.group(0)).splitlines()
    header, body = lines[0][2:].split(), lines[1:-1]
    pins = header[2:]
    if pins[-2:] != ["vdd", "vss"]:
        raise SplitError(f"the hoiram subcircuit's pins end {pins[-2:]}, not vdd vss")
    out = [".subckt hoiram_split " + " ".join(pins[:-2] + top_rails(control) + ["vss"])]
    for line in body:
        tokens = line.split()
        if not tokens or line.startswith("*"):
            out.append(line)
            continue
        if line.startswith("+"):
            raise SplitError("a continued line in the hoiram subcircuit: this split reads one line an element")
        name = tokens[0]
        if name.upper().startswith("X") and block_of(name) == "c0":
            if tokens[-1] != "hoiram_column_load" or tokens[-4:-1] != ["vdd", "vddp", "vss"]:
                raise SplitError(f"{name} is not a hoiram_column_load on vdd vddp vss")
            out.append(" ".join([name, *tokens[1:-4], *stage_pins("c0"), "vss", "hoiram_column_stages"]))
        elif name.upper().startswith("X") and block_of(name) == "ctl":
            if tokens[-1] != "hoiram_control" or tokens[-4:-1] != ["vdd", "vddp", "vss"] or not control:
                raise SplitError(f"{name} is not a hoiram_control on vdd vddp vss, or its sections are not given")
            out.append(" ".join([name, *tokens[1:-4], *control, "vss", "hoiram_control_sections"]))
        elif name.upper().startswith("X"):
            block = block_of(name)
            nodes = tokens[1:-1]
            nodes = [f"vdd_{block}" if n == "vdd" else n for n in nodes]
            rail = "vddp_hdr" if block == "hdr" else f"vddp_{block}"
            nodes = [rail if n == "vddp" else n for n in nodes]
            out.append(" ".join([name, *nodes, tokens[-1]]))
        elif name.upper().startswith("C") and tokens[1] == "vddp" and tokens[2] == "vss":
            out.append(" ".join([name, "vddp_hdr", *tokens[2:]]))
        elif "vdd" in tokens[1:3] or "vddp" in tokens[1:3]:
            raise SplitError(f"{name} on a supply belongs to no block of the split")
        else:
            out.append(line)
    out.append(".ends hoiram_split")
    return "\n".join(out) + "\n", pins


def top_rails(control):
    """The split macro's supply pins in order: each block's VDD, the header's VDDP, each block's share of
    VDDP, column 0's stages and the control block's sections."""
    return ([f"vdd_{s}" for s in SUPPLIES] + ["vddp_hdr"] + [f"vddp_{s}" for s in GATED] + stage_pins("c0") +
            list(control))


def stage_pins(prefix):
    return [f"vdd_{prefix}_{stage}" for stage in STAGES] + [f"vddp_{prefix}_{stage}" for stage in STAGES]


def stage_of(device):
    """The stage of a column device from its name: XMfcs1_pr is fcs1, XMpre is pre."""
    match = re.fullmatch(r"XM([a-z0-9]+?)(_\w+)?", device)
    if not match or match.group(1) not in STAGES:
        raise SplitError(f"column device {device} belongs to no stage of the split")
    return match.group(1)


def split_by_group(cells, cell, new, rails, group_of, tag):
    """Subcircuit cell of cells rewritten as new, whose pins end in rails and vss: each device's drain or
    source on vdd or vddp goes to vdd_TAG_GROUP or vddp_TAG_GROUP, with group_of(device) giving the group
    (None for a subcircuit on vdd vss, which goes to vdd_TAG_cell), and PMOS bodies on vdd to vdd_TAG_well."""
    match = re.search(rf"^\.subckt {cell} (.*?)^\.ends", cells, re.S | re.M)
    if not match:
        raise SplitError(f"cells.spice holds no .subckt {cell}")
    lines = match.group(0).splitlines()
    pins = lines[0].split()[2:]
    if pins[-3:] != ["vdd", "vddp", "vss"]:
        raise SplitError(f"{cell}'s pins end {pins[-3:]}, not vdd vddp vss")
    out = [f".subckt {new} " + " ".join(pins[:-3] + list(rails) + ["vss"])]
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or line.startswith("*"):
            out.append(line)
            continue
        if line.startswith("+"):
            raise SplitError(f"a continued line in {cell}: this split reads one line an element")
        name = tokens[0]
        if name.startswith("XM"):
            group = group_of(name)
            d, g, src, b = tokens[1:5]
            rail = {"vdd": f"vdd_{tag}_{group}", "vddp": f"vddp_{tag}_{group}"}
            if g in rail:
                raise SplitError(f"{name} has its gate on a supply")
            body = f"vdd_{tag}_well" if b == "vdd" else b
            out.append(" ".join([name, rail.get(d, d), g, rail.get(src, src), body, *tokens[5:]]))
        elif name.startswith("X") and group_of(name) is None:
            if tokens[-3:-1] != ["vdd", "vss"]:
                raise SplitError(f"{name} is not a cell on vdd vss")
            out.append(" ".join([*tokens[:-3], f"vdd_{tag}_cell", *tokens[-2:]]))
        elif "vdd" in tokens[1:3] or "vddp" in tokens[1:3]:
            raise SplitError(f"{name} of {cell} on a supply belongs to no group of the split")
        else:
            out.append(line)
    out.append(f".ends {new}")
    return "\n".join(out) + "\n"


def column_stages(cells):
    """hoiram_column_load of cells rewritten as hoiram_column_stages, with a VDD and a VDDP pin for each stage."""
    return split_by_group(cells, "hoiram_column_load", "hoiram_column_stages", stage_pins("s"),
                          lambda name: None if re.fullmatch(r"Xcell\d+", name) else stage_of(name), "s")


def control_sections(project):
    """Device name -> section slug from the commented control netlist, and the slugs in order."""
    sections, order, current, inside = {}, [], None, False
    for line in project.splitlines():
        if line.startswith(".subckt hoiram_control "):
            inside = True
        elif not inside:
            continue
        elif line.startswith("* "):
            current = re.sub(r"[^a-z0-9]+", "_", line[2:].split(",")[0].split(":")[0].lower()).strip("_")
            if current not in order:
                order.append(current)
        elif line.startswith("XM"):
            if current is None:
                raise SplitError(f"control device {line.split()[0]} comes before any section")
            sections[line.split()[0]] = current
    if not sections:
        raise SplitError("the control netlist has no sectioned device")
    return sections, order


def control_split(cells, sections, order):
    """hoiram_control of cells rewritten as hoiram_control_sections, with a VDD and a VDDP pin for each section."""
    rails = [f"vdd_k_{name}" for name in order] + [f"vddp_k_{name}" for name in order] + ["vdd_k_well"]

    def section_of(name):
        if name not in sections:
            raise SplitError(f"control device {name} is not in the commented control netlist")
        return sections[name]

    return split_by_group(cells, "hoiram_control", "hoiram_control_sections", rails, section_of, "k"), rails


def source_of(rail):
    """The source that feeds a rail of the split: vdd_k_delay from vs_k_delay, vddp_k_delay through vp_k_delay."""
    if rail.startswith("vddp_"):
        return "vp_" + rail[len("vddp_"):]
    if rail.startswith("vdd_"):
        return "vs_" + rail[len("vdd_"):]
    raise SplitError(f"{rail} is not a rail of the split")


def source_line(rail):
    """The source of a rail: VDD from ground, a share of VDDP through 0 V from the header's VDDP."""
    name = "V" + source_of(rail)[1:]
    return f"{name} vddp_hdr {rail} 0" if rail.startswith("vddp_") else f"{name} {rail} 0 {{vdd}}"


def split_deck(deck, subckt, pins, stop, columns="", control=()):
    """run.sp with the macro on split supplies, stopped at stop, saving every supply current; columns is the
    text of hoiram_column_stages and hoiram_control_sections, control the control block's rails."""
    # Every rail but the header's own VDDP has a source: VDD from 0 V, a share of VDDP from the header's
    rails = [rail for rail in top_rails(control) if rail != "vddp_hdr"]
    sources = [source_line(rail) for rail in rails]
    saved = "v(clk) " + " ".join(f"i({source_of(rail)})" for rail in rails)
    out, seen = [], {"xdut": 0, "vvdd": 0, "tran": 0, "include": 0}
    for line in deck.splitlines():
        low = line.lower()
        if low.startswith(".include cells.spice"):
            out += [".include ../cells.spice", subckt, columns]
            seen["include"] += 1
        elif low.startswith("xdut "):
            tokens = line.split()
            if tokens[-1] != "hoiram" or len(tokens) - 2 != len(pins):
                raise SplitError("the deck's Xdut is not one hoiram with its pins")
            nodes = tokens[1:-1]
            if nodes[-2:] != ["vdd", "0"]:
                raise SplitError("the deck's Xdut does not end on vdd 0")
            out.append(" ".join(["Xdut", *nodes[:-2], *top_rails(control), "0", "hoiram_split"]))
            seen["xdut"] += 1
        elif low.startswith("vvdd "):
            out += sources
            seen["vvdd"] += 1
        elif low.startswith(".save"):
            out.append(".save " + saved)
        elif low.startswith(".tran"):
            tokens = line.split()
            tokens[2] = f"{stop * 1e9:.1f}n"
            out.append(" ".join(tokens))
            seen["tran"] += 1
        elif low.startswith("wrdata"):
            out.append("wrdata split.txt " + saved)
        else:
            out.append(line)
    missing = [key for key, count in seen.items() if count != 1]
    if missing:
        raise SplitError(f"the deck has not exactly one line of: {', '.join(missing)}")
    return "\n".join(out) + "\n"


def read_table(path):
    """wrdata's table (wr_singlescale, wr_vecnames), read as the macro benches' measure reads it."""
    try:
        return macro_measure.load(path)
    except macro_measure.MeasureError as error:
        raise SplitError(str(error)) from None


def integral(table, name, start, stop):
    """Integral of a trace over [start, stop], from the macro benches' window average."""
    try:
        return macro_measure.average(table, name, start, stop) * (stop - start)
    except macro_measure.MeasureError as error:
        raise SplitError(str(error)) from None


def energies(table, vdd, edges, reads):
    """Mean energy in pJ of a write cycle and of a read cycle for each current, and the mean power in uW."""
    if "time" not in table:
        raise SplitError("the table has no time column")
    kinds = {"write": [e for e in edges if e not in reads], "read": [e for e in edges if e in reads]}
    if not kinds["write"] or not kinds["read"]:
        raise SplitError("the cycles hold no write or no read")
    result = {}
    for name in table:
        if not name.startswith("i("):
            continue
        # A supply source's current is negative while it delivers; a 0 V source on VDDP carries its
        # block's current from its + node (the header's side) to its - node, positive
        sign = 1.0 if name.startswith("i(vp_") else -1.0
        per = {kind: [sign * vdd * integral(table, name, e, e + PERIOD) * 1e12 for e in cycle]
               for kind, cycle in kinds.items()}
        mean = {kind: sum(values) / len(values) for kind, values in per.items()}
        power = sum(sum(values) for values in per.values()) / (len(edges) * PERIOD * 1e12) * 1e6
        result[name] = {"write_pj": mean["write"], "read_pj": mean["read"], "power_uw": power}
    if not result:
        raise SplitError("the table has no current")
    return result


def report(result):
    """Text table: each block's sources, the header's own share (its source less what it passes on VDDP),
    the control block section by section, column 0 stage by stage, and the sum of every VDD source."""
    rows = dict(result)
    control = sorted({name[len("i(vs_k_"):-1] for name in rows if name.startswith("i(vs_k_")} |
                     {name[len("i(vp_k_"):-1] for name in rows if name.startswith("i(vp_k_")})
    control_vdd = [f"i(vs_k_{name})" for name in control if f"i(vs_k_{name})" in rows]
    control_gated = [f"i(vp_k_{name})" for name in control if f"i(vp_k_{name})" in rows]
    if not control_gated:
        raise SplitError("the table has no control section on VDDP")
    vdd_names = [f"i(vs_{s})" for s in SUPPLIES] + [f"i(vs_c0_{stage})" for stage in STAGES] + control_vdd
    gated_names = [f"i(vp_{s})" for s in GATED] + [f"i(vp_c0_{stage})" for stage in STAGES] + control_gated
    absent = [n for n in vdd_names + gated_names if n not in rows]
    if absent:
        raise SplitError(f"the table lacks {', '.join(absent)}")
    keys = rows["i(vs_hdr)"].keys()

    def add(names):
        return {key: sum(rows[name][key] for name in names) for key in keys}

    own = {key: rows["i(vs_hdr)"][key] - add(gated_names)[key] for key in keys}
    labels = {"seq": "sequencer", "hdr": "header (with all of VDDP)", "row": "row decoder",
              "col": "columns 1 to 14", "far": "far column (15)"}
    lines = [f"{'Source':44s} {'write, pJ':>10s} {'read, pJ':>10s} {'power, uW':>10s}"]

    def line(label, values):
        lines.append(f"{label:44s} {values['write_pj']:10.3f} {values['read_pj']:10.3f} {values['power_uw']:10.3f}")

    for s in SUPPLIES:
        line(f"{labels[s]}, VDD", rows[f"i(vs_{s})"])
    line("control, VDD, all sections", add(control_vdd))
    line("column 0, VDD, all stages", add([f"i(vs_c0_{stage})" for stage in STAGES]))
    line("header's own share", own)
    for s in GATED:
        line(f"{labels[s]}, VDDP", rows[f"i(vp_{s})"])
    line("control, VDDP, all sections", add(control_gated))
    line("column 0, VDDP, all stages", add([f"i(vp_c0_{stage})" for stage in STAGES]))
    for name in control_vdd + control_gated:
        rail = "VDD" if name.startswith("i(vs_") else "VDDP"
        line(f"control, {name[len('i(vs_k_'):-1]}, {rail}", rows[name])
    for stage in STAGES:
        line(f"column 0, {stage}, VDD", rows[f"i(vs_c0_{stage})"])
        line(f"column 0, {stage}, VDDP", rows[f"i(vp_c0_{stage})"])
    line("all VDD sources", add(vdd_names))
    return "\n".join(lines) + "\n"


def cycles_from(schedule, count):
    start = schedule["power"][0]
    edges = [start + PERIOD * n for n in range(count)]
    reads = {round(r["edge"] / PERIOD) * PERIOD for r in schedule["reads"]}
    edges = [round(e / PERIOD) * PERIOD for e in edges]
    return edges, {e for e in edges if e in reads}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path, help="the march's run folder at tt (run.sp and cells.spice)")
    parser.add_argument("--cycles", type=int, default=16, help="cycles from the power window's start")
    parser.add_argument("--schedule", type=Path, default=Path("benches/march.json"))
    parser.add_argument("--table-only", action="store_true", help="read split/split.txt of an earlier run")
    args = parser.parse_args(argv)
    try:
        schedule = json.loads(args.schedule.read_text())
        edges, reads = cycles_from(schedule, args.cycles)
        deck = (args.run / "run.sp").read_text()
        vdd = float(re.search(r"^\.param vdd=([0-9.eE+-]+)", deck, re.M).group(1))
        folder = args.run / "split"
        if not args.table_only:
            cells = (args.run / "cells.spice").read_text()
            control, rails = control_split(cells, *control_sections(CONTROL.read_text()))
            subckt, pins = split_subckt(deck, rails)
            columns = column_stages(cells) + control
            folder.mkdir(exist_ok=True)
            (folder / "split.sp").write_text(split_deck(deck, subckt, pins, edges[-1] + PERIOD, columns, rails))
            (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
            with open(folder / "split.log", "w") as log:
                status = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, stdout=log, stderr=log).returncode
            if status:
                raise SplitError(f"ngspice failed with status {status}, see {folder / 'split.log'}")
        table = read_table(folder / "split.txt")
        result = energies(table, vdd, edges, reads)
        print(f"march at VDD = {vdd} V, {len(edges) - len(reads)} writes and {len(reads)} reads from "
              f"{edges[0] * 1e9:.0f} ns")
        print(report(result), end="")
    except (SplitError, OSError, KeyError, AttributeError, ValueError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
