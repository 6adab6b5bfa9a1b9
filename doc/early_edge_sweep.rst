Early wake edge sweep
=====================

When the macro wakes from OFF, the fall of SLEEP turns the header on and VDDP
charges from 0 V. Rail-good rises, ``in_iso`` falls and releases the input
gates, and ``in_ok`` follows from a replica of those gates through four
inverters and two buffers. Two blocks take ``in_ok`` at a rising clock edge.
The control block passes it through an input latch, like EN and WE, and starts
an access only when the latched copy is 1. The sequencer leaves OFF, lowers
iso and raises READY only when the edge samples ``in_ok`` = 1. While iso is 1,
the row clamps (``iso_row``) hold every wordline low.

An edge that lands during the rise of ``in_ok`` can be taken by one block and
not by the other. This sweep shows what such an edge does to the array. It
runs outside CI and gates nothing.

The testbench
-------------

The sweep uses the early-edge testbench of sign-off (bench powerdown_early)
with the fall of SLEEP moved. The macro starts in OFF with VDDP and every
periphery node at 0 V and the clock running. The first rising edge comes at
100 ns and carries a write of 0x5555 to word 5, which holds 0xAAAA. SLEEP
starts to fall a lead of L ns before that edge. The next edge writes word 3,
and then every word is read. ``errors`` counts the wrong bits of every read,
and word 5 may read either its old or its new word, whole.

Each deck also saves ``in_ok``, the latched copy in the control block
(``xcontrol.in_ok_l``), ``wwl_en``, WWL5, iso, READY, ``in_iso`` and
rail-good. The sweep reads these figures from each run:

======================  ===========================================================
Column                  Meaning
======================  ===========================================================
Edge from in_ok         time of the early edge (CLK at VDD/2) after ``in_ok``
                        crosses VDD/2 in the same run, negative when the edge
                        comes first
Errors                  ``powerdown_early.errors`` of the run
Word 5                  the word read back from word 5: kept (0xAAAA), written
                        (0x5555) or neither
wwl_en peak             highest ``wwl_en`` in the early cycle, which shows
                        whether the control block started the write
WWL5 high               time that WWL5 spends above VDD/2 in the early cycle
READY after edge        the edge after which READY rises: 1 for the early
                        edge, 2 for the next
wake_ns                 ``powerdown_early.wake_ns``, from the fall of SLEEP to
                        the first correct read on the third edge
======================  ===========================================================

Choice of leads
---------------

A probe at each corner runs the bench at the sign-off lead of 10 ns and finds
when ``in_ok`` crosses VDD/2 after SLEEP falls. The leads then step by 100 ps
from 0.5 ns before that crossing to 0.5 ns after it, and the 10 ns probe stays
in the table. The edge itself delays ``in_ok`` by up to 0.2 ns, so a side that
the measured edges leave short of 0.45 ns gets another 100 ps step.

Beyond that grid the sweep looks for the two edges at which the outcome
changes. Going earlier, it looks for the first edge at which the control block
no longer starts the write. Going later, it looks for the first edge that the
sequencer takes as well. It moves 0.5 ns at a time until the outcome changes,
up to 4 ns from the crossing, and then fills that gap in 100 ps steps. Between
those coarse points and the grid, the outcome is the same at both ends of each
0.5 ns gap.

Running the sweep
-----------------

Build the netlists, the sequencer and the column's GDS first, then start the
sweep::

    make all
    make early-edge-sweep

The target calls ``python3 scripts/early_edge_sweep.py``. It writes one deck
and schedule for each lead into ``build/early_edge/``, with a configuration
``build/early_edge/early_edge.toml`` that includes the sign-off configuration
and adds one bench for each lead. Each run is one ``signoff sim`` on one core,
with as many at a time as the machine has cores and 2.6 GB of memory each
(``--jobs`` asks for fewer), for example::

    signoff sim build/early_edge/early_edge.toml early_25340ps --corner ss_cold --out build/early_edge/runs/early_25340ps_ss_cold -j 1

A run takes about 5.3 minutes of CPU time and 2.5 GB of memory. The script
prints each run as it starts and ends, and writes:

==================================  ==================================================
File                                Contents
==================================  ==================================================
``build/early_edge/results.csv``    every run, with the lead, the ``in_ok`` crossing,
                                    the figures above, CPU time and a hash of the
                                    simulated netlists
``build/early_edge/table.rst``      the tables of this page
``build/early_edge/runs/``          each run's folder, log and CPU time
==================================  ==================================================

