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
MAX_STEP = "5n"
WORDS = 16
BITS = 16
COLUMNS = 16

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
INVERSE = [data ^ 0xFFFF for data in CHECKERBOARD]

PINS = ["clk", "en", "we", "a0", "a1", "a2", "a3", "be0", "be1", *[f"din{k}" for k in range(BITS)],
        *[f"dout{k}" for k in range(BITS)], "sleep", "rst_n", "ready", "in_ok", "vdd", "0"]
DRIVEN = ["clk", "en", "we", "a0", "a1", "a2", "a3", "be0", "be1", *[f"din{k}" for k in range(BITS)], "sleep", "rst_n"]


class Stimulus:
    """Piecewise-linear pin levels (0 or 1), each changed with a 200 ps edge."""

    def __init__(self, start, address_bits=4):
        self.points = {pin: [(0.0, level)] for pin, level in start.items()}
        self.address_bits = address_bits

    def set(self, time, **levels):
        for pin, level in levels.items():
            points = self.points[pin]
            if points[-1][1] != level:
                points += [(time, points[-1][1]), (time + EDGE, level)]

    def cycle(self, time, access):
        """Inputs of one cycle, centred on time (the previous falling edge), so that their edges share the
        clock's break points"""
        levels = {"en": access.get("en", 0), "we": access.get("we", 0)}
        if "sleep" in self.points:
            levels["sleep"] = access.get("sleep", 0)
        address, data, bytes_ = access.get("a", 0), access.get("din", 0), access.get("be", 3)
        levels |= {f"a{bit}": address >> bit & 1 for bit in range(self.address_bits)}
        levels |= {f"din{bit}": data >> bit & 1 for bit in range(BITS)}
        levels |= {"be0": bytes_ & 1, "be1": bytes_ >> 1 & 1}
        self.set(time - EDGE / 2, **levels)

    def clock(self, edges):
        for edge in edges:
            self.set(edge - EDGE / 2, clk=1)
            self.set(edge + HIGH - EDGE / 2, clk=0)

    def sources(self, resistors=True):
        lines = []
        for pin, points in self.points.items():
            text = " ".join(f"{time * 1e9:.7g}n {{{level}*vdd}}" for time, level in points)
            lines.append(f"V{pin} {pin}_s 0 PWL({text})")
            if resistors:
                lines.append(f"R{pin} {pin}_s {pin} 1k")
        return lines


def initial_array(words, macro="xdut"):
    """.ic lines that store a pattern in the array of the macro instance macro."""
    lines = []
    for word, data in enumerate(words):
        for bit in range(BITS):
            one = data >> bit & 1
            lines.append(f".ic v({macro}.xcol{bit}.q{word})={{{one}*vdd}} v({macro}.xcol{bit}.qb{word})={{{1 - one}*vdd}}")
    return lines


