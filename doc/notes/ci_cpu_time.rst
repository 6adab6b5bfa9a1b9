CPU time of one CI run over its budget
======================================

Symptom: the clean-clone run of ``.ci/run`` at commit 1ddfe88 (2026-12-27,
an eight-core machine with 24 GB, eight parallel 256-bit runs and two
parallel 1-kbit runs) printed SIGNOFF PASS for the column, the row decoder,
the macro and the 1-kbit version, but ``/usr/bin/time`` around ``make test``
gave 11,960 CPU seconds (11,682 s user and 278 s system) in 3,909 s of wall
time, over the 10,500 CPU seconds one CI run may spend (Hoiram architecture,
section Run time and memory). The run at commit 271ba6d spent 9,336. A second
clean-clone run on the same machine at commit 4bd7316, which changes
documents and ``signoff/pending`` only, spent more again: 13,123 CPU seconds
(12,850 s user and 273 s system) in 4,556 s of wall time.

The decks and netlists are those of 271ba6d: the commits between change
documents, the row decoder's two layout scripts (their GDS the same shape for
shape by a KLayout XOR run when they were changed, not run again for this
note), the early-edge sweep's job count, which CI does not run, and two blank
lines of ``scripts/periphery.py``. Every bench took more CPU time a run than
in the run at 271ba6d, by the ngspice usage reports that CI prints:

====================  ============  ============  ============
Bench, largest run    271ba6d, s    1ddfe88, s    4bd7316, s
====================  ============  ============  ============
rowdec                23            46            55
march                 1,145         1,459         1,493
pattern               283           376           403
powerdown             263           355           382
coverage              462           573           567
banks (1-kbit)        1,061         1,136         1,520
====================  ============  ============  ============

Cause: not found. It is not the thread count: ``signoff`` writes
``set num_threads=1`` into the start-up file that it gives every ngspice run.
A rerun of the row decoder's tt deck by hand, without that start-up file,
ran on ngspice's default threads and is no evidence either way. CPU seconds
on this machine have varied by several percent from run to run, and by 15 %
on one tree in the kit's notes. Here the whole runs took 28 % and then 41 %
more CPU than at 271ba6d, and the 1-kbit banks run 34 % more in the second run
than in the first, so the spread of this machine is the likely cause. That
was not measured apart from these two runs.

Fix: none yet. The item is in ``signoff/pending`` as ci_cpu_time.
