Design review
=============

The plan was reviewed before design work in three rounds. The first round
gave findings R1 to R12, which were folded into the architecture before any
circuit was drawn. A second reading of the plan and the specification gave
cases P1 to P4. The changes that followed from P1 to P4, and the three-clock
column timing, were then reviewed against the specification, the locked limits
and the changed plan alone, which gave findings C1 to C7. That review ran while
the first cut of the sequencer and header block was being drawn, not before
it, and its findings were checked against that cut afterwards. The first
landing was then read and partly rerun, which gave L1 to L5, and the plan for
the drawn column, the model and the flow was reviewed, which gave N1 to N5.
The input isolation that fixes L1 changes the architecture, so it was given
to one more reviewer with only the specification, the lock and the changed
plan, before it was built into the control block, the row decoder and the
header. That review gave D1 to D4. The second landing was read and partly
rerun, which gave S1 to S5, and the plan for the 1-kbit version was reviewed
by one fresh reviewer with the specification, the plan, the lock, the built
macro and the kit's Liberty, before the 1-kbit version was built, which gave
K1 to K4. The third landing was read and partly rerun, which gave T1 and
T2, and the plan for drawing the bank was reviewed by one fresh reviewer,
which gave B1 to B5. This file
carries S1 to S5, K1 to K4, T1, T2 and B1 to B5. Each entry names
the test or run that covers it, or says that it is pending. Figures name their
run.

Severity is one of: blocks a binding row, data loss at a legal input,
degrades margin, minor.

