CPU time of one CI run over its budget
======================================

Symptom: the clean-clone run of ``.ci/run`` at commit 1ddfe88 (2026-12-27,
an eight-core machine with 24 GB, eight parallel 256-bit runs and two
parallel 1-kbit runs) printed SIGNOFF PASS for the column, the row decoder,
the macro and the 1-kbit version, but ``/usr/bin/time`` around ``make test``
gave 11,960 CPU seconds (11,682 s user and 278 s system) in 3,909 s of wall
time, over the 10,500 CPU seconds one CI run may spend (the architecture,
section Run time and memory). The run at commit 271ba6d spent 9,336.

The decks and netlists are those of 271ba6d: the commits between change
documents, the row decoder's two layout scripts (their GDS the same shape for
shape by a KLayout XOR run when they were changed, not run again for this
note), the early-edge sweep's job count, which CI does not run, and two blank
lines of ``scripts/periphery.py``. Every bench took more CPU time a run than
in the run at 271ba6d, by the ngspice usage reports that CI prints:

===========================  ===============  ===============
Bench, largest run           271ba6d, s       1ddfe88, s
===========================  ===============  ===============
rowdec                       23               46
march                        1,145            1,459
pattern                      283              376
powerdown                    263              355
coverage                     462              573
banks (1-kbit)               1,061            1,136
===========================  ===============  ===============

Cause: not found. It is not the thread count: ``signoff`` writes
``set num_threads=1`` into the start-up file that it gives every ngspice run.
A rerun of the row decoder's tt deck by hand, without that start-up file,
ran on ngspice's default threads and is no evidence either way. CPU seconds
on this machine have varied by several percent from run to run, and by 15 %
on one tree in the kit's notes; this run is 28 % over. Whether this machine
was slower than the one of the run at 271ba6d was not measured.

Fix: none yet. The item is in ``signoff/pending`` as ci_cpu_time.
