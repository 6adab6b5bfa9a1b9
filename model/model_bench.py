#!/usr/bin/env python3
"""Hoiram error model bench"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "scripts")]

import hoiram_model as model  # noqa: E402
import macro_measure  # noqa: E402
from benches import CHECKERBOARD, inline_shared  # noqa: E402

READ_DECK = ROOT / "benches/model_read.sp"
READ_SCHEDULE = ROOT / "benches/model_read.json"
TOP = ROOT / "cells/hoiram.spice"

# The drawn column is column 15; the read row stores 1 there, so its bitline discharges
COLUMN = 15
READ_ROW = 5

# Column lines that switch in a read, their level at rest and in the access
SWITCHED = {"lat_open": (1, 0), "lat_open_b": (0, 1), "pre_b": (0, 1), "rd_cut": (0, 1),
            "dq_open": (0, 1), "dq_open_b": (1, 0), "rwl0": (0, 1)}
STEP = 4e-9
EDGE = 200e-12

# Probe ramps on the bitline: name, start, length (s), read wordline on
RAMPS = [("off_fast", 14e-9, 2e-9, False), ("off_slow", 19e-9, 8e-9, False), ("on_slow", 34e-9, 8e-9, True)]
RAMP_LOW = 0.02  # share of VDD at the foot of each ramp, below the lowest sense trip
WORDLINE_ON = 31e-9
SETTLE = 10e-9


class BenchError(Exception):
    pass


def line_levels(pin):
    """A column line's level at rest and in a read; the column clamps stay released."""
    if pin == "run_col":
        return 1, 1
    return SWITCHED.get(pin, (0, 0))


def step_time(k):
    """When the line loads deck steps the k-th switched line."""
    return 2e-9 + STEP * k


