Read access stretch target at ss_cold
=====================================

The read access row of 20 ns at ss_cold is met, and the stretch target of
12 ns was missed by 2.9 ns (14.88 ns in the pattern bench of the clean-clone
CI run at commit 9d30337). The error model's block runs split the access at
ss_cold into its parts. With the hvt top device in the read wordline's last
stage, the clock edge to the read wordline at half swing took 9.6 ns, of
which d is about 5 ns and the wordline's own rise, 10 to 90 %, 4.5 ns. The
bitline to the sense trip and the output stage took 2.8 ns together when the
wordline rises in 0.2 ns, and 5.0 ns with the wordline of the macro.

The read wordline's rise is the lever that the budget leaves. d is set by the
order of FCS2 and RWL at ff_hot, and the sense stage trips near ground at
1.08 V, where the PMOS of the skewed inverter barely conducts.

Three attempts, all on the last stage of the read wordline driver in the row
decoder (a PMOS stack of an iso_row device over a switching device). Each was
run with ``signoff sim`` on the working tree after commit b9bb0bd: the error
model bench at ss_cold, whose short whole-macro read gives the transistor
access, and the march at tt for the active power.

=== ==================================================== ============== ===============
 #  Change                                               Access, ss_cold Active power, tt
=== ==================================================== ============== ===============
 0  iso_row device pfet_01v8_hvt 6/0.15 um, switching    14.67 ns       29.76 uW
    pfet_01v8 4/0.15 um (before)
 1  iso_row device pfet_01v8 6/0.18 um                   12.98 ns       not run
 2  as 1, 8/0.18 um, switching device pfet_01v8_lvt       11.62 ns       30.24 uW
    8/0.35 um
 3  as 1, 8/0.18 um, switching device pfet_01v8           12.22 ns       29.83 uW
    8/0.15 um
=== ==================================================== ============== ===============

Attempt 2 meets the stretch target and misses the binding active power row,
because the lvt device's gate and its leakage add 0.48 uW. Attempt 3 is
kept. The 0.18 um regular PMOS on VDD leaks 0.37 nA/um at ff_hot, so the
sixteen iso_row devices add about 50 nA to the power-down current, against a
limit of 3 uA.

The short read reads rows 5 and 10 and the pattern bench rows 0, 3, 5, 10, 12
and 15, so their figures differ slightly. The pattern bench's figure for the
kept design is in the README's results, from the CI run named there.

The stretch target stays unmet. A faster wordline costs switching energy in
every read, and active power is within 0.2 uW of its limit. The remaining
terms, d and the sense trip, are set by the architecture's timing order and
by the supply.