Findings on the original plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - Write 1 through one regular-threshold NMOS stalls Q at VDD minus its
       threshold and takes hundreds of ns at ss_cold and fs_cold.
     - blocks a binding row
     - M7, M4 and M2 are nfet_01v8_lvt, QB and VQB junctions are small, and
       M1, M4, M6, M7 and M8 are 0.5 um long. M5 and M3 stay short, for the
       load on QB and for read current.
     - write bench at ss_cold and ff_hot (locked row) and fs_cold (project
       row write_fs_cold), 40 samples.
   * - R2
     - The kit's sf corner is fast NMOS and slow PMOS, the reverse of the
       plan's first assumption, so write 1 was sized at the easy skew.
     - degrades margin
     - Corners are tt, ss_cold, ff_hot, fs_cold and sf_cold as locked.
     - The locked corners in CI. The twelve crossings were run outside CI
       with the shortest bench of each block (doc/crossings.rst, run of
       2026-12-25, every limit met).
   * - R3
     - Input latches reopen while column lines are still driven, so the next
       word's data reaches a row whose wordline is still falling.
     - blocks a binding row
     - Input latches open only when clk_early and clk_late are both low, and
       their enable lags the column window by two more stages.
     - pattern bench at every corner and march at tt, inputs changed at the
       falling edge.
   * - R4
     - An edge that samples SLEEP = 1 with a write raises WWL before the
       clamps engage.
     - data loss at a legal input
     - The control block latches SLEEP beside EN and starts no access in
       that cycle.
     - powerdown bench: sleep is entered on a write of changed data to
       word 3, which must read back unchanged.
   * - R5
     - Write 0 flips back when FCS2 reconnects an empty VQB to QB after the
       wordline has fallen.
     - blocks a binding row
     - FCS2 of a write-0 column is restored at the clock fall, half of d
       before the wordline falls (third clock edge).
     - write bench, state judged 20 ns after the column lines are restored.
   * - R6
     - A half-select figure sampled only during the pulse passes a cell that
       flips after it.
     - degrades margin
     - The figure spans the write and 20 ns after the restore. The trip
       margin is printed beside it.
     - halfselect bench at ss_cold and ff_hot, 40 samples. The run with a
       lengthened pulse is not done yet.
   * - R7
     - Wake is never tested from a discharged rail, and an early SLEEP release
       is unguarded.
     - degrades margin
     - Rail-good gates the access enable, and now also the sequencer's exit
       from isolation (P1).
     - powerdown_early bench at ff_hot and sf_cold (project row
       powerdown_early): OFF with VDDP at 0 V, an early edge 10 ns after
       SLEEP falls, then every word read. The early wake edge sweep
       (doc/early_edge_sweep.rst) at ss_cold and sf_cold: errors 0 at every
       edge, word 5 kept or written whole.
   * - R8
     - ISOLATE always moves to OFF, so a withdrawn sleep request drops two
       accesses.
     - minor
     - ISOLATE returns to ACTIVE on an edge that samples SLEEP = 0.
     - The sequencer's self-checking bench (row sequencer_bench), which
       withdraws a one-cycle SLEEP pulse at and after the falling edge.
   * - R9
     - CI run time and memory were underestimated about fivefold.
     - blocks the CI aim
     - The long march runs at tt only, the macro decks start from a stored
       pattern without an operating point, save only what they measure, and
       sign-off runs with -j 6.
     - The run-time table of the README, from the CI run.
   * - R10
     - The checkerboard leaves address aliasing, masked writes and the
       keeper's worst case untested.
     - degrades margin
     - A bench with address-in-data, a masked write and a lone 0 under 15
       ones.
     - Pending.
   * - R11
     - d was specified at the slow corner, where it is longest.
     - minor
     - d is set by long-channel inverters against the ff_hot line delays.
     - pattern bench at ff_hot. A probe of the first write and read at
       ff_hot, with the lines lumped, gave FCS2 low 0.56 ns before RWL rose,
       FCS1 low 0.49 ns before WWL rose, and the write-0 FCS2 restored
       0.61 ns before WWL fell. No bench prints these margins yet.
   * - R12
     - DOUT dips toward 0 at the start of every read.
     - minor
     - access_ns is taken to the last crossing to the correct value.
     - pattern access_ns at every corner.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - P1
     - An idle edge soon after SLEEP falls releases the clamps while VDDP is
       still rising, so unpowered wordline inputs raise many wordlines.
     - data loss at a legal input
     - The sequencer leaves OFF or ISOLATE only on an edge that samples
       SLEEP = 0 and rail-good = 1.
     - powerdown_early bench at ff_hot and sf_cold (project row
       powerdown_early), and the early wake edge sweep at ss_cold and
       sf_cold (doc/early_edge_sweep.rst): errors 0 at every edge, word 5
       kept or written whole.
   * - P2
     - DOUT decays and floats in power-down although the pin table says that
       it is held.
     - data loss at a legal input
     - The output latch and driver run from VDD, with the latch enable formed
       on VDD and forced closed by iso. DOUT holds the last word read.
     - powerdown bench: DOUT must hold 0x0000 through power-down, counted in
       errors.
   * - P3
     - The power-down rows pass when the array has lost data.
     - data loss at a legal input
     - Project row powerdown_errors, maximum 0 at every corner, counts wrong
       bits over all 16 words after wake.
     - powerdown bench at every corner.
   * - P4
     - A clock stopped after READY falls leaves the header on for the whole
       sleep.
     - degrades margin
     - ISOLATE moves to OFF on the falling edge of the cycle whose rising edge
       sampled SLEEP = 1.
     - powerdown bench: the clock stops after that one cycle.

