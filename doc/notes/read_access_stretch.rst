Read access stretch target at ss_cold
=====================================

The read access row of 20 ns at ss_cold was met, and the stretch target of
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

Four attempts, all on the last stage of the read wordline driver in the row
decoder (a PMOS stack of an iso_row device over a switching device). Each was
run with ``signoff sim``: the error model bench at ss_cold, whose short
whole-macro read gives the transistor access, and the march at tt for the
active power. Attempts 1 to 3 ran on the working tree after commit b9bb0bd,
attempt 4 on the tree of commit 5f9d582, which holds attempt 3.

=== ==================================================== =============== ================
 #  Change                                               Access, ss_cold Active power, tt
=== ==================================================== =============== ================
 0  iso_row device pfet_01v8_hvt 6/0.15 um, switching    14.67 ns        29.76 uW
    pfet_01v8 4/0.15 um (before)
 1  iso_row device pfet_01v8 6/0.18 um                   12.98 ns        not run
 2  as 1, 8/0.18 um, switching device pfet_01v8_lvt       11.62 ns        30.24 uW
    8/0.35 um
 3  as 1, 8/0.18 um, switching device pfet_01v8           12.22 ns        29.83 uW
    8/0.15 um
 4  as 3, both devices 12 um wide                        11.81 ns        29.93 uW
=== ==================================================== =============== ================

The access of attempt 4 is the pattern bench's, the others the short read's.
The two read different rows, so their figures differ slightly (attempt 3 gave
12.32 ns in the pattern bench of the clean-clone CI run at commit 5f9d582).

Attempt 2 met the stretch target and missed the binding active power row,
because the lvt device's gate and its leakage add 0.48 uW. Attempt 4 meets
both and is kept, with active power within 0.07 uW of its limit. Its pattern
and coverage benches at ff_hot, where the faster wordline shortens the margin
of FCS2 ahead of RWL, read without error. The 0.18 um regular PMOS on VDD
leaks more in power-down than the hvt device it replaced, and the power-down
current at ff_hot rose from 0.0855 to 0.0886 uA (attempt 3), against a
limit of 3 uA.

Any further speed-up of the wordline costs switching energy in every read,
and active power has no room left. The remaining terms, d and the sense trip,
are set by the architecture's timing order and by the supply.

Both devices went back to 8 um later, as in attempt 3, to give active power
the headroom that the drawn blocks need (Active power over the limit with the
extracted column, section Headroom for the drawn blocks). The pattern bench
at ss_cold then gave 12.10 ns (``signoff sim`` on the tree of commit
fd0df10), so the stretch target is missed again and is listed in
signoff/pending; the plan lets it go before any driver is widened for it.
