Corner crossings
================

The sign-off corners put the slow process at the low supply and 0 C, the fast
process at the high supply and 70 C, and the skewed processes at 1.08 V and
0 C, with tt at 1.2 V and 27 C. The specification allows
any supply from 1.08 to 1.32 V, any temperature from 0 to 70 C, the process
corners tt, ss, ff, sf and fs, and resistors and capacitors high or low. The
crossings are twelve further corners inside those ranges that pair the
extremes the other way. They are run by hand outside CI and gate nothing. You
read their figures against the limits of the sign-off rows to see how much
margin the sign-off corners leave.

In this kit sf is fast NMOS and slow PMOS, and fs is the reverse.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.08
     - 70
     - high
   * - ff_cold
     - ff
     - 1.32
     - 0
     - low
   * - ff_hot_1v08
     - ff
     - 1.08
     - 70
     - low
   * - ss_cold_1v32
     - ss
     - 1.32
     - 0
     - high
   * - sf_hot
     - sf
     - 1.08
     - 70
     - typical
   * - sf_cold_1v32
     - sf
     - 1.32
     - 0
     - typical
   * - sf_hot_1v32
     - sf
     - 1.32
     - 70
     - typical
   * - fs_hot
     - fs
     - 1.08
     - 70
     - typical
   * - fs_cold_1v32
     - fs
     - 1.32
     - 0
     - typical
   * - fs_hot_1v32
     - fs
     - 1.32
     - 70
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.08
     - 0
     - low
   * - ff_hot_rc_high
     - ff
     - 1.32
     - 70
     - high

Benches
-------

Each block is run with its shortest bench. The bitcell benches draw 40
mismatch samples with the fixed seeds of sign-off, and the others run once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Netlist
     - Runs a corner
   * - write
     - column of 16 bitcells, row 0 written with 1 and 0
     - schematic
     - 40 samples
   * - halfselect
     - column and row of bitcells next to a write
     - schematic
     - 40 samples
   * - snm
     - bitcell butterfly, hold
     - schematic
     - 40 samples
   * - header
     - header block and sequencer
     - schematic and synthesised sequencer
     - 1
   * - column
     - the drawn column alone into 20 fF
     - extracted
     - 1
   * - pattern
     - whole macro, both values in every column written and read
     - extracted far column, other blocks schematic
     - 1

The hold SNM row of sign-off fixes 1.08 V at 0 C and 70 C at every corner,
which the five sign-off corners already cover for each process. At a
crossing the snm bench therefore runs at the crossing's own supply and
temperature (``--at vdd=... --at temp=...``), and its mean minus three sigma
is compared with the same 200 mV.

Running the crossings
---------------------

Build the netlists, the sequencer and the column's GDS first, then start the
set::

    make all
    make crossings

``make crossings`` calls ``python3 scripts/crossings.py``, which runs one
``signoff sim`` for each bench and corner and writes into
``build/crossings/``. It uses four cores in all: two pattern runs at a time
on one core each, and the other benches one after another with ``-j 2``.
A pattern run takes about 2.6 GB of memory. The commands are of this form:

.. code-block:: text

    signoff sim crossings/hoiram.toml write --corner ss_hot --samples 40 -j 2 --out build/crossings/write/ss_hot
    signoff sim crossings/hoiram.toml halfselect --corner ss_hot --samples 40 -j 2 --out build/crossings/halfselect/ss_hot
    signoff sim crossings/hoiram.toml snm --corner ss_hot --samples 40 --at vdd=1.08 --at temp=70 -j 2 --out build/crossings/snm/ss_hot
    signoff sim crossings/hoiram.toml header --corner ss_hot -j 2 --out build/crossings/header/ss_hot
    signoff sim crossings/column.toml column --corner ss_hot -j 2 --out build/crossings/column/ss_hot
    signoff sim crossings/hoiram.toml pattern --corner ss_hot -j 1 --out build/crossings/pattern/ss_hot

The configurations in ``crossings/`` include the sign-off configurations
whole and add the twelve corners, so the benches, cells and netlists always
follow sign-off. Pattern runs go worst first (ss_hot, sf_hot, fs_hot,
ss_cold_1v32, ff_hot_1v08, then the corners with passives against the
transistors, then the rest), to keep the slow corners in a set that is cut
short.

The script prints each run as it starts and ends. It then reads every
figure that each run printed, from the ngspice log and the post-processing
output of every sample, and checks its reading against the names and count
that signoff printed. It writes:

.. list-table::
   :header-rows: 1

   * - File in build/crossings
     - Contents
   * - ``tables.rst``
     - the tables of this document
   * - ``values.csv``
     - every value of every sample, by bench, corner and figure
   * - ``results.json``
     - each run's command, run count, wall and CPU time, signoff's own row
       verdicts and any problem
   * - ``BENCH/CORNER.log``, ``BENCH/CORNER.time``
     - the output of signoff and its user, system and wall time
   * - ``BENCH/CORNER/``
     - the run folder, with each sample's deck, netlists and log

The script exits with status 1 when a run fails to run, a run folder or a
sample is missing, or an expected figure is absent or cannot be read. A
figure that misses its limit is recorded in the tables and does not change
the exit status. You can narrow a set with ``--benches`` and ``--corners``
(commas between names), set the cores with ``--cores``, and read back
existing runs without simulating with ``--report``.

Results
-------