Findings on the changed plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - C1
     - The window table qualified the cuts by "access", so a write would also
       cut FCS2 in every column and a read could cut FCS1.
     - blocks a binding row
     - The read cut is qualified by EN and not WE, the write cuts by EN, WE
       and the byte enable. BE and DIN are ignored in reads.
     - march and pattern benches.
   * - C2
     - A falling-edge move to OFF that samples the SLEEP pin violates its
       setup, and one that uses a flag cleared by reset never powers down
       after a power-on into sleep.
     - degrades margin
     - A sleep flag is registered at every rising edge from the SLEEP pin,
       and the falling edge moves ISOLATE to OFF only when it is set.
     - powerdown bench, and the sequencer's self-checking bench with a
       power-on straight into sleep (row sequencer_bench).
   * - C3
     - A header gate or sequencer fed from the VDDP latch of SLEEP would
       oscillate as the rail decays.
     - blocks a binding row
     - The sequencer and the header gate take the SLEEP and CLK pins
       directly, on VDD. The VDDP latch only idles the access.
     - powerdown bench, idd_ua at ff_hot.
   * - C4
     - Minimum-length pfet_01v8 leaks about 8 nA/um at ff_hot, so an
       always-on output path of that device takes most of the power-down
       margin.
     - degrades margin
     - Always-on PMOS outside the cell are pfet_01v8 with L of 0.18 um or
       more, which leaks about 0.37 nA/um at ff_hot. pfet_01v8_hvt is used
       only where one device alone holds off a path in power-down: the
       top devices of the write wordline drivers, two inverters of the
       rail-good detector, and the top device of each input isolation gate.
       The read wordline drivers' top devices are regular pfet_01v8 0.18 um
       long, because their rise sets the access. An earlier
       version of this entry said that every such PMOS is hvt, which the
       netlists never were. The powerdown bench holds 0x0FF0 on DOUT, so both
       output states leak.
     - powerdown bench, idd_ua at ff_hot.
   * - C5
     - If rail-good is not yet high at the first edge after t_WS, that edge is
       idle and the first correct read comes 148 ns after the wake request.
     - blocks a binding row
     - The header is sized so that rail-good rises well inside t_WS at
       sf_cold.
     - powerdown bench, wake_ns at every corner, and the powerdown_early
       bench from VDDP at 0 V (project row powerdown_early).
   * - C6
     - No transistor bench ran the one-edge entry or checked that DOUT holds.
     - minor
     - The powerdown bench starts in ACTIVE, reads 0x0000, enters sleep in
       one cycle and checks DOUT during power-down.
     - powerdown bench.
   * - C7
     - A clock stopped high after the sleep edge keeps the header on.
     - minor
     - The datasheet states that the clock completes the sleep cycle and
       stops low.
     - doc/datasheet.rst, section Power-down and wake.

Findings on the first landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - L1
     - With the header off, the enables of the VDDP input latches sit near
       0 V, so a high pin powers VDDP through the latch's input and feedback
       PMOS (0.905 V after 3 us at ff_hot with SLEEP alone high). idd_ua
       counted VDD only.
     - blocks a binding row
     - Every pin into the gated periphery passes a NOR with in_iso on VDD
       (plan change "Inputs isolated while the rail is not good"). idd_ua
       counts VDD and every input source held high.
     - powerdown bench with every data and control pin high, then low, and
       the early-edge bench from VDDP at 0 V.
   * - L2
     - The slow corners read only alternating words, and DOUT held 0x0000
       through power-down.
     - degrades margin
     - pattern reads 0xFFFF and then 0x0000 at every corner. DOUT holds
       0x0FF0 through power-down.
     - pattern and powerdown at every corner.
   * - L3
     - Access time moved by 6 % with the integration settings, and
       trapezoidal integration rang on the latch and sense nodes.
     - degrades margin
     - Gear integration with a truncation tolerance of 4 and a 5 ns step
       limit in the macro decks (doc/notes/integration.rst).
     - pattern at ss_cold against its 0.1 ns copy.
   * - L4
     - One CI run spent about 13,000 CPU seconds, about 110 minutes on two
       cores.
     - blocks the CI aim
     - Fewer macro edges, a cheaper step limit in the cell benches, and
       parallel runs set from the machine in CI.
     - The README's run-time table and the CPU total of the CI run.
   * - L5
     - The fixed delay chain sets most of the access at the slow corners
       (8 ns from the clock to RWL at sf_cold).
     - minor
     - None yet. No limit needs it, and a wordline timed from a replica FCS2
       line is the first lever on the stretch row.
     - pattern access_ns at every corner.

