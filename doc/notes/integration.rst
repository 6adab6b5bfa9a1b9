Integration settings of the benches
===================================

Symptom
-------

The macro decks used trapezoidal integration with a 1 ns step limit. At
ss_cold the pattern deck gave an access time that moved by 6 % with the
integration settings, and at sf_cold the latch and sense nodes zig-zagged by
20 to 40 mV on alternate time points for more than 15 ns after each edge.

Cause
-----

Trapezoidal integration does not damp the fast poles of the latch and sense
nodes, so it rings there. With the default truncation tolerance (trtol = 7),
gear integration takes steps through the clock edges that are too long, and
its access time is about 3 % above the fine-step figure whatever the step
limit. The step limit itself matters little, because the clock edges, not the
quiet stretches, set the step count.

Runs
----

Each run is the pattern deck of the first landing (schematic column, reads of
0x5555 and 0xAAAA) at ss_cold, run alone with `signoff sim` on one thread.
The reference is gear integration with a 0.1 ns step limit.

==================================  ==============  ===============  =========
Settings                            access_ns       against the      CPU, s
                                                    reference
==================================  ==============  ===============  =========
gear, 0.1 ns (reference)            11.979          0                794
trapezoidal, 1 ns (first landing)   12.62           +5.4 %           195
gear, 0.4 ns                        12.248          +2.2 %           349
gear, 1 ns                          12.339          +3.0 %           272
gear, 2 ns                          12.307          +2.7 %           263
gear, 5 ns                          12.309          +2.8 %           251
gear, 5 ns, trtol = 1               11.952          -0.2 %           469
gear, 5 ns, trtol = 2               11.995          +0.1 %           382
gear, 5 ns, trtol = 3               12.056          +0.6 %           368
gear, 5 ns, trtol = 4               12.080          +0.8 %           326
==================================  ==============  ===============  =========

The cell benches were compared the same way, with their first-landing step of
20 ps (write) and 50 ps (half-select) and the header's 20 ps as reference:

=========================================  ===================  ======
Bench, corner, settings                    Figure               CPU, s
=========================================  ===================  ======
write, ss_cold, 8 samples, trap 20 ps      time_ns 11.487       43
write, gear 20 ps                          11.487               39
write, gear 50 ps                          11.433 (-0.5 %)      18
write, gear 100 ps                         11.333 (-1.3 %)      12
write, gear 200 ps                         11.154 (-2.9 %)      10
halfselect, ff_hot, 6 samples, trap 50 ps  column_mv 1274.8     93
halfselect, gear 20 ps                     1273.3               105
halfselect, gear 100 ps                    1275.2 (+0.15 %)     86
header, sf_cold, trap 20 ps                rail_good_ns 14.789  70
header, gear 200 ps                        14.841 (+0.35 %)     10
header, gear 1 ns                          15.200 (+2.8 %)      5
=========================================  ===================  ======

At 200 ps the header's other timing figures (settle, iso delay, row lead and
lag, clamp edges, latch enable) stayed within 1.3 % of the 20 ps run, and
every state check gave the same result.

Fix
---

- Macro decks: gear integration, trtol = 4, 5 ns step limit. The access time
  is within 0.9 % of the reference, without ringing, for 15 % less CPU time
  than trtol = 2.
- write and halfselect: gear, 100 ps step limit. The half-select bench also
  sweeps the trip points in 5 mV steps in place of 1 mV.
- header: gear, 200 ps step limit.

A longer step limit for the power-down deck
-------------------------------------------

The power-down deck idles for 10 us with the periphery off, and at a 5 ns
step limit that stretch holds about 2,000 of its time points. A longer limit
for that deck alone was tried with `signoff sim signoff/hoiram.toml powerdown`
on the working tree of 2026-12-25 (extracted far column, M6 0.35 um long),
against the 5 ns runs of the clean-clone CI run at commit 22573e9:

