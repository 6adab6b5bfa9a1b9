Bitcell write sizing
====================

Write 1 sets the cell's sizes. With FCS1 cut, M7 raises Q only to VDD minus
its threshold with body effect (0.47 to 0.58 V at fs_cold and ss_cold), and M4
must then pull QB down through M2 against M1 until M8 turns on. The QB
inverter's trip point bounds the hold SNM, so it cannot simply be lowered.
Each attempt below is recorded with the run that gave its figures.

Attempts
--------

=========  ====================================================  ===========================================
Attempt    Sizes (W/L in um, lvt marked)                         Result
=========  ====================================================  ===========================================
1          M1 0.42/0.5, M2 0.84/0.15 lvt, M4 0.84/0.15 lvt,      write bench, fs_cold, 40 samples: no sample
           M8 0.42/0.5, M6 1.0/0.5, M5 1.0/0.5,                  wrote 1 (every time_ns 60.89 ns, the whole
           M7 0.42/0.15 lvt, M3 0.84/0.15                        window). tt, 40 samples: 1.87 to 6.11 ns.
2          M1 0.42/0.5, M2 1.0/0.15 lvt, M4 2.0/0.5 lvt,         write bench, 40 samples: fs_cold 10.7 to
           M8 0.42/0.5, M6 2.0/0.5, M5 1.0/0.15,                 17.4 ns, ss_cold 8.2 to 13.2 ns, ff_hot
           M7 1.2/0.5 lvt, M3 0.84/0.15                          0.45 to 0.51 ns. Met.
=========  ====================================================  ===========================================

Runs, from the project's root:

- attempt 1: ``signoff sim signoff/scratch_cell.toml write --corner fs_cold -j 2``
  and the same at ``--corner tt``
- attempt 2: ``signoff sim signoff/scratch_cell.toml write --corner fs_cold -j 2``
  and ``--corner ss_cold,ff_hot -j 2``

Between the two attempts the sizes were explored with a single-cell transient
and a butterfly sweep at the nominal draw (no mismatch), outside the project's
benches. Those figures guided the choice and are not sign-off figures:

- A longer M1 (L of 1 to 4 um) did not help write 1. Its gate loads Q, which
  only M7 charges, and the trip point moves only about 20 mV for each halving of
  M1's current because M4 conducts below threshold. At L = 4 um write 0 took
  25 ns at sf_cold.
- M4 at L = 0.5 um in place of 0.15 um lowered the trip point at fs_cold from
  0.41 to 0.35 V, because the kit's corner shift of the threshold grows as 1/L.
  The first write 1 at fs_cold came with M2 and M4 at 1.5/0.5 (20 ns).
- M7 at L = 0.5 um raised Q during write 1 (0.58 V against 0.55 V at
  L = 0.15 um, W = 1.5 um), for the same reason.
- M7 at 1.5/0.5 flipped the masked-column cell at ff_hot with M6 and M5 at
  1.0/0.5. M6 at 2.0/0.5 holds Q at 0.27 V there, against a trip point of
  0.43 V. M5 is kept short (1.0/0.15) because its gate loads QB, which write 1
  must discharge.

Attempt 2 at the nominal draw gives write 1 in 14 ns at fs_cold and a hold SNM of
277 mV at sf_cold (1.08 V, 0 C), the lowest of the corners.

Departures from the plan
------------------------

M2 and M5 use L = 0.15 um. M2 only switches, with its gate at a rail, so its
threshold shift matters little. M5's mismatch moves the trip point of the Q
side, whose lobe (Q high) is the larger one at every corner. M3 stays at
0.84/0.15 for the read current.