Findings on the plan for the drawn column, the model and the flow
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - N1
     - Inputs held at 0 by iso would make the edge that releases iso idle,
       so the first read after wake lands about 150 ns after the request.
     - blocks a binding row
     - The inputs are released by rail-good, which rises inside t_WS, and
       iso keeps only the clamps.
     - powerdown wake_ns and errors at every corner.
   * - N2
     - A planted fault in the column's schematic alone changes nothing that
       is simulated once the column has its layout key, and mild slips fail
       no row.
     - minor
     - The circuit faults go in blocks that stay schematic. One in the
       header was shown to fail header_states with signoff sim at tt (2
       errors). One in the control block's delay chain (inverters 0.7 um long)
       moves the model's wordline delay and was shown to fail the project
       row model_read_access with signoff sim at ss_cold (22.8 ns against
       20 ns). The layout fault patches the bitcell script and is caught by
       LVS.
     - The faults check of both configurations.
   * - N3
     - The additions bring about 3,300 CPU seconds, and step size alone
       recovers about as much.
     - blocks the CI aim
     - The coverage bench runs at ff_hot only, and the march takes its
       address-in-data pass and masked write at tt. The early-edge bench is
       18 cycles long. Both pin states share one power-down deck. The faults
       rerun short rows.
     - The README's run-time table and the CPU total of the CI run.
   * - N4
     - A command bench gets mismatch only on a row with samples, so the
       model's sigma would be 0.
     - degrades margin
     - The model predicts access only in CI. The margins come from
       ``make model-sweep``, which runs the margin benches with 40 samples at
       every corner and supply.
     - model_access at every corner, and the recorded sweep in the README
       and the datasheet.
   * - N5
     - The extracted capacitors miss the read ports' junctions, which hold
       most of the read bitline's capacitance.
     - degrades margin
     - C_RBL is taken from the extracted column, as charge over swing of two
       probe ramps of different slopes on its read bitline (about 27 fF at
       ss_cold, against 14.5 fF of wire).
     - model_access at every corner.

Findings on the input isolation
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - D1
     - Driving every input low in power-down also drives SLEEP and RST_N low,
       which wakes or resets the macro, so the second current window
       measures an awake periphery. CLK held high breaks the rule that the
       clock stops low.
     - blocks a binding row
     - Only EN, WE, A, BE and DIN go high and then low. SLEEP and RST_N stay
       high and CLK stays low for the whole 10 us.
     - powerdown bench, idd_high_ua and idd_low_ua at ff_hot.
   * - D2
     - A release signal three inverters behind in_iso lags the slowest NOR
       release by -0.14 ns at ss_cold and -0.44 ns at sf_cold, so an early
       edge can see the inputs released while a far address or data bit
       still reads its isolated 1.
     - degrades margin
     - in_ok comes from a replica isolation NOR followed by four inverters,
       and both the control block and the sequencer sample it. The
       inverters were first 1 um long, which made in_ok so late at ss_cold
       that the first read after wake was idle; they are 0.3 um long
       (doc/notes/release_chain.rst).
     - The early-edge bench, whose early edge carries a write. The sweep of
       that edge across the in_ok rise (doc/early_edge_sweep.rst) gave errors
       0 at every edge at ss_cold and sf_cold, with word 5 kept or written
       whole. It showed that over a window of early edges about 1.9 ns
       (sf_cold) to 3.4 ns (ss_cold) wide the control block starts the write
       and the sequencer's iso alone, through the row clamps, keeps it idle.
   * - D3
     - With pins low, the 25 NOR gates leak 0.43 uA at ff_hot through their
       in_iso PMOS, which no budget line carries.
     - degrades margin
     - The in_iso PMOS of each NOR is pfet_01v8_hvt.
     - powerdown bench, idd_low_ua at ff_hot.
   * - D4
     - An idle early edge stays idle whether or not the backstop works, and
       DOUT preloaded with the first word read hides a dropped read.
     - minor
     - The early edge carries a write of inverted data to word 5, which must
       either be dropped or written whole. DOUT starts latched at the
       inverse of the first word read.
     - The early-edge bench at sf_cold and ff_hot.

