Bitcell bench traps
===================

These are the failures met while the write, halfselect and snm benches were
brought up, and how each bench avoids them.

Write figure of a cell that never writes
----------------------------------------

A ``meas ... when v(q0)=v(qb0)`` finds nothing when a write fails, and a failed
measure voids the run instead of failing the row. The write bench therefore
integrates a 0/1 vector that is 1 while the cell still holds the old value, and
gives the whole window (wordline at VDD/2 to the judging time, about 61 ns) to a
cell that ends in the wrong state. A flip back after the restore (R5) is caught
by the same end-state check.

The integrated vector has 1 added to it. A write 0 that starts from an unwritten
cell integrates to exactly 0, which signoff reads as a window outside the run.
When write 1 has failed, write 0 is given its whole window as well, since it
started from the wrong state.

Measures in a control block
---------------------------

``meas tran NAME min par('...')`` is not accepted inside ``.control``. Form the
difference with ``let`` and measure the vector.

One sample
----------

``signoff sim ... --samples 1`` is refused: a row with samples takes 0 or 2 or
more. Use ``--samples 2`` for a quick look.
