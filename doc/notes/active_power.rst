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