Findings on the second landing that the 1-kbit version answers
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - S1
     - signoff/pending was empty and the README said that no part was left
       unbuilt, while the specification's 1-kbit version of four banks was
       not built.
     - blocks a binding row
     - The 1-kbit version is built (signoff/hoiram1k.toml), and
       signoff/pending holds every row, part and finding not met or not
       built yet, with its reason; CI prints it.
     - signoff/pending as CI prints it; the README's results, which name
       every row of both configurations.
   * - S4
     - One CI budget was written three ways (7,200 CPU seconds in the plan
       and the notes, a 7,482 s miss in the README, 6,531 s in the review's
       own run), and the 1-kbit version adds about 3,000 s.
     - degrades margin
     - One budget: 10,500 CPU seconds for a whole CI run with the 1-kbit
       version. .ci/run sets the parallel runs from the cores and the memory
       (2,660 MB a 256-bit run, 10,750 MB a 1-kbit run). The coverage,
       early-edge and banks decks run at trtol = 7; the power-down,
       early-edge and coverage decks also at reltol = 2e-3; the macro decks
       end 10 ns after their last read's latch closes; and the model's short
       read starts ACTIVE from initial conditions, without its idle first
       edge (doc/notes/integration.rst). No coverage was cut.
     - The README's run-time table, from the clean-clone CI run at commit
       dcd91f9: 10,099 CPU seconds (9,868 s user, 230 s system), 401 s
       inside the budget; 3,473 s wall on eight cores, two 1-kbit runs side
       by side. The run at commit 82e226c, before the last three cuts, had
       spent 10,562 s, and the run at commit 9e6e844, with the macro decks
       on their shared include and M2 at 0.45 um, spent 9,602 s. No two-core
       run was made of these trees.
   * - S2
     - Active power met its limit by 0.07 uW (29.93 uW against 30 uW at
       tt), so any added switched capacitance fails the row.
     - degrades margin
     - The energy of a write and of a read cycle by block, from a copy of
       the march deck with every block, every section of the control block
       and every stage of one column on its own supply source
       (scripts/power_split.py): the 16 columns take 19.6 uW, the control
       block 7.7 uW, the row decoder 2.0 uW; the largest single term is
       FCS2, about 6.4 uW over the 16 columns. One attempt on it: M2, whose
       16 gates load FCS2, narrowed from 1.0 to 0.45 um in the netlist and
       the drawn cell, which saved about 1.4 uW over the 16 cycles with
       every cell figure and the read access where they were
       (doc/notes/active_power.rst). The extraction then put 1.2 fF more
       wire on FCS2, which the schematic columns carry. The margin sought
       was 1.5 uW; the attempt left 1.31 uW.
     - active_power at tt, 28.69 uW, in the clean-clone CI run at commit
       9e6e844; the cell rows at their corners in the same run.
   * - S3
     - doc/crossings.rst and the early-edge sweep ran on trees before the
       extracted column loads and the 12 um read wordline stack.
     - degrades margin
     - The crossings and the early-edge sweep ran again, first on the cells
       of commit 9e6e844 (M2 at 0.45 um, FCS2 at 16.9 fF) and then, because
       the power headroom work changed the control block and the read
       wordline stack, on the tree of commit 271ba6d that CI signed off. The
       crossings give the half-select trip margin beside the locked
       half-select figures; every limit is met at every crossing. In the
       sweep no run had an error, and the early word was always kept or
       written whole.
     - ``python3 scripts/crossings.py --cores 6`` on the tree of commit
       271ba6d, 2026-12-26, 15:41 to 16:11 UTC (doc/crossings.rst);
       ``python3 scripts/early_edge_sweep.py --jobs 4`` on the same tree,
       15:41 to 17:15 UTC, 52 runs (doc/early_edge_sweep.rst).
   * - S5
     - At ff_hot VDDP is still falling when the power-down current is taken
       within the 10 us sleep, so a longer sleep settles at a different
       current.
     - minor
     - The datasheet says that Hoiram's figure is for a 10 us sleep, gives
       the windows and VDDP at ff_hot through them (1.00 V to 0.81 V), and
       gives beside it the 1-kbit figure with the rails settled, from the
       banks_sleep bench (0.180 uA at ff_hot, rails at 509 mV after 400 us).
     - The powerdown bench at every corner and banks_sleep.idd_ua at
       ff_hot, in the clean-clone CI run named in the README.

