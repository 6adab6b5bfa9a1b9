# Hoiram

Hoiram is a 256-bit SRAM hard macro, 16 words of 16 bits, for the packet buffer
of a duty-cycled sensor-node radio on SKY130. It runs from one supply of 1.08 to
1.32 V at 0 to 70 C. The array uses the single-ended 8T cell with dynamic
feedback control: during a write the column lines FCS1 and FCS2 cut the
feedback of the written column's cells, so a single NMOS pass device writes
each cell, and a separate read port reads it without touching the stored node.
A pfet_01v8 header gates the periphery in power-down while the array keeps its
data on the always-on supply, and DOUT holds the last word read. While the
gated rail is not good, every input pin is isolated on the always-on side, so
a pin sees only gates and can't back-power the gated rail.

```
              VDD (always on)
               |
        +------+---------------------------------------------+
        |  hoiram_header: header, rail-good, iso buffers,    |
        |  input isolation enable (in_iso)                   |
        |  hoiram_sequencer: ACTIVE / ISOLATE / OFF          |
        +------+-------------------------+-------------------+
               | VDDP (gated)            | iso clamps on VDD
   CLK EN WE   v                         v
   BE SLEEP  +----------------+   +----------------------------------+
   --------->| hoiram_control |-->| 16 x hoiram_column (drawn)       |
             | latches, clk_  |   |  16 bitcells, RBL precharge,     |
   A[3:0]    | early/mid/late |   |  keeper, skewed sense, output    |
   --------->+----------------+   |  latch on VDD, data latch, WBL   |
             | hoiram_rowdec  |==>|  driver, FCS1/FCS2 clamp stages  |
             | 16 WWL, 16 RWL |   +------------------+---------------+
             +----------------+          DIN[15:0] --^   DOUT[15:0] -->
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` at commit
9d30337 on 2026-12-25 (SIGNOFF PASS for the column, SIGNOFF OPEN for the macro, 1,363 s wall on 8 cores). The far
column (bit 15) of every macro bench is the drawn column, extracted by the
sign-off from its layout; the other fifteen columns are its schematic with the
extracted wire loads of the drawn column added (`cells/hoiram_column_load.spice`).
The header, control block and row decoder are schematics, and the sequencer
is its netlist synthesized from the RTL. The Source column
says which. The worst value over the corners is shown.

| Row | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Checkerboard march and its inverse, errors (function_tt) | 0 | 0 | tt | macro | met |
| Pattern, errors, every corner (function) | 0 | 0 | all five | macro | met |
| Read access, 1.08 V, slow, 0 C (read_access) | at most 20 ns | 14.88 ns | ss_cold | macro | met |
| Read access, stretch (read_access_12ns) | at most 12 ns | 14.88 ns | ss_cold | macro | stretch missed |
| Write 1 and 0, 40 samples (write) | at most 40 ns | 13.02 ns | ss_cold | bitcell schematic | met |
| Write 1 and 0 at fs_cold, 40 samples (project row write_fs_cold) | at most 40 ns | 17.22 ns | fs_cold | bitcell schematic | met |
| Half-select, unselected rows, 40 samples (halfselect_column) | at least 0 mV | 1021.8 mV | ss_cold | bitcell schematic | met |
| Half-select, masked columns, 40 samples (halfselect_row) | at least 0 mV | 891.3 mV | ss_cold | bitcell schematic | met |
| Hold SNM, mean minus 3 sigma, 1.08 V, 0 and 70 C (hold_snm) | at least 200 mV (stretch 250 mV) | 255.8 mV | sf_cold, 0 C | bitcell schematic | met, stretch met |
| Wake after 10 us power-down (wake) | at most 100 ns | 58.2 ns | ss_cold | macro | met |
| Power-down current, VDD and every input source (sleep_current) | at most 3 uA | 0.0855 uA | ff_hot | macro | met |
| Active power, reads and writes at 10 MHz (active_power) | at most 30 uW | 29.76 uW | tt | macro | met |
| Power-down errors, array and held DOUT (project row) | 0 | 0 | all five | macro | met |
| Wake from a discharged rail with an early edge (project row powerdown_early) | 0 | 0 | ff_hot, sf_cold | macro | met |
| Lone 0, address in data and its inverse, masked write (project row coverage) | 0 | 0 | ff_hot | macro | met |
| Header and sequencer states (project row header_states) | 0 | 0 | all five | header schematic | met |
| Rail-good after SLEEP falls, from VDDP at 0 V (project row header_rail_good) | at most 30 ns | 17.47 ns | ss_cold | header schematic | met |
| Column alone, rows 0 and 15 written and read (column_function) | 0 | 0 | all five | extracted column | met |
| Column DRC and LVS | clean | clean, 174 devices and 47 ports match | | drawn column | met |
| Planted faults | caught | both caught: M7 drawn without its lvt implant, by LVS; the input isolation fed from the rail-good latch's inverted node, by header_states (2 errors at every corner) | | | met |
| Model against transistors, read access (model_access) | at most 15 % | not built | | | pending |
| Sequencer bench, reset test, setup, hold, routing | | not built | | | pending |

