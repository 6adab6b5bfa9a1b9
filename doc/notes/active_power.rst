Active power over the limit with the extracted column
=====================================================

Symptom
-------

With the drawn column extracted and its wire loads carried into the fifteen
schematic columns, the march at tt gave ``power_uw`` = 30.74 uW against the
specification's 30 uW (sign-off run of commit 8c6ee99 in a clean clone,
2026-12-25). The first landing, with estimated wire loads, gave 27.0 uW.

Cause
-----

The extraction found more wire on the column lines than the estimates of
6 fF each: 16 fF on FCS1 and FCS2, 15 fF on RBL, 10 fF on WBL, and about
2 fF of each wordline per column. The input isolation gates add a little.
From the march's supply current, a write cycle took 3.31 pJ and a read cycle
2.85 pJ. Most of a write is the restore of FCS1 in the eight columns that
write a 1: each FCS1 carries sixteen M6 gates of 2.0 um by 0.5 um, about
170 fF with its wire, so the restore takes about 2 pJ a write, 10 uW of the
total at 5 MHz of writes.

Fix
---

M6 is 0.35 um long instead of 0.5 um, at the same width, which cuts the gate
area on FCS1 by 30 %. M6 only switches the Q-side feedback and sits in series
with M5, so its threshold shift matters little. `signoff sim` with 40 samples
on the working tree of 2026-12-25 gave:

==========================  =========  ==========  ======================
Figure                      M6 0.5 um  M6 0.35 um  Run
==========================  =========  ==========  ======================
write time_ns, ss_cold      13.2       13.02       write, 40 samples
write time_ns, fs_cold      17.4       17.22       write, 40 samples
write time_ns, ff_hot       0.51       0.53        write, 40 samples
halfselect row_mv, ff_hot   1042.7     1067.0      halfselect, 40 samples
halfselect row_mv, ss_cold  882        891.3       halfselect, 40 samples
hold SNM, sf_cold, 0 C      255.8      255.8       snm, 40 samples
==========================  =========  ==========  ======================

The M6 0.5 um figures of write, halfselect at ss_cold and the SNM are those
of the first landing's CI run; halfselect at ff_hot is from a 6-sample run
of the same netlist. The column stays clean in DRC and LVS with the shorter
gate.

The march at tt with the new M6 (``signoff sim signoff/hoiram.toml march
--corner tt`` on the working tree of 2026-12-25, extracted far column) gave
``power_uw`` = 29.90 uW and errors 0. With the schematic columns' wire loads
then set to the extraction with the shorter M6 (FCS1 15.2 fF in place of
16 fF) and the inputs centred on the clock edge, the clean-clone CI run at
commit 9d30337 gave 29.76 uW. The row is met, but by only 0.24 uW:
any later addition to the periphery's switched capacitance, or a second
drawn column with more wire, must be weighed against it. The next step, if
one is needed, is the width of M6 (2.0 um), which the hold SNM at sf_cold
(255.8 mV against 250 mV of stretch) leaves little room to cut, or a lower
swing on FCS1.

The energy of a cycle by block
------------------------------

The margin of 0.07 uW (29.93 uW in the clean-clone CI run at commit dcd91f9)
left no room for the drawn blocks that follow. ``scripts/power_split.py``
takes the run folder of ``signoff sim signoff/hoiram.toml march --corner
tt --out OUT`` (the run was stopped once its deck was written) and runs a
copy of the deck in which every block draws from a source of its own: the
sequencer, the header, the row decoder, columns 1 to 14 and the far column
on VDD, each with its share of VDDP through a 0 V source from the header,
the control block one pair of sources for each section of its netlist, and
column 0 one pair for each of its stages. The copy runs the march's first
16 cycles of its power window (8 writes and 8 reads, from 200 ns) and gives
the mean energy of a write cycle and of a read cycle, and the mean power over
the 16 cycles, with each block's VDDP counted at VDD. On the tree of commit
d33107e at tt:

================================  ===========  ==========  =========
Block                             Write, pJ    Read, pJ    Power, uW
================================  ===========  ==========  =========
16 columns, VDD and VDDP          2.002        1.907       19.55
control block                     0.890        0.651       7.70
row decoder                       0.210        0.200       2.05
header's own share                0.000        0.113       0.56
sequencer                         0.020        0.020       0.20
all sources                       3.122        2.891       30.07
================================  ===========  ==========  =========

The 16 cycles give 30.07 uW against the whole window's 29.93 uW. Column 0 by
stage, in uW over the same cycles: FCS2 clamp 0.403 (55 fJ a read, 26 fJ a
write), FCS1 clamp 0.263 (writes only), RBL precharge 0.146, WBL driver
0.118, DOUT driver 0.108, data latch 0.062, cells 0.060, output latch 0.052,
sense inverter 0.050 and the DIN isolation 0.022, 1.28 uW in all, as for
the far column (1.22 uW). The control block by section: write controls 2.56
(wr_en, wr0 and wwl_en into 8 or 16 columns and the row decoder), latch
enables 1.36, read controls 1.31 (rd_cut, rwl_en, out_open_b), the delay
chain 0.78, precharge 0.52, clock buffer 0.38, column window 0.37, access
logic 0.29 and the input latches 0.10.

The largest single term is FCS2: each column's FCS2 line falls and is
restored on every read and every write of 0, and across the 16 columns it
takes about 6.4 uW. Its load is the 16 gates of M2, 1.0 by 0.15 um, the
15.7 fF of extracted wire and the clamp stage's drains.