Findings on the plan for the 1-kbit version
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - K1
     - At ss_cold SLEEP[2] falls 5 ns after the rising edge of a read of
       bank 0. Bank 2's gate latched 0 at that edge and stays closed while
       CLK is high, so its first gated edge comes 95 ns after the request
       and DOUT is valid about 108 ns after it, over the 100 ns wake row.
     - blocks a binding row
     - The datasheet's rule: SLEEP[b] falls in the low phase of CLK, at least
       t_WS before the edge of the bank's first access; a fall in the high
       phase is allowed and costs up to one period more. The banks bench
       drops SLEEP[3] and SLEEP[1] at falling edges.
     - banks.wake_ns at tt, ss_cold and ff_hot (row wake): 57.6, 70.8 and
       54.5 ns in the CI run at commit 82e226c; bank_logic's cases of SLEEP
       falling in the high phase (478 of them in its random cycles).
   * - K2
     - Bank 1 asleep, DOUT holds bank 0's word. SLEEP[1] falls 10 ns before
       an edge that reads bank 1. The bank's rail is not good, so the edge
       is idle, but the read-bank register moves to bank 1 and DOUT shows
       its stale word.
     - data loss at a legal input
     - Hoiram brings its input release in_ok out as an always-on output,
       and the read-bank register moves only when the addressed bank's in_ok
       is 1. in_ok is the last term before the register, and the flow
       bounds its path to 5 ns at the kit's slowest Liberty. A residue
       stays: the register samples in_ok at the CLK rise and the bank's
       sequencer at its gated edge, about 2 ns later at ss_cold, so an
       in_ok rise inside that window lets the bank read while DOUT keeps
       the last word read. No stored data is lost.
     - bank_logic (rows bank_logic_bench and bank_logic_reset), with early
       wake edges (2,488 in its random cycles, 228 of them with reads),
       reads and writes of sleeping banks and resets into sleep, 0 failures
       in 67,513 checks on the RTL and on the netlists; the planted fault
       rsel_without_in_ok, which it catches. The residue is not run by any
       transistor bench.
   * - K3
     - At the kit's slowest Liberty dlclkp_1 takes 1.7 to 2.0 ns from CLK to
       GCLK and mux4_1 falls in 4.7 ns, so a read through them takes about
       18 ns at ss_cold and the first read after wake over 20 ns.
     - blocks a binding row
     - sky130_fd_sc_hd__dlclkp_4 gates, and a multiplexer of two a22oi_2
       stages into a nand2_2 from one-hot selects, instantiated by name in
       rtl/hoiram1k_dout_mux.sv.
     - banks.access_ns at ss_cold (rows read_access and read_access_12ns):
       17.17 ns, the 20 ns limit met and the 12 ns stretch target missed;
       banks.first_read_ns 20.81 ns, inside the wake row. The select lines
       first came straight from the register and settled after the bank's
       data (18.77 ns); each now has a buf_8.
   * - K4
     - An awake bank whose clock rests low holds its input latches
       transparent, so every change of the shared WE, A, BE and DIN reaches
       its decoder and data latches, about 1.5 to 2 uW for each idle bank at
       10 MHz, and no bench measured it.
     - degrades margin
     - rtl/hoiram1k_bank_iso.sv holds an idle bank's WE, A, BE and DIN at 0
       (AND with its bank enable), one instance a bank.
     - banks.power_uw at tt over the last four cycles, alternating writes
       and reads with every bank awake (reported; no row): 38.03 uW in the CI
       run at commit 82e226c. No run without the isolation was made to show
       what it saves.


