#!/usr/bin/env python3
"""Hoiram macro read-back

Checks the DOUT waveforms of a macro bench against its read schedule, and
prints errors, access_ns and, where the schedule asks, power_uw, idd_ua and
wake_ns. idd_ua is the larger of the power-down windows' currents, each
counting VDD and the input sources that the window holds high. Usage: macro_measure.py SCHEDULE.json [WAVEFORMS] (default
$SIGNOFF_DIR/macro.txt); the supply is $SIGNOFF_VDD.
"""

import json
import os
import sys

import numpy as np

BITS = 16
SAMPLE_BEFORE = 1e-9  # DOUT is judged this long before the next edge
INTEGRATE = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    pass


def load(path):
    """wrdata output with one time column and a header of vector names."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not names or names[0] != "time" or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} is not a wrdata table with a header (set wr_singlescale, wr_vecnames)")
    table = {name.lower(): rows[:, k] for k, name in enumerate(names)}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def trace(table, name):
    if name not in table:
        raise MeasureError(f"the waveforms have no {name}")
    return table[name]


def level_at(time, volts, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e9:.3f} ns lies outside the run")
    return float(np.interp(when, time, volts))


def crossings(time, volts, level, start, stop, edge=None):
    """Times in [start, stop] where volts crosses level; edge 'rise' or 'fall' keeps one direction."""
    above = volts > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in turns:
        rising = bool(above[k + 1])
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        when = time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])
        if start <= when <= stop:
            found.append(when)
    return found


def clock_edge(table, nominal, vdd):
    """The rising crossing of CLK at VDD/2 nearest its nominal time."""
    found = crossings(table["time"], trace(table, "v(clk)"), vdd / 2, nominal - 2e-9, nominal + 2e-9, "rise")
    if not found:
        raise MeasureError(f"no rising clock edge near {nominal * 1e9:.3f} ns")
    return min(found, key=lambda when: abs(when - nominal))


def check_read(table, read, vdd):
    """(wrong bits, access time) of one read. Access is to each bit's last crossing toward its final value.

    A read may list "either" words, when an early access may or may not have written: the sampled word
    is then judged against the nearest of them, so a word written in part still counts its wrong bits.
    A read of kind "held" is no access: DOUT must keep its word, and every bit that crosses counts as wrong.
    """
    time = table["time"]
    edge = clock_edge(table, read["edge"], vdd)
    sample = read["until"] - SAMPLE_BEFORE
    volts = [trace(table, f"v(dout{bit})") for bit in range(BITS)]
    levels = [level_at(time, volts[bit], sample) > vdd / 2 for bit in range(BITS)]
    nearest = min(read.get("either", [read["word"]]),
                  key=lambda word: sum(level != bool(word >> bit & 1) for bit, level in enumerate(levels)))
    right = [level == bool(nearest >> bit & 1) for bit, level in enumerate(levels)]
    if read.get("kind") == "held":
        moved = [bool(crossings(time, volts[bit], vdd / 2, edge, sample)) for bit in range(BITS)]
        return sum(not ok or change for ok, change in zip(right, moved)), 0.0
    wrong, access = right.count(False), 0.0
    for bit in (bit for bit in range(BITS) if right[bit]):
        last = crossings(time, volts[bit], vdd / 2, edge, sample)
        if last:
            access = max(access, last[-1] - edge)
    return wrong, access


def output_hold(table, reads, vdd):
    """Earliest change of any DOUT bit after a read's clock edge: the old word is held at least this long."""
    first = []
    for read in reads:
        edge = clock_edge(table, read["edge"], vdd)
        for bit in range(BITS):
            found = crossings(table["time"], trace(table, f"v(dout{bit})"), vdd / 2, edge, read["until"])
            if found:
                first.append(found[0] - edge)
    if not first:
        raise MeasureError("no output changed in the reads")
    return min(first)