Every figure below comes from one invocation on 2026-12-26, from 15:41 to
16:11 UTC, of ``python3 scripts/crossings.py --cores 6`` on the tree of commit
271ba6d, which the CI run named in the README signed off (the commits made
while it ran changed only documents and the row decoder's layout script, which
no crossing simulates): M2 of the bitcell 0.45 um wide, M6 0.35 um long, the read
wordline's last stage 8 um wide, the precharge stopped only in read cycles,
and the fifteen schematic columns with the drawn column's extracted wire loads
(9.9, 14.5, 15.2 and 16.9 fF on WBL, RBL, FCS1 and FCS2, 2.0 fF of WWL and
2.2 fF of RWL a column). The early-edge sweep ran beside it on four of the
eight cores. Each run folder keeps the netlists that it simulated. Against
the set of 11:19 UTC on the tree of commit 9e6e844, every figure of the
write, halfselect, snm, header and column benches is the same, sample for
sample, because their netlists did not change, and only the pattern figures
moved.

The resistor and capacitor corners change none of these figures. The
write, halfselect, snm and header benches simulate schematics that contain no
resistor or capacitor devices, and the extracted column is a netlist of plain
capacitors that the kit's corner files do not scale. The figures at
ss_cold_rc_low and ff_hot_rc_high are therefore those of ss at 1.08 V and
0 C and ff at 1.32 V and 70 C, which are the sign-off corners ss_cold and
ff_hot.

Every run of the set ran, every expected figure was read, and every figure
met the limit of its row at all twelve crossings. Nothing failed, so nothing
was mended and no crossing became a row or a pending item. Three further
observations:

- The read access meets the 20 ns limit at every crossing: 12.10 ns at
  ss_cold_rc_low, as at the sign-off corner ss_cold, and at most 7.11 ns
  elsewhere (ss_hot). The 12 ns stretch target, which the read wordline's
  8 um stack lets go, is missed at ss_cold_rc_low only. The set on the tree
  of commit 9e6e844, with the 12 um stack, read 11.84 ns there.
- The half-select trip margin (``trip_margin_mv``) has no limit. It is
  smallest at sf_hot, where the least of 40 samples is 81.8 mV, as in the
  earlier set, and stays below 125 mV at the other sf crossings (116.9 mV at
  sf_cold_1v32, 121.6 mV at sf_hot_1v32). The table below gives it beside
  the figures of the two locked half-select rows.
- The hold SNM's mean minus three sigma is lowest at sf_hot, 267.1 mV,
  above both the 200 mV limit and the 250 mV stretch at that crossing.

The other macro benches (march, powerdown, powerdown_early, coverage) were
not run at the crossings.

.. list-table:: Half-select: least of 40 samples at each crossing, mV
   :header-rows: 1

   * - Corner
     - Unselected rows, column_mv (at least 0)
     - Masked columns, row_mv (at least 0)
     - Trip margin, trip_margin_mv (no limit)
   * - ss_hot
     - 1042.0
     - 883.0
     - 148.0
   * - ff_cold
     - 1278.8
     - 1079.3
     - 166.5
   * - ff_hot_1v08
     - 1040.8
     - 877.7
     - 130.2
   * - ss_cold_1v32
     - 1278.7
     - 1084.5
     - 185.9
   * - sf_hot
     - 1037.8
     - 877.2
     - 81.8
   * - sf_cold_1v32
     - 1275.2
     - 1076.9
     - 116.9
   * - sf_hot_1v32
     - 1277.3
     - 1063.0
     - 121.6
   * - fs_hot
     - 1044.4
     - 880.0
     - 194.7
   * - fs_cold_1v32
     - 1281.7
     - 1085.7
     - 234.9
   * - fs_hot_1v32
     - 1283.0
     - 1074.3
     - 237.7
   * - ss_cold_rc_low
     - 1039.0
     - 891.3
     - 146.8
   * - ff_hot_rc_high
     - 1280.2
     - 1067.0
     - 170.3

Worst figures
~~~~~~~~~~~~~

The table gives each limited figure at its worst over the twelve crossings.
For write, halfselect and the header the worst single value counts, and for
the hold SNM the mean minus three sigma of the 40 samples at each corner.
Read access is compared with the 20 ns limit that sign-off sets at ss_cold.

.. list-table:: Worst figure over the crossings
   :header-rows: 1

   * - Figure
     - Worst
     - Corner
     - Limit
     - Status
   * - write.time_ns
     - 12.41
     - ss_cold_rc_low
     - at most 40
     - met
   * - halfselect.column_mv
     - 1038
     - sf_hot
     - at least 0
     - met
   * - halfselect.row_mv
     - 877.2
     - sf_hot
     - at least 0
     - met
   * - snm.hold_mv (mean - 3 sigma)
     - 267.1
     - sf_hot
     - at least 200
     - met
   * - header.errors
     - 0
     - every corner
     - at most 0
     - met
   * - header.rail_good_ns
     - 17.47
     - ss_cold_rc_low
     - at most 30
     - met
   * - column.errors
     - 0
     - every corner
     - at most 0
     - met
   * - pattern.errors
     - 0
     - every corner
     - at most 0
     - met
   * - pattern.access_ns
     - 12.1
     - ss_cold_rc_low
     - at most 20
     - met

Figures by bench
~~~~~~~~~~~~~~~~

Figures whose names end in ``_ns``, ``_mv``, ``_ma`` or ``_ua`` are in that
unit, and the others are as ngspice measures them, in seconds or volts. A
cell of a sample bench gives the least and the greatest value over the 40
samples, and over the rows where a figure is printed once a row.

write
~~~~~

