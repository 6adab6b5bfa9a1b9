#!/usr/bin/env python3
"""Hoiram macro benches

Types out the whole-macro decks (march, pattern, powerdown) and the read
schedules that scripts/macro_measure.py checks them against.
Run from the project root: python3 scripts/benches.py
"""

import json
import sys
from pathlib import Path

PERIOD = 100e-9
HIGH = 50e-9
EDGE = 200e-12
FIRST_EDGE = 100e-9
SETTLE = 40e-9  # t_WS: SLEEP falls this long before the first edge after power-down
DOWN = 10e-6
WORDS = 16
BITS = 16

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
INVERSE = [data ^ 0xFFFF for data in CHECKERBOARD]

PINS = ["clk", "en", "we", "a0", "a1", "a2", "a3", "be0", "be1", *[f"din{k}" for k in range(BITS)],
        *[f"dout{k}" for k in range(BITS)], "sleep", "rst_n", "ready", "vdd", "0"]
DRIVEN = ["clk", "en", "we", "a0", "a1", "a2", "a3", "be0", "be1", *[f"din{k}" for k in range(BITS)], "sleep", "rst_n"]


class Stimulus:
    """Piecewise-linear pin levels (0 or 1), each changed with a 200 ps edge."""

    def __init__(self, start):
        self.points = {pin: [(0.0, level)] for pin, level in start.items()}

    def set(self, time, **levels):
        for pin, level in levels.items():
            points = self.points[pin]
            if points[-1][1] != level:
                points += [(time, points[-1][1]), (time + EDGE, level)]

    def cycle(self, time, access):
        """Inputs of one cycle, applied at time (the previous falling edge)."""
        levels = {"en": access.get("en", 0), "we": access.get("we", 0), "sleep": access.get("sleep", 0)}
        address, data, bytes_ = access.get("a", 0), access.get("din", 0), access.get("be", 3)
        levels |= {f"a{bit}": address >> bit & 1 for bit in range(4)}
        levels |= {f"din{bit}": data >> bit & 1 for bit in range(BITS)}
        levels |= {"be0": bytes_ & 1, "be1": bytes_ >> 1 & 1}
        self.set(time, **levels)

    def clock(self, edges):
        for edge in edges:
            self.set(edge - EDGE / 2, clk=1)
            self.set(edge + HIGH - EDGE / 2, clk=0)

    def sources(self):
        lines = []
        for pin in DRIVEN:
            text = " ".join(f"{time * 1e9:.7g}n {{{level}*vdd}}" for time, level in self.points[pin])
            lines += [f"V{pin} {pin}_s 0 PWL({text})", f"R{pin} {pin}_s {pin} 1k"]
        return lines


def initial_array(words):
    """.ic lines that store a pattern in the array."""
    lines = []
    for word, data in enumerate(words):
        for bit in range(BITS):
            one = data >> bit & 1
            lines.append(f".ic v(xdut.xcol{bit}.q{word})={{{one}*vdd}} v(xdut.xcol{bit}.qb{word})={{{1 - one}*vdd}}")
    return lines


