Drawing the row decoder
=======================

The row decoder is drawn by ``layout/hoiram_rowdec.tcl``: one slice
(``layout/hoiram_rowdec_slice.tcl``, 24.2 by 2.5 um) placed sixteen times,
odd rows mirrored as the array's rows are, above a foot
(``layout/hoiram_rowdec_foot.tcl``, 28.0 by 15.15 um) with the address
isolation, latches and predecoders. The predecoded lines run on metal2
through the slices, and each row drops one via onto its p line and one onto
its q line. Three failures were met on the way.

Address latch left between levels
---------------------------------

Symptom: the first deck of the block's own row opened the address latches for
3 ns a cycle. With the extracted layout at ss_cold, row 10 was never
selected and row 15 rose in its place (errors 6). The schematic passed the
same deck.

Cause: when a0 fell, the latch node had to rise through the transmission gate
from the isolation NOR, whose pull-up is an hvt device in series with a
0.18 um device. At ss_cold it took about 3 ns, and with the extracted wire on
the latched lines al0 was still at 0.83 V when the latch closed. The weak
feedback inverter (L = 0.5 um) then held the node between the levels, and al0
drifted from 0.52 V to 0.34 V over the next 16 ns (a probe of the ss_cold run
with the latch nodes saved).

Fix: the deck now holds the latches open for 27 ns of each 80 ns cycle, as
the macro holds them open through most of the clock's low phase, and changes
the address while they are closed, so that each row must be held through its
read window. The macro's own setup figures, not this deck, bound how late an
address may change.

Read wordline slow to fall
--------------------------

Symptom: with the read wordline stack at 12 um, the extracted block at
ss_cold left each RWL at 0.18 V 4 ns after rwl_en fell (0.16 mV on the
schematic), and the row's errors counted it.

Cause: rwl_b, which turns the stack off and the pull-down on, carries the
12 um gate and its poly bar. In the extraction it rose 1.37 ns after rwl_en
fell, and RWL crossed VDD/2 3.14 ns after it, against 2.20 ns on the
schematic (ss_cold, the same deck).

Fix: the stack was narrowed to 8 um for active power (Active power over the
limit with the extracted column, section Headroom for the drawn blocks), which
also lightens rwl_b. The sign-off run of the block at ss_cold then left RWL
at 35 mV 4 ns after rwl_en fell, and every corner gives errors 0.

Active power with the drawn row decoder in the macro
----------------------------------------------------

Symptom: ``signoff sim signoff/hoiram.toml march --corner tt`` with the row
decoder's layout key, on the tree of commit 7586b57 with the top-level loads
of wwl_en, rwl_en and iso_row cut to the stretch between the blocks (1, 1 and
4 fF), gave ``power_uw`` = 30.03 uW against the 30 uW limit, and errors 0.
The same tree's pattern bench at ss_cold gave a read access of 12.34 ns and
errors 0.

Cause: the extraction puts far more wire on the row decoder's long lines than
the plan's headroom check of 1.5 fF a net assumed: about 25 fF on each
predecoded line, half of it to the neighbouring lines of the bus, 32 to
34 fF on the wordline enables and 9.2 fF on each slice's rwl_b. In 16 cycles
of the march (``scripts/power_split.py``) the row decoder took 3.04 uW,
against 2.33 uW on the schematic with the headroom loads.

Not fixed yet. The macro and 1-kbit benches go on simulating the row
decoder's schematic, and the drawn block is signed off alone
(``signoff/rowdec.toml``). What was not tried: narrower bus lines at the
same pitch, an order of the bus that puts q lines between the p lines, which
switch together, and enables gated by the q predecoder, which would change
the decoder's plan and so needs a design review first.