.. list-table:: write, ss_hot to sf_cold_1v32
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_1v08
     - ss_cold_1v32
     - sf_hot
     - sf_cold_1v32
   * - wordline1
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
   * - wordline0
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
   * - open1
     - 6.412e-08 to 6.555e-08
     - 6.153e-08 to 6.165e-08
     - 6.232e-08 to 6.273e-08
     - 6.202e-08 to 6.243e-08
     - 6.213e-08 to 6.243e-08
     - 6.153e-08 to 6.165e-08
   * - open0
     - 6.182e-08 to 6.209e-08
     - 6.149e-08 to 6.16e-08
     - 6.164e-08 to 6.183e-08
     - 6.154e-08 to 6.17e-08
     - 6.183e-08 to 6.224e-08
     - 6.161e-08 to 6.172e-08
   * - final1
     - 1.079 to 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.079 to 1.08
     - 1.32
   * - finalb1
     - 3.729e-06 to 4.474e-06
     - 1.253e-06 to 1.344e-06
     - 2.654e-06 to 2.922e-06
     - 1.635e-06 to 1.848e-06
     - 2.861e-06 to 3.159e-06
     - 1.313e-06 to 1.415e-06
   * - final0
     - 3.786e-06 to 4.342e-06
     - 1.444e-06 to 1.543e-06
     - 3.314e-06 to 3.697e-06
     - 1.585e-06 to 1.72e-06
     - 3.187e-06 to 3.509e-06
     - 1.399e-06 to 1.49e-06
   * - finalb0
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - write1_ns
     - 3.009 to 4.434
     - 0.4217 to 0.5342
     - 1.209 to 1.621
     - 0.9088 to 1.319
     - 1.022 to 1.322
     - 0.4217 to 0.5342
   * - write0_ns
     - 0.7049 to 0.9816
     - 0.3739 to 0.489
     - 0.53 to 0.7196
     - 0.426 to 0.5903
     - 0.7155 to 1.13
     - 0.4917 to 0.6071
   * - time_ns
     - 3.009 to 4.434
     - 0.4217 to 0.5342
     - 1.209 to 1.621
     - 0.9088 to 1.319
     - 1.022 to 1.322
     - 0.4931 to 0.6071

.. list-table:: write, sf_hot_1v32 to ff_hot_rc_high
   :header-rows: 1

   * - Figure
     - sf_hot_1v32
     - fs_hot
     - fs_cold_1v32
     - fs_hot_1v32
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - wordline1
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
     - 4.113e-09
   * - wordline0
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
     - 7.211e-08
   * - open1
     - 6.153e-08
     - 6.483e-08 to 6.663e-08
     - 6.224e-08 to 6.262e-08
     - 6.183e-08 to 6.213e-08
     - 6.873e-08 to 7.352e-08
     - 6.153e-08
   * - open0
     - 6.152e-08 to 6.164e-08
     - 6.169e-08 to 6.182e-08
     - 6.149e-08 to 6.155e-08
     - 6.154e-08 to 6.156e-08
     - 6.208e-08 to 6.269e-08
     - 6.152e-08
   * - final1
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.079
     - 1.32
   * - finalb1
     - 2.012e-06 to 2.159e-06
     - 3.478e-06 to 4.221e-06
     - 1.546e-06 to 1.741e-06
     - 2.354e-06 to 2.629e-06
     - 2.681e-06 to 3.301e-06
     - 1.919e-06 to 2.048e-06
   * - final0
     - 2.239e-06 to 2.383e-06
     - 3.966e-06 to 4.652e-06
     - 1.621e-06 to 1.768e-06
     - 2.552e-06 to 2.771e-06
     - 2.61e-06 to 3.056e-06
     - 2.312e-06 to 2.469e-06
   * - finalb0
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - write1_ns
     - 0.4218 to 0.4219
     - 3.721 to 5.521
     - 1.131 to 1.504
     - 0.7216 to 1.021
     - 7.621 to 12.41
     - 0.4218
   * - write0_ns
     - 0.4073 to 0.5217
     - 0.5804 to 0.7045
     - 0.3817 to 0.4354
     - 0.424 to 0.4444
     - 0.9717 to 1.58
     - 0.4022 to 0.4054
   * - time_ns
     - 0.4218 to 0.5217
     - 3.721 to 5.521
     - 1.131 to 1.504
     - 0.7216 to 1.021
     - 7.621 to 12.41
     - 0.4218

halfselect
~~~~~~~~~~