def deck(title, stimulus, stop, stored, step="1n", extra=()):
    saved = " ".join(["v(clk)", "v(sleep)", *[f"v(dout{k})" for k in range(BITS)], "i(vvdd)", *extra])
    lines = [title, "", ".include ../cells/hoiram.spice", "", "* supply", "Vvdd vdd 0 {vdd}", "",
             "* macro", f"Xdut {' '.join(PINS)} hoiram", "", "* inputs through 1 kOhm with 200 ps edges"]
    lines += stimulus.sources()
    lines += ["", "* output loads"] + [f"Cdout{k} dout{k} 0 20f" for k in range(BITS)] + ["Cready ready 0 20f"]
    lines += ["", "* stored pattern"] + initial_array(stored)
    # Start from the stored pattern without an operating point: with 512 held nodes it took minutes and never closed
    lines += ["", ".option klu", f".save {saved}", f".tran {step} {stop * 1e9:.6g}n uic", "", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata macro.txt {saved}", "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


def reset_stimulus():
    """Every input low but the byte enables, the sequencer held in reset for 30 ns."""
    stimulus = Stimulus({pin: 0 for pin in DRIVEN} | {"be0": 1, "be1": 1})
    stimulus.set(30e-9, rst_n=1)
    return stimulus


def read_every_word(stimulus, edges, stored, first_inputs):
    """Reads of words 0 to 15 on the given edges; the first read's inputs change at first_inputs."""
    reads = []
    for n, edge in enumerate(edges):
        stimulus.cycle(edge - PERIOD + HIGH if n else first_inputs, read(n, stored[n]))
        reads.append({"edge": edge, "until": edge + PERIOD, "word": stored[n]})
    return reads


def program(accesses, first=FIRST_EDGE):
    """Stimulus and read schedule for one access a cycle, the first edge idle."""
    stimulus = reset_stimulus()
    edges = [first + PERIOD * n for n in range(len(accesses) + 1)]
    stimulus.clock(edges)
    reads = []
    for n, access in enumerate(accesses, start=1):
        stimulus.cycle(edges[n] - PERIOD + HIGH, access)
        if access.get("en") and not access.get("we"):
            reads.append({"edge": edges[n], "until": edges[n] + PERIOD, "word": access["expect"]})
    return stimulus, edges, reads


def write(address, data, bytes_=3):
    return {"en": 1, "we": 1, "a": address, "din": data, "be": bytes_}


def read(address, expect):
    return {"en": 1, "we": 0, "a": address, "expect": expect}


def write_each_read_previous(patterns, contents):
    """Accesses that write every word of each pattern in turn, each followed by a read of the word before.

    contents holds what the array stores and is brought up to date.
    """
    accesses = []
    for pattern in patterns:
        for word in range(WORDS):
            accesses.append(write(word, pattern[word]))
            before = (word - 1) % WORDS
            accesses.append(read(before, contents[before]))
            contents[word] = pattern[word]
    accesses.append(read(WORDS - 1, contents[WORDS - 1]))
    return accesses


def march():
    """Checkerboard, then its inverse, each word written and the previous one read."""
    accesses = write_each_read_previous((CHECKERBOARD, INVERSE), list(INVERSE))
    stimulus, edges, reads = program(accesses)
    stop = edges[-1] + PERIOD
    schedule = {"reads": reads, "power": [edges[1], edges[-1] + PERIOD]}
    return deck("Hoiram march at 10 MHz", stimulus, stop, INVERSE), schedule


def pattern():
    """Both values written and read in every column, in words 0, 15, 5 and 10."""
    steps = [(0, 0xAAAA), (0, None), (15, 0x5555), (15, None), (5, 0x5555), (0, None), (10, 0xAAAA), (5, None),
             (0, 0x5555), (10, None), (15, 0xAAAA), (0, None), (5, 0xAAAA), (15, None), (10, 0x5555), (10, None)]
    contents, accesses = list(CHECKERBOARD), []
    for address, data in steps:
        if data is None:
            accesses.append(read(address, contents[address]))
        else:
            accesses.append(write(address, data))
            contents[address] = data
    stimulus, edges, reads = program(accesses)
    stop = edges[-1] + PERIOD
    return deck("Hoiram pattern at 10 MHz", stimulus, stop, CHECKERBOARD), {"reads": reads}


def powerdown():
    """Read 0x0000, sleep on a write of changed data, 10 us off with the clock stopped, wake, read every word."""
    stored = list(CHECKERBOARD)
    stimulus = reset_stimulus()
    active = [FIRST_EDGE + PERIOD * n for n in range(4)]
    stimulus.clock(active)
    stored[3] = 0x0000
    for edge, access in zip(active[1:], (write(3, 0x0000), read(3, 0x0000), write(3, 0xFFFF) | {"sleep": 1})):
        stimulus.cycle(edge - PERIOD + HIGH, access)
    asleep = active[-1] + HIGH
    wake = asleep + DOWN
    edges = [wake + SETTLE + PERIOD * n for n in range(WORDS)]
    stimulus.clock(edges)
    reads = read_every_word(stimulus, edges, stored, wake)
    stop = edges[-1] + PERIOD
    schedule = {"reads": reads, "held": [{"time": asleep + 1e-6, "word": 0}, {"time": wake - 10e-9, "word": 0}],
                "sleep_current": [wake - 2e-6, wake], "wake": wake}
    return deck("Hoiram power-down and wake", stimulus, stop, CHECKERBOARD, step="2n", extra=["v(xdut.vddp)"]), schedule


def powerdown_early():
    """10 us asleep with the clock running, SLEEP released 10 ns before an idle edge, then a write and every word read."""
    stored = list(CHECKERBOARD)
    stimulus = reset_stimulus()
    asleep = int(DOWN / PERIOD)
    edges = [FIRST_EDGE + PERIOD * n for n in range(asleep + 2 + 1 + WORDS)]
    stimulus.clock(edges)
    stimulus.cycle(edges[1] - PERIOD + HIGH, {"sleep": 1})
    idle = asleep + 1
    stimulus.set(edges[idle] - 10e-9, sleep=0)
    stimulus.cycle(edges[idle + 1] - PERIOD + HIGH, write(3, stored[3] ^ 0xFFFF))
    stored[3] ^= 0xFFFF
    first = idle + 2
    reads = read_every_word(stimulus, edges[first:], stored, edges[first] - PERIOD + HIGH)
    stop = edges[-1] + PERIOD
    title = "Hoiram early wake edge after power-down"
    return deck(title, stimulus, stop, CHECKERBOARD, step="2n", extra=["v(xdut.vddp)"]), {"reads": reads}


def coverage():
    """A lone 0 under 15 ones, address in data and its inverse, then a masked write."""
    contents = [0xFFFF] * WORDS
    contents[6] = 0x0000
    stored = list(contents)
    accesses = [read(6, 0x0000), read(7, 0xFFFF)]
    in_data = [word * 0x1111 for word in range(WORDS)]
    accesses += write_each_read_previous((in_data, [data ^ 0xFFFF for data in in_data]), contents)
    accesses.append(write(5, 0x0000, bytes_=1))
    contents[5] &= 0xFF00
    accesses.append(read(5, contents[5]))
    stimulus, edges, reads = program(accesses)
    stop = edges[-1] + PERIOD
    return deck("Hoiram address, mask and keeper coverage at 10 MHz", stimulus, stop, stored), {"reads": reads}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, (text, schedule) in (("march", march()), ("pattern", pattern()), ("powerdown", powerdown()), ("coverage", coverage()), ("powerdown_early", powerdown_early())):
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")
        print(f"wrote {folder / name}.sp and {folder / name}.json, {len(schedule['reads'])} reads")


if __name__ == "__main__":
    main()
