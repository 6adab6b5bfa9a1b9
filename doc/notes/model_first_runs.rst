Error model: first runs
=======================

The first run of the model bench at every corner met the 15 % row at tt
(9.6 %), ff_hot (5.4 %) and fs_cold (10.6 %), missed it at ss_cold (15.4 %,
12.41 ns against 14.67 ns on transistors), and failed at sf_cold.

At sf_cold the sense stage trips with the bitline at about 0.15 V, below the
foot of the probe ramps (15 % of VDD), so the trip point was not found. The
ramps now run down to 2 % of VDD.

At ss_cold the wordline delay agreed within 0.1 ns, and the error lay in the
column. The bitline equation takes the full read current from the moment the
read wordline passes half swing, and the column's own read in the bench has a
0.2 ns wordline edge, so the two agreed (2.82 ns from wordline to DOUT against
2.79 ns simulated). The macro's read wordline took 4.5 ns from 10 to 90 %,
because the top device of its last stage was hvt, and its wordline to DOUT was
5.0 ns. The wordline driver was changed for the read access stretch target
(doc/notes/read_access_stretch.rst), and with the kept driver the error at
ss_cold is 9.3 % and at most 9.3 % at any corner.

Runs: ``signoff sim signoff/hoiram.toml model --corner C`` for each corner on
the working tree after commit b9bb0bd, before and after each change, and the
five corners again on the tree of commit c60fe24.