.. list-table:: halfselect, ss_hot to sf_cold_1v32
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_1v08
     - ss_cold_1v32
     - sf_hot
     - sf_cold_1v32
   * - held
     - 1.042 to 1.06
     - 1.279 to 1.301
     - 1.041 to 1.061
     - 1.279 to 1.3
     - 1.038 to 1.058
     - 1.275 to 1.299
   * - peak2
     - 0.03432 to 0.0392
     - 0.03866 to 0.04128
     - 0.03749 to 0.04119
     - 0.03925 to 0.04225
     - 0.04043 to 0.04398
     - 0.04136 to 0.04394
   * - peak4
     - 0.03487 to 0.03889
     - 0.03897 to 0.0411
     - 0.0377 to 0.04122
     - 0.03944 to 0.04254
     - 0.04049 to 0.04409
     - 0.04172 to 0.04381
   * - peak6
     - 0.0349 to 0.03959
     - 0.03878 to 0.04151
     - 0.03718 to 0.04212
     - 0.03893 to 0.04259
     - 0.03996 to 0.04502
     - 0.04134 to 0.04428
   * - peak8
     - 0.035 to 0.03909
     - 0.03907 to 0.04119
     - 0.03767 to 0.04112
     - 0.03942 to 0.04232
     - 0.04052 to 0.04394
     - 0.04177 to 0.04388
   * - peak10
     - 0.03517 to 0.0394
     - 0.03917 to 0.04114
     - 0.03767 to 0.04094
     - 0.03962 to 0.0423
     - 0.04045 to 0.04383
     - 0.0418 to 0.0437
   * - peak12
     - 0.03563 to 0.03964
     - 0.03928 to 0.04154
     - 0.03771 to 0.04139
     - 0.03947 to 0.04256
     - 0.04044 to 0.0441
     - 0.04182 to 0.04414
   * - peak14
     - 0.03513 to 0.03961
     - 0.03914 to 0.04141
     - 0.03779 to 0.04149
     - 0.03967 to 0.04229
     - 0.04059 to 0.04427
     - 0.04181 to 0.0441
   * - masked0
     - 0.883 to 0.9054
     - 1.079 to 1.095
     - 0.8777 to 0.8968
     - 1.085 to 1.103
     - 0.8772 to 0.8955
     - 1.077 to 1.092
   * - peakm0
     - 0.1747 to 0.1971
     - 0.2278 to 0.2418
     - 0.1834 to 0.2022
     - 0.2183 to 0.2356
     - 0.1844 to 0.2019
     - 0.2298 to 0.2434
   * - masked1
     - 1.057 to 1.058
     - 1.294 to 1.295
     - 1.056 to 1.057
     - 1.295 to 1.296
     - 1.055 to 1.056
     - 1.293 to 1.294
   * - column_mv
     - 1042 to 1043
     - 1279 to 1280
     - 1041 to 1042
     - 1279 to 1280
     - 1038 to 1039
     - 1275 to 1276
   * - row_mv
     - 883 to 905.4
     - 1079 to 1095
     - 877.7 to 896.8
     - 1085 to 1103
     - 877.2 to 895.5
     - 1077 to 1092
   * - trip
     - 0.3349 to 0.3716
     - 0.4011 to 0.4375
     - 0.3238 to 0.3603
     - 0.4128 to 0.4495
     - 0.2757 to 0.3123
     - 0.3531 to 0.3896
   * - trip_margin_mv
     - 148 to 183.3
     - 166.5 to 201
     - 130.2 to 165.4
     - 185.9 to 221
     - 81.81 to 117.4
     - 116.9 to 151.4

.. list-table:: halfselect, sf_hot_1v32 to ff_hot_rc_high
   :header-rows: 1

   * - Figure
     - sf_hot_1v32
     - fs_hot
     - fs_cold_1v32
     - fs_hot_1v32
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - held
     - 1.277 to 1.3
     - 1.044 to 1.062
     - 1.282 to 1.302
     - 1.283 to 1.302
     - 1.039 to 1.058
     - 1.28 to 1.3
   * - peak2
     - 0.05134 to 0.05472
     - 0.03132 to 0.03635
     - 0.03744 to 0.04043
     - 0.04385 to 0.04721
     - 0.02922 to 0.03383
     - 0.04758 to 0.05084
   * - peak4
     - 0.05133 to 0.05464
     - 0.03182 to 0.03591
     - 0.03762 to 0.04067
     - 0.04405 to 0.04724
     - 0.02947 to 0.03332
     - 0.04757 to 0.05074
   * - peak6
     - 0.05108 to 0.05531
     - 0.03197 to 0.03663
     - 0.03712 to 0.04073
     - 0.0435 to 0.04767
     - 0.0299 to 0.03405
     - 0.04737 to 0.05135
   * - peak8
     - 0.05127 to 0.05444
     - 0.03208 to 0.03613
     - 0.03761 to 0.04048
     - 0.0441 to 0.0472
     - 0.03007 to 0.03401
     - 0.04751 to 0.05058
   * - peak10
     - 0.05134 to 0.05406
     - 0.03225 to 0.03657
     - 0.0378 to 0.04041
     - 0.04418 to 0.04707
     - 0.03024 to 0.03408
     - 0.04761 to 0.05028
   * - peak12
     - 0.05142 to 0.05438
     - 0.03264 to 0.03684
     - 0.03768 to 0.04075
     - 0.04411 to 0.04749
     - 0.03041 to 0.03438
     - 0.04775 to 0.05051
   * - peak14
     - 0.05137 to 0.05468
     - 0.03219 to 0.03672
     - 0.03785 to 0.04044
     - 0.0443 to 0.0473
     - 0.03019 to 0.03416
     - 0.04766 to 0.05084
   * - masked0
     - 1.063 to 1.079
     - 0.88 to 0.9054
     - 1.086 to 1.105
     - 1.074 to 1.092
     - 0.8913 to 0.9168
     - 1.067 to 1.083
   * - peakm0
     - 0.2413 to 0.2547
     - 0.1746 to 0.2
     - 0.2168 to 0.2344
     - 0.2284 to 0.2458
     - 0.1632 to 0.1887
     - 0.2392 to 0.2529
   * - masked1
     - 1.293 to 1.294
     - 1.058 to 1.059
     - 1.296
     - 1.296 to 1.297
     - 1.056 to 1.057
     - 1.294 to 1.295
   * - column_mv
     - 1277 to 1278
     - 1044 to 1045
     - 1282
     - 1283 to 1284
     - 1039 to 1040
     - 1280 to 1281
   * - row_mv
     - 1063 to 1079
     - 880 to 905.4
     - 1086 to 1105
     - 1074 to 1092
     - 891.3 to 916.8
     - 1067 to 1083
   * - trip
     - 0.3691 to 0.4048
     - 0.3836 to 0.4195
     - 0.4603 to 0.4977
     - 0.4746 to 0.5095
     - 0.3242 to 0.3594
     - 0.4159 to 0.4506
   * - trip_margin_mv
     - 121.6 to 155.1
     - 194.7 to 229.8
     - 234.9 to 270.7
     - 237.7 to 270
     - 146.8 to 181.1
     - 170.3 to 202.1

