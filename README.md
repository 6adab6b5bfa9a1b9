# Hoiram

Hoiram is a 256-bit SRAM hard macro, 16 words of 16 bits, for the packet buffer
of a duty-cycled sensor-node radio on SKY130, and hoiram1k is its 1-kbit
version, 64 words of 16 bits in four Hoiram banks, each with its own
power-down, behind an always-on bank block. Both run from one supply of 1.08 to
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
             | (drawn) 16 WWL,|   +------------------+---------------+
             | 16 RWL         |
             +----------------+          DIN[15:0] --^   DOUT[15:0] -->
```

hoiram1k puts four of these macros behind the bank block, whose three parts
are synthesised to sky130_fd_sc_hd cells and simulated as their transistors.
A[5:4] picks the bank; a bank that is not accessed gets no clock edge and no
input change, and a bank whose SLEEP pin is high keeps its data with its
periphery off while the others work.

```
   CLK EN WE A[5:0] BE[1:0] DIN[15:0] RST_N SLEEP[3:0]             READY[3:0]
        |                                                               ^
        v                                                               |
   +---------------------------------------------------------+          |
   | hoiram1k_banks, always on                               |          |
   |  hoiram1k_bank_ctrl: bank enables (EN, A[5:4], SLEEP),  |          |
   |    four dlclkp_4 clock gates with parked flags, and the |          |
   |    read-bank register, moved only when in_ok[b] is 1    |          |
   |  hoiram1k_bank_iso, one a bank: WE, A[3:0], BE and DIN  |          |
   |    of an idle bank held at 0                            |          |
   |  hoiram1k_dout_mux: a22oi_2, a22oi_2 into nand2_2 a bit |          |
   +---------------------------------------------------------+          |
      | gclk, en, we, A[3:0],    ^ DOUT, READY,     |                   |
      v BE, DIN of each bank     | in_ok of each    +--> DOUT[15:0]     |
   +----------+  +----------+  +----------+  +----------+               |
   |  bank 0  |  |  bank 1  |  |  bank 2  |  |  bank 3  |---------------+
   |  Hoiram  |  |  Hoiram  |  |  Hoiram  |  |  Hoiram  |  READY[b]
   +----------+  +----------+  +----------+  +----------+
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` at commit
271ba6d on 2026-12-26 (SIGNOFF PASS for the column, the row decoder, the macro
and the 1-kbit version, 9,336 CPU seconds, 3,158 s wall on 8 cores). The far
column (bit 15) of every macro bench is the drawn column, extracted by the
sign-off from its layout; the other fifteen columns are its schematic with the
extracted wire loads of the drawn column added
(`cells/hoiram_column_load.spice`). The row decoder is drawn and signed off
alone (`signoff/rowdec.toml`), but the macro benches simulate its schematic,
as they do the header's and the control block's, and the sequencer is its
netlist synthesized from the RTL. The
Source column says which. The worst value over the corners is shown.

The sign-off's own table (`build/signoff/hoiram/spec/table.md`, and
`signoff run`'s output) says "met on the schematic", not "met", for every row
whose decks hold the macro, its header or the 1-kbit macro. It says so when a
leaf block of the row's decks is simulated from its schematic rather than from
its layout, and its output names them ("hoiram_header, hoiram_control,
hoiram_rowdec, hoiram_column_load: simulated from the SPICE netlist, with no
layout extracted"): four of the macro's five analog leaf blocks are still
schematics, and only the far column, `hoiram_column`, is simulated as its
extraction. The cell rows (write, half-select, hold SNM) and the logic rows
say "met".

| Row | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Checkerboard march and its inverse, errors (function_tt) | 0 | 0 | tt | macro | met |
| Pattern, errors, every corner (function) | 0 | 0 | all five | macro | met |
| Read access, 1.08 V, slow, 0 C (read_access) | at most 20 ns | 12.10 ns | ss_cold | macro | met |
| Read access, stretch (read_access_12ns) | at most 12 ns | 12.10 ns | ss_cold | macro | stretch missed, pending |
| Write 1 and 0, 40 samples (write) | at most 40 ns | 12.41 ns | ss_cold | bitcell schematic | met |
| Write 1 and 0 at fs_cold, 40 samples (project row write_fs_cold) | at most 40 ns | 16.42 ns | fs_cold | bitcell schematic | met |
| Half-select, unselected rows, 40 samples (halfselect_column) | at least 0 mV | 1039.0 mV | ss_cold | bitcell schematic | met |
| Half-select, masked columns, 40 samples (halfselect_row) | at least 0 mV | 891.3 mV | ss_cold | bitcell schematic | met |
| Hold SNM, mean minus 3 sigma, 1.08 V, 0 and 70 C (hold_snm) | at least 200 mV (stretch 250 mV) | 255.8 mV | sf_cold, 0 C | bitcell schematic | met, stretch met |
| Wake after 10 us power-down (wake) | at most 100 ns | 55.9 ns | ss_cold | macro | met |
| Power-down current, VDD and every input source (sleep_current) | at most 3 uA | 0.0879 uA | ff_hot | macro | met |
| Active power, reads and writes at 10 MHz (active_power) | at most 30 uW | 28.02 uW | tt | macro | met with the row decoder's schematic; 30.03 uW, missed, with its extraction (pending) |
| Model against transistors, read access (model_access) | at most 15 % | 8.9 % | ss_cold | model and macro | met |
| Model read access (project row model_read_access) | at most 20 ns | 10.95 ns | ss_cold | model | met |
| Sequencer bench, failures (sequencer_bench) | 0 | 0 | | Icarus, RTL and netlist | met |
| Sequencer reset test, unknowns (sequencer_reset) | 0 | 0 | | Icarus, RTL and netlist | met |
| Sequencer setup slack, 5 % derate (sequencer_setup) | at least 0 ns | 2.117 ns | slow Liberty | ORFS and OpenSTA | met |
| Sequencer hold slack, 5 % derate (sequencer_hold) | at least 0 ns | 0.200 ns | fast Liberty | ORFS and OpenSTA | met |
| Sequencer routing violations (sequencer_routing) | 0 | 0 | | ORFS | met |
| Power-down errors, array and held DOUT (project row) | 0 | 0 | all five | macro | met |
| Wake from a discharged rail with an early edge (project row powerdown_early) | 0 | 0 | ff_hot, sf_cold | macro | met |
| Lone 0, address in data and its inverse, masked write (project row coverage) | 0 | 0 | ff_hot | macro | met |
| Header and sequencer states (project row header_states) | 0 | 0 | all five | header schematic | met |
| Rail-good after SLEEP falls, from VDDP at 0 V (project row header_rail_good) | at most 30 ns | 17.47 ns | ss_cold | header schematic | met |
| Column alone, rows 0 and 15 written and read (column_function) | 0 | 0 | all five | extracted column | met |
| Column DRC and LVS | clean | clean, 174 devices and 47 ports match | | drawn column | met |
| Row decoder alone, WWL and RWL of rows 0, 5, 10 and 15 from the address pins (project row rowdec_function) | 0 | 0 | all five | extracted row decoder | met |
| Row decoder DRC and LVS | clean | clean, 424 devices and 45 ports match | | drawn row decoder | met |
| Planted faults | caught | all six caught: M7 drawn without its lvt implant, by LVS; the row decoder's WWL top device drawn without its hvt mark, by LVS; the input isolation fed from the rail-good latch's inverted node, by header_states; the clock delay chain drawn with 0.7 um inverters, by model_read_access; iso released without rail-good and the header gate without its SLEEP pin term, by sequencer_bench | | | met |
| 1-kbit: banks written, read, put to sleep and woken while the others work, errors, tt (hoiram1k function_tt) | 0 | 0 | tt | 1-kbit macro | met |
| 1-kbit: the same at every corner (hoiram1k function) | 0 | 0 | tt, ss_cold, ff_hot | 1-kbit macro | met |
| 1-kbit read access, 1.08 V, slow, 0 C (hoiram1k read_access) | at most 20 ns | 17.40 ns | ss_cold | 1-kbit macro | met |
| 1-kbit read access, stretch (hoiram1k read_access_12ns) | at most 12 ns | 17.40 ns | ss_cold | 1-kbit macro | stretch missed, pending |
| 1-kbit wake of a bank from its rail at 0 V while the others work (hoiram1k wake) | at most 100 ns | 71.3 ns | ss_cold | 1-kbit macro | met |
| 1-kbit power-down current, every bank asleep, rails settled, VDD and every input source (hoiram1k sleep_current) | at most 3 uA | 0.178 uA | ff_hot | 1-kbit macro | met |
| Bank block bench, failures (bank_logic_bench) | 0 | 0, in 67,513 checks on the RTL and 67,513 on the netlist | | Icarus, RTL and netlist | met |
| Bank block reset test, unknowns (bank_logic_reset) | 0 | 0 | | Icarus, RTL and netlist | met |
| Bank block setup slack, 5 % derate (bank_logic_setup) | at least 0 ns | 0.197 ns, a bank's DOUT bit through the multiplexer against its 4 ns bound | slow Liberty | ORFS and OpenSTA | met |
| Bank block hold slack, 5 % derate (bank_logic_hold) | at least 0 ns | 0.194 ns, a parked flag into itself | fast Liberty | ORFS and OpenSTA | met |
| Bank block routing violations (bank_logic_routing) | 0 | 0 | | ORFS | met |
| 1-kbit planted fault | caught | the read-bank register loading without its in_ok term, caught by bank_logic_bench | | | met |

"Macro" is the whole macro with the extracted far column, the fifteen
schematic columns with extracted wire loads, and the header, control block,
row decoder and sequencer from their netlists. The march at tt also writes and
reads address in data and a masked write, which its errors count; the inverse
address-in-data pass and the lone 0 run at ff_hot only, in the coverage bench.

Every row of both configurations is built and, with the row decoder's
schematic in the macro benches, every limit of a row is met.
`signoff/pending`, which CI prints, holds four items: the 1-kbit version's
read access stretch target of 12 ns (17.40 ns; its 20 ns limit is met), the
256-bit macro's stretch target (12.10 ns, missed since the read wordline stack
went back from 12 to 8 um for active power), and the drawn row decoder's
extraction in the macro benches, which took active power to 30.03 uW, and the
CPU time of one CI run: the clean-clone run at commit 271ba6d spent 9,336 CPU
seconds of the 10,500 that one run may spend, but the runs at commits 1ddfe88
and 4bd7316, with the same decks and netlists, spent 11,960 and 13,123 (see
Run time). With the row decoder's schematic, active power is 28.02 uW against
30 uW, 1.98 uW of margin. M2 of the cell was narrowed from 1.0 to 0.45 um to
cut the energy of FCS2, the largest single term of a cycle
(`doc/notes/active_power.rst`, with the energy of a cycle by block). Then, so
that the schematic keeps 1 uW of margin with 1.5 fF on every internal net of
the row decoder and the control block (1.01 uW in that check), the precharge
stops only in read cycles, the column window's NOR and the write wordline
enable have half their drive, and the read wordline stack is 8 um wide
(`doc/notes/active_power.rst`, section Headroom for the drawn blocks, and
`doc/notes/read_access_stretch.rst`).

The macro benches of the same run give these figures at each corner:

| Corner | Pattern access, ns | Wake, ns | First read after wake, ns | Power-down current, pins high / low, uA | Early-edge bench: VDDP when SLEEP falls, mV; SLEEP's fall to first read, ns | Column alone, wordline to DOUT, ns |
|---|---|---|---|---|---|---|
| tt | 4.10 | 46.4 | 6.44 | 0.0117 / 0.0072 | | 1.18 |
| ss_cold | 12.10 | 55.9 | 15.91 | 0.0057 / 0.0032 | | 2.91 |
| ff_hot | 2.21 | 43.9 | 3.88 | 0.0879 / 0.0602 | 7.99; 212.1 | 0.66 |
| fs_cold | 6.97 | 50.4 | 10.44 | 0.0091 / 0.0055 | | 2.03 |
| sf_cold | 13.14 | 54.9 | 14.89 | 0.0061 / 0.0034 | 1.63; 223.4 | 2.63 |

So sf_cold, with its slow PMOS, is slower than the ss_cold corner of the
locked row (13.14 ns against 12.10 ns), and still inside 20 ns. The early-edge bench's wake figure runs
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
| FCS2 | 6 fF | 16.9 fF (15.7 fF before M2 was narrowed) | 16.9 fF |
| WWL, across the 16 columns | 10 fF | 2.0 fF a column, 32 fF in all | 30 fF at the top level for the 15 schematic columns |
| RWL, across the 16 columns | 10 fF | 2.2 fF a column, 35 fF in all | 33 fF at the top level for the 15 schematic columns |

The column's wiring adds up to 169.2 fF (the sign-off's extraction figure), 168.2 fF
before M2 was narrowed.

These figures hold only the wire. The junctions of the read ports on RBL,
and of every other device, are not in them: the extracted netlist carries them
on each device as its drain and source areas and perimeters.

### Corners at the crossings

Twelve further corners inside the specification's ranges (slow and hot, fast
and cold, fast and hot at 1.08 V, slow and cold at 1.32 V, sf and fs at both
ends of supply and temperature, and the passives against the transistors) were
run outside CI with each block's shortest bench: write, halfselect and snm with
40 samples, header, column and pattern. Every limit was met at every crossing.
The read access was 12.10 ns at ss_cold_rc_low, as at ss_cold, which misses
the 12 ns stretch target there only, and at most 7.11 ns elsewhere. The lowest
margins were a half-select trip margin of 81.8 mV (sf_hot), which has no
limit, and a hold SNM of 267.1 mV (mean minus three sigma, sf_hot).
`doc/crossings.rst` gives each corner, the commands and every figure, with the
trip margin beside the locked half-select figures, from the run of
`python3 scripts/crossings.py --cores 6` on 2026-12-26, 15:41 to 16:11 UTC, on
the tree of commit 271ba6d. The early-edge sweep (`doc/early_edge_sweep.rst`)
ran on the same tree: in 52 runs at ss_cold and sf_cold every word read back
correctly, and the early word was either kept or written whole.

## Bitcell

The cell follows the reference cell's device names (Single-Ended Dynamic
Feedback Control 8T, Section II, Fig. 1). Write 1 sets most of its sizes,
because M7 raises Q only to VDD minus its threshold and M4 must then discharge
QB through M2 against M1.

| Device | Role | W/L (um) | Model |
|---|---|---|---|
| M1 | QB pull-up | 0.42/0.5 | pfet_01v8 |
| M2 | QB feedback cut (FCS2) | 0.45/0.15 | nfet_01v8_lvt |
| M4 | QB pull-down, read stack | 2.0/0.5 | nfet_01v8_lvt |
| M8 | Q pull-up | 0.42/0.5 | pfet_01v8 |
| M6 | Q feedback cut (FCS1) | 2.0/0.35 | nfet_01v8 |
| M5 | Q pull-down | 1.0/0.15 | nfet_01v8 |
| M7 | write pass device | 1.2/0.5 | nfet_01v8_lvt |
| M3 | read port | 0.84/0.15 | nfet_01v8 |

The sizing attempts and their runs are in `doc/notes/write_sizing.rst`; M6 was
shortened from 0.5 um to cut the write energy, and M2 narrowed from 1.0 um to
cut the energy of FCS2, which every read and every write of 0 swings
(`doc/notes/active_power.rst`).

## The drawn column

![The drawn column](doc/hoiram_column_layout.png)

`layout/hoiram_column.tcl` draws the column in Magic: the bitcell
(`layout/hoiram_bitcell.tcl`, 7.8 by 2.5 um) is drawn once and placed sixteen
times, mirrored row by row so that neighbours share rails and contacts, every
cell in the same orientation to RBL and WBL, with the periphery
(`layout/hoiram_column_periphery.tcl`, 28.62 um tall) below it. The column is
72.02 um tall and 564.7 um² in area (the sign-off's area figure), and every
port is labelled on metal in the top cell.
`make layout` writes `build/gds/hoiram_column.gds` and `build/gds/hoiram_rowdec.gds`; no GDS is committed.
The schematic that LVS compares against is the hand-written
`cells/hoiram_column.spice`. In the CI run above the column is clean in DRC and
LVS, and its own row (`signoff/column.toml`, bench `benches/column.sp`: rows 0
and 15 written with 1 and 0 and read back into 20 fF through control lines
driven through 1 kOhm) gives errors 0 at every corner, with a read delay from
wordline to DOUT of 0.66 ns (ff_hot) to 2.91 ns (ss_cold).

`$PYTHON_EXE scripts/layout_png.py` draws the PNG above from the GDS
(`$PYTHON_EXE scripts/layout_png.py build/gds/hoiram_rowdec.gds doc/hoiram_rowdec_layout.png`
for the row decoder's below).

## The drawn row decoder

![The drawn row decoder](doc/hoiram_rowdec_layout.png)

`layout/hoiram_rowdec.tcl` draws the row decoder in Magic. The slice
(`layout/hoiram_rowdec_slice.tcl`, 24.2 by 2.5 um, the bitcell's row pitch)
holds one row's two NAND3 gates and its WWL and RWL last stages. It is drawn
once and placed sixteen times, mirrored row by row as the array's rows are, so
that WWL and RWL leave its right edge on metal1 at the heights where the
array's wordlines enter. The predecoded lines p0 to p3 and q0 to q3 run
through the slices on metal2, and each row drops one via onto its p line and
one onto its q line. The foot (`layout/hoiram_rowdec_foot.tcl`, 28.0 by
15.15 um) holds the address isolation, latches and predecoders, and the
wordline enables, iso_row and the supplies reach their pins at the lower
edge on metal3 over it. The block is 28.0 by 59.3 um, 1,667.5 um2 in the
sign-off's area figure (which counts the shapes' overhang), with every port
labelled on metal. The schematic that LVS compares against is the
hand-written `cells/hoiram_rowdec.spice`, whose slice subcircuit is the
layout's slice.

`signoff/rowdec.toml` signs the block off alone: DRC, LVS, extraction, its
planted fault (the WWL last stage's top device drawn without its hvt mark,
caught by LVS) and one row at every corner (bench `benches/rowdec.sp`, typed
out by `scripts/benches.py`). The row raises and lowers WWL and RWL of rows 0,
5, 10 and 15 from the address pins, which uses every predecoded line, with
each of those wordlines loaded at its far end by sixteen cells' access gates
and the array's extracted wire, and every other wordline by an equal
capacitor. It changes the address while the latches are closed, so each row
must be held through its read window, and counts as an error a selected
wordline not above 0.9 VDD at the end of its window or not below 0.1 VDD
4 ns after it, and any other wordline above 0.1 VDD. In the CI run named above
the block is clean in DRC and LVS (424 devices and 45 ports match), its fault
is caught, and the row gives errors 0 at every corner, with the enable to
wordline delay at half swing from 0.42 ns (ff_hot) to 1.69 ns (sf_cold) for
RWL and from 0.58 ns to 4.74 ns (sf_cold) for WWL.

The macro and 1-kbit benches still simulate the row decoder's schematic. With
its extraction the march at tt gave 30.03 uW, over the 30 uW limit, because
the extraction puts about 25 fF of wire on each predecoded line and 32 to
34 fF on the wordline enables (`doc/notes/rowdec_drawn.rst`); the item is in
`signoff/pending`.

## Error model

`model/hoiram_model.py` predicts read access from block simulations at each
corner and turns the cell's margins into failure probabilities. Read access is

    t_access = t_wordline + t_bitline + t_output
    t_bitline = C_RBL * dV_trip / (I_read - I_leak)

The model bench (`model/model_bench.py`, bench `model`) simulates at each
corner, through the sign-off's models and netlists:

- the charge that the drawn column's switched lines take over their swing, for
  the extracted column and for its schematic with wire loads;
- the periphery (header, sequencer, control block and row decoder) with those
  loads in place of the sixteen columns, under the stimulus of the short read
  below, for t_wordline, from the clock edge to the read wordline at half swing;
- the extracted column with its read bitline held by a probe that ramps it
  down at two slopes with the read wordline low and one with it high, for
  C_RBL (charge over swing, the read ports' junctions included), the sense
  trip dV_trip, and the read and leakage currents (the keeper against the
  fifteen unread cells), averaged over the swing;
- the extracted column reading a 1 into 20 fF, for t_output, from the bitline
  through the sense trip to DOUT at half swing;
- and the whole macro on transistors reading two words that differ in every
  bit (`benches/model_read.sp`), whose access is measured as in the pattern
  bench. The deck starts the macro ACTIVE from initial conditions on the
  sequencer's flip-flops, the header's latches, the clamps and VDDP, so its
  first edge, after a whole low phase, already reads.

The CI run named under Results gives, at each corner:

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|
| t_wordline, ns | 2.77 | 8.13 | 1.50 | 4.47 | 9.51 |
| t_bitline, ns | 0.32 | 0.77 | 0.17 | 0.68 | 0.45 |
| t_output, ns | 0.77 | 2.05 | 0.44 | 1.24 | 2.12 |
| C_RBL, fF | 27.6 | 27.3 | 28.3 | 28.0 | 25.9 |
| dV_trip, mV | 786 | 910 | 636 | 741 | 932 |
| I_read, uA | 68.0 | 32.7 | 109.3 | 30.9 | 53.8 |
| I_leak, uA | 0.97 | 0.29 | 1.94 | 0.56 | 0.17 |
| Model access, ns | 3.86 | 10.95 | 2.11 | 6.40 | 12.08 |
| Transistor access, short read, ns | 4.07 | 12.02 | 2.19 | 6.92 | 12.95 |
| Error, % (model_access, at most 15) | 5.1 | 8.9 | 4.0 | 7.5 | 6.7 |
| Output hold t_OH, ns | 1.39 | 3.71 | 0.79 | 2.30 | 3.59 |

The error is largest at ss_cold, 8.9 % against the specification's 15 %. The
model runs short by 0.09 to 1.07 ns at every corner, mostly because its bitline
equation takes the full read current from the moment the wordline passes half
swing, while the macro's wordline still takes a nanosecond or more to rise
(`doc/notes/model_first_runs.rst`). The extracted capacitors of the read
bitline hold 14.5 fF of wire, and C_RBL, charge over swing, is about twice
that, because the sixteen read ports' junctions are on the line. The model
bench's decks take 40 to 54 s a corner (ngspice's elapsed time, one thread),
most of it in the short read.

`make model-sweep` runs the write, halfselect and snm benches with their 40
samples at every corner from 1.0 to 1.32 V in steps of 0.04 V (snm at 0 and
70 C), and the model's blocks at the same points. Each margin (hold SNM, 40 ns
less the write time, and both half-select differences) becomes a failure
probability Phi(-mu / sigma), and the four are combined into the probability
that a bit fails and that the 256-bit macro fails. The table is written to
`build/model_sweep/model_sweep.csv`.

The sweep ran as `python3 model/model_sweep.py --jobs 6` (what `make
model-sweep` runs once the build is made) on the tree of commit c60fe24, on
2026-12-25 from 17:20 to 18:05 UTC, 45 minutes on six cores. The read
wordline driver was then widened (`doc/notes/read_access_stretch.rst`), which
changes no cell bench, and the access blocks were run again on the final tree
from 19:12 to 19:15 UTC with `signoff sim model/sweep.toml model_blocks` at
each corner and the same supplies. Access is the model's, from the block
runs, and every probability comes from 40 samples a point:

| Corner | 1.00 V: access, ns | P bit | P macro | 1.04 V: access, ns | P bit | 1.08 V: access, ns | P bit | 1.32 V: access, ns |
|---|---|---|---|---|---|---|---|---|
| tt | 10.14 | under 1e-300 | under 1e-300 | 7.84 | under 1e-300 | 6.35 | under 1e-300 | 2.76 |
| ss_cold | 22.50 | 7.6e-09 | 1.9e-06 | 15.13 | 1.7e-48 | 10.89 | 7.6e-182 | 3.62 |
| ff_hot | 5.51 | under 1e-300 | under 1e-300 | 4.64 | under 1e-300 | 3.98 | under 1e-300 | 2.15 |
| fs_cold | 10.53 | 0.038 | 1 | 8.12 | 6.7e-18 | 6.52 | 4e-82 | 2.78 |
| sf_cold | 29.00 | 1.7e-129 | 4.4e-127 | 17.87 | under 1e-300 | 11.93 | under 1e-300 | 3.24 |

From 1.12 V up, every probability is below 1e-286 at every corner. The write
margin is the largest term wherever a probability is above that: at fs_cold
and 1.00 V, below the specified supply, write 1 has 6.8 ns of mean margin
with a sigma of 3.8 ns, and 3.8 % of bits would fail. Probabilities below
about 1e-3 extrapolate a Gaussian fit far beyond its 40 samples, so only their
order of size means anything. Inside the specification's range (1.08 to
1.32 V) the highest bit-failure probability is 4.0e-82 (fs_cold, 1.08 V).

![Read access against supply](doc/datasheet_access_vdd.png)
![Bit-failure probability against supply](doc/datasheet_failure_vdd.png)

## Sequencer

The sequencer (`rtl/hoiram_sequencer.sv`) is checked three ways, each a
command bench of the sign-off with its rows at one corner. The figures are
those of the CI run named under Results.

- `benches/sequencer_tb.sv`, a self-checking Icarus testbench around a
  reference model of the state table, walks every transition (reset, sleep in
  one cycle, a withdrawn request, edges held by a rail that is not good, SLEEP
  falling with the clock stopped) and then 20,000 random cycles from seed 2611,
  comparing iso, hdr_off and ready after every clock edge and every input
  change. It runs on the RTL and on the kit-cell netlist that the macro
  simulates.
- `benches/sequencer_reset_tb.sv` fails on any unknown output during and after
  reset, with the clock running and stopped and the inputs unknown.
- `scripts/logic_flow.py hoiram_sequencer` takes the RTL through the stock
  ORFS flow for sky130hd (`flow/hoiram_sequencer/config.mk`, which includes
  the shared `flow/common.mk`, and `constraint.sdc`) and times the routed netlist, with its antenna diodes,
  with OpenSTA and the flow's parasitics at the kit's slowest (ss_n40C_1v28)
  and fastest (ff_n40C_1v95) Liberty, one at a time, with a 5 % derate. The
  same script runs the bank block of the 1-kbit version.

| Row | Limit | Result | Source |
|---|---|---|---|
| Sequencer bench, failures (sequencer_bench) | 0 | 0, in 62,431 checks on the RTL and 62,431 on the netlist | Icarus |
| Reset test, unknown outputs (sequencer_reset) | 0 | 0 | Icarus |
| Worst setup slack, slow and fast Liberty, 5 % derate (sequencer_setup) | at least 0 ns | 2.117 ns, SLEEP to hdr_off at the slow corner | ORFS and OpenSTA |
| Worst hold slack (sequencer_hold) | at least 0 ns | 0.200 ns, iso's register into itself at the fast corner | ORFS and OpenSTA |
| Routing violations (sequencer_routing) | 0 | 0 | ORFS |

The flow constrains CLK at 10 MHz with a 50 ns high phase, SLEEP to 10 ns of
setup and 5 ns of hold, RST_N to 10 ns of recovery and 5 ns of removal, READY
and iso to be valid 10 ns after the clock, and hdr_off to settle 5 ns before
the next edge; in_ok, which rises without regard to the clock, is bounded to
5 ns into its register with no hold check (the reasons are in
`flow/hoiram_sequencer/constraint.sdc`). One run of the flow takes about 46 CPU seconds.
Two planted slips in the RTL, iso released without rail-good and the header
gate without its SLEEP pin term, are caught by the bench.

## The 1-kbit version

`signoff/hoiram1k.toml` signs off hoiram1k at tt, ss_cold and ff_hot (its
banks are Hoiram, closed at all five corners above). Its decks,
`benches/banks.sp` and `benches/banks_sleep.sp`, are written by
`scripts/benches.py` and read the shared `benches/hoiram1k_macro.sp`: the
macro of `cells/hoiram1k.spice` (four banks and the bank block, with the
plan's estimated wire loads: 30 fF on every shared input line, 20 fF on each
gated clock, isolated input line and read-bank select, 15 fF on each bank's
DOUT bit, 20 fF on every DOUT and READY pin), VDD through 5 Ohm and the pins
through 1 kOhm. The bank block's three parts are synthesised from
`rtl/hoiram1k_bank_ctrl.sv`, `rtl/hoiram1k_bank_iso.sv` and
`rtl/hoiram1k_dout_mux.sv` by `scripts/logic_spice.py` into kit-cell
netlists; `rtl/hoiram1k_banks.sv` wires them together for the logic benches
and the flow. They are three subcircuits rather than one because ngspice
connects no more than 100 ports of a subcircuit (`doc/notes/bank_block_ports.rst`).

The CI run named under Results gives, at each corner:

| Corner | Errors | Read access, ns | First read after a wake, ns | Wake of bank 3 from 0 V, ns | t_OH, ns | Active power, uW | VDDP of bank 3 when SLEEP[3] falls, mV |
|---|---|---|---|---|---|---|---|
| tt | 0 | 5.34 | 7.63 | 57.7 | 1.93 | 36.11 | 2.4 |
| ss_cold | 0 | 17.40 | 21.25 | 71.3 | 7.28 | 28.19 | 1.9 |
| ff_hot | 0 | 2.83 | 4.46 | 54.5 | 1.00 | 56.43 | 29.6 |

Read access is the worst of every read but the first after a wake, from the
CLK pin to the last DOUT bit at half swing. At ss_cold the clock gate takes
about 1.7 ns, the bank about 12.8 ns from its gated clock and the multiplexer
about 2.9 ns (a separate run of the same deck at ss_cold with those nets
saved, on the tree of commit 5d653fa, before the select buffers, whose
access was 18.77 ns because the read-bank select then settled after the
bank's data). The first read after a wake is inside the wake
figure, which runs from SLEEP[3]'s fall at the falling edge of another bank's
read to bank 3's word valid on DOUT. t_OH is the shortest time from a read's
CLK rise to any DOUT bit crossing half swing, over every read but the first;
it is shortest at
ff_hot, where the read-bank register and the multiplexer move DOUT to the new
bank's held output about 1 ns after the edge. Active power is the mean of VDD
over the last four cycles, alternating writes and reads with every bank
awake; it is judged by no row (the specification's active power row is the
256-bit macro's). The power-down current with every bank asleep, the clock
stopped and the rails settled at about 0.51 V is 0.178 uA at ff_hot with
every pin high and 0.178 uA with every pin low (banks_sleep; the rails and the
run are in `doc/notes/bank_sleep_current.rst`).

The bank block's logic is checked by its own command benches, as the
sequencer's is. `benches/bank_logic_tb.sv` is a self-checking Icarus bench
against a reference model of the bank block: awake banks, a sleeping bank
written and read, early wake edges before in_ok rises, SLEEP falling in the
high phase, withdrawn requests with a stopped clock, resets into sleep, and
20,000 random cycles from seed 4127, on the RTL and on the kit-cell netlists
of the three parts (67,513 checks on each). `benches/bank_logic_reset_tb.sv`
fails on any unknown output during and after reset. `scripts/logic_flow.py
hoiram1k_banks` takes the wired RTL through the stock ORFS flow
(`flow/hoiram1k_banks/`) and times it at the kit's slowest and fastest
Liberty with a 5 % derate: worst setup slack 0.197 ns (a bank's DOUT bit
through the multiplexer, against the 4 ns that the SDC allows it), worst hold
slack 0.194 ns, no routing violation. The planted fault
`tests/faults/rsel_without_in_ok.patch` drops the in_ok term of the
read-bank register; bank_logic_bench catches it.

## Running it

You need ngspice 45, Yosys (with read_slang), Magic with the sky130A tech
files, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenSTA and the
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and
Matplotlib, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. `signoff` judges every
bench and row; its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

Run the checkerboard march at typical, or the 1-kbit version's banks bench
at typical:

    make march
    make banks

Run the tests and the whole sign-off, the column's configuration first, then
the macro's and then the 1-kbit version's (this is what CI runs, with `JOBS`
and `JOBS_1K` set from the machine's cores and memory, about 2.6 GB a macro
run and 10.5 GB a 1-kbit run):

    make test

These targets run outside CI and record what the documents cite:

| Target | What it runs |
|---|---|
| `make model-sweep` | the error model's margins and access from 1.0 to 1.32 V at every corner (`build/model_sweep/model_sweep.csv`) |
| `make early-edge-sweep` | the early wake edge stepped across the rise of in_ok at ss_cold and sf_cold (`doc/early_edge_sweep.rst`) |
| `make seqflow` | the ORFS flow and timing of the sequencer and of the bank block alone, in `build/flow/DESIGN` |
| `make datasheet-plots` | the datasheet's curves, from the sweep and the sign-off folders |
| `make crossings` | the corner crossings (`doc/crossings.rst`) |

`make netlists` types out the periphery netlists (`scripts/periphery.py`) and
the macro decks (`scripts/benches.py`) again; both outputs are committed, and a
test fails if they are stale. Every macro deck reads the shared
`benches/hoiram_macro.sp` (the macro, VDD, the pins through 1 kOhm and the
20 fF output loads) and runs CLK as PULSE sources, a counted one in series
with a free one where the clock stops for power-down, so that each deck shows
only its stimulus, its stored pattern and what it saves; the 1-kbit decks read
`benches/hoiram1k_macro.sp` in the same way. `make layout` draws the column's and the row decoder's GDS. `make
crossings` runs the corner crossings outside CI on four cores; the recorded
set ran with `--cores 6` in 27 minutes. `python3 scripts/power_split.py
OUT/spec/march/tt` runs a copy of the march deck from a run folder of
`signoff sim signoff/hoiram.toml march --corner tt --out OUT` with every
block, every section of the control block and every stage of column 0 on a
supply source of its own, and prints the energy of a write and of a read
cycle by source (`doc/notes/active_power.rst`). `python3
scripts/headroom_loads.py OUT/spec/march/tt COPY --cells hoiram_rowdec
hoiram_control` writes a copy of such a run folder with 1.5 fF on every
internal net of the named blocks, which ngspice then runs in COPY, for the
headroom check before a block is drawn.

## Run time

CPU time and peak size as ngspice reports them (`rusage all` in each deck),
from the same clean-clone run of `.ci/run` at commit 271ba6d, tabulated by
`python3 scripts/runtime_table.py --slots 2` for each configuration, as CI
prints them. The table counts ngspice's analysis time, not the reading and
expansion of the netlist before it, which is about 10 s a macro run and 96 to
125 s a 1-kbit run in this run (ngspice's elapsed time less its analysis
time). The snm bench prints no usage report (its 400 runs take about half a
second each), and the model, sequencer, seqflow, bank_logic and bankflow
benches are commands, so they are not in the table. The model bench's decks
took 227 s of ngspice time over the five corners (40 to 52 s a corner), and
each flow about 50 s.

| Configuration | Bench | Runs | CPU time a run, s (largest) | CPU time, all runs, s | Peak size, MB |
|---|---|---|---|---|---|
| column | column | 5 | 6 | 27 | 149 |
| rowdec | rowdec | 5 | 23 | 111 | 609 |
| hoiram | coverage | 1 | 462 | 462 | 2525 |
| hoiram | halfselect | 80 | 4 | 239 | 125 |
| hoiram | header | 5 | 6 | 28 | 141 |
| hoiram | march | 1 | 1145 | 1145 | 2529 |
| hoiram | pattern | 5 | 283 | 1193 | 2524 |
| hoiram | powerdown | 5 | 263 | 1181 | 2526 |
| hoiram | powerdown_early | 2 | 173 | 307 | 2523 |
| hoiram | write | 120 | 2 | 97 | 109 |
| hoiram1k | banks | 3 | 1061 | 2730 | 11218 |
| hoiram1k | banks_sleep | 1 | 95 | 95 | 11218 |
| all four | total | 233 | | 7614 | 11218 |

The whole `make test` of that run, as `/usr/bin/time` measured it around
`make`, took 9,336 CPU seconds (9,145 s user and 191 s system), faults,
layout, DRC, LVS, extraction, the flows, the model and the 1-kbit version
included, and 3,158 s (52.6 minutes) of wall time on this eight-core machine
with 24 GB, where `.ci/run` set eight parallel 256-bit runs and two parallel
1-kbit runs. That is 1,164 s inside the 10,500 CPU seconds that one CI run
may spend. The row decoder's configuration added about 130 s (111 s of its
row, and its DRC, LVS, extraction and fault in seconds). Against the run at
commit 9e6e844, the 256-bit decks spent about the same (4,651 s of analysis
against 4,640 s) and the 1-kbit decks less (2,825 s against 3,153 s).

The clean-clone run of `.ci/run` at commit 1ddfe88 on 2026-12-27, whose decks
and netlists are those of 271ba6d, printed SIGNOFF PASS for the same four
configurations but spent 11,960 CPU seconds (11,682 s user and 278 s
system) in 3,909 s of wall time on an eight-core machine with 24 GB, with
the same parallel runs: 1,460 s over the 10,500. Every bench took more CPU a
run (the march 1,459 s against 1,145 s, the 1-kbit banks run 1,136 s
against 1,061 s). The cause is not found (`doc/notes/ci_cpu_time.rst`), and
the item is in `signoff/pending`. A second run on the same machine at
commit 4bd7316, which changes documents and `signoff/pending` only, also
printed SIGNOFF PASS for all four and spent 13,123 CPU seconds (12,850 s
user and 273 s system) in 4,556 s of wall time, with the 1-kbit banks run at
1,520 s. The table above is that of the run at 271ba6d. No two-core run was
made; scaled by the kit's notes' two-core run (97.8 minutes for 10,650 CPU
seconds), 11,960 CPU seconds would take about 110 minutes and 13,123 about
121, beyond the 102 that stay 15 % inside CI's 120.

On a machine with two cores and 24 GB, `.ci/run` sets two parallel runs of
each kind (a 1-kbit run counts 11,780 MB). The configurations run one after
another, so the two-core wall time is estimated from each configuration's own
runs, packed longest first on two slots with their ngspice elapsed times, as
CI prints it:

| Configuration | Runs | ngspice elapsed time, s | Packed on two slots, s |
|---|---|---|---|
| column | 5 | 30 | 18 |
| rowdec | 5 | 119 | 71 |
| hoiram | 219 | 4,954 | 2,477 |
| hoiram1k | 4 | 3,257 | 1,867 |
| all four | 233 | 8,360 | 4,433 |

The rest of the run, about 976 CPU seconds (the whole run's CPU time less
the ngspice elapsed times above: the model bench's decks, the faults'
copies, the flows, synthesis, layout, DRC, LVS and the tests), adds at most
its own length if none of it runs beside anything else, so the estimate is
4,433 to 5,409 s, 74 to 90 minutes, inside the 102 minutes that stay 15 %
inside CI's 120. No run on a two-core machine was made for this tree; the
kit's notes give a two-core clean-clone run of 10,650 CPU seconds that took
97.8 minutes.

Against the run at commit 82e226c (10,562 CPU seconds, 5,729 s of 256-bit
analysis) three cuts brought the whole run down (`doc/notes/integration.rst`):
the power-down, early-edge and coverage decks run at reltol = 2e-3; the macro
decks end 10 ns after their last read's latch closes, 40 ns sooner; and the
model's short read starts ACTIVE from initial conditions without its idle
first edge. CPU seconds vary from run to run on this machine by several
percent (the kit's notes saw 15 % on one tree). Running eight ngspice runs
side by side on this machine's eight cores, each on one thread, cost about
6 % more CPU a run than one run alone (a 450 ns copy of the pattern deck at
ff_hot: 48.5 s user alone, 51.2 s on average with eight at once).

## Documents

- `doc/datasheet.rst`: pins, timing, electrical figures at every corner and
  the curves, for whoever places the macro, and the 1-kbit version's pins,
  bank block cases, SLEEP[b] rule, timing and figures.
- `doc/early_edge_sweep.rst`: the early wake edge across the rise of in_ok.
- `doc/design_review.rst`: the findings of the plan reviews (including the
  review of the input isolation and of the plan for the 1-kbit version) and
  what covers each.
- `doc/plan_changes.rst`: the clock windows, the power-down changes and the
  input isolation made after the first review, and the bank block in three
  parts.
- `doc/crossings.rst`: the corner crossings, their commands and every figure.
- `doc/notes/`: design failures met, with cause, fix and the run that showed
  them; `integration.rst` holds the comparison of integration settings.
