pfet_01v8_hvt leakage at ss with L = 0.4 um
============================================

Cause
-----

In the first cut of the header block the iso delay line used
sky130_fd_pr__pfet_01v8_hvt inverters with L = 0.4 um. Two of them are off in
power-down. At ss_cold the header bench printed ``off_ua`` = 1.46 uA, against
0.02 uA at ff_hot, and the current stayed flat over the whole power-down.

An operating-point scan of single off devices (W = 0.42 um, gate at VDD, drain
at 0 V) showed that the kit's hvt model leaks 779 nA at ss_cold with
L = 0.4 um and 60 pA with L = 0.5 um, while every other length from 0.15 um to
8 um, and L = 0.4 um at the other four corners, leaks 1 to 5 pA. The jump is a
model artefact of that corner and length, not a physical effect, but signoff
simulates with these models.

The same scan showed two facts that set the other sizes of the block:

=====================  ==========================  ==============================
Device                 Off leakage at ff_hot       Saturation current at ss_cold
=====================  ==========================  ==============================
pfet_01v8, L = 0.15    2.4 nA/um                   15 uA/um
pfet_01v8, L = 0.18    0.37 nA/um                  7 to 9 uA/um
pfet_01v8_hvt, 0.15    12 pA/um                    4 uA/um
=====================  ==========================  ==============================

Fix
---

The delay line takes pfet_01v8 with L = 0.15 um and long NMOS (L = 1.5 um).
PMOS that are off in power-down use L = 0.18 um where they are large, and no
hvt device in the block uses L = 0.4 or 0.5 um. Avoid those lengths for hvt
PMOS elsewhere in the macro, or check their leakage at ss first.

Run
---

``signoff sim signoff/scratch_header.toml header --corner ss_cold`` with the
first cut printed ``off_ua`` = 1.46. With the fix the same bench prints
``off_ua`` = 0.0012 at ss_cold and 0.042 at ff_hot.