snm
~~~

.. list-table:: snm, ss_hot to sf_cold_1v32
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_1v08
     - ss_cold_1v32
     - sf_hot
     - sf_cold_1v32
   * - lobe_low_mv
     - 329.9 to 366.1
     - 395.4 to 432.1
     - 317.9 to 354.4
     - 407.9 to 444.5
     - 269.4 to 306.5
     - 347 to 384.2
   * - lobe_high_mv
     - 406.4 to 463.8
     - 454.1 to 508.7
     - 376 to 429.9
     - 484.1 to 542.3
     - 320.5 to 376.1
     - 398.2 to 454.8
   * - hold_mv
     - 329.9 to 366.1
     - 395.4 to 432.1
     - 317.9 to 354.4
     - 407.9 to 444.5
     - 269.4 to 306.5
     - 347 to 384.2

.. list-table:: snm, sf_hot_1v32 to ff_hot_rc_high
   :header-rows: 1

   * - Figure
     - sf_hot_1v32
     - fs_hot
     - fs_cold_1v32
     - fs_hot_1v32
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - lobe_low_mv
     - 362.5 to 398.3
     - 376.3 to 409.6
     - 455.8 to 491.7
     - 466.4 to 496.3
     - 319.2 to 354.4
     - 409.3 to 442.6
   * - lobe_high_mv
     - 412.9 to 468.6
     - 459.8 to 514.5
     - 538.2 to 594.4
     - 552.1 to 606.9
     - 400 to 457.6
     - 471.6 to 526.3
   * - hold_mv
     - 362.5 to 398.3
     - 376.3 to 409.6
     - 455.8 to 491.7
     - 466.4 to 496.3
     - 319.2 to 354.4
     - 409.3 to 442.6

header
~~~~~~

