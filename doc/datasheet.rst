Hoiram datasheet
================

Hoiram is a 256-bit static RAM hard macro on SKY130, organised as 16 words of
16 bits, for the packet buffer of a duty-cycled sensor-node radio. It runs
from one supply of 1.08 to 1.32 V at 0 to 70 C. The array uses the
single-ended 8T cell with dynamic feedback control: in a write, the column
lines FCS1 and FCS2 cut the feedback of the written column's cells, so one
NMOS pass device writes each cell, and a separate read port reads the cell
without touching its stored node. Reads and writes are synchronous to the
rising edge of CLK, one access a cycle.

A pfet_01v8 header switches the periphery off in power-down, while the array
keeps its data on the always-on supply VDD. A small state machine on VDD, the
sequencer, isolates the periphery before the header turns off and releases it
once the gated rail is good again. DOUT holds the last word read through
power-down and wake.

Pins
----

Every input drives only gates on VDD, and while the periphery is isolated
those gates are blocked, so a pin can't power the gated rail. Outputs are
driven from VDD.

============= ========= ====== =============================================== =====================
Pin           Direction Domain Function                                        In power-down
============= ========= ====== =============================================== =====================
CLK           in        VDD    Rising edge starts an access. The high phase    Must stop low
                               is the access, the low phase restores the lines
EN            in        VDD    1 makes the cycle an access, 0 an idle cycle    Ignored
WE            in        VDD    1 writes, 0 reads                               Ignored
A[3:0]        in        VDD    Word address                                    Ignored
BE[1:0]       in        VDD    Byte write enables, BE[0] for DIN[7:0]; a       Ignored
                               masked byte keeps its data
DIN[15:0]     in        VDD    Write data                                      Ignored
DOUT[15:0]    out       VDD    Read data, equal to the stored bits             Holds the last word
                                                                               read
SLEEP         in        VDD    1 requests power-down, sampled on the rising    Held at 1
                               edge. Its falling edge turns the header on at
                               once
RST_N         in        VDD    Asynchronous reset of the sequencer, active low Held at 1
READY         out       VDD    1 while the periphery is powered and released   0
IN_OK         out       VDD    Input release: 1 once the gated rail is good    0
                               and the inputs are let through, without regard
                               to the clock. For the 1-kbit version's bank
                               block; may be left open
VDD, VSS      supply           Always-on supply and ground
============= ========= ====== =============================================== =====================

Operating conditions
--------------------

============================================ ==================================
Supply VDD                                   1.08 to 1.32 V
Temperature                                  0 to 70 C
Clock                                        10 MHz, 50 ns high and 50 ns low
Input drive in the benches                   1 kOhm source, 200 ps edges
Output load in the benches                   20 fF on every DOUT bit and READY
============================================ ==================================

The clock's high time must be at least 45 ns, because a cell is specified to
write within a 40 ns wordline pulse. A half-selected cell floats one node for
the high time, so the high time must not be longer than 50 ns, the value at
which every bench ran. Longer high times were not run.

Operation
---------

Read and write
~~~~~~~~~~~~~~

You present EN, WE, A, BE and DIN during the low phase of CLK, and they are
sampled on the rising edge. A read drives DOUT with the addressed word t_ACC
after the edge. DOUT keeps the old word for at least t_OH after the edge and
may dip toward 0 between t_OH and t_ACC, because the output latch follows the
sense stage while it is open. Writes and idle cycles leave DOUT unchanged.
A write stores the enabled bytes of DIN in the addressed word, and a masked
byte keeps its data.

::

              |<---- t_CL ---->|<------------ t_CH ------------>|
   CLK        ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
   EN, WE,    ==X=========== valid ==========================X=========
   A, BE, DIN   |<--- t_IS --->|<------------ t_IH ------------>|
   DOUT       ====== previous word ====|.. dip ..|== new word ==========
                               |<-t_OH->|
                               |<------ t_ACC ------>|

In the benches every input changes at the falling edge of CLK, so the setup
time that was verified is the low phase (t_IS = t_CL) and the hold time is the
high phase (t_IH = t_CH). Shorter setup and hold times were not
characterised.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

To power down, you raise SLEEP before a rising edge, as for any input, with
EN at either level. That edge isolates the periphery (READY falls) and starts
no access, and the header turns off at the following falling edge. CLK must
complete that cycle and then stop low. While SLEEP is 1 the array keeps its
data, DOUT holds its word and every input is ignored.