==========  ==========  ==============================================  ==========
Corner      Step limit  Figures                                         CPU, s
==========  ==========  ==============================================  ==========
ss_cold     5 ns        wake_ns 58.013, access 18.1115, idd 0.0057905   421
ss_cold     10 ns       wake_ns 58.011, access 18.109, idd 0.0057855    380
ss_cold     20 ns       wake_ns 58.010, access 18.108, idd 0.0057863    334
ff_hot      5 ns        wake_ns 43.857, idd 0.0854673                   348
ff_hot      10 ns       not finished, stopped after 505 s               > 505
ff_hot      20 ns       not finished, stopped after 1,497 s             > 1,497
==========  ==========  ==============================================  ==========

At ss_cold the figures agree within 0.1 % and the longer limit saves up to
a fifth of the CPU time, but at ff_hot the same decks ran longer than the
5 ns one by a factor of more than 1.4 (10 ns) and 4 (20 ns) and were stopped.
Their logs print nothing before the end of the run, so where the time went
was not found. The power-down deck keeps the 5 ns limit of the other macro
decks.

Inputs centred on the clock's falling edge
------------------------------------------

The macro decks changed their inputs from the falling clock edge's midpoint
for 200 ps, so each falling edge made four break points (clock start, input
start, clock end, input end) within 0.3 ns, and after each break point the
integrator restarts with a short step. The inputs now change centred on the
falling edge and share the clock's two break points. Runs with `signoff sim`
on the working tree of 2026-12-25, each alone, against the clean-clone CI
run at commit 490d428 (which ran eight simulations at a time, so its CPU
seconds are not comparable and only time points are):

===================  ===========================  ===========================
Deck, corner         Before (CI run at 490d428)   Inputs centred
===================  ===========================  ===========================
pattern, ss_cold     access 14.876 ns,            access 14.882 ns,
                     3,527 time points            3,367 time points
pattern, tt          access 4.469 ns, 3,292       access 4.472 ns, 3,145
march, tt            power 29.778 uW, errors 0,   power 29.765 uW, errors 0,
                     16,984 time points           16,190 time points
powerdown, ff_hot    wake 43.86 ns, idd 0.08549   wake 43.96 ns, idd 0.08548
                     uA, 5,385 time points        uA, 5,277 time points
===================  ===========================  ===========================

The figures move by 0.2 % or less, and the decks take 2 to 5 % fewer time
points.

A looser error tolerance for the power-down deck
------------------------------------------------

The power-down deck was then run with trtol = 7 in place of 4, with
``signoff sim signoff/hoiram.toml powerdown --corner ff_hot,ss_cold`` on the
tree of commit 5f9d582, against the trtol = 4 runs of the clean-clone CI run
at that commit:

==========  ======  ==============================================================  ===============
Corner      trtol   Figures                                                         Analysis, s
==========  ======  ==============================================================  ===============
ss_cold     4       wake_ns 55.540, access 15.538, idd 0.005749, errors 0           393
ss_cold     7       wake_ns 55.571, access 15.570, idd 0.005631, errors 0           363
ff_hot      4       wake_ns 43.829, access 3.826, idd 0.088552, errors 0            333
ff_hot      7       wake_ns 43.842, access 3.838, idd 0.088519, errors 0            298
==========  ======  ==============================================================  ===============

Wake and access moved by 0.3 % or less and the power-down current by 2 % at
ss_cold, far inside their limits, for 8 to 10 % less analysis time (about 1,100
fewer time points a run). Unlike the longer step limit, the
looser tolerance ran normally at ff_hot. The power-down deck now uses
trtol = 7, and the other macro decks keep 4, because their access and power
figures lie closer to their limits.

A looser error tolerance for the coverage and early-edge decks
--------------------------------------------------------------

The coverage deck and the early wake edge deck were then set to trtol = 7
too, because each judges only an error count. They were run with
``signoff sim signoff/hoiram.toml coverage --corner ff_hot`` and
``signoff sim signoff/hoiram.toml powerdown_early --corner sf_cold``, one at a
time beside other runs on the same machine, on the tree of the 1-kbit version:

