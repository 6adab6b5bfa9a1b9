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
three at a time, for example::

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

The sweep ran on 2026-12-25 from 17:32 to 19:15 UTC, on the working tree after
commit c60fe24, as ``python3 scripts/early_edge_sweep.py --resume``. No earlier
run matched its netlists and leads, so every run was simulated afresh. The 50
runs took 15,774 s of CPU time, 103 minutes on three cores. Every run simulated
the same netlists. The read wordline's last stage was widened
after the sweep (from 8 to 12 um, doc/notes/read_access_stretch.rst), and
later the schematic columns took the extracted wire loads and the cell's M2
was narrowed to 0.45 um (doc/notes/active_power.rst). The sweep was not run
again on those trees, and the CI runs the early-edge bench on them at its
10 ns lead only. The tables below were read back from those runs with
``--report``.

In the probes, ``in_ok`` crossed VDD/2 25.14 ns after SLEEP fell at ss_cold and
23.92 ns after it at sf_cold. In the other runs the crossing came at 25.19 to
25.24 ns and 24.02 to 24.12 ns, so each edge is given against its own run's
crossing. ``in_ok`` rises over about 1.7 ns (ss_cold) and 2.2 ns (sf_cold)
from 10 % to 90 % of VDD.

ss_cold

=========  ====================  ======  =======  ===============  ==============  ================  =======
Lead (ns)  Edge from in_ok (ns)  Errors  Word 5   wwl_en peak (V)  WWL5 high (ns)  READY after edge  wake_ns
=========  ====================  ======  =======  ===============  ==============  ================  =======
10.00      -15.24                0       kept     0.12             0.0             2                 222.0
23.74      -1.59                 0       kept     0.00             0.0             2                 235.7
23.84      -1.49                 0       kept     0.00             0.0             2                 235.8
23.94      -1.39                 0       kept     0.00             0.0             2                 235.9
24.04      -1.29                 0       kept     0.00             0.0             2                 236.0
24.14      -1.18                 0       kept     0.00             0.0             2                 236.1
24.24      -1.07                 0       kept     1.11             0.0             2                 236.2
24.74      -0.55                 0       kept     1.11             0.0             2                 236.7
24.84      -0.47                 0       kept     1.11             0.0             2                 236.8
24.94      -0.37                 0       kept     1.11             0.0             2                 236.9
25.04      -0.28                 0       kept     1.11             0.0             2                 237.0
25.14      -0.19                 0       kept     1.11             0.0             2                 237.1
25.24      -0.09                 0       kept     1.11             0.0             2                 237.2
25.34      +0.01                 0       kept     1.11             0.0             2                 237.3
25.44      +0.11                 0       kept     1.11             0.0             2                 237.4
25.54      +0.21                 0       kept     1.11             0.0             2                 237.5
25.64      +0.31                 0       kept     1.11             0.0             2                 237.6
25.74      +0.41                 0       kept     1.11             0.0             2                 237.7
25.84      +0.51                 0       kept     1.11             0.0             2                 237.8
26.34      +1.01                 0       kept     1.11             0.0             2                 238.3
26.84      +1.51                 0       kept     1.11             0.0             2                 238.8
27.34      +2.01                 0       kept     1.11             0.0             2                 239.3
27.84      +2.51                 0       kept     1.11             0.0             2                 239.8
27.94      +2.61                 0       written  1.11             31.1            1                 239.9
28.04      +2.71                 0       written  1.11             37.7            1                 240.0
28.14      +2.81                 0       written  1.11             39.3            1                 240.1
28.24      +2.91                 0       written  1.11             39.9            1                 240.2
28.34      +3.01                 0       written  1.11             40.3            1                 240.3
=========  ====================  ======  =======  ===============  ==============  ================  =======

sf_cold