"Macro" is the whole macro with the extracted far column, the fifteen
schematic columns with extracted wire loads, and the header, control block,
row decoder and sequencer from their netlists. The march at tt also writes and
reads address in data and a masked write, which its errors count; the inverse
address-in-data pass and the lone 0 run at ff_hot only, in the coverage bench.

Every row that is not met or not built is listed in `signoff/pending`, which CI
prints. The read access of 14.88 ns at ss_cold meets the 20 ns limit and misses
the 12 ns stretch target; the attempts and their runs are in
`doc/notes/access_ss_cold.rst`. Active power meets its limit by only 0.24 uW
(`doc/notes/active_power.rst`).

The macro benches of the same run give these figures at each corner:

| Corner | Pattern access, ns | Wake, ns | First read after wake, ns | Power-down current, pins high / low, uA | Early-edge bench: VDDP when SLEEP falls, mV; SLEEP's fall to first read, ns | Column alone, wordline to DOUT, ns |
|---|---|---|---|---|---|---|
| tt | 4.47 | 46.6 | 6.60 | 0.0112 / 0.0070 | | 1.18 |
| ss_cold | 14.88 | 58.2 | 18.24 | 0.0058 / 0.0032 | | 2.91 |
| ff_hot | 2.39 | 44.0 | 3.96 | 0.0855 / 0.0587 | 7.96; 212.3 | 0.66 |
| fs_cold | 7.53 | 50.6 | 10.61 | 0.0087 / 0.0053 | | 2.03 |
| sf_cold | 15.94 | 57.3 | 17.33 | 0.0060 / 0.0034 | 1.62; 225.6 | 2.63 |

So sf_cold, with its slow PMOS, is slower than the ss_cold corner of the
locked row, and still inside 20 ns. The early-edge bench's wake figure runs
from SLEEP's fall to the first read, which comes on the third edge after it
(the first two edges write), so it is not a wake time in the sense of the
wake row.

### The drawn column against the estimates it replaced

The first landing loaded each column line with an estimated wire
capacitance. The extraction of the drawn column (`signoff run
signoff/column.toml`, the same CI run; Magic's capacitance to every other net,
summed per net) gives:

| Line | Estimate, first landing | Extracted | In the schematic columns now |
|---|---|---|---|
| RBL | 6 fF | 14.5 fF | 14.5 fF |
| WBL | 6 fF | 9.9 fF | 9.9 fF |
| FCS1 | 6 fF | 15.2 fF | 15.2 fF |
| FCS2 | 6 fF | 15.7 fF | 15.7 fF |
| WWL, across the 16 columns | 10 fF | 2.0 fF a column, 32 fF in all | 30 fF at the top level for the 15 schematic columns |
| RWL, across the 16 columns | 10 fF | 2.2 fF a column, 35 fF in all | 33 fF at the top level for the 15 schematic columns |

The column's wiring adds up to 168.2 fF (the sign-off's extraction figure).

These figures hold only the wire. The junctions of the read ports on RBL,
and of every other device, are not in them: the extracted netlist carries them
on each device as its drain and source areas and perimeters.

### Corners at the crossings

Twelve further corners inside the specification's ranges (slow and hot, fast
and cold, fast and hot at 1.08 V, slow and cold at 1.32 V, sf and fs at both
ends of supply and temperature, and the passives against the transistors) were
run outside CI with each block's shortest bench: write, halfselect and snm with
40 samples, header, column and pattern. Every limit was met at every crossing.
The lowest margins were a half-select trip margin of 81.8 mV (sf_hot) and a
hold SNM of 267.1 mV (mean minus three sigma, sf_hot). `doc/crossings.rst`
gives each corner, the commands and every figure, from the run of
`python3 scripts/crossings.py --cores 6` on 2026-12-25, 11:46 to 12:15 UTC.

## Bitcell

The cell follows the reference cell's device names (Single-Ended Dynamic
Feedback Control 8T, Section II, Fig. 1). Write 1 sets most of its sizes,
because M7 raises Q only to VDD minus its threshold and M4 must then discharge
QB through M2 against M1.

| Device | Role | W/L (um) | Model |
|---|---|---|---|
| M1 | QB pull-up | 0.42/0.5 | pfet_01v8 |
| M2 | QB feedback cut (FCS2) | 1.0/0.15 | nfet_01v8_lvt |
| M4 | QB pull-down, read stack | 2.0/0.5 | nfet_01v8_lvt |
| M8 | Q pull-up | 0.42/0.5 | pfet_01v8 |
| M6 | Q feedback cut (FCS1) | 2.0/0.35 | nfet_01v8 |
| M5 | Q pull-down | 1.0/0.15 | nfet_01v8 |
| M7 | write pass device | 1.2/0.5 | nfet_01v8_lvt |
| M3 | read port | 0.84/0.15 | nfet_01v8 |

