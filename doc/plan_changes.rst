Changes to the plan
===================

The macro follows the Hoiram architecture as reviewed, with the changes below.
Each was made after that review, and the changed plan was reviewed again
(findings C1 to C7 of the design review).

Third clock edge
----------------

The control block derives three clocks from CLK: ``clk_early`` (buffered),
``clk_mid`` (``clk_early`` delayed by about d/2) and ``clk_late`` (delayed by d).

=====================  ======================================  ===================================
Signal                 Window                                  Condition
=====================  ======================================  ===================================
latches transparent    ``clk_early`` and ``clk_late`` low       every cycle
precharge off          ``clk_early`` or ``clk_late`` high       every cycle
FCS1 cut               ``clk_early`` or ``clk_late`` high       write, byte enabled, data 1
WBL driven             ``clk_early`` or ``clk_late`` high       write, byte enabled
FCS2 cut               ``clk_early`` high                       write, byte enabled, data 0
FCS2 cut               ``clk_early`` or ``clk_late`` high       read, every column
wordline               ``clk_late`` and ``clk_mid`` high        access to the addressed row
output latch open      ``clk_early`` high                       read
=====================  ======================================  ===================================

A write is a cycle that samples EN = 1, WE = 1, SLEEP = 0 and rail-good = 1,
and a read the same with WE = 0. BE and DIN are ignored in reads.

The wordline therefore rises d after the clock edge and falls d/2 after the
falling edge, so the FCS2 of a write-0 column is restored d/2 before its
wordline falls, and the other column lines are restored d/2 after it.

Sequencer leaves isolation only on a good rail
----------------------------------------------

The sequencer samples the rail-good output of the header block beside SLEEP.
It leaves ISOLATE or OFF for ACTIVE only when the edge samples SLEEP = 0 and
rail-good = 1. Otherwise iso stays 1 and READY stays 0, with the header on
(the header gate is OFF AND SLEEP, as before). The detector is enabled only
while the header is on, and reads 0 while disabled. It latches: once rail-good
is set, it stays set and the comparator draws no current until the header turns
off, so it does not follow a later droop of VDDP. The sequencer and the
header gate take the SLEEP and CLK pins directly, on VDD. The latched SLEEP of
the control block, on VDDP, only idles the access.

One edge completes power-down
-----------------------------

ACTIVE moves to ISOLATE on a rising edge that samples SLEEP = 1. ISOLATE moves
to OFF on the falling edge of the same cycle, so one sampled SLEEP = 1 turns the
header off and the clock may stop after that cycle. ISOLATE still returns to
ACTIVE on a rising edge that samples SLEEP = 0 (and rail-good = 1). Reset
enters ISOLATE, and stays there until such an edge. The sleep request is a
flag registered from the SLEEP pin at every rising edge, so the falling edge
never samples the pin. The clock must complete the sleep cycle and stop low.

DOUT held through power-down
----------------------------

The output latch and driver run from the always-on VDD. The latch enable is
formed on VDD and forced closed while iso is 1, so DOUT holds the last word
read through power-down and wake, and never floats.

Power-down keeps the array
--------------------------

The powerdown bench prints ``errors``, the wrong bits over all 16 words read
after wake, with a project row of maximum 0 at every corner.