To wake up, you lower SLEEP while CLK is low. The header turns on at once,
without a clock. The first rising edge that comes at least t_WS after SLEEP
falls releases the periphery, and its access proceeds. An edge that comes too
early, while the gated rail is not yet good, is an idle cycle, and the
periphery is released by a later edge. RST_N low puts the sequencer in its
isolated state, from which the first edge with SLEEP at 0 and a good rail
releases the periphery.

::

   SLEEP ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________
   CLK   _/‾‾\__/‾‾\________ stopped low _______________/‾‾‾‾\____/‾‾
   READY ‾‾‾‾‾‾‾‾‾\_________________________________________/‾‾‾‾‾‾‾‾
   VDDP  ‾‾‾‾‾‾‾‾‾‾‾\ (decays) ...                /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                    |                          |<- t_WS ->|
                    header off                 header on   first access

Timing
------

The figures come from the clean-clone run named under Electrical
characteristics. Read access and output hold are the worst of the five
corners.

========= ================================================ ========= ========= =====================================
Symbol    Parameter                                         Min       Max       Source
========= ================================================ ========= ========= =====================================
t_CYC     Clock period                                      100 ns              every macro bench ran at 10 MHz
t_CH      Clock high time                                   45 ns     50 ns     write pulse; benches at 50 ns
t_CL      Clock low time                                    50 ns               benches
t_IS      Setup of EN, WE, A, BE, DIN, SLEEP to CLK rise    t_CL                inputs change at the falling edge
t_IH      Hold of the same inputs after CLK rise            t_CH                inputs change at the falling edge
t_ACC     CLK rise to DOUT valid                                      13.14 ns  pattern bench, sf_cold
t_OH      DOUT held after the next read's CLK rise          0.79 ns             model bench, ff_hot
t_WS      SLEEP fall to the first access edge, CLK low      40 ns               powerdown benches
t_WAKE    SLEEP fall to the first read's DOUT valid                   55.9 ns   powerdown bench, ss_cold
========= ================================================ ========= ========= =====================================

The sequencer's own timing was found with the kit's standard-cell Liberty,
whose slowest corner is at 1.28 V. At that corner and the fastest one, with a
5 % derate, the flow constrains SLEEP to 10 ns of setup and 5 ns of hold at
the sequencer, RST_N to 10 ns of recovery and 5 ns of removal, and READY to be
valid within 10 ns of the CLK rise (7.02 ns at the slow corner), and every
path meets its constraint (worst setup slack 2.117 ns, worst hold slack
0.200 ns). At 1.08 V the sequencer's timing
is shown by the powerdown benches on transistors, not by the Liberty.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone run of ``.ci/run`` named in the
README (commit 271ba6d, 2026-12-26). "Macro" means the whole macro on
transistors with the drawn column extracted from its layout, the other
fifteen columns as schematics with the extracted wire loads, and the
periphery as schematics. "Cell" means the bitcell's schematic with mismatch,
40 samples, and the figure is the worst sample (the hold SNM is the mean less
three sigma, the worse of 0 and 70 C). "Model" means the error model from
block simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_cold
     - Source
   * - Checkerboard march and its inverse, errors
     - 0
     - 0
     - 
     - 
     - 
     - 
     - macro
   * - Pattern, errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - macro
   * - Read access, ns
     - 20 at ss_cold
     - 4.10
     - 12.10
     - 2.21
     - 6.97
     - 13.14
     - macro
   * - Write time, worst of 40 samples, ns
     - 40
     - 
     - 12.41
     - 0.42
     - 16.42
     - 
     - cell
   * - Half-select, unselected rows, least of 40, mV
     - above 0
     - 
     - 1039.0
     - 1280.2
     - 
     - 
     - cell
   * - Half-select, masked columns, least of 40, mV
     - above 0
     - 
     - 891.3
     - 1067.0
     - 
     - 
     - cell
   * - Hold SNM at 1.08 V, mean less 3 sigma, mV
     - 200
     - 309.0
     - 317.1
     - 301.3
     - 361.9
     - 255.8
     - cell
   * - Wake after 10 us power-down, ns
     - 100
     - 46.4
     - 55.9
     - 43.9
     - 50.4
     - 54.9
     - macro
   * - Power-down errors, array and held DOUT
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - macro
   * - Power-down current, pins high, uA
     - 3 at ff_hot
     - 0.0117
     - 0.0057
     - 0.0879
     - 0.0091
     - 0.0061
     - macro
   * - Power-down current, pins low, uA
     - 3 at ff_hot
     - 0.0072
     - 0.0032
     - 0.0602
     - 0.0055
     - 0.0034
     - macro
   * - Active power, reads and writes at 10 MHz, uW
     - 30 at tt
     - 28.02
     - 
     - 
     - 
     - 
     - macro
   * - Early wake from VDDP at 0 V, errors
     - 0
     - 
     - 
     - 0
     - 
     - 0
     - macro
   * - Lone 0, address in data, masked write, errors
     - 0
     - 
     - 
     - 0
     - 
     - 
     - macro
   * - Header and sequencer states, errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - header schematic
   * - Rail-good after SLEEP falls, from 0 V, ns
     - 30
     - 7.28
     - 17.47
     - 4.18
     - 13.15
     - 15.09
     - header schematic
   * - Column alone, errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
   * - Column alone, read wordline to DOUT, ns
     - 
     - 1.18
     - 2.91
     - 0.66
     - 2.03
     - 2.63
     - extracted column
   * - Model read access, ns
     - 
     - 3.86
     - 10.95
     - 2.11
     - 6.40
     - 12.08
     - model
   * - Short read on transistors, ns
     - 
     - 4.07
     - 12.02
     - 2.19
     - 6.92
     - 12.95
     - macro
   * - Model against transistors, %
     - 15
     - 5.1
     - 8.9
     - 4.0
     - 7.5
     - 6.7
     - model
   * - Output hold t_OH, ns
     - 
     - 1.39
     - 3.71
     - 0.79
     - 2.30
     - 3.59
     - macro