The sizing attempts and their runs are in `doc/notes/write_sizing.rst`; M6 was
shortened from 0.5 um to cut the write energy (`doc/notes/active_power.rst`).

## The drawn column

![The drawn column](doc/hoiram_column_layout.png)

`layout/hoiram_column.tcl` draws the column in Magic: the bitcell
(`layout/hoiram_bitcell.tcl`, 7.8 by 2.5 um) is drawn once and placed sixteen
times, mirrored row by row so that neighbours share rails and contacts, every
cell in the same orientation to RBL and WBL, with the periphery
(`layout/hoiram_column_periphery.tcl`, 28.62 um tall) below it. The column is
72.02 um tall and 564.7 um² in area (the sign-off's area figure), and every
port is labelled on metal in the top cell.
`make layout` writes `build/gds/hoiram_column.gds`; the GDS is not committed.
The schematic that LVS compares against is the hand-written
`cells/hoiram_column.spice`. In the CI run above the column is clean in DRC and
LVS, and its own row (`signoff/column.toml`, bench `benches/column.sp`: rows 0
and 15 written with 1 and 0 and read back into 20 fF through control lines
driven through 1 kOhm) gives errors 0 at every corner, with a read delay from
wordline to DOUT of 0.66 ns (ff_hot) to 2.91 ns (ss_cold).

`$PYTHON_EXE scripts/layout_png.py` draws the PNG above from the GDS.

## Running it

You need ngspice 45, Yosys (with read_slang), Magic with the sky130A tech
files, Netgen, KLayout, Python 3 with NumPy and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` judges every
bench and row; its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

Run the checkerboard march at typical:

    make march

Run the tests and the whole sign-off, the column's configuration first and
then the macro's (this is what CI runs, with `JOBS` set from the machine's
cores and memory, about 2.5 GB a macro run):

    make test

`make netlists` types out the periphery netlists (`scripts/periphery.py`) and
the macro decks (`scripts/benches.py`) again; both outputs are committed, and a
test fails if they are stale. `make layout` draws the column's GDS. `make
crossings` runs the corner crossings outside CI on four cores; the recorded
set ran with `--cores 6` in 28 minutes.

## Run time

CPU time and peak size as ngspice reports them (`rusage all` in each deck),
from the same clean-clone run of `.ci/run` at commit 9d30337, tabulated by
`python3 scripts/runtime_table.py`. The snm bench prints no usage report (its
400 runs take about half a second each), so it is not in the table.

| Bench | Runs | CPU time a run, s (largest) | CPU time, all runs, s | Peak size, MB |
|---|---|---|---|---|
| coverage | 1 | 799 | 799 | 2523 |
| halfselect | 80 | 3 | 161 | 125 |
| header | 5 | 4 | 21 | 141 |
| march | 1 | 1306 | 1306 | 2525 |
| pattern | 5 | 320 | 1338 | 2520 |
| powerdown | 5 | 421 | 1822 | 2524 |
| powerdown_early | 2 | 308 | 532 | 2520 |
| write | 120 | 1 | 75 | 109 |
| column (signoff/column.toml) | 5 | 5 | 22 | 149 |
| total | 224 | | 6076 | 2525 |

The whole `make test` of that run, as `/usr/bin/time` measured it around
`make`, took 6,616 CPU seconds (6,498 s user and 118 s system), faults,
layout, DRC, LVS and extraction included, and 1,363 s (22.7 minutes) of wall
time on this eight-core machine with eight parallel runs. That is within the
7,200 CPU seconds that one CI run may spend (an hour on two cores) and under
30 minutes of wall time. The march, one run of 1,306 s, sets the wall time.

CPU seconds vary from run to run on this machine. The pattern deck at
ss_cold took 287 s in this run, 319 s run alone with the same deck, and 423 s
in the CI run at commit 490d428, whose decks changed their inputs 0.1 ns after
the clock edge and took 4.5 % more time points; that whole run took 7,328 CPU
seconds, over the 7,200. A later clean-clone run at commit ea9a9cc, which
differs from 9d30337 only in the README and the pending list, gave the same
figures in 6,902 CPU seconds (6,769 s user and 133 s system) and 1,417 s of
wall time. The margin under 7,200 s, 300 to 600 s, is therefore not large. On a two-core machine `.ci/run` sets two parallel runs, and from the
CPU total the run should take about an hour; that was not run.

## Documents

- `doc/design_review.rst`: the findings of the plan reviews (including the
  review of the input isolation) and what covers each.
- `doc/plan_changes.rst`: the clock windows, the power-down changes and the
  input isolation made after the first review.
- `doc/crossings.rst`: the corner crossings, their commands and every figure.
- `doc/notes/`: design failures met, with cause, fix and the run that showed
  them; `integration.rst` holds the comparison of integration settings.
