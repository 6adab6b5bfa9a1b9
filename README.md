# Hoiram

Hoiram is a 256-bit SRAM hard macro, 16 words of 16 bits, for the packet buffer
of a duty-cycled sensor-node radio on SKY130. It runs from one supply of 1.08 to
1.32 V at 0 to 70 C. The array uses the single-ended 8T cell with dynamic
feedback control: during a write the column lines FCS1 and FCS2 cut the
feedback of the written column's cells, so a single NMOS pass device writes
each cell, and a separate read port reads it without touching the stored node.
A pfet_01v8 header gates the periphery in power-down while the array keeps its
data on the always-on supply, and DOUT holds the last word read.

```
              VDD (always on)
               |
        +------+--------------------------------------------+
        |  hoiram_header: header, rail-good, iso buffers     |
        |  hoiram_sequencer: ACTIVE / ISOLATE / OFF          |
        +------+-------------------------+-------------------+
               | VDDP (gated)            | iso clamps on VDD
   CLK EN WE   v                         v
   BE SLEEP  +----------------+   +----------------------------------+
   --------->| hoiram_control |-->| 16 x hoiram_column               |
             | latches, clk_  |   |  16 bitcells, RBL precharge,     |
   A[3:0]    | early/mid/late |   |  keeper, skewed sense, output    |
   --------->+----------------+   |  latch on VDD, data latch, WBL   |
             | hoiram_rowdec  |==>|  driver, FCS1/FCS2 clamp stages  |
             | 16 WWL, 16 RWL |   +------------------+---------------+
             +----------------+          DIN[15:0] --^   DOUT[15:0] -->
```

## Results

RESULTS_TABLE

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
| M6 | Q feedback cut (FCS1) | 2.0/0.5 | nfet_01v8 |
| M5 | Q pull-down | 1.0/0.15 | nfet_01v8 |
| M7 | write pass device | 1.2/0.5 | nfet_01v8_lvt |
| M3 | read port | 0.84/0.15 | nfet_01v8 |

The sizing attempts and their runs are in `doc/notes/write_sizing.rst`.

## Running it

You need ngspice 45, Yosys (with read_slang), Python 3 with NumPy and pytest,
the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
`signoff` judges every bench and row; its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

Run the checkerboard march at typical:

    make march

Run the tests and the whole sign-off (this is what CI runs):

    make test

`make netlists` types out the periphery netlists (`scripts/periphery.py`) and
the macro decks (`scripts/benches.py`) again. Both outputs are committed.

## Run time

RUNTIME_TABLE

## Documents

- `doc/design_review.rst`: the findings of the plan reviews and what covers them.
- `doc/plan_changes.rst`: the clock windows and the power-down changes made after the first review.
- `doc/notes/`: design failures met, with cause, fix and the run that showed them.