Active power is that of the row decoder's schematic. With the drawn row
decoder's extraction, the march at tt gives 30.03 uW, over the 30 uW limit,
and the row is open.

Hoiram's power-down current is that of a 10 us sleep. The powerdown bench
turns the header off at 0.45 us and takes the current over the 2 us before
the middle of the sleep with every pin high (3.45 to 5.45 us) and over the
last 2 us before SLEEP falls with the pins low (8.45 to 10.45 us). At ff_hot
VDDP is still falling through both windows, from 1.00 V at 3.45 us to 0.81 V
at 10.45 us in the run named above, so a longer sleep settles at a different
current; at tt and ss_cold VDDP stays within 30 mV of VDD over the sleep.
The 1-kbit version's banks_sleep bench takes its figure with the gated rails
settled instead: 0.178 uA at ff_hot for four banks and the bank block, every
bank asleep for 400 us from rails at 0 V, the rails at 511 mV (see the
1-kbit section below).

Curves
------

Read access against supply at each corner, from the error model's block
simulations. The access blocks ran with ``signoff sim model/sweep.toml
model_blocks`` at each corner and supply on the tree of commit fbcabe8 on
2026-12-25 (19:12 to 19:15 UTC). The read access row itself is the pattern
bench's, on transistors, in the table above.

.. image:: datasheet_access_vdd.png

Bit-failure probability against supply from ``make model-sweep``, run on
2026-12-25 from 17:20 to 18:05 UTC on the tree of commit c60fe24, whose bitcell
and column are those of fbcabe8. The four margins
of each point (hold SNM, write time against the 40 ns pulse, and both
half-select differences) come from 40 samples, each is taken as Gaussian, and
a bit fails if any margin is negative. Probabilities far below 1e-3 are
Gaussian extrapolations, and only their order of size means anything. Inside
the specified supply range the highest bit-failure probability is 4.0e-82
(fs_cold, 1.08 V). Below it, at 1.00 V and fs_cold, write 1 fails in 3.8 % of
the bits.

.. image:: datasheet_failure_vdd.png

The hold butterfly of the worst sample at the worst corner (sf_cold, 0 C,
1.08 V), from the snm runs of the clean-clone CI run at commit fbcabe8 (the
bitcell's netlist has not changed since; the plot was not drawn again from
the run named above):

.. image:: datasheet_butterfly.png

The wake-up at sf_cold from the powerdown run of the clean-clone CI run at
commit fbcabe8: SLEEP falls after 10 us of power-down, the header restores
VDDP, and the first read's DOUT follows 40 ns later. The powerdown deck has
since gained the in_ok pin and runs at reltol = 2e-3, and the wake figure at
sf_cold is 54.4 ns in the run named above; the plot was not drawn again from
that run:

.. image:: datasheet_wake.png

Two of the macro's analog blocks are drawn:

=============  ==================  ================  =============================================
Block          Size, um            Area, um2         Simulated in the macro benches as
=============  ==================  ================  =============================================
Column         7.8 by 72.02        564.7             its extraction (column 15), its schematic
                                                     with extracted wire loads (columns 0 to 14)
Row decoder    28.0 by 59.3        1,667.5           its schematic (with its extraction, active
                                                     power misses its limit)
=============  ==================  ================  =============================================

The areas are the sign-off's area figures. The drawn column, from its GDS:

.. image:: hoiram_column_layout.png

The drawn row decoder, sixteen slices of 24.2 by 2.5 um above its foot of
address latches and predecoders:

.. image:: hoiram_rowdec_layout.png

The plots are drawn by ``scripts/datasheet_plots.py`` (``make
datasheet-plots``) from the sweep table and from the sign-off folders of the
CI run at commit fbcabe8, and the layouts by ``scripts/layout_png.py``.

The 1-kbit version, hoiram1k
----------------------------

hoiram1k holds 1,024 bits as 64 words of 16 bits in four banks. Each bank is
a whole Hoiram macro with its own header, sequencer and clamps, so a bank that
is not needed is powered down with its own SLEEP pin while the others work.
The banks share CLK, EN, WE, A[3:0], BE, DIN and RST_N, and A[5:4] picks the
bank. The bank block, always on, sits between the pins and the banks; it is
three parts synthesised to sky130_fd_sc_hd cells and simulated as their
transistors: the bank control (bank enables, four sky130_fd_sc_hd__dlclkp_4
clock gates with their parked flags, and the read-bank register), one input
isolation a bank, and the DOUT multiplexer (two a22oi_2 into a nand2_2 a
bit). Supply and operating conditions are those of Hoiram.

============= ========= ====== ===============================================
Pin           Direction Domain Function
============= ========= ====== ===============================================
CLK           in        VDD    As for Hoiram, shared by the four banks; a bank
                               gets an edge only when it is accessed, samples
                               a sleep request or wakes
EN, WE        in        VDD    As for Hoiram; EN reaches only the addressed
                               bank
A[5:0]        in        VDD    A[5:4] picks the bank, A[3:0] the word in it
BE[1:0]       in        VDD    Byte write enables, as for Hoiram
DIN[15:0]     in        VDD    Write data; an idle bank sees 0
DOUT[15:0]    out       VDD    The word of the last read, from whichever bank
                               it came; held while every bank sleeps
SLEEP[3:0]    in        VDD    One power-down request a bank, with the setup
                               and hold of every other input
RST_N         in        VDD    Asynchronous reset of every sequencer, the
                               read-bank register and the parked flags
READY[3:0]    out       VDD    One a bank, as for Hoiram
VDD, VSS      supply           Always on, shared by the banks
============= ========= ====== ===============================================

What an access does:

============================================= =================================================
Case                                          Result
============================================= =================================================
Read of an awake bank                         DOUT takes the word t_ACC after the edge. Between
                                              t_OH and t_ACC DOUT may show the bank's last word
Write to an awake bank                        Stored. DOUT is unchanged
Read of a sleeping bank                       No access. DOUT keeps the last word read
Write to a sleeping bank                      Ignored. The bank keeps its data
Access in the cycle that samples SLEEP[b] = 1 Dropped, as in Hoiram
Access on an early edge, before the bank's    Idle. DOUT keeps the last word read
rail is good
RST_N low                                     Every sequencer to ISOLATE, the read-bank
                                              register to bank 0 and every parked flag to 0
============================================= =================================================

SLEEP[b] timing. SLEEP[b] falls in the low phase of CLK, at least t_WS before
the rising edge of the bank's first access; the bank's header turns on at
once, and that edge reads or writes the bank while the other banks go on
working. A fall in the high phase is allowed, but the bank's clock gate opens
only in the next low phase, so the wake then takes up to one clock period
longer. After RST_N rises, the first access of a bank that was asleep also
comes at least t_WS later. SLEEP[b] rises with the setup and hold of any
other input; the edge that samples it drops its access and isolates the bank,
and the bank's clock then stops low.

