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

The sweep ran on 2026-12-26 from 12:54 to 14:10 UTC, on the tree of commit
b957f97 (the cells of commit 9e6e844: the extracted column loads, the 12 um
read wordline stack and M2 at 0.45 um), as ``make early-edge-sweep`` with
eight runs at a time. Memory ran out at 13:58, while other simulations shared
the machine, and one run (28.07 ns at sf_cold) was killed, so the sweep was
started again as ``python3 scripts/early_edge_sweep.py --resume --jobs 2``,
which simulated its two probes afresh, kept the 50 finished runs of the same
netlists and simulated the killed run again. The 53 runs took 16,223 s of CPU
time in all. Every run simulated the same netlists. The tables below are
``build/early_edge/table.rst`` of that run.

In the probes, ``in_ok`` crossed VDD/2 25.98 ns after SLEEP fell at ss_cold and
25.07 ns after it at sf_cold. In the other runs the crossing came at 26.12 to
26.13 ns and 25.20 to 25.23 ns, so each edge is given against its own run's
crossing. ``in_ok`` is now a pin of the macro, which the testbench loads with
20 fF like every output, and it rises over about 3.3 ns (ss_cold) and 4.5 ns
(sf_cold) from 10 % to 90 % of VDD at the pin, against 1.7 and 2.2 ns in the
sweep of 2026-12-25, when it had no pin and no load.

ss_cold

=========  ====================  ======  =======  ===============  ==============  ================  =======
Lead (ns)  Edge from in_ok (ns)  Errors  Word 5   wwl_en peak (V)  WWL5 high (ns)  READY after edge  wake_ns
=========  ====================  ======  =======  ===============  ==============  ================  =======
10.00      -16.08                0       kept     0.12             0.0             2                 221.5
25.58      -0.64                 0       kept     0.00             0.0             2                 237.1
25.68      -0.54                 0       kept     0.00             0.0             2                 237.2
25.78      -0.44                 0       kept     0.00             0.0             2                 237.3
25.88      -0.34                 0       kept     0.00             0.0             2                 237.4
25.98      -0.24                 0       kept     1.11             0.0             2                 237.5
26.08      -0.14                 0       kept     1.11             0.0             2                 237.6
26.18      -0.04                 0       kept     1.11             0.0             2                 237.7
26.28      +0.06                 0       kept     1.11             0.0             2                 237.8
26.38      +0.16                 0       kept     1.11             0.0             2                 237.9
26.48      +0.26                 0       kept     1.11             0.0             2                 238.0
26.58      +0.35                 0       kept     1.11             0.0             2                 238.1
26.68      +0.45                 0       kept     1.11             0.0             2                 238.2
27.18      +0.95                 0       kept     1.11             0.0             2                 238.7
27.68      +1.45                 0       kept     1.11             0.0             2                 239.2
28.18      +1.95                 0       kept     1.11             0.0             2                 239.7
28.68      +2.45                 0       kept     1.11             0.0             2                 240.2
29.18      +2.95                 0       kept     1.11             0.0             2                 240.7
29.28      +3.05                 0       kept     1.11             0.0             2                 240.8
29.38      +3.15                 0       kept     1.11             0.0             2                 240.9
29.48      +3.25                 0       kept     1.11             0.0             2                 241.0
29.58      +3.35                 0       written  1.11             36.0            1                 241.1
29.68      +3.45                 0       written  1.11             38.5            1                 241.2
=========  ====================  ======  =======  ===============  ==============  ================  =======

sf_cold