.. list-table:: header, ss_hot to sf_cold_1v32
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_1v08
     - ss_cold_1v32
     - sf_hot
     - sf_cold_1v32
   * - reset_iso
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - reset_ready
     - 1.792e-08
     - 6.898e-09
     - 5.466e-08
     - 1.111e-08
     - 9.114e-09
     - 7.007e-09
   * - reset_hdr
     - 4.959e-09
     - 2.216e-09
     - 1.768e-08
     - 3.163e-09
     - 3.223e-09
     - 2.311e-09
   * - active_iso
     - 2.877e-08
     - 9.534e-09
     - 2.764e-07
     - 3.46e-09
     - 2.562e-07
     - 1.134e-08
   * - active_ready
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - active_dq
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - isolate_iso
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - isolate_ready
     - 1.792e-08
     - 6.898e-09
     - 5.466e-08
     - 1.111e-08
     - 9.114e-09
     - 7.007e-09
   * - isolate_hdr
     - 5.133e-09
     - 2.233e-09
     - 1.774e-08
     - 3.202e-09
     - 3.334e-09
     - 2.34e-09
   * - off_hdr
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - off_iso
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - down_good
     - 1.109e-07
     - 2.331e-08
     - 1.227e-06
     - 2.212e-08
     - 5.479e-08
     - 2.09e-08
   * - down_row
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - down_col
     - 9.358e-09
     - 7.589e-10
     - 2.252e-07
     - 4e-10
     - 6.713e-09
     - 3.532e-10
   * - down_dq
     - 5.388e-06
     - 1.441e-06
     - 1.953e-05
     - 2.752e-06
     - 2.761e-06
     - 1.603e-06
   * - down_dqb
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - early_iso
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - early_ready
     - 1.792e-08
     - 6.898e-09
     - 5.466e-08
     - 1.111e-08
     - 9.114e-09
     - 7.007e-09
   * - early_hdr
     - 4.965e-09
     - 2.216e-09
     - 1.768e-08
     - 3.163e-09
     - 3.236e-09
     - 2.311e-09
   * - early_good
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - down_in_iso
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - early_in_iso
     - 1.513e-08
     - 2.491e-09
     - 3.49e-07
     - 2.21e-09
     - 8.414e-09
     - 1.672e-09
   * - wake_iso
     - 2.679e-08
     - 9.123e-09
     - 2.742e-07
     - 3.459e-09
     - 2.539e-07
     - 9.211e-09
   * - wake_ready
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - wake_dq
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - pulse_iso
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - pulse_ready
     - 1.792e-08
     - 6.898e-09
     - 5.466e-08
     - 1.111e-08
     - 9.114e-09
     - 7.007e-09
   * - again_good
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - again_iso
     - 2.879e-08
     - 9.334e-09
     - 2.796e-07
     - 3.474e-09
     - 2.598e-07
     - 9.484e-09
   * - again_ready
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - again_hdr
     - 4.959e-09
     - 2.216e-09
     - 1.785e-08
     - 3.163e-09
     - 3.242e-09
     - 2.316e-09
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - early_sleep_q
     - 5.629e-09
     - 9.517e-09
     - 2.365e-08
     - 3.321e-09
     - 3.77e-08
     - 4.629e-09
   * - early_by_sleep
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - off_avg
     - -1.778e-09
     - -1.335e-09
     - -2.764e-08
     - -1.129e-09
     - -1.88e-09
     - -1.2e-09
   * - off_ua
     - 0.001778
     - 0.001335
     - 0.02764
     - 0.001129
     - 0.00188
     - 0.0012
   * - vddp_start
     - 2.012e-06
     - 1.183e-06
     - 3.537e-05
     - 1.137e-06
     - 1.908e-06
     - 1.105e-06
   * - vddp_start_mv
     - 0.002012
     - 0.001183
     - 0.03537
     - 0.001137
     - 0.001908
     - 0.001105
   * - settle_time
     - 9.16e-09
     - 3.328e-09
     - 5.645e-09
     - 4.922e-09
     - 7.218e-09
     - 4.181e-09
   * - settle_ns
     - 9.16
     - 3.328
     - 5.645
     - 4.922
     - 7.218
     - 4.181
   * - rail_good_time
     - 1.318e-08
     - 4.393e-09
     - 7.358e-09
     - 7.132e-09
     - 1.023e-08
     - 6.114e-09
   * - rail_good_ns
     - 13.18
     - 4.393
     - 7.358
     - 7.132
     - 10.23
     - 6.114
   * - inrush_peak
     - -1.516e-09
     - -1.143e-09
     - -2.346e-08
     - -9.053e-10
     - -1.613e-09
     - -9.674e-10
   * - inrush_peak_neg
     - -0.001746
     - -0.005435
     - -0.002436
     - -0.004283
     - -0.002159
     - -0.004828
   * - inrush_ma
     - 1.746
     - 5.435
     - 2.436
     - 4.283
     - 2.159
     - 4.828
   * - step_min
     - 1.066
     - 1.314
     - 1.07
     - 1.312
     - 1.065
     - 1.311
   * - drop_mv
     - 13.75
     - 6.34
     - 10.04
     - 8.152
     - 14.98
     - 8.521
   * - pulse_min
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - glitch_mv
     - 8.889e-06
     - 6.592e-06
     - 1.964e-05
     - 5.785e-06
     - 8.612e-06
     - 4.699e-06
   * - delay_time
     - 3.962e-09
     - 1.455e-09
     - 2.35e-09
     - 2.269e-09
     - 3.409e-09
     - 2.009e-09
   * - delay_ns
     - 3.962
     - 1.455
     - 2.35
     - 2.269
     - 3.409
     - 2.009
   * - row_lead_time
     - 4.119e-09
     - 1.597e-09
     - 2.565e-09
     - 2.45e-09
     - 3.527e-09
     - 2.171e-09
   * - row_lead_ns
     - 4.119
     - 1.597
     - 2.565
     - 2.45
     - 3.527
     - 2.171
   * - row_lag_time
     - 4.936e-09
     - 1.837e-09
     - 3.174e-09
     - 2.766e-09
     - 4.085e-09
     - 2.337e-09
   * - row_lag_ns
     - 4.936
     - 1.837
     - 3.174
     - 2.766
     - 4.085
     - 2.337
   * - row_rise
     - 5.256e-10
     - 2.25e-10
     - 3.505e-10
     - 3.267e-10
     - 5.136e-10
     - 3.238e-10
   * - row_fall
     - 8.337e-10
     - 3.885e-10
     - 6.223e-10
     - 4.911e-10
     - 7.134e-10
     - 4.437e-10
   * - col_fall
     - 7.291e-10
     - 3.093e-10
     - 5.083e-10
     - 4.147e-10
     - 5.867e-10
     - 3.622e-10
   * - col_rise
     - 4.426e-10
     - 1.647e-10
     - 2.769e-10
     - 2.447e-10
     - 4.69e-10
     - 2.5e-10
   * - edge_ns
     - 0.8337
     - 0.3885
     - 0.6223
     - 0.4911
     - 0.7134
     - 0.4437
   * - dq_time
     - 5.915e-10
     - 1.848e-10
     - 2.696e-10
     - 3.399e-10
     - 4.517e-10
     - 2.915e-10
   * - dq_ns
     - 0.5915
     - 0.1848
     - 0.2696
     - 0.3399
     - 0.4517
     - 0.2915