Timing of the 1-kbit version, from the CI run named under Electrical
characteristics (banks bench, tt, ss_cold and ff_hot; access is from the CLK
pin's rise to the last DOUT bit at half swing):

========= ================================================ ========= ========= =====================================
Symbol    Parameter                                        Min       Max       Source
========= ================================================ ========= ========= =====================================
t_CYC     Clock period, high and low times, input setup    as Hoiram           banks bench at 10 MHz, inputs
          and hold                                                             changing at the falling edge
t_ACC     CLK rise to DOUT valid, every read but the first           17.40 ns  banks bench, ss_cold
          after a wake
t_ACC1    CLK rise to DOUT valid, first read after a wake            21.25 ns  banks bench, ss_cold
t_OH      DOUT held after a read's CLK rise                1.00 ns             banks bench, ff_hot
t_WS      SLEEP[b] fall to the bank's first access edge,   t_CL                banks bench: SLEEP[3] and SLEEP[1]
          CLK low                                                              fall at a falling edge
t_WAKE    SLEEP[b] fall to the first read's DOUT valid,              71.3 ns   banks bench, ss_cold
          the bank's rail from 0 V, the others working
========= ================================================ ========= ========= =====================================

t_OH of the 1-kbit version is shorter than Hoiram's when a read changes the
bank: the read-bank register moves at the edge and the multiplexer switches
to the new bank's output, which may still show that bank's last word until
its own read completes.

Electrical characteristics of the 1-kbit version, same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Function: writes, reads, sleep and wake of banks, errors
     - 0
     - 0
     - 0
     - 0
     - banks
   * - Read access, every read but the first after a wake, ns
     - 20 at ss_cold (stretch 12)
     - 5.34
     - 17.40
     - 2.83
     - banks
   * - First read after a wake, CLK rise to DOUT valid, ns
     - inside wake
     - 7.63
     - 21.25
     - 4.46
     - banks
   * - Wake of a bank, rail from 0 V, others working, ns
     - 100
     - 57.7
     - 71.3
     - 54.5
     - banks
   * - Output hold t_OH, ns
     - 
     - 1.93
     - 7.28
     - 1.00
     - banks
   * - Active power, writes and reads alternating at 10 MHz, every bank awake, uW
     - reported
     - 36.11
     - 28.19
     - 56.43
     - banks
   * - Power-down current, every bank asleep, rails settled, pins high, uA
     - 3 at ff_hot
     - 
     - 
     - 0.178
     - banks_sleep
   * - Power-down current, every bank asleep, rails settled, pins low, uA
     - 3 at ff_hot
     - 
     - 
     - 0.178
     - banks_sleep
   * - Gated rails after 400 us of power-down, mV
     - 
     - 
     - 
     - 511
     - banks_sleep

The banks bench runs the whole 1-kbit macro on transistors, about 14 cycles
at 10 MHz with VDD through 5 Ohm: a different word written into banks 0, 1 and
2 at word 9 and read back in another order; bank 3 asleep from the start with
its rail at 0 V and a stored word, woken by SLEEP[3] falling at the falling
edge of another bank's read and read at the next edge; bank 1 put to sleep
while the others work, written and read while asleep (the write is ignored,
the read leaves DOUT on the last word), woken and read back; then four cycles
of alternating writes and reads with every bank awake, over which the active
power is taken at tt. The banks_sleep bench holds every bank asleep with the
clock stopped for 400 us from rails at 0 V, every pin high for the first half
and low for the second, and takes the current of VDD and every input source
over the last 20 us of each half, once the rails have settled.

Stability and start-up
----------------------

No block of the macro contains a feedback amplifier or a bias circuit. The
blocks with positive feedback are the bitcell, the input, data and output
latches, the read bitline keeper (a weak PMOS fed back from the sense
stage) and the latch of the rail-good detector in the header. The detector's
comparator is enabled only while the header is on and the rail is not yet
good. Each of them starts from a defined state as follows.

============================= ================================================ ==================================================
Block                         How it starts                                    Run that shows it
============================= ================================================ ==================================================
Bitcell                       Keeps its data on VDD through power-down         powerdown, errors 0 at every corner
Input, address and data       VDDP starts at 0 V. The inputs stay isolated     powerdown_early from VDDP at 0 V (ff_hot,
latches (VDDP)                until the rail is good, then an edge loads them  sf_cold), and every macro bench from reset
Output latch (VDD)            Held closed while iso is 1, so it keeps its      powerdown, the held DOUT word at every corner
                              word through power-down and wake
Bitline keeper                Precharge sets the bitline high every cycle      column bench and every macro read
Rail-good detector and latch  Cleared while the header is off, enabled while   header bench (header_rail_good) from VDDP at 0 V
                              it is on and the rail is not yet good
Sequencer                     Asynchronous reset to the isolated state         sequencer reset test, unknowns 0
Header turn-on                SLEEP's fall turns it on without a clock         wake row, powerdown at every corner
============================= ================================================ ==================================================
