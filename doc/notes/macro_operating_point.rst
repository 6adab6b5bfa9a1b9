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

Starting in power-down from a discharged rail
---------------------------------------------

The early-edge bench starts in OFF with VDDP at 0 V, so it sets the
sequencer's flip-flops, the header gate, the clamps and DOUT by ``.ic``
as well. In its first run VDDP stood at 0.78 V at the first time point and
the measure refused the run. With ``uic``, ngspice takes the junction and
gate charges from the ``.ic`` voltages, and counts every node without one as
0 V, the supply among them. The header's 1000 um of well junction between
VDD and VDDP then held a charge that no longer fitted once VDD stood at its
source's value, and it kicked VDDP up. The bench now also gives VDD its
supply voltage and VDDP 0 V by ``.ic``, and VDDP stays below 16 mV until
SLEEP falls. The measure still refuses a run whose VDDP is above 0.1 V at
the wake request.

Runs: the early-edge deck at sf_cold cut to 120 ns, by hand, with and
without the two ``.ic`` entries.