Findings on the third landing and on the plan for drawing the bank
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - T1
     - The control block and the row decoder were 636 transistors typed
       out flat as XM1 to XM424 with no reason beside any size, and the row
       decoder's sixteen rows were expanded, so an LVS mismatch in a drawn
       block would name numbered devices.
     - minor
     - The row decoder is hand-written (cells/hoiram_rowdec.spice): an
       address-bit cell, a predecoder cell and the row slice, each written
       once, with functional device names and the reason beside each size
       that is not routine; scripts/periphery.py no longer writes it. Open:
       the control block's half, which the step that draws the control
       block takes.
     - netgen matched the hand-written netlist to the typed-out one, and the
       pattern bench at ss_cold gave 11.84 ns and errors 0 with either
       (``signoff sim`` on the tree of commit b957f97 with the new file,
       and the CI run at commit 9e6e844); the row decoder's LVS, 424
       devices and 45 ports, in the CI run named in the README.
   * - T2
     - Two 1-kbit runs side by side peak at about 22.9 GB, and .ci/run
       counted 10,750 MB a run, so a machine with 21.5 to 23.5 GB would
       start both and lose one to the kernel's memory killer.
     - blocks a binding row
     - .ci/run counts each kind of run at its peak resident size plus 5 %:
       2,660 MB a 256-bit run and 11,780 MB a 1-kbit run (peaks of
       2,529 MB and 11,219 MB in the CI run at commit 9e6e844).
     - The parallel counts that .ci/run prints, against the peaks in the
       README's run-time table. A machine with less than 23,560 MB now runs
       the 1-kbit runs one after another. No run was made on such a machine.
   * - B1
     - The march at tt met 30 uW by 0.07 uW, and two drawn blocks add the
       wire of every net they hold.
     - blocks a binding row
     - With 1.5 fF on every internal net of both blocks
       (scripts/headroom_loads.py), the schematic macro gave 29.63 uW. The
       precharge now stops only in read cycles, the column window's NOR and
       the write wordline enable have half their drive, and the read
       wordline stack is 8 um wide, which lets the 12 ns stretch target go
       (12.10 ns, in signoff/pending). The same check then gave 28.99 uW, a
       margin of 1.01 uW (doc/notes/active_power.rst). Open: the drawn row
       decoder's extraction holds about 25 fF on each predecoded line and
       32 to 34 fF on the wordline enables, far more than 1.5 fF a net, and
       with it in the macro the march gave 30.03 uW, so the macro benches
       still simulate the row decoder's schematic (signoff/pending,
       doc/notes/rowdec_drawn.rst).
     - march.power_uw at tt (row active_power) in the CI run named in the
       README, on the schematic row decoder; the headroom runs and the run
       with the drawn row decoder, by ``signoff sim`` and ngspice on copies
       of the march deck, named in the notes.
   * - B3
     - Two more configurations and two extracted blocks in every macro run
       cannot fit 10,500 CPU seconds by themselves, and the CPU total
       understates the wall time on two cores.
     - degrades margin
     - The row decoder's own row drives four wordlines, its fault is caught
       by LVS, and the model's short read had already lost its idle edge.
       The README's run-time table gives each configuration's runs packed
       longest first on two slots (``scripts/runtime_table.py --slots 2``,
       which CI prints). Open: the macro runs do not yet simulate the row
       decoder's extraction. In the pattern bench at ss_cold it took 272.9 s
       of analysis and 2,773 MB at most, against 235.0 s and 2,524 MB on the
       schematic row decoder, on the same cells but with more runs sharing
       the machine in the first (``signoff sim`` on the trees named in
       doc/notes/rowdec_drawn.rst and signoff/pending).
     - The CPU total of the CI run named in the README, against 10,500 s,
       and its two-core estimate.
   * - B4
     - Sixteen columns, the row decoder and the foot and control block do
       not fit the bank as floorplanned.
     - degrades margin
     - Open: it belongs to the step that assembles the bank. The drawn row
       decoder is 28.0 by 59.3 um (1,667.5 um2 in the sign-off's area
       figure), its slice 24.2 by 2.5 um and its foot 28.0 by 15.15 um.
     - Pending, with the bank's area figure in that step.
   * - B5
     - The bank block laid out as one cell of 222 ports cannot be simulated
       as one subcircuit, since ngspice connects only its first 100 ports.
     - blocks a binding row
     - Open: it belongs to the 1-kbit assembly step.
     - Pending.
