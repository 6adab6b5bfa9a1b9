Power-down current of the 1-kbit version with its rails settled
===============================================================

Symptom
-------

The first banks_sleep deck ran 3 us with a 10 ns time step, every bank
asleep from gated rails at 0 V, and took the current over the last 0.5 us of
each half (``signoff sim signoff/hoiram1k.toml banks_sleep --corner
ff_hot``): idd_ua 0.228, with every gated rail at 106 mV and still rising by
about 20 mV a microsecond. That is the fault of the 256-bit power-down figure
(the second landing's review, S5) the other way round: a longer sleep gives a
different current.

A first longer run of the same deck, cut by hand to 100 us with a 200 ns
time step, drew a steady 220 uA. Its first time step was 1 ns, which jumped
over the first charging of the rails and latches from 0 V and left a node of
the asleep banks at a level that passes current; the 3 us deck, whose first
step was 0.1 ns, did not.

Runs
----

The hand-cut deck with a 1 ns print step (first time step 10 ps) and a 200 ns
longest step, pins high to 1.5 us and low after, ran 100 us in 99 s of
analysis and 591 time points at ff_hot:

=========  ============  ==============
Time, us   Rails, mV     VDD current, uA
=========  ============  ==============
3          106           0.212
10         175           0.202
50         307           0.192
100        438           0.182
=========  ============  ==============

The rails rise through the headers' leakage and the current falls as they
rise, because each header's leakage falls with its drain-source voltage while
the always-on parts draw the same. So a figure taken while the rails rise
from 0 V is above the settled one.

Fix
---

The deck runs 400 us, pins high for the first 200 us and low for the rest,
with a 1 ns print step and a 1 us longest step, and takes each current over
the last 20 us of its half. The rails' level at the end is printed as
rail_mv. Run alone at ff_hot with ``signoff sim signoff/hoiram1k.toml
banks_sleep --corner ff_hot`` on the tree of the 1-kbit version, it gave:

=========  ============  ==============
Time, us   Rails, mV     VDD current, uA
=========  ============  ==============
100        438           0.1823
180        499           0.1803
200        503           0.1803
300        509           0.1802
400        509           0.1803
=========  ============  ==============

idd_ua 0.1803 (pins high 0.1803, pins low 0.1803 uA), rail_mv 509.3, in 92 s
of analysis, 496 time points and 217 s in all. The current moves by less than
0.1 % over either window, so the figure is the settled one. The datasheet
gives the CI run's.