===================  ======  ===========================================  ====================
Deck, corner         trtol   Figures                                      Analysis, s
===================  ======  ===========================================  ====================
coverage, ff_hot     4       errors 0, access 2.21 ns                     826 (CI run, fbcabe8)
coverage, ff_hot     7       errors 0, access 2.2147 ns                   546
early edge, sf_cold  4       errors 0, first read 222.4 ns after SLEEP    about 280 (CI run,
                                                                          fbcabe8, 559 for
                                                                          two corners)
early edge, sf_cold  7       errors 0, first read 222.71 ns after SLEEP   204
===================  ======  ===========================================  ====================

The error counts stay at 0 and the other figures, which no row judges, move
by 0.2 % or less. The times of the two settings come from different runs and
machine loads, so the saving is only roughly a third; the CI run of the
1-kbit version gives the figure that counts (README, run time). The early-edge
sweep outside CI keeps trtol = 4, so that its recorded page stays comparable.

The same tolerance for the 1-kbit banks deck
--------------------------------------------

One 1-kbit run costs about as much as four macro runs, so the banks deck was
run at tt with both tolerances, with ``signoff sim signoff/hoiram1k.toml banks
--corner tt`` (trtol = 4, alone on the machine) and ``--corner tt,ss_cold -j
2`` (trtol = 7, beside the ss_cold run), on the tree of the 1-kbit version:

======  ======  ===========  ============  =======  =========  =======  ===========
trtol   errors  access, ns   first read,   t_OH,    power,     wake,    Analysis, s
                             ns            ns       uW         ns
======  ======  ===========  ============  =======  =========  =======  ===========
4       0       5.266        7.547         1.764    37.78      57.566   1,063
7       0       5.344        7.628         1.791    37.68      57.647   896
======  ======  ===========  ============  =======  =========  =======  ===========

The looser tolerance reads access and t_OH 1.5 % longer, wake 0.14 % longer
and power 0.3 % lower, for about a sixth less analysis time (2,145 accepted
time points). The access row's limit is 20 ns at ss_cold, where the deck at
trtol = 7 gave 18.77 ns, so the banks deck runs at trtol = 7 and its access
figures carry about 1.5 % of pessimism against trtol = 4.

A looser relative tolerance for the power-down, early-edge and coverage decks
-----------------------------------------------------------------------------

One whole CI run with the 1-kbit version spent 10,562 CPU seconds at commit
82e226c, over its 10,500 s budget. The three decks whose row figures lie far
inside their limits, or are error counts, were then run with reltol = 2e-3 in
place of the default 1e-3, on top of trtol = 7. Each pair ran side by side
on the tree of 2026-12-26 (extracted far column), the default from
``signoff sim signoff/hoiram.toml BENCH --corner C`` and the looser copy of
the same deck from plain ngspice beside it, read back with
``scripts/macro_measure.py``. Six simulations ran at once on eight cores, so
their seconds are longer than alone, and the time points compare best:

===================  ========  ==========================================  ======  =========
Deck, corner         reltol    Figures                                     Points  Analysis,
                                                                                   s
===================  ========  ==========================================  ======  =========
powerdown, ff_hot    1e-3      errors 0, wake 43.848 ns, idd 0.092028 uA,  4,659   401
                               access 3.845 ns
powerdown, ff_hot    2e-3      errors 0, wake 43.877 ns, idd 0.092039 uA,  4,099   378
                               access 3.874 ns
early edge, sf_cold  1e-3      errors 0, first read 222.71 ns after SLEEP  2,709   361
early edge, sf_cold  2e-3      errors 0, first read 223.15 ns after SLEEP  1,996   277
coverage, ff_hot     1e-3      errors 0, access 2.2147 ns                  8,584   1,013
coverage, ff_hot     2e-3      errors 0, access 2.2748 ns                  6,745   759
===================  ========  ==========================================  ======  =========

The power-down deck at ss_cold, where the wake row is slowest, then ran alone
with reltol = 2e-3: wake 55.49 ns and idd 0.00585 uA, against 55.2 ns and
0.0058 uA in the CI run at commit 82e226c, in 4,233 time points and 290 s.