.. list-table:: header, sf_hot_1v32 to ff_hot_rc_high
   :header-rows: 1

   * - Figure
     - sf_hot_1v32
     - fs_hot
     - fs_cold_1v32
     - fs_hot_1v32
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - reset_iso
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - reset_ready
     - 8.361e-09
     - 1.207e-07
     - 1.072e-08
     - 8.317e-08
     - 1.628e-08
     - 5.473e-08
   * - reset_hdr
     - 2.83e-09
     - 2.776e-08
     - 3.084e-09
     - 2.021e-08
     - 4.34e-09
     - 1.726e-08
   * - active_iso
     - 1.949e-07
     - 5.523e-08
     - 3.45e-09
     - 3.997e-08
     - 4.776e-09
     - 2.111e-07
   * - active_ready
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - active_dq
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - isolate_iso
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - isolate_ready
     - 8.361e-09
     - 1.207e-07
     - 1.072e-08
     - 8.317e-08
     - 1.628e-08
     - 5.473e-08
   * - isolate_hdr
     - 2.865e-09
     - 2.786e-08
     - 3.11e-09
     - 2.024e-08
     - 4.542e-09
     - 1.729e-08
   * - off_hdr
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - off_iso
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - down_good
     - 4.552e-08
     - 2.697e-06
     - 3.684e-08
     - 1.943e-06
     - 1.799e-08
     - 1.246e-06
   * - down_row
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - down_col
     - 5.84e-09
     - 2.017e-07
     - 6.461e-10
     - 1.673e-07
     - 5.08e-10
     - 2.329e-07
   * - down_dq
     - 2.007e-06
     - 2.236e-05
     - 2.223e-06
     - 1.765e-05
     - 5.119e-06
     - 2.188e-05
   * - down_dqb
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - early_iso
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - early_ready
     - 8.361e-09
     - 1.207e-07
     - 1.072e-08
     - 8.317e-08
     - 1.628e-08
     - 5.473e-08
   * - early_hdr
     - 2.839e-09
     - 2.777e-08
     - 3.084e-09
     - 2.021e-08
     - 4.342e-09
     - 1.73e-08
   * - early_good
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - down_in_iso
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - early_in_iso
     - 7.689e-09
     - 4.764e-07
     - 3.046e-09
     - 3.711e-07
     - 3.067e-09
     - 3.528e-07
   * - wake_iso
     - 1.929e-07
     - 5.515e-08
     - 3.441e-09
     - 3.988e-08
     - 1.006e-08
     - 2.088e-07
   * - wake_ready
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - wake_dq
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - pulse_iso
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - pulse_ready
     - 8.361e-09
     - 1.207e-07
     - 1.072e-08
     - 8.317e-08
     - 1.628e-08
     - 5.473e-08
   * - again_good
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - again_iso
     - 1.974e-07
     - 5.528e-08
     - 3.44e-09
     - 4.001e-08
     - 4.776e-09
     - 2.152e-07
   * - again_ready
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - again_hdr
     - 2.955e-09
     - 2.776e-08
     - 3.084e-09
     - 2.021e-08
     - 4.34e-09
     - 1.743e-08
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - early_sleep_q
     - 3.853e-08
     - 3.064e-08
     - 9.385e-09
     - 2.107e-08
     - 4.741e-09
     - 1.097e-07
   * - early_by_sleep
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - off_avg
     - -2.133e-09
     - -2.239e-08
     - -1.281e-09
     - -2.995e-08
     - -1.153e-09
     - -4.25e-08
   * - off_ua
     - 0.002133
     - 0.02239
     - 0.001281
     - 0.02995
     - 0.001153
     - 0.0425
   * - vddp_start
     - 2.138e-06
     - 2.533e-05
     - 1.176e-06
     - 3.265e-05
     - 1.167e-06
     - 5.347e-05
   * - vddp_start_mv
     - 0.002138
     - 0.02533
     - 0.001176
     - 0.03265
     - 0.001167
     - 0.05347
   * - settle_time
     - 3.814e-09
     - 7.705e-09
     - 4.131e-09
     - 3.924e-09
     - 1.216e-08
     - 3.198e-09
   * - settle_ns
     - 3.814
     - 7.705
     - 4.131
     - 3.924
     - 12.16
     - 3.198
   * - rail_good_time
     - 5.449e-09
     - 1.086e-08
     - 5.674e-09
     - 5.409e-09
     - 1.747e-08
     - 4.184e-09
   * - rail_good_ns
     - 5.449
     - 10.86
     - 5.674
     - 5.409
     - 17.47
     - 4.184
   * - inrush_peak
     - -1.873e-09
     - -1.93e-08
     - -1.09e-09
     - -2.545e-08
     - -9.215e-10
     - -3.757e-08
   * - inrush_peak_neg
     - -0.004904
     - -0.001824
     - -0.004573
     - -0.004331
     - -0.001364
     - -0.005151
   * - inrush_ma
     - 4.904
     - 1.824
     - 4.573
     - 4.331
     - 1.364
     - 5.151
   * - step_min
     - 1.313
     - 1.07
     - 1.314
     - 1.314
     - 1.058
     - 1.314
   * - drop_mv
     - 7.473
     - 9.728
     - 6.269
     - 5.953
     - 22.35
     - 5.941
   * - pulse_min
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - glitch_mv
     - 8.607e-06
     - 3.167e-05
     - 6.349e-06
     - 1.898e-05
     - 6.725e-06
     - 1.181e-05
   * - delay_time
     - 1.915e-09
     - 2.839e-09
     - 1.701e-09
     - 1.766e-09
     - 5.62e-09
     - 1.492e-09
   * - delay_ns
     - 1.915
     - 2.839
     - 1.701
     - 1.766
     - 5.62
     - 1.492
   * - row_lead_time
     - 2.09e-09
     - 3.175e-09
     - 1.887e-09
     - 1.968e-09
     - 4.918e-09
     - 1.652e-09
   * - row_lead_ns
     - 2.09
     - 3.175
     - 1.887
     - 1.968
     - 4.918
     - 1.652
   * - row_lag_time
     - 2.418e-09
     - 3.974e-09
     - 2.239e-09
     - 2.397e-09
     - 5.663e-09
     - 1.963e-09
   * - row_lag_ns
     - 2.418
     - 3.974
     - 2.239
     - 2.397
     - 5.663
     - 1.963
   * - row_rise
     - 2.705e-10
     - 3.681e-10
     - 2.473e-10
     - 2.235e-10
     - 9.152e-10
     - 2.259e-10
   * - row_fall
     - 4.454e-10
     - 7.717e-10
     - 4.483e-10
     - 4.806e-10
     - 9.531e-10
     - 4.272e-10
   * - col_fall
     - 3.61e-10
     - 6.805e-10
     - 3.764e-10
     - 4e-10
     - 8.221e-10
     - 3.278e-10
   * - col_rise
     - 2.024e-10
     - 3.091e-10
     - 1.785e-10
     - 1.697e-10
     - 8.844e-10
     - 1.541e-10
   * - edge_ns
     - 0.4454
     - 0.7717
     - 0.4483
     - 0.4806
     - 0.9531
     - 0.4272
   * - dq_time
     - 2.21e-10
     - 3.976e-10
     - 2.347e-10
     - 1.92e-10
     - 1.019e-09
     - 1.532e-10
   * - dq_ns
     - 0.221
     - 0.3976
     - 0.2347
     - 0.192
     - 1.019
     - 0.1532