Attempt: M2 narrowed
--------------------

M2 only switches the QB feedback, with its gate at a rail, and in series with
M4, which is 0.5 um long and sets the strength of that side's pull-down. It
was narrowed from 1.0 um to 0.6 um and then to 0.45 um, in
cells/hoiram_bitcell.spice and in the drawn cell (layout/hoiram_bitcell.tcl,
the M2 diffusion strip and its lvt mark); the column stays clean in DRC and
LVS at both widths (``signoff run signoff/column.toml``). Each figure below
is from ``signoff sim`` at the corner named, 40 samples for the cell benches,
on the working tree of 2026-12-26. In the M2 1.0 um column, the two 16-cycle
figures are those of the split above and the others those of the CI run at
commit dcd91f9; blank cells were not run:

===================================  ==========  ==========  ==========
Figure                               M2 1.0 um   M2 0.6 um   M2 0.45 um
===================================  ==========  ==========  ==========
power, 16 cycles of the march, tt    30.07 uW    29.03 uW    28.63 uW
FCS2 of column 0, tt                 0.403 uW    0.340 uW    0.317 uW
write time, fs_cold, worst sample    17.22 ns    16.61 ns    16.42 ns
write time, ss_cold, worst sample    13.02 ns                12.41 ns
half-select, unselected rows,        1021.8 mV   1038.9 mV   1039.0 mV
ss_cold
half-select, masked columns,         891.3 mV    891.3 mV    891.3 mV
ss_cold
hold SNM, sf_cold, 0 C, mean less    255.8 mV    255.8 mV    255.8 mV
three sigma
pattern read access, ss_cold         11.81 ns    11.84 ns    11.83 ns
===================================  ==========  ==========  ==========

The 0.45 um power run and read access also ran with the macro decks' PULSE
clock, which gave the same read access at ss_cold as the older
piecewise-linear clock on the same netlist (11.8254 ns both). Narrowing M2
saves about 1.4 uW over the 16 cycles, a little less than the 1.5 uW sought,
because M2's gates are only about 40 % of FCS2's load (FCS2's power fell by
21 % for 55 % less gate width). It makes write 1 faster, probably because QB
carries less junction, and leaves the half-select margins, the
hold SNM and the read access where they were. M2 stays at 0.45 um.

The drawn column's extraction with M2 at 0.45 um gives FCS2 16.9 fF of wire
in place of 15.7 fF: the part of M2's poly bar that was gate over the cut-back
diffusion now lies over field and counts as wire. The schematic columns carry
16.9 fF on FCS2 from then on; the 16-cycle runs above still had 15.7 fF.

The whole march in the clean-clone CI run at commit 9e6e844, with M2 at
0.45 um and 16.9 fF on FCS2, gave 28.69 uW at tt: 1.31 uW of margin to the
30 uW limit, against 0.07 uW before. That is short of the 1.5 uW sought. The
same cell with 15.7 fF on FCS2 gave 28.50 uW in a clean-clone run of commit
eda5ab8 (whose CI stopped on a planted fault's patch that no longer applied,
not on a figure), so the extra wire on FCS2 costs about 0.19 uW. Every other row
of the macro was met in the run at 9e6e844. The next terms, if more margin
is needed, are the control block's write controls (2.6 uW) and FCS1 (about
4 uW over the 16 columns).

Headroom for the drawn blocks
-----------------------------

Before the row decoder and the control block are drawn, the schematic macro
must keep at least 1 uW of margin with 1.5 fF of wire on every internal net
of both blocks. ``scripts/headroom_loads.py`` writes a copy of a march run
folder with that load on each internal net, the nets of the row decoder's
slices and foot cells included (264 nets in all), and the copy is run with
ngspice and measured with ``scripts/macro_measure.py``. The cells of commit
9e6e844 gave 29.63 uW at tt, a margin of 0.37 uW, and in 16 cycles of the
split 29.76 uW, of which the control block took 8.34 uW (7.70 uW without the
loads) and the row decoder 2.33 uW (2.05 uW).

Three changes were made, each measured over 16 cycles of the split with the
loads:

- The precharge stops only in read cycles. pre_b comes from rd_cut_b, so RBL
  stays held high through a write, when it is not read. The column window's
  NOR, whose PMOS loaded clk_early and clk_late every cycle, was halved to
  1.68 um at the same time. 29.34 uW, 0.42 uW less.
- The write wordline enable's NAND3 and inverter have half their drive
  (1.26/0.84 and 1.68/3.36 um), because the write window is long and clk_mid
  and clk_late, which the NAND3 loads, switch every cycle. 29.18 uW.
- The read wordline stack is 8 um wide instead of 12 um, which costs read
  access and lets the 12 ns stretch target go, as the plan allows.

With all three (the cells of commit 2ac9957), the whole march at tt with the
loads gave 28.77 uW when the
top level's wwl_en, rwl_en and iso_row loads were already cut to the stretch
between the blocks (1, 1 and 4 fF), and 28.99 uW with the 15 fF of the
schematic macro, a margin of 1.01 uW. The run with the loads at 9e6e844
and the last two ran the whole march deck (10.16 us); the first attempt's whole march
was killed when the machine ran out of memory and is not given.

The drawn row decoder then took more than that headroom. With its extraction
in the macro, the march at tt gave 30.03 uW (doc/notes/rowdec_drawn.rst), so
the macro benches go on simulating its schematic.