The error counts stay at 0, wake and the power-down current move by 0.07 % or
less in each pair, and the access times, which no row takes from these decks, read up to
3.4 % longer. The three decks now run at reltol = 2e-3 as well as trtol = 7.
The pattern and march decks keep the default, because the read access row
and the active power row take their figures from them, and the banks deck
keeps it too, because its access figure already carries the 1.5 % of
trtol = 7.

The model's short read without its idle edge, and shorter macro decks
---------------------------------------------------------------------

Two further cuts came with the looser tolerance, both in
``scripts/benches.py``:

- The model's short read (``benches/model_read.sp``) used to start from reset,
  spend one idle edge reaching ACTIVE and then read twice. It now starts ACTIVE
  from initial conditions on the sequencer's flip-flops, the header's latches,
  the clamps and VDDP, and its first edge, at 50 ns after a whole low phase,
  already reads; the deck stops at 210 ns in place of 320 ns. The periphery
  deck of the model bench follows the same stimulus.
- The march, pattern, powerdown, powerdown_early and coverage decks, and the
  short read, end 10 ns after the latch of their last read closes, 40 ns
  sooner than before. The banks decks are unchanged, because the banks bench's
  power window ends at the deck's stop.

The model bench at ss_cold, before and after, from ``signoff sim
signoff/hoiram.toml model --corner ss_cold`` on the tree of 2026-12-26:

=============================  =================  =============
Figure                         Reset, idle edge   Starts ACTIVE
=============================  =================  =============
t_wordline, ns                 8.068              8.148
model access, ns               10.889             10.969
transistor access, short read  11.758             11.723
error, % (at most 15)          7.39               6.44
macro deck, ngspice elapsed    85 s               61 s
periphery deck, elapsed        15.7 s             10.3 s
=============================  =================  =============

The wordline comes 0.08 ns later and the transistor read 0.04 ns sooner when
the read follows initial conditions rather than an idle edge, so the error
falls by about a percentage point; both figures stay far inside their limits.
With the shorter ends, the pattern deck at ff_hot gave errors 0 and access
2.2141 ns and the powerdown_early deck at ff_hot errors 0 and wake 212.15 ns,
as before. The clean-clone CI run at commit dcd91f9, with all three cuts,
spent 10,099 CPU seconds in all, inside the 10,500 s budget; its model bench's
decks took 239 s over the five corners against 387 s in the run at commit
82e226c.

One include and a PULSE clock for the macro decks
-------------------------------------------------

The macro decks (march, pattern, powerdown, powerdown_early, coverage and the
model's short read) now read one include written by ``scripts/benches.py``,
``benches/hoiram_macro.sp``, with the macro, VDD, the pins through 1 kOhm and
the output loads, as the 1-kbit decks read ``benches/hoiram1k_macro.sp``.
Each deck keeps its own stored pattern, because the decks start from
different words. CLK was a piecewise-linear source and is now PULSE sources:
one free-running PULSE where the clock runs to the end, and in the powerdown
deck a PULSE of four periods in series with a free one that starts after the
10 us sleep. The edges are where they were: the rise starts 100 ps before the
edge, lasts 200 ps, and the clock is high for 50 ns at half swing. The model
bench and the early-edge sweep write the include out in place before they
edit the deck's lines.

The same netlist (M2 at 0.45 um, working tree of 2026-12-26) under the old
and the new deck, from ``signoff sim signoff/hoiram.toml BENCH --corner
ss_cold``, the old deck restored from commit d33107e for its run:

==================  ================================================  ======  =========
Deck, ss_cold       Figures                                           Points  Analysis,
                                                                              s
==================  ================================================  ======  =========
pattern, PWL        errors 0, access 11.8254 ns                       4,542   276
pattern, PULSE      errors 0, access 11.8254 ns                       4,536   279
powerdown, PWL      errors 0, wake 55.482 ns, idd 0.0057195 uA,       4,786   235
                    first read 15.481 ns
powerdown, PULSE    errors 0, wake 55.480 ns, idd 0.0057255 uA,       4,703   226
                    first read 15.479 ns
==================  ================================================  ======  =========

The figures move by 0.1 % or less, inside the run-to-run spread of the
integration settings. The other decks, and every corner, ran with the new
decks in the clean-clone CI run named in the README.
