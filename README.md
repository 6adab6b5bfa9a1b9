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

Every figure below comes from the clean-clone run of `.ci/run` at commit 696d6d0 on 2026-12-25 (SIGNOFF OPEN, 2,617 s wall on 8 cores). Every block is simulated from its
SPICE netlist, with estimated wire loads. No block is drawn yet, so no figure
comes from an extracted layout. The worst value over the corners is shown.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| Checkerboard march, errors (function_tt) | 0 | 0 | tt | met |
| Pattern, errors, every corner (function) | 0 | 0 | all five | met |
| Read access, 1.08 V, slow, 0 C | 20 ns (stretch 12 ns) | 12.6 ns | ss_cold | met on the schematic, stretch missed |
| Write 1 and 0, 40 samples (write) | 40 ns | 13.2 ns at ss_cold, 0.51 ns at ff_hot | ss_cold | met |
| Write 1 and 0 at fs_cold, 40 samples (project row) | 40 ns | 17.4 ns | fs_cold | met |
| Half-select, unselected rows, 40 samples | 0 mV | 1022 mV | ss_cold | met |
| Half-select, masked columns, 40 samples | 0 mV | 882 mV | ss_cold | met |
| Hold SNM, mean minus 3 sigma, 1.08 V, 0 and 70 C | 200 mV (stretch 250 mV) | 255.8 mV | sf_cold, 0 C | met, stretch met |
| Wake after 10 us power-down | 100 ns | 55.6 ns | ss_cold | met |
| Power-down current | 3 uA | 0.033 uA | ff_hot | met |
| Active power, alternating reads and writes at 10 MHz | 30 uW | 27.0 uW | tt | met |
| Power-down errors, array and held DOUT (project row) | 0 | 0 | all five | met |
| Early idle edge after power-down, errors (project row) | 0 | 0 | ff_hot, sf_cold | met |
| Address in data, masked write, lone 0 (project row) | 0 | 0 | tt, ff_hot | met |
| Header and sequencer states (project row) | 0 | 0 | all five | met |
| Rail-good after SLEEP falls, from VDDP at 0 V (project row) | 30 ns | 17.3 ns | ss_cold | met |
| Model against transistors, read access | 15 % | not built | | pending |
| Sequencer bench, reset test, setup, hold, routing | | not built | | pending |

The pattern bench of the same run gives these read access times at the other
corners: 4.0 ns at tt, 2.1 ns at ff_hot, 7.0 ns at fs_cold and 14.1 ns at
sf_cold. So sf_cold, with its slow PMOS, is slower than the ss_cold corner of
the locked row. The first read after wake takes up to 15.7 ns (ss_cold). Every row that is not met or not built is listed in
`signoff/pending`, which CI prints.

The write row at ss_cold and ff_hot is met with the bitcell sizes below: the
slowest of 40 samples wrote in 13.2 ns at ss_cold and in 0.51 ns at ff_hot.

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

CPU time and peak size as ngspice reports them (`rusage all` in each deck),
from the clean-clone run of `.ci/run` at commit 696d6d0 on 2026-12-25 (SIGNOFF OPEN, 2,617 s wall on 8 cores), tabulated by `python3 scripts/runtime_table.py`. The snm bench
prints no usage report (its 400 DC runs take about 1 s each), so it is not in
the table. The whole CI run took 2,617 s wall.

| Bench | Runs | CPU time a run, s (largest) | CPU time, all runs, s | Peak size, MB |
|---|---|---|---|---|
| coverage | 2 | 960 | 1888 | 2437 |
| halfselect | 80 | 30 | 1803 | 130 |
| header | 5 | 123 | 537 | 148 |
| march | 1 | 977 | 977 | 2437 |
| pattern | 5 | 324 | 1521 | 2433 |
| powerdown | 5 | 690 | 3255 | 2436 |
| powerdown_early | 2 | 1024 | 1765 | 2437 |
| write | 120 | 14 | 868 | 109 |

## Documents

- `doc/design_review.rst`: the findings of the plan reviews and what covers them.
- `doc/plan_changes.rst`: the clock windows and the power-down changes made after the first review.
- `doc/notes/`: design failures met, with cause, fix and the run that showed them.