``--corners`` picks other corners, ``--report`` reads back the runs already
in ``build/early_edge/`` without simulating, and ``--resume`` keeps finished
runs of the same netlists as its own probes. The script exits with status 1
when a run gives no figures, when the runs did not all simulate the same
netlists, or when a run has errors or reads word 5 as neither word.

Results
-------

The sweep ran on 2026-12-26 from 15:41 to 17:15 UTC, on the tree of commit
271ba6d, which the CI run named in the README signed off (the commits made
while it ran changed only documents and the row decoder's layout script,
which no macro bench simulates), as ``python3 scripts/early_edge_sweep.py
--jobs 4``, beside the corner crossings. Against the sweep on the cells of
commit 9e6e844 that it replaces, the read wordline stack is 8 um wide instead
of 12 um, the precharge stops only in read cycles, and the write wordline
enable and the column window's NOR have half their drive. The 52 runs
took 15,495 s of CPU time. Every run simulated the same netlists. The
tables below are ``build/early_edge/table.rst`` of that run.

In the probes, ``in_ok`` crossed VDD/2 26.14 ns after SLEEP fell at ss_cold and
25.11 ns after it at sf_cold. In the other runs the crossing came at 26.28 to
26.30 ns and 25.18 to 25.25 ns, so each edge is given against its own run's
crossing. ``in_ok`` is a pin of the macro, which the testbench loads with
20 fF like every output, and it rises over about 3.3 ns (ss_cold) and 4.4 ns
(sf_cold) from 10 % to 90 % of VDD at the pin, against 1.7 and 2.2 ns in the
sweep of 2026-12-25, when it had no pin and no load.

ss_cold

=========  ====================  ======  =======  ===============  ==============  ================  =======
Lead (ns)  Edge from in_ok (ns)  Errors  Word 5   wwl_en peak (V)  WWL5 high (ns)  READY after edge  wake_ns
=========  ====================  ======  =======  ===============  ==============  ================  =======
10.00      -16.24                0       kept     0.11             0.0             2                 221.7
25.74      -0.64                 0       kept     0.00             0.0             2                 237.5
25.84      -0.54                 0       kept     0.00             0.0             2                 237.6
25.94      -0.45                 0       kept     0.00             0.0             2                 237.7
26.04      -0.35                 0       kept     0.00             0.0             2                 237.8
26.14      -0.25                 0       kept     0.00             0.0             2                 237.9
26.24      -0.15                 0       kept     0.00             0.0             2                 238.0
26.34      -0.05                 0       kept     1.09             0.0             2                 238.1
26.44      +0.05                 0       kept     1.09             0.0             2                 238.2
26.54      +0.15                 0       kept     1.09             0.0             2                 238.2
26.64      +0.24                 0       kept     1.09             0.0             2                 238.3
26.74      +0.34                 0       kept     1.09             0.0             2                 238.4
26.84      +0.44                 0       kept     1.09             0.0             2                 238.5
26.94      +0.54                 0       kept     1.09             0.0             2                 238.6
27.44      +1.04                 0       kept     1.09             0.0             2                 239.1
27.94      +1.54                 0       kept     1.09             0.0             2                 239.6
28.44      +2.04                 0       kept     1.09             0.0             2                 240.1
28.94      +2.54                 0       kept     1.09             0.0             2                 240.6
29.44      +3.04                 0       kept     1.09             0.0             2                 241.1
29.54      +3.14                 0       kept     1.09             0.0             2                 241.2
29.64      +3.24                 0       kept     1.09             0.0             2                 241.3
29.74      +3.34                 0       written  1.09             29.3            1                 241.5
29.84      +3.44                 0       written  1.09             37.5            1                 241.6
29.94      +3.54                 0       written  1.09             39.3            1                 241.7
=========  ====================  ======  =======  ===============  ==============  ================  =======

sf_cold