def wake_time(table, wake, reads, results, vdd):
    """SLEEP's fall at the wake request to the end of the first correct read after it (1e6 ns if none).

    wake is the request's nominal time, for a bench with one SLEEP pin, or names the pin, the time and the
    index of the read that must complete it."""
    if not isinstance(wake, dict):
        wake = {"pin": "sleep", "time": wake}
    falls = crossings(table["time"], trace(table, f"v({wake['pin']})"), vdd / 2, wake["time"] - 2e-9,
                      wake["time"] + 2e-9, "fall")
    if not falls:
        raise MeasureError(f"no falling {wake['pin']} edge at the wake request")
    done = [(clock_edge(table, read["edge"], vdd) + access, wrong) for read, (wrong, access) in zip(reads, results)]
    if "read" in wake:
        done = done[wake["read"]:wake["read"] + 1]
    done = [when for when, wrong in done if not wrong]
    return (done[0] - falls[0]) * 1e9 if done else 1e6


def average(table, name, start, stop):
    time, values = table["time"], trace(table, name)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(INTEGRATE(samples, points) / (stop - start))


def supply_current(table, window):
    """Mean current in uA drawn from VDD and from every input source held high in the window."""
    sources = ["vvdd", *(f"v{pin}" for pin in window["high"])]
    return -sum(average(table, f"i({source})", window["from"], window["to"]) for source in sources) * 1e6


def check_held(table, held, vdd):
    """Wrong bits of a word that DOUT must hold at one time."""
    levels = [level_at(table["time"], trace(table, f"v(dout{bit})"), held["time"]) > vdd / 2 for bit in range(BITS)]
    return sum(level != bool(held["word"] >> bit & 1) for bit, level in enumerate(levels))


def measure(schedule, table, vdd):
    reads = schedule["reads"]
    figures, results = {}, [check_read(table, read, vdd) for read in reads]
    held = [check_held(table, one, vdd) for one in schedule.get("held", [])]
    if not results and not held and "sleep_current" not in schedule:
        raise MeasureError("the schedule has no reads")
    if results or held:
        figures["errors"] = sum(wrong for wrong, _ in results) + sum(held)

    # A wake's first read is judged apart from the access of the others
    accesses = [access for read, (_, access) in zip(reads, results) if read.get("kind", "read") == "read"]
    firsts = [access for read, (_, access) in zip(reads, results) if read.get("kind") == "first"]
    if accesses:
        figures["access_ns"] = max(accesses) * 1e9
    if firsts:
        figures["first_read_ns"] = max(firsts) * 1e9
    if "output_hold_from" in schedule:
        changing = [read for read in reads[schedule["output_hold_from"]:] if read.get("kind") != "held"]
        figures["t_oh_ns"] = output_hold(table, changing, vdd) * 1e9
    if "power" in schedule:
        figures["power_uw"] = -vdd * average(table, "i(vvdd)", *schedule["power"]) * 1e6
    if "sleep_current" in schedule:
        windows = {window["name"]: supply_current(table, window) for window in schedule["sleep_current"]}
        if not windows:
            raise MeasureError("the schedule has no power-down window")
        figures["idd_ua"] = max(windows.values())
        figures |= {f"idd_{name}_ua": current for name, current in windows.items()}
    rail_start = schedule.get("rail_start")
    wake = schedule.get("wake")
    if isinstance(wake, dict) and "rail" in wake:
        rail_start = [wake["time"], wake["rail_below"], wake["rail"]]
    if rail_start:
        when, limit, rail = (rail_start + ["v(xdut.vddp)"])[:3]
        start = level_at(table["time"], trace(table, rail), when)
        if start > limit:
            raise MeasureError(f"VDDP is at {start:.3f} V at {when * 1e9:.1f} ns, not discharged below {limit} V")
        figures["vddp_start_mv"] = start * 1e3
    if wake is not None:
        figures["wake_ns"] = wake_time(table, wake, reads, results, vdd)
    if "rails" in schedule:
        figures["rail_mv"] = max(level_at(table["time"], trace(table, rail), table["time"][-1])
                                 for rail in schedule["rails"]) * 1e3
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        raise MeasureError("usage: macro_measure.py SCHEDULE.json [WAVEFORMS]")
    try:
        with open(argv[1]) as handle:
            schedule = json.load(handle)
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"can't read the schedule or SIGNOFF_VDD: {error}") from None
    waveforms = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro.txt")
    print(f"reading {waveforms} against {argv[1]}", file=sys.stderr)
    for name, value in measure(schedule, load(waveforms), vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"macro_measure: error: {error}", file=sys.stderr)
        sys.exit(1)
