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

Inputs isolated while the rail is not good
------------------------------------------

With the header off, the enables of the VDDP input latches sit near 0 V, so a
high pin reached VDDP through the latch's input PMOS and its feedback PMOS.
Every pin that enters the gated periphery now passes first through a NOR gate
on VDD, whose second input is ``in_iso``:

========================  ==========================  ===============
Pins                      Gate, on VDD                Placed in
========================  ==========================  ===============
EN, WE, BE[1:0], SLEEP    ``NOR(pin, in_iso)``        hoiram_control
A[3:0]                    ``NOR(pin, in_iso)``        hoiram_rowdec
DIN[k]                    ``NOR(pin, in_iso)``        hoiram_column
========================  ==========================  ===============

The pin sees only the two gates of its NOR. While ``in_iso`` is 1 the NOR
drives 0 into the VDDP latch, so no latch input sits above the collapsed
rail. The latches store the inverted pin, and the next stage takes the other
latch output, so the logic is unchanged. An isolated input reads as a 1 on
every pin, so the control block sees SLEEP = 1 and starts no access.

``in_iso`` is formed in the header block from rail-good, on VDD:
``in_iso = NOT rail_good``, buffered to drive 25 NOR inputs and the wire across
the macro. Rail-good is cleared while the header is off and rises within
30 ns of SLEEP falling (project row header_rail_good), so the inputs are
released inside t_WS = 40 ns. They are not released on iso, because iso falls
only after the edge that samples SLEEP = 0, and the input latches close on that
same edge, which would turn the first access after wake into an idle cycle.

The control block latched rail-good directly before this change. It now
latches ``in_ok``, which is ``NOT in_iso`` taken at the far end of the
``in_iso`` line through three inverters, so an edge that sees rail-good in
the control block also sees every input released for at least those stages'
delay. An edge that comes earlier stays idle, as before. As built after the
review of this change (finding D2 of the design review), ``in_ok`` comes
from a replica of the isolation NOR with its pin at 0 V, followed by four
inverters 0.3 um long and two buffers, and the sequencer samples it too.

CLK and RST_N need no gate, because CLK enters the periphery only at the gate
of the clock buffer and RST_N reaches only the sequencer on VDD.

Power-down current and the pins
-------------------------------

``powerdown.idd_ua`` is the mean current of VDD plus every input source over
a window late in the power-down, after the rail has decayed. The power-down
holds every input high for the first half and low for the second, in one
deck, and idd_ua is the larger of the two windows' currents. The word held on
DOUT through power-down has ones in it, so a held 1 that decays is counted.

Wake from a discharged rail
---------------------------

The early-edge bench starts in OFF with VDDP and every periphery node at 0 V,
the pattern stored in the array and DOUT, and the clock running. SLEEP falls
10 ns before an idle edge, the first access comes one cycle later, and every
word is read. It prints its errors (project row, 0 at every corner it runs)
and its wake time.

The bank block of the 1-kbit version in three parts
---------------------------------------------------

The plan has one always-on bank block, hoiram1k_banks. It is built as three
parts, each synthesised to kit cells and netlisted on its own, and
rtl/hoiram1k_banks.sv only wires them together: hoiram1k_bank_ctrl (bank
enables, the four dlclkp_4 clock gates with the parked flags, and the
read-bank register), hoiram1k_bank_iso (one bank's input isolation, one
instance a bank) and hoiram1k_dout_mux (the multiplexer). One netlist of 222
ports simulated as a dead block, because ngspice connects no more than 100
ports of a subcircuit (doc/notes/bank_block_ports.rst). The function, the
pins and the cells of the plan are unchanged; synthesis can no longer share
logic across the parts (66 cells of control, 22 of isolation a bank and 52 of
multiplexer, its four select buffers included).

Each read-bank select line drives its sixteen a22oi_2 inputs through a buf_8,
which the plan did not have: straight from the register the select rose after
the bank's data at ss_cold (the comment beside the buffers gives the run).
Neither change was given to a reviewer, because both keep the plan's
function, pins, timing rules and cells.