column
~~~~~~

.. list-table:: column, ss_hot to sf_cold_1v32
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_1v08
     - ss_cold_1v32
     - sf_hot
     - sf_cold_1v32
   * - read0_one
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - read15_zero
     - 1.611e-08
     - 2.614e-09
     - 3.465e-07
     - 2.56e-09
     - 8.842e-09
     - 1.914e-09
   * - read0_zero
     - 1.611e-08
     - 2.614e-09
     - 3.465e-07
     - 2.56e-09
     - 8.842e-09
     - 1.914e-09
   * - read15_one
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
     - 1.32
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - delay0
     - 1.936e-09
     - 6.766e-10
     - 1.151e-09
     - 1.091e-09
     - 1.54e-09
     - 8.875e-10
   * - delay15
     - 2.036e-09
     - 6.951e-10
     - 1.197e-09
     - 1.12e-09
     - 1.606e-09
     - 9.147e-10
   * - read_ns
     - 2.036
     - 0.6951
     - 1.197
     - 1.12
     - 1.606
     - 0.9147
   * - read0_ns
     - 1.936
     - 0.6766
     - 1.151
     - 1.091
     - 1.54
     - 0.8875
   * - read15_ns
     - 2.036
     - 0.6951
     - 1.197
     - 1.12
     - 1.606
     - 0.9147

.. list-table:: column, sf_hot_1v32 to ff_hot_rc_high
   :header-rows: 1

   * - Figure
     - sf_hot_1v32
     - fs_hot
     - fs_cold_1v32
     - fs_hot_1v32
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - read0_one
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - read15_zero
     - 8.174e-09
     - 4.833e-07
     - 3.312e-09
     - 3.765e-07
     - 3.541e-09
     - 3.526e-07
   * - read0_zero
     - 8.174e-09
     - 4.833e-07
     - 3.312e-09
     - 3.765e-07
     - 3.541e-09
     - 3.526e-07
   * - read15_one
     - 1.32
     - 1.08
     - 1.32
     - 1.32
     - 1.08
     - 1.32
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - delay0
     - 7.791e-10
     - 1.58e-09
     - 8.8e-10
     - 8.253e-10
     - 2.806e-09
     - 6.378e-10
   * - delay15
     - 8.086e-10
     - 1.66e-09
     - 9.04e-10
     - 8.598e-10
     - 2.909e-09
     - 6.599e-10
   * - read_ns
     - 0.8086
     - 1.66
     - 0.904
     - 0.8598
     - 2.909
     - 0.6599
   * - read0_ns
     - 0.7791
     - 1.58
     - 0.88
     - 0.8253
     - 2.806
     - 0.6378
   * - read15_ns
     - 0.8086
     - 1.66
     - 0.904
     - 0.8598
     - 2.909
     - 0.6599

pattern
~~~~~~~

.. list-table:: pattern, ss_hot to sf_cold_1v32
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_1v08
     - ss_cold_1v32
     - sf_hot
     - sf_cold_1v32
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - access_ns
     - 7.107
     - 2.421
     - 4.201
     - 3.828
     - 6.277
     - 3.399

.. list-table:: pattern, sf_hot_1v32 to ff_hot_rc_high
   :header-rows: 1

   * - Figure
     - sf_hot_1v32
     - fs_hot
     - fs_cold_1v32
     - fs_hot_1v32
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - access_ns
     - 2.795
     - 5.301
     - 2.909
     - 2.686
     - 12.1
     - 2.207

Run time
~~~~~~~~

The whole set took 1,777 s of wall time with ``--cores 6``, beside the
early-edge sweep: two pattern runs at a time on one core each, and the short
benches one after another with ``-j 4``. The runs' CPU time adds up to
6,262 s. The table gives the CPU time of each run, all samples included.

.. list-table:: CPU time (s)
   :header-rows: 1

   * - Corner
     - write
     - halfselect
     - snm
     - header
     - column
     - pattern
   * - ss_hot
     - 50
     - 180
     - 26
     - 6
     - 7
     - 239
   * - ff_cold
     - 48
     - 208
     - 30
     - 7
     - 8
     - 245
   * - ff_hot_1v08
     - 47
     - 182
     - 27
     - 6
     - 8
     - 226
   * - ss_cold_1v32
     - 48
     - 191
     - 28
     - 7
     - 7
     - 258
   * - sf_hot
     - 49
     - 170
     - 23
     - 7
     - 7
     - 248
   * - sf_cold_1v32
     - 50
     - 192
     - 26
     - 7
     - 7
     - 272
   * - sf_hot_1v32
     - 50
     - 163
     - 23
     - 6
     - 7
     - 239
   * - fs_hot
     - 55
     - 199
     - 28
     - 6
     - 7
     - 220
   * - fs_cold_1v32
     - 51
     - 208
     - 29
     - 6
     - 7
     - 250
   * - fs_hot_1v32
     - 49
     - 166
     - 26
     - 6
     - 7
     - 220
   * - ss_cold_rc_low
     - 50
     - 211
     - 24
     - 7
     - 7
     - 291
   * - ff_hot_rc_high
     - 48
     - 180
     - 25
     - 6
     - 7
     - 227
   * - total
     - 595
     - 2249
     - 316
     - 78
     - 89
     - 2935