=========  ====================  ======  =======  ===============  ==============  ================  =======
Lead (ns)  Edge from in_ok (ns)  Errors  Word 5   wwl_en peak (V)  WWL5 high (ns)  READY after edge  wake_ns
=========  ====================  ======  =======  ===============  ==============  ================  =======
10.00      -15.21                0       kept     0.11             0.0             2                 222.8
23.71      -1.57                 0       kept     0.00             0.0             2                 236.6
24.21      -1.10                 0       kept     0.00             0.0             2                 237.1
24.71      -0.61                 0       kept     0.00             0.0             2                 237.6
24.81      -0.51                 0       kept     0.00             0.0             2                 237.7
24.91      -0.41                 0       kept     0.00             0.0             2                 237.8
25.01      -0.31                 0       kept     0.00             0.0             2                 237.9
25.11      -0.21                 0       kept     0.00             0.0             2                 238.0
25.21      -0.11                 0       kept     0.00             0.0             2                 238.1
25.31      -0.01                 0       kept     0.00             0.0             2                 238.2
25.41      +0.09                 0       kept     0.00             0.0             2                 238.2
25.51      +0.18                 0       kept     0.00             0.0             2                 238.2
25.61      +0.28                 0       kept     0.00             0.0             2                 238.5
25.71      +0.37                 0       kept     0.00             0.0             2                 238.6
25.81      +0.47                 0       kept     0.00             0.0             2                 238.7
25.91      +0.56                 0       kept     0.00             0.0             2                 238.7
26.01      +0.66                 0       kept     0.00             0.0             2                 238.9
26.11      +0.76                 0       kept     0.00             0.0             2                 239.0
26.21      +0.86                 0       kept     1.09             0.0             2                 239.1
26.31      +0.96                 0       kept     1.09             0.0             2                 239.1
26.81      +1.46                 0       kept     1.09             0.0             2                 239.6
27.31      +1.96                 0       kept     1.09             0.0             2                 240.2
27.81      +2.46                 0       kept     1.09             0.0             2                 240.7
27.91      +2.56                 0       kept     1.09             0.0             2                 240.8
28.01      +2.66                 0       kept     1.09             0.0             2                 240.9
28.11      +2.76                 0       written  1.09             37.7            1                 241.0
28.21      +2.86                 0       written  1.09             39.0            1                 241.1
28.31      +2.96                 0       written  1.09             39.8            1                 241.2
=========  ====================  ======  =======  ===============  ==============  ================  =======

What the sweep shows
--------------------

Every run read back every word correctly, and word 5 was always either kept or
written whole. No early edge gave a partial write or disturbed another word.

Each corner falls into three ranges of the early edge:

========================================  ====================  ====================  ===========================
Early edge from in_ok                     ss_cold               sf_cold               Outcome
========================================  ====================  ====================  ===========================
before the control block takes in_ok      -0.15 ns or earlier   +0.76 ns or earlier   idle, word 5 kept
control block only                        -0.05 to +3.24 ns     +0.86 to +2.66 ns     write started, rows clamped,
                                                                                      word 5 kept
control block and sequencer               +3.34 ns or later     +2.76 ns or later     word 5 written whole
========================================  ====================  ====================  ===========================

The edges are given against ``in_ok`` at the pin, whose 20 fF load slows
it, while the control block and the sequencer take it nearer its driver. At
ss_cold the control block takes ``in_ok`` even when the pin crosses VDD/2
0.05 ns after the clock edge, because its input latch stays transparent until
the buffered clock closes it, and at sf_cold it needs the pin's crossing
0.86 ns ahead of the edge. The sequencer needs it 2.8 ns (sf_cold) to 3.3 ns
(ss_cold) ahead. Its flip-flop samples the output of an o21bai gate, and in a
run of the sequencer's netlist alone at ss, 1.08 V and 0 C, with a ramp of
2.1 ns on ``in_ok``, that output fell only once ``in_ok`` passed about 0.9 V.
Over a window of about 3.4 ns at ss_cold and 1.9 ns at sf_cold, the control
block therefore starts the write (``wwl_en`` reaches 1.1 V) while the
sequencer stays in OFF. In that window the write is stopped by the row clamps
alone: WWL5 never rises above VDD/2, and iso falls only after the next edge.
The control block's own ``in_ok`` latch is not what keeps such an edge idle.

At the first edge that the sequencer takes, iso falls later after the edge
than for an earlier ``in_ok``, so WWL5 was high for 29.3 ns (ss_cold) and
37.7 ns (sf_cold) in place of about 40 ns. The word was still written whole,
and a write takes at most 12.41 ns at ss_cold and 16.42 ns at fs_cold over 40
samples (clean-clone CI run at commit 271ba6d). Between the last kept and
the first written edge, which are 100 ps apart, a later resolution of the
sequencer's flip-flop would shorten that pulse further. This sweep does not
resolve that interval more finely.

What was not run
----------------

The sweep ran at ss_cold and sf_cold only, on the nominal devices, with the
extracted far column that every macro bench simulates and the row decoder and
control block as schematics. The fast and typical corners, fs_cold, mismatch
samples and the sign-off itself were not run. The edges between the coarse
points, such as +0.5 to +2.5 ns at ss_cold, were not stepped in 100 ps.