=========  ====================  ======  =======  ===============  ==============  ================  =======
Lead (ns)  Edge from in_ok (ns)  Errors  Word 5   wwl_en peak (V)  WWL5 high (ns)  READY after edge  wake_ns
=========  ====================  ======  =======  ===============  ==============  ================  =======
10.00      -14.02                0       kept     0.12             0.0             2                 223.1
23.52      -0.65                 0       kept     0.00             0.0             2                 236.6
23.62      -0.57                 0       kept     0.00             0.0             2                 236.7
23.72      -0.47                 0       kept     1.08             0.0             2                 236.8
23.82      -0.37                 0       kept     1.10             0.0             2                 236.9
23.92      -0.28                 0       kept     1.10             0.0             2                 237.0
24.02      -0.19                 0       kept     1.10             0.0             2                 237.1
24.12      -0.09                 0       kept     1.10             0.0             2                 237.2
24.22      +0.01                 0       kept     1.10             0.0             2                 237.3
24.32      +0.10                 0       kept     1.10             0.0             2                 237.4
24.42      +0.20                 0       kept     1.10             0.0             2                 237.5
24.52      +0.30                 0       kept     1.10             0.0             2                 237.6
24.62      +0.40                 0       kept     1.10             0.0             2                 237.7
24.72      +0.50                 0       kept     1.10             0.0             2                 237.8
25.22      +1.00                 0       kept     1.10             0.0             2                 238.3
25.72      +1.50                 0       kept     1.10             0.0             2                 238.8
26.22      +2.00                 0       kept     1.10             0.0             2                 239.3
26.32      +2.10                 0       kept     1.10             0.0             2                 239.4
26.42      +2.20                 0       written  1.10             38.6            1                 239.5
26.52      +2.30                 0       written  1.10             39.7            1                 239.6
26.62      +2.40                 0       written  1.10             40.4            1                 239.7
26.72      +2.60                 0       written  1.10             40.6            1                 239.8
=========  ====================  ======  =======  ===============  ==============  ================  =======

What the sweep shows
--------------------

Every run read back every word correctly, and word 5 was always either kept or
written whole. No early edge gave a partial write or disturbed another word.

Each corner falls into three ranges of the early edge:

========================================  ====================  ====================  ===========================
Early edge from in_ok                     ss_cold               sf_cold               Outcome
========================================  ====================  ====================  ===========================
before the control block takes in_ok      -1.18 ns or earlier   -0.57 ns or earlier   idle, word 5 kept
control block only                        -1.07 to +2.51 ns     -0.47 to +2.10 ns     write started, rows clamped,
                                                                                      word 5 kept
control block and sequencer               +2.61 ns or later     +2.20 ns or later     word 5 written whole
========================================  ====================  ====================  ===========================

The control block takes ``in_ok`` even when it crosses VDD/2 up to 1.07 ns
(ss_cold) after the clock edge, because its input latch stays transparent
until the buffered clock closes it. The sequencer needs ``in_ok`` 2.2 to
2.6 ns ahead of the edge. Its flip-flop samples the output of an o21bai gate,
and in a run of the sequencer's netlist alone at ss, 1.08 V and 0 C, with a
ramp of 2.1 ns on ``in_ok``, that output fell only once ``in_ok`` passed about
0.9 V. Over
a window of about 3.6 ns at ss_cold and 2.6 ns at sf_cold, the control block
therefore starts the write (``wwl_en`` reaches 1.1 V) while the sequencer stays
in OFF. In that window the write is stopped by the row clamps alone: WWL5
stays below 5 mV, and iso falls only after the next edge. The control block's
own ``in_ok`` latch is not what keeps such an edge idle.

Both changes of outcome show a slow decision. At the first edge that the
control block takes at sf_cold (-0.47 ns), its latched ``in_ok`` rose 3.8 ns
after the edge and fell back 20.3 ns after it, so ``wwl_en`` gave a 13 ns
pulse with the rows clamped. At the first edge that the sequencer takes at
ss_cold (+2.61 ns), iso fell 12.3 ns after the edge instead of the 3.1 ns of
an earlier ``in_ok``, so WWL5 rose 24.4 ns after the edge and was high for
31.1 ns in place of about 40 ns. The word was still written whole, and a
write takes at most 13.0 ns at ss_cold over 40 samples (Active power over the
limit with the extracted column, section Fix). Between the last
idle and the first written edge, which are 100 ps apart, a later resolution of
the sequencer's flip-flop would shorten that pulse further. This sweep does
not resolve that interval more finely.

What was not run
----------------

The sweep ran at ss_cold and sf_cold only, on the nominal devices, with the
extracted far column that every macro bench simulates. The fast and typical
corners, fs_cold, mismatch samples and the sign-off itself were not run. The
edges between the coarse points, such as +0.5 to +2.5 ns at ss_cold, were
not stepped in 100 ps.
