First read after wake dropped at ss_cold
========================================

Symptom
-------

In the powerdown bench at ss_cold, the first read after the 10 us power-down
returned the held DOUT word (0x0FF0) in place of word 0, so that edge was
idle. The second read was correct, and wake_ns came to 158 ns against the
specification's 100 ns (sign-off run of commit 8c6ee99 in a clean clone,
2026-12-25). The other corners of that run woke in 44 to 47 ns.

Cause
-----

The control block and the sequencer sample ``in_ok``, which follows a
replica of the input isolation gate through four inverters. Those inverters
were 1 um long, to outlast the input latch and the decoder with margin. A
run of the replica and its chain alone at ss, 1.08 V, 0 C (kit models,
in_iso falling through 1 kOhm into 30 fF) put ``in_ok`` 34 ns after in_iso,
against 2.1 ns for a real input's release. With rail-good taking most of
the rest of t_WS = 40 ns, ``in_ok`` arrived after the first access edge.

Fix
---

The four inverters are 0.3 um long. The same run gave these delays from the
fall of in_iso:

=================  ===============  ===============
Inverter length    in_ok, ns        real input, ns
=================  ===============  ===============
1 um               34.0             2.1
0.5 um             12.3             2.1
0.3 um             6.9              2.1
0.15 um            4.1              2.1
=================  ===============  ===============

At 0.3 um ``in_ok`` still lags a real input by 4.8 ns at ss_cold, which
covers the input latch and the decoder, and leaves t_WS enough for
rail-good. The powerdown bench at ss_cold and the early-edge bench at
sf_cold were rerun with the change, each with ``signoff sim`` on the working
tree of 2026-12-25 (extracted far column, M6 0.35 um long):

==========================  =============================================
Run                         Figures
==========================  =============================================
powerdown, ss_cold          errors 0, wake_ns 58.0, first access 18.1 ns,
                            idd_ua 0.0058 (426 s CPU)
powerdown_early, sf_cold    errors 0, wake_ns 225.6 (the first read is
                            the third edge after SLEEP falls), VDDP at
                            1.6 mV when SLEEP falls; the early edge did
                            not write (word 5 kept its old data)
==========================  =============================================

The clean-clone CI run in the README's results table repeats both at every
corner that their rows name.
