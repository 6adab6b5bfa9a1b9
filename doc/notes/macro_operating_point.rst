Macro operating point never closed
==================================

The first macro deck held the stored pattern with ``.ic`` on 512 cell nodes and
asked ngspice for an operating point. With the SPARSE solver that operating
point had taken 7 minutes at tt without finishing the transient, and a copy
with KLU had used 2 CPU minutes without closing the operating point.

The macro decks now start the transient with ``uic`` from the stored pattern,
with every other node at 0 V, and use KLU. The sequencer is held in reset for
the first 30 ns and the first clock edge is an idle cycle, so the periphery
settles before the first access. A 300 ns copy then ran in 65 s and 2.4 GB.

Runs: the pattern deck at tt, by hand, with and without ``uic`` and KLU.