def deck(title, stimulus, stop, stored, step=MAX_STEP, extra=(), initial=(), trtol=4, reltol=None):
    saved = " ".join(["v(clk)", "v(sleep)", *[f"v(dout{k})" for k in range(BITS)], "i(vvdd)", *extra])
    lines = [title, "", ".include ../cells/hoiram.spice", "", "* supply", "Vvdd vdd 0 {vdd}", "",
             "* macro", f"Xdut {' '.join(PINS)} hoiram", "", "* inputs through 1 kOhm with 200 ps edges"]
    lines += stimulus.sources()
    lines += ["", "* output loads"] + [f"Cdout{k} dout{k} 0 20f" for k in range(BITS)] + ["Cready ready 0 20f", "Cin_ok in_ok 0 20f"]
    lines += ["", "* stored pattern"] + initial_array(stored) + list(initial)
    # Start from the stored pattern without an operating point: with 512 held nodes it took minutes and never closed
    # Gear integration, because trapezoidal rang on the latch and sense nodes. With trtol = 4 the access
    # time came within 0.9 % of a 0.1 ns run (doc/notes/integration.rst).
    options = f"klu method=gear trtol={trtol}" + (f" reltol={reltol:g}" if reltol else "")
    lines += ["", f".option {options}", f".save {saved}", f".tran {step} {stop * 1e9:.6g}n 0 {step} uic", "",
              ".control", "set wr_singlescale",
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


def end_after(reads):
    """Judge the last read 10 ns after its output latch closes, and end the run there."""
    reads[-1]["until"] = reads[-1]["edge"] + HIGH + 10e-9
    return reads[-1]["until"]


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


def address_in_data():
    return [word * 0x1111 for word in range(WORDS)]


def march():
    """Checkerboard, then its inverse, each word written and the previous one read; power over these.
    Then address in data and a masked write, the typical-corner pass of the coverage bench."""
    contents = list(INVERSE)
    accesses = write_each_read_previous((CHECKERBOARD, INVERSE), contents)
    checkerboard = len(accesses)
    accesses += write_each_read_previous((address_in_data(),), contents)
    accesses.append(write(5, 0x0000, bytes_=1))
    contents[5] &= 0xFF00
    accesses.append(read(5, contents[5]))
    stimulus, edges, reads = program(accesses)
    stop = end_after(reads)
    schedule = {"reads": reads, "power": [edges[1], edges[checkerboard] + PERIOD]}
    return deck("Hoiram march at 10 MHz", stimulus, stop, INVERSE), schedule


def pattern():
    """Both values written and read in every column, in words 0, 15, 5 and 10, then 0xFFFF and 0x0000 read."""
    steps = [(0, 0xAAAA), (0, None), (15, 0x5555), (15, None), (5, 0x5555), (0, None), (10, 0xAAAA), (5, None),
             (0, 0x5555), (10, None), (15, 0xAAAA), (0, None), (5, 0xAAAA), (15, None), (10, 0x5555), (10, None),
             (3, None), (12, None)]
    contents = list(CHECKERBOARD)
    # Every read bitline discharges at once through the header, then every output falls
    contents[3], contents[12] = 0xFFFF, 0x0000
    stored, accesses = list(contents), []
    for address, data in steps:
        if data is None:
            accesses.append(read(address, contents[address]))
        else:
            accesses.append(write(address, data))
            contents[address] = data
    stimulus, edges, reads = program(accesses)
    stop = end_after(reads)
    # Keep the sense and latch nodes of the drawn column and a schematic one, to look for ringing
    probes = [f"v(xdut.xcol{k}.{node})" for k in (0, COLUMNS - 1) for node in ("sense", "dlat_b")]
    return deck("Hoiram pattern at 10 MHz", stimulus, stop, stored, extra=probes), {"reads": reads}


def held_output(word):
    """.ic lines that leave DOUT latched at word."""
    lines = []
    for bit in range(BITS):
        one = word >> bit & 1
        column = f"xdut.xcol{bit}"
        lines.append(f".ic v({column}.dlat_m)={{{one}*vdd}} v({column}.dlat_f)={{{one}*vdd}} "
                     f"v({column}.dlat_b)={{{1 - one}*vdd}} v(dout{bit})={{{one}*vdd}}")
    return lines


# Storage nodes of the sequencer's kit flip-flops, each at its level with the flop's Q = 1. Every listed
# node of these cells inverts with Q, so the same list gives the state with Q = 0.
SEQUENCER_FLOPS = {"x5_dfstp_1": {"a_381_47#": 0, "a_476_47#": 0, "a_652_21#": 1, "a_1032_413#": 1, "a_1182_261#": 0,
                                  "a_1602_47#": 0},
                   "x4_dfrtp_1": {"a_448_47#": 0, "a_543_47#": 0, "a_761_289#": 1, "a_1108_47#": 1, "a_1283_21#": 0},
                   "x3_dfrtn_1": {"a_448_47#": 0, "a_543_47#": 0, "a_761_289#": 1, "a_1108_47#": 1, "a_1283_21#": 0}}


def sequencer_state(macro, off):
    """.ic lines for the OFF state (off true) or the ACTIVE state of the macro instance macro: the sequencer's
    flip-flops, the gated rail, the header's latches and the always-on clamps.

    The flip-flop nets are those of the synthesised netlist and the kit's cells. A net that is not there
    only draws a warning, so the power-down measure checks that VDDP starts near 0 V, and the model's short
    read reads back its words.
    """
    lines = []
    for flop, nets in SEQUENCER_FLOPS.items():
        lines.append(".ic " + " ".join(f"v({macro}.xsequencer.{flop}.{net})={{{level if off else 1 - level}*vdd}}"
                                       for net, level in nets.items()))
    # The supply and the rail too: uic takes junction charges from these, and left at 0 V the header's
    # well junctions kicked VDDP to 0.8 V at the first step
    levels = {"vddp": 0, "iso": 1, "hdr_off": 1, "xheader.hdr_on": 0, "xheader.hdr_gate": 1, "xheader.det_off": 1,
              "xheader.good": 0, "xheader.good_b": 1, "xheader.iso_delayed": 1, "iso_row": 1, "run_col": 0,
              "dq_open": 0, "dq_open_b": 1, "rail_good": 0, "in_iso": 1}
    # The output latch's enables follow the clock once the rail is up
    if not off:
        levels = {net: 1 - level for net, level in levels.items() if not net.startswith("dq_open")}
    lines.append(".ic v(vdd)={vdd} " + " ".join(f"v({macro}.{net})={{{level}*vdd}}" for net, level in levels.items()))
    return lines


def asleep_state(macro="xdut"):
    return sequencer_state(macro, off=True)


def powerdown():
    """Read a word, sleep on a write of changed data, 10 us off with every pin high then low, wake, read every word."""
    stored = list(CHECKERBOARD)
    stimulus = reset_stimulus()
    active = [FIRST_EDGE + PERIOD * n for n in range(4)]
    stimulus.clock(active)
    held = 0x0FF0
    stored[3] = held
    for edge, access in zip(active[1:], (write(3, held), read(3, held), write(3, held ^ 0xFFFF) | {"sleep": 1})):
        stimulus.cycle(edge - PERIOD + HIGH, access)
    asleep = active[-1] + HIGH
    wake = asleep + DOWN
    middle = asleep + DOWN / 2

    # Drive every data and control pin high, then low. SLEEP and RST_N stay high and CLK stays low,
    # or the macro would wake or reset.
    pins = [pin for pin in DRIVEN if pin not in ("sleep", "rst_n", "clk")]
    stimulus.set(asleep + 100e-9, **{pin: 1 for pin in pins})
    stimulus.set(middle, **{pin: 0 for pin in pins})
    edges = [wake + SETTLE + PERIOD * n for n in range(WORDS)]
    stimulus.clock(edges)
    reads = read_every_word(stimulus, edges, stored, wake)
    stop = end_after(reads)
    windows = [{"name": "high", "from": middle - 2e-6, "to": middle, "high": [*pins, "sleep", "rst_n"]},
               {"name": "low", "from": wake - 2e-6, "to": wake, "high": ["sleep", "rst_n"]}]
    schedule = {"reads": reads, "held": [{"time": asleep + 1e-6, "word": held}, {"time": wake - 10e-9, "word": held}],
                "sleep_current": windows, "wake": wake}
    extra = ["v(xdut.vddp)", *(f"i(v{pin})" for pin in DRIVEN)]
    # trtol = 7 and reltol = 2e-3 here, because wake and idd lie far inside their limits: against the
    # default tolerances they moved by 0.3 % or less (idd 2 %) for less CPU time (doc/notes/integration.rst)
    return deck("Hoiram power-down and wake", stimulus, stop, stored, extra=extra, trtol=7, reltol=2e-3), schedule


def powerdown_early(lead=10e-9, probes=(), trtol=7, reltol=2e-3):
    """From OFF with the periphery at 0 V and the clock running, SLEEP starts to fall lead before the middle
    of an edge that carries a write: the rail-good backstop must make it idle or let it write whole. The next
    edge writes, then every word is read, and DOUT starts latched at the inverse of the first word read.
    probes are further nodes to save, such as v(in_ok). The sign-off deck runs at the power-down deck's
    looser tolerances, because its figure is an error count (doc/notes/integration.rst)."""
    stored = list(CHECKERBOARD)
    stimulus = Stimulus({pin: 0 for pin in DRIVEN} | {"be0": 1, "be1": 1, "sleep": 1, "rst_n": 1})
    edges = [FIRST_EDGE + PERIOD * n for n in range(2 + WORDS)]
    stimulus.clock(edges)
    wake = edges[0] - lead
    stimulus.cycle(edges[0] - PERIOD + HIGH, write(5, stored[5] ^ 0xFFFF) | {"sleep": 1})
    stimulus.set(wake, sleep=0)
    stimulus.cycle(edges[0] + HIGH, write(3, stored[3] ^ 0xFFFF))
    early = {5: [stored[5], stored[5] ^ 0xFFFF]}
    stored[3] ^= 0xFFFF
    reads = read_every_word(stimulus, edges[2:], stored, edges[1] + HIGH)
    for word, either in early.items():
        reads[word]["either"] = either
    held = stored[0] ^ 0xFFFF
    stop = end_after(reads)
    schedule = {"reads": reads, "held": [{"time": wake, "word": held}], "wake": wake, "rail_start": [wake, 0.1]}
    title = "Hoiram early wake edge from a discharged rail"
    initial = ["", "* OFF, periphery at 0 V, DOUT holding the inverse of the first word read"]
    initial += asleep_state() + held_output(held)
    return deck(title, stimulus, stop, CHECKERBOARD, extra=["v(xdut.vddp)", *probes], initial=initial,
                trtol=trtol, reltol=reltol), schedule


def coverage():
    """A lone 0 under 15 ones, address in data and its inverse, then a masked write."""
    contents = [0xFFFF] * WORDS
    contents[6] = 0x0000
    stored = list(contents)
    accesses = [read(6, 0x0000), read(7, 0xFFFF)]
    in_data = address_in_data()
    accesses += write_each_read_previous((in_data, [data ^ 0xFFFF for data in in_data]), contents)
    accesses.append(write(5, 0x0000, bytes_=1))
    contents[5] &= 0xFF00
    accesses.append(read(5, contents[5]))
    stimulus, edges, reads = program(accesses)
    stop = end_after(reads)
    # The power-down deck's looser tolerances, because the figure is an error count (doc/notes/integration.rst)
    return deck("Hoiram address, mask and keeper coverage at 10 MHz", stimulus, stop, stored, trtol=7,
                reltol=2e-3), {"reads": reads}


def model_read():
    """The error model's short read: two words that differ in every bit, read from the ACTIVE state with DOUT
    starting at the inverse of the first, so every output switches in both reads. The first edge reads after
    a whole low phase, as every read of a running macro does."""
    stored = list(CHECKERBOARD)
    first, second = 5, 10
    start = {pin: 0 for pin in DRIVEN} | {"be0": 1, "be1": 1, "rst_n": 1, "en": 1}
    start |= {f"a{bit}": first >> bit & 1 for bit in range(4)}
    stimulus = Stimulus(start)
    edges = [HIGH + PERIOD * n for n in range(2)]
    stimulus.clock(edges)
    stimulus.cycle(edges[0] + HIGH, read(second, stored[second]))
    reads = [{"edge": edge, "until": edge + PERIOD, "word": stored[word]} for edge, word in zip(edges, (first, second))]
    stop = end_after(reads)
    initial = ["", "* ACTIVE, DOUT holding the inverse of the first word read"]
    initial += sequencer_state("xdut", off=False) + held_output(stored[first] ^ 0xFFFF)
    rows = [f"v(xdut.rwl{first})", f"v(xdut.rwl{second})"]
    schedule = {"reads": reads, "rows": [first, second]}
    return deck("Hoiram error model short read", stimulus, stop, stored, extra=rows, initial=initial), schedule


# 1-kbit version
BANKS = 4
BANK_PINS = ["clk", "en", "we", *[f"a{k}" for k in range(6)], "be0", "be1", *[f"din{k}" for k in range(BITS)],
             *[f"dout{k}" for k in range(BITS)], *[f"sleep{b}" for b in range(BANKS)], "rst_n",
             *[f"ready{b}" for b in range(BANKS)], "vdd", "0"]
BANK_DRIVEN = ["en", "we", *[f"a{k}" for k in range(6)], "be0", "be1", *[f"din{k}" for k in range(BITS)],
               *[f"sleep{b}" for b in range(BANKS)], "rst_n"]
BANK_SHARED = "hoiram1k_macro.sp"
BANK_WORD = 9
BANK_WORDS = [0x00FF, 0xFF00, 0x0F0F, 0x3C3C]


def banks_shared():
    """The include of every 1-kbit deck: macro, supply, pin resistors and loads, and every bank asleep with its
    rail at 0 V, holding the checkerboard and, in bank 3, its own word at BANK_WORD."""
    lines = ["* Hoiram 1-kbit macro, its supply, loads and stored pattern", "* Generated by scripts/benches.py.", "",
             ".include ../cells/hoiram.spice", ".include ../cells/hoiram1k.spice", "",
             "* supply through 5 Ohm of package and grid", "Vvdd vdd_s 0 {vdd}", "Rvdd vdd_s vdd 5", "",
             "* macro", f"Xdut {' '.join(BANK_PINS)} hoiram1k", "", "* inputs through 1 kOhm"]
    lines += [f"R{pin} {pin}_s {pin} 1k" for pin in ["clk", *BANK_DRIVEN]]
    lines += ["", "* output loads"] + [f"Cdout{k} dout{k} 0 20f" for k in range(BITS)]
    lines += [f"Cready{b} ready{b} 0 20f" for b in range(BANKS)]

    # A bank whose SLEEP starts low wakes at once through the header's pin term
    lines += ["", "* every bank OFF with its rail at 0 V"]
    for b in range(BANKS):
        lines += asleep_state(f"xdut.xbank{b}")
    lines += ["", "* stored pattern"]
    for b in range(BANKS):
        words = list(CHECKERBOARD)
        if b == 3:
            words[BANK_WORD] = BANK_WORDS[3]
        lines += initial_array(words, f"xdut.xbank{b}")
    return "\n".join(lines) + "\n"


def bank_deck(title, stimulus, clock, stop, saved, step=MAX_STEP, trtol=4, longest=None):
    """A 1-kbit deck: the shared include, the clock and pin sources, and the run. step is the print
    step and, unless longest is given, the longest time step too."""
    saved = " ".join(saved)
    lines = [title, "", f".include {BANK_SHARED}", "", "* clock", clock, "", "* inputs with 200 ps edges"]
    lines += stimulus.sources(resistors=False)
    lines += ["", f".option klu method=gear trtol={trtol}", f".save {saved}",
              f".tran {step} {stop * 1e9:.6g}n 0 {longest or step} uic", "", ".control", "set wr_singlescale",
              "set wr_vecnames",
              "run", f"wrdata macro.txt {saved}", "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


def free_clock(first):
    """CLK as a PULSE source whose rising edges cross half swing at first, first + PERIOD and so on."""
    return f"Vclk clk_s 0 PULSE(0 {{vdd}} {(first - EDGE / 2) * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p " \
           f"{(HIGH - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)"


def bank_access(bank, access):
    return access | {"a": bank << 4 | BANK_WORD}


def banks():
    """Banks 0 to 2 written and read back in another order, bank 3 woken from a rail at 0 V by the read after
    SLEEP3 falls, bank 1 put to sleep, written and read while asleep, then woken and read; last, writes and
    reads alternate with every bank awake."""
    first = 60e-9
    words = list(BANK_WORDS)
    steps = [(0, "write", words[0]), (1, "write", words[1]), (2, "write", words[2]), (1, "read", None),
             (0, "read", None), (3, "first", None), (2, "read", None), (1, "write", words[1] ^ 0xFFFF),
             (1, "held", None), (1, "first", None), (3, "write", words[3] ^ 0xFFFF), (2, "read", None),
             (0, "write", words[0] ^ 0xFFFF), (3, "read", None)]
    edges = [first + PERIOD * n for n in range(len(steps))]
    start = {pin: 0 for pin in BANK_DRIVEN} | {"be0": 1, "be1": 1, "sleep3": 1, "rst_n": 1}
    stimulus = Stimulus(start, address_bits=6)

    # SLEEP3 falls at the falling edge of bank 0's read; bank 1 sleeps over the edges of its write and read
    sleep3_falls = edges[4] + HIGH
    sleep1_rises, sleep1_falls = edges[5] + HIGH, edges[8] + HIGH
    contents, asleep, last, reads = {}, set(), None, []
    for edge, (bank, kind, data) in zip(edges, steps):
        changed = edge - PERIOD + HIGH
        if changed == sleep1_rises:
            asleep.add(1)
        if changed == sleep1_falls:
            asleep.discard(1)
        if kind == "write":
            stimulus.cycle(changed, bank_access(bank, write(0, data)))
            if bank not in asleep:
                contents[bank] = data
            continue
        stimulus.cycle(changed, bank_access(bank, read(0, None)))
        word = last if kind == "held" else contents.get(bank, words[bank])
        reads.append({"edge": edge, "until": edge + PERIOD, "word": word, "kind": kind})
        last = word
    stimulus.set(sleep3_falls - EDGE / 2, sleep3=0)
    stimulus.set(sleep1_rises - EDGE / 2, sleep1=1)
    stimulus.set(sleep1_falls - EDGE / 2, sleep1=0)
    stop = edges[-1] + PERIOD

    wake = {"pin": "sleep3", "time": sleep3_falls, "read": next(k for k, read in enumerate(reads)
                                                                 if read["kind"] == "first"),
            "rail": "v(xdut.xbank3.vddp)", "rail_below": 0.1}
    schedule = {"reads": reads, "wake": wake, "power": [edges[-4], stop], "output_hold_from": 1}
    saved = ["v(clk)", *[f"v(sleep{b})" for b in range(BANKS)], *[f"v(dout{k})" for k in range(BITS)], "i(vvdd)",
             *[f"v(ready{b})" for b in range(BANKS)], *[f"v(xdut.in_ok{b})" for b in range(BANKS)],
             *[f"v(xdut.b{b}_clk)" for b in range(BANKS)], "v(xdut.xbank3.vddp)", "v(xdut.xbank1.vddp)"]
    # trtol = 7: one 1-kbit run costs as much as four macro runs, and its access figure at ss_cold lies
    # well inside its limit (doc/notes/integration.rst)
    return bank_deck("Hoiram 1-kbit banks at 10 MHz", stimulus, free_clock(first), stop, saved, trtol=7), schedule


def banks_sleep():
    """Every bank asleep and the clock stopped, from rails at 0 V: every pin high, then every pin low.
    The gated rails rise slowly through the headers' leakage, so each half lasts 200 us, and the current is
    taken over the last 20 us of each. At ff_hot the rails settle at about 0.51 V, within 7 mV by the first
    window and within 0.1 mV by the second (doc/notes/bank_sleep_current.rst)."""
    start = {pin: 0 for pin in BANK_DRIVEN} | {f"sleep{b}": 1 for b in range(BANKS)} | {"rst_n": 1}
    stimulus = Stimulus(start, address_bits=6)
    pins = [pin for pin in BANK_DRIVEN if not pin.startswith("sleep") and pin != "rst_n"]
    middle, stop, window = 200e-6, 400e-6, 20e-6
    stimulus.set(100e-9, **{pin: 1 for pin in pins})
    stimulus.set(middle, **{pin: 0 for pin in pins})
    held = [f"sleep{b}" for b in range(BANKS)] + ["rst_n"]
    windows = [{"name": "high", "from": middle - window, "to": middle, "high": [*pins, *held]},
               {"name": "low", "from": stop - window, "to": stop, "high": held}]
    rails = [f"v(xdut.xbank{b}.vddp)" for b in range(BANKS)]
    schedule = {"reads": [], "sleep_current": windows, "rails": rails}
    saved = ["i(vvdd)", *(f"i(v{pin})" for pin in BANK_DRIVEN), *rails]
    # A 1 ns print step starts the run with short time steps through the first charging of the rails and
    # latches; a longest step of 10 ns or less costs 0.2 s a step over 400 us (doc/notes/bank_sleep_current.rst)
    return bank_deck("Hoiram 1-kbit power-down with every bank asleep", stimulus, "Vclk clk_s 0 0", stop, saved,
                     step="1n", longest="1u"), schedule


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    benches = (("march", march()), ("pattern", pattern()), ("powerdown", powerdown()), ("coverage", coverage()),
               ("powerdown_early", powerdown_early()), ("model_read", model_read()))
    (folder / BANK_SHARED).write_text(banks_shared())
    print(f"wrote {folder / BANK_SHARED}")
    benches += (("banks", banks()), ("banks_sleep", banks_sleep()))
    for name, (text, schedule) in benches:
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")
        print(f"wrote {folder / name}.sp and {folder / name}.json, {len(schedule['reads'])} reads")


if __name__ == "__main__":
    main()
