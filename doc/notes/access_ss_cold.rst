Read access missed at ss_cold
=============================

The pattern bench at ss_cold read every word correctly but gave an access time
of 20.7 ns, over the 20 ns of the specification. A probe of one read showed
where the time went: d was 8.2 ns, the read wordline enable took 1.6 ns, the
wordline last stage with two hvt PMOS in series took 3.3 ns, and the output
latch and driver on VDD, all hvt, took 3.4 ns.

The fixes:

- d is now two inverters of L = 0.3 um and two buffers for each half.
- The wordline enables are a wider NAND3 and a 3.36/6.72 um inverter.
- In the wordline last stage only the top PMOS, gated by iso_row, is hvt, so
  it alone sets the leakage in power-down. The switching PMOS is a regular
  pfet_01v8.
- The always-on PMOS of the output latch and driver are pfet_01v8 with
  L = 0.18 um (0.37 nA/um at ff_hot) instead of hvt, and the driver is
  1.5/4 um.
- The sense inverter's PMOS is 3 um.

The same probe then gave 12.3 ns at ss_cold, of which d is 5.0 ns.

Runs: the pattern bench at ss_cold with ``signoff sim`` (20.7 ns), and the
same deck cut to its first read with the stage nodes saved, before and after
the change.