=========  ====================  ======  =======  ===============  ==============  ================  =======
Lead (ns)  Edge from in_ok (ns)  Errors  Word 5   wwl_en peak (V)  WWL5 high (ns)  READY after edge  wake_ns
=========  ====================  ======  =======  ===============  ==============  ================  =======
10.00      -15.17                0       kept     0.12             0.0             2                 222.4
23.17      -2.03                 0       kept     0.00             0.0             2                 235.6
23.67      -1.59                 0       kept     0.00             0.0             2                 236.1
24.17      -1.12                 0       kept     0.00             0.0             2                 236.6
24.67      -0.63                 0       kept     0.00             0.0             2                 237.1
24.77      -0.53                 0       kept     0.00             0.0             2                 237.2
24.87      -0.43                 0       kept     0.00             0.0             2                 237.3
24.97      -0.33                 0       kept     0.00             0.0             2                 237.4
25.07      -0.23                 0       kept     0.00             0.0             2                 237.5
25.17      -0.13                 0       kept     0.00             0.0             2                 237.6
25.27      -0.03                 0       kept     0.00             0.0             2                 237.7
25.37      +0.07                 0       kept     0.00             0.0             2                 237.8
25.47      +0.16                 0       kept     0.00             0.0             2                 237.9
25.57      +0.26                 0       kept     0.00             0.0             2                 238.0
25.67      +0.35                 0       kept     0.00             0.0             2                 238.1
25.77      +0.45                 0       kept     0.00             0.0             2                 238.3
25.87      +0.54                 0       kept     0.00             0.0             2                 238.3
25.97      +0.64                 0       kept     0.00             0.0             2                 238.4
26.07      +0.74                 0       kept     1.10             0.0             2                 238.4
26.17      +0.84                 0       kept     1.10             0.0             2                 238.7
26.27      +0.94                 0       kept     1.10             0.0             2                 238.8
26.37      +1.04                 0       kept     1.10             0.0             2                 238.7
26.87      +1.54                 0       kept     1.10             0.0             2                 239.3
27.37      +2.04                 0       kept     1.10             0.0             2                 239.8
27.87      +2.54                 0       kept     1.10             0.0             2                 240.4
27.97      +2.64                 0       kept     1.10             0.0             2                 240.3
28.07      +2.74                 0       written  1.10             35.2            1                 240.4
28.17      +2.84                 0       written  1.10             38.7            1                 240.5
28.27      +2.94                 0       written  1.10             39.5            1                 240.7
28.37      +3.04                 0       written  1.10             40.0            1                 240.8
=========  ====================  ======  =======  ===============  ==============  ================  =======

What the sweep shows
--------------------

Every run read back every word correctly, and word 5 was always either kept or
written whole. No early edge gave a partial write or disturbed another word.

Each corner falls into three ranges of the early edge:

========================================  ====================  ====================  ===========================
Early edge from in_ok                     ss_cold               sf_cold               Outcome
========================================  ====================  ====================  ===========================
before the control block takes in_ok      -0.34 ns or earlier   +0.64 ns or earlier   idle, word 5 kept
control block only                        -0.24 to +3.25 ns     +0.74 to +2.64 ns     write started, rows clamped,
                                                                                      word 5 kept
control block and sequencer               +3.35 ns or later     +2.74 ns or later     word 5 written whole
========================================  ====================  ====================  ===========================

The edges are given against ``in_ok`` at the pin, whose 20 fF load slows
it, while the control block and the sequencer take it nearer its driver. At
ss_cold the control block takes ``in_ok`` even when the pin crosses VDD/2
0.24 ns after the clock edge, because its input latch stays transparent until
the buffered clock closes it, and at sf_cold it needs the pin's crossing
0.74 ns ahead of the edge. The sequencer needs it 2.7 ns (sf_cold) to 3.4 ns
(ss_cold) ahead. Its flip-flop samples the output of an o21bai gate, and in a
run of the sequencer's netlist alone at ss, 1.08 V and 0 C, with a ramp of
2.1 ns on ``in_ok``, that output fell only once ``in_ok`` passed about 0.9 V.
Over a window of about 3.6 ns at ss_cold and 2.0 ns at sf_cold, the control
block therefore starts the write (``wwl_en`` reaches 1.1 V) while the
sequencer stays in OFF. In that window the write is stopped by the row clamps
alone: WWL5 never rises above VDD/2, and iso falls only after the next edge.
The control block's own ``in_ok`` latch is not what keeps such an edge idle.

At the first edge that the sequencer takes, iso falls later after the edge
than for an earlier ``in_ok``, so WWL5 was high for 36.0 ns (ss_cold) and
35.2 ns (sf_cold) in place of about 40 ns. The word was still written whole,
and a write takes at most 12.41 ns at ss_cold and 16.42 ns at fs_cold over 40
samples (clean-clone CI run at commit 9e6e844). Between the last kept and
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