def subckt(text, name):
    """The lines of one subcircuit, with its continuation lines joined."""
    lines, inside = [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if fields[:1] == [".ends"]:
                return lines
    raise BenchError(f"no subcircuit {name}")


def ports(text, name):
    return subckt(text, name)[0].split()[2:]


def probe_column(netlist):
    """The extracted column with its read bitline brought out as a last port."""
    lines = subckt(netlist, "hoiram_column")
    if not any(" rbl " in f" {line} " for line in lines[1:]):
        raise BenchError("the extracted column has no net rbl")
    head = lines[0].split()
    lines[0] = " ".join([".subckt", "hoiram_column_probe", *head[2:], "rbl"])
    lines[-1] = ".ends hoiram_column_probe"
    return "\n".join(lines)


def run(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"model: running {name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}; see {folder / name}.log")
    return macro_measure.load(folder / f"{name}.txt")


def header(environment):
    return [f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]


def source(name, node, points, vdd):
    text = " ".join(f"{time * 1e9:.6g}n {level * vdd:.6g}" for time, level in points)
    return f"V{name} {node} 0 PWL({text})"


def pin_deck(environment, netlist, vdd):
    """Both column views with every switched line stepped in turn from its own source."""
    lines = ["Hoiram column line loads", *header(environment), f"Vvdd vdd 0 {vdd}", f"Vvddp vddp 0 {vdd}"]
    saved = []
    for view in ("hoiram_column", "hoiram_column_load"):
        nets = []
        for pin in ports(netlist, view):
            nets.append({"vdd": "vdd", "vddp": "vddp", "vss": "0"}.get(pin, f"{view}_{pin}"))
        lines.append(f"X{view} {' '.join(nets)} {view}")
        for pin in ports(netlist, view)[:-3]:
            if pin == "dout":
                lines.append(f"C{view}_dout {view}_dout 0 20f")
                continue
            rest, access = line_levels(pin)
            if pin in SWITCHED:
                when = step_time(list(SWITCHED).index(pin))
                points = [(0, rest), (when, rest), (when + EDGE, access)]
                saved += [f"v({view}_{pin})", f"i(v{view}_{pin})"]
            else:
                points = [(0, rest)]
            lines.append(source(f"{view}_{pin}", f"{view}_{pin}", points, vdd))
    stop = step_time(len(SWITCHED)) + 2e-9
    lines += [".option method=gear", f".save {' '.join(saved)}", f".tran 10p {stop * 1e9:.6g}n 0 20p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata pins.txt {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def pin_loads(table, vdd):
    """Charge over swing of each switched line of each column view, in F."""
    loads = {}
    for view in ("hoiram_column", "hoiram_column_load"):
        for k, pin in enumerate(SWITCHED):
            when = step_time(k)
            loads[view, pin] = model.pin_capacitance(table["time"], table[f"v({view}_{pin})".lower()],
                                                     table[f"i(v{view}_{pin})".lower()], when - 0.1e-9, when + STEP - 0.2e-9)
    return loads


def periphery(top, netlist, loads):
    """The macro's top level with each column replaced by the measured loads of its switched lines.
    Lines that do not switch in a read keep no column load."""
    lines, added = [], {}
    for line in subckt(top, "hoiram"):
        fields = line.split()
        if fields and fields[0].lower().startswith("xcol"):
            view = fields[-1]
            for pin, net in zip(ports(netlist, view), fields[1:-1]):
                row = re.fullmatch(r"rwl\d+", pin)
                key = (view, "rwl0" if row else pin)
                if key in loads:
                    added[net] = added.get(net, 0.0) + loads[key]
            continue
        lines.append(line)
    lines[0] = lines[0].replace(".subckt hoiram ", ".subckt hoiram_periphery ", 1)
    body = [f"Ccolumns_{net} {net} vss {value:.6g}" for net, value in sorted(added.items())]
    return "\n".join([*lines[:-1], "* column loads, charge over swing", *body, ".ends hoiram_periphery"])


def periphery_deck(environment, read_deck, periphery_text):
    lines = []
    for line in read_deck.splitlines():
        if line.startswith(".include"):
            lines += [*header(environment), periphery_text]
            continue
        if line.startswith(".ic") and "xcol" in line:
            continue
        if line.startswith("Xdut"):
            line = line.rsplit(" ", 1)[0] + " hoiram_periphery"
        if line.startswith("Cdout"):
            name, node = line.split()[:2]
            line += f"\nR{name[1:]} {node} 0 1g"
        lines.append(line)
    return "\n".join(lines).replace("wrdata macro.txt", "wrdata periphery.txt")


def column_lines(vdd, pin_nets, read_state_at, wordline):
    """Sources for the column's lines: idle, then the read state, with the read row's wordline as given."""
    lines = []
    for pin in pin_nets:
        if pin in ("vdd", "vddp", "vss", "rbl", "dout"):
            continue
        rest, access = line_levels(pin)
        if pin == f"rwl{READ_ROW}":
            points = wordline
        elif pin in SWITCHED and not pin.startswith("rwl"):
            points = [(0, rest), (read_state_at, rest), (read_state_at + EDGE, access)]
        else:
            points = [(0, rest)]
        lines.append(source(pin, pin, points, vdd))
    return lines


def stored_cells():
    lines = []
    for word, data in enumerate(CHECKERBOARD):
        one = data >> COLUMN & 1
        lines.append(f".ic v(xcol.q{word})={{{one}*vdd}} v(xcol.qb{word})={{{1 - one}*vdd}}")
    return lines


def bitline_deck(environment, netlist, vdd):
    """The extracted column in the read state with its bitline held by a probe that ramps it down, first with the
    read wordline low, then high."""
    pins = ports(netlist, "hoiram_column") + ["rbl"]
    wordline = [(0, 0), (WORDLINE_ON, 0), (WORDLINE_ON + EDGE, 1)]
    probe = [(0, 1)]
    for _, start, length, _ in RAMPS:
        probe += [(start, 1), (start + length, RAMP_LOW), (start + length + 1e-9, 1)]
    stop = RAMPS[-1][1] + RAMPS[-1][2] + 2e-9
    lines = ["Hoiram bitline probe", *header(environment), probe_column(netlist), f"Vvdd vdd 0 {vdd}",
             f"Vvddp vddp 0 {vdd}", f"Xcol {' '.join(p if p != 'vss' else '0' for p in pins)} hoiram_column_probe",
             *column_lines(vdd, pins, SETTLE, wordline), source("probe", "rbl", probe, vdd), "Cdout dout 0 20f",
             *stored_cells(), ".option method=gear",
             ".save v(rbl) i(vprobe) v(xcol.sense)", f".tran 10p {stop * 1e9:.6g}n 0 20p uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata bitline.txt v(rbl) i(vprobe) v(xcol.sense)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_window(table, start, length):
    inside = (table["time"] >= start + 0.05e-9) & (table["time"] <= start + length - 0.05e-9)
    return tuple(macro_measure.trace(table, name)[inside] for name in ("v(rbl)", "i(vprobe)", "v(xcol.sense)"))


def bitline(table, vdd):
    """C_RBL, dV_trip, I_read and I_leak from the probe ramps. Two ramp slopes with the wordline low give the
    line's capacitance and its DC current at each voltage, and the slow ramp with the wordline high gives the
    discharge current once the capacitive part is taken off."""
    windows = {name: ramp_window(table, start, length) for name, start, length, _ in RAMPS}
    slopes = {name: -(1 - RAMP_LOW) * vdd / length for name, _, length, _ in RAMPS}
    v_sense, sense = windows["off_slow"][0], windows["off_slow"][2]
    v_trip = model.trip_voltage(v_sense, sense, vdd)
    grid = [v_trip + (vdd - v_trip) * k / 100 for k in range(101)]

    def at(name, column):
        v, i = windows[name][0], windows[name][column]
        order = sorted(range(len(v)), key=lambda k: v[k])
        return [float(x) for x in model.np.interp(grid, [v[k] for k in order], [i[k] for k in order])]

    capacitance, leak = model.separate_ramps(at("off_fast", 1), at("off_slow", 1), slopes["off_fast"], slopes["off_slow"])
    on = [s + c * slopes["on_slow"] for s, c in zip(at("on_slow", 1), capacitance)]
    c_rbl = sum(capacitance) / len(capacitance)
    i_leak = sum(leak) / len(leak)
    i_net = model.effective_current(grid, [-x for x in on], v_trip, vdd)
    return {"c_rbl": c_rbl, "v_trip": v_trip, "dv_trip": vdd - v_trip, "i_leak": i_leak, "i_read": i_net + i_leak}


def read_deck(environment, netlist, vdd):
    """The extracted column reading a stored 1 into 20 fF, its controls switched as in the macro's read."""
    pins = ports(netlist, "hoiram_column")
    wordline = [(0, 0), (SETTLE + 3e-9, 0), (SETTLE + 3e-9 + EDGE, 1)]
    lines = ["Hoiram column read", *header(environment), f"Vvdd vdd 0 {vdd}", f"Vvddp vddp 0 {vdd}",
             f"Xcol {' '.join(p if p != 'vss' else '0' for p in pins)} hoiram_column",
             *column_lines(vdd, pins, SETTLE, wordline), "Cdout dout 0 20f", *stored_cells(),
             ".option method=gear", f".save v(rwl{READ_ROW}) v(xcol.rbl) v(dout)",
             f".tran 10p {SETTLE * 1e9 + 25:.6g}n 0 20p uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata column.txt v(rwl{READ_ROW}) v(xcol.rbl) v(dout)", ".endc", ".end", ""]
    return "\n".join(lines)


def output_time(table, v_trip, vdd):
    """Sense trip (the bitline through its trip point) to DOUT at half swing."""
    start = SETTLE + 3e-9
    trip = model.crossing(table["time"], macro_measure.trace(table, "v(xcol.rbl)"), v_trip, start, "fall")
    return model.crossing(table["time"], macro_measure.trace(table, "v(dout)"), vdd / 2, trip, "rise") - trip


def wordline_times(table, schedule, vdd):
    """Clock edge to the read row's wordline at half swing, for each read."""
    times = []
    for read, row in zip(schedule["reads"], schedule["rows"]):
        edge = macro_measure.clock_edge(table, read["edge"], vdd)
        times.append(model.crossing(table["time"], macro_measure.trace(table, f"v(xdut.rwl{row})"), vdd / 2, edge, "rise") - edge)
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="skip the whole-macro read")
    arguments = parser.parse_args()
    try:
        environment = {name: os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None
    folder, vdd = Path(environment["SIGNOFF_DIR"]), float(environment["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    netlist, top = Path(environment["SIGNOFF_NETLIST"]).read_text(), TOP.read_text()
    schedule = json.loads(READ_SCHEDULE.read_text())
    # The deck's shared include written out, so that the macro's instance and its include line can be swapped
    try:
        deck_text = inline_shared(READ_DECK.read_text())
    except (ValueError, OSError) as error:
        raise BenchError(f"the short read's deck: {error}") from None

    # Column line loads, then the periphery driving them
    loads = pin_loads(run(pin_deck(environment, netlist, vdd), "pins", folder), vdd)
    table = run(periphery_deck(environment, deck_text, periphery(top, netlist, loads)), "periphery", folder)
    t_wordline = wordline_times(table, schedule, vdd)

    # Bitline and output stage of the extracted column
    line = bitline(run(bitline_deck(environment, netlist, vdd), "bitline", folder), vdd)
    t_bitline = model.bitline_time(line["c_rbl"], line["dv_trip"], line["i_read"], line["i_leak"])
    t_output = output_time(run(read_deck(environment, netlist, vdd), "column", folder), line["v_trip"], vdd)

    access = model.worst(model.access_time(t, t_bitline, t_output) for t in t_wordline)
    figures = {"access_ns": access * 1e9, "wordline_ns": model.worst(t_wordline) * 1e9, "bitline_ns": t_bitline * 1e9,
               "output_ns": t_output * 1e9, "c_rbl_ff": line["c_rbl"] * 1e15, "dv_trip_mv": line["dv_trip"] * 1e3,
               "i_read_ua": line["i_read"] * 1e6, "i_leak_ua": line["i_leak"] * 1e6}

    # Whole macro on transistors
    if not arguments.blocks_only:
        macro_deck = "\n".join(header(environment) + [f".include {TOP}"]).join(deck_text.split(".include ../cells/hoiram.spice"))
        table = run(macro_deck, "macro", folder)
        results = [macro_measure.check_read(table, read, vdd) for read in schedule["reads"]]
        if any(wrong for wrong, _ in results):
            raise BenchError(f"the transistor read returned {sum(wrong for wrong, _ in results)} wrong bits")
        transistor = model.worst(access for _, access in results)
        figures |= {"transistor_access_ns": transistor * 1e9, "access_error_pct": model.error_pct(access, transistor),
                    "output_hold_ns": macro_measure.output_hold(table, schedule["reads"], vdd) * 1e9}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, macro_measure.MeasureError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
