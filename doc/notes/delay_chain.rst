Clock delay chain far too long
==============================

The first pattern run at tt read every word correctly but gave an access time
of 23.9 ns. Probing the control block showed clk_mid 8.4 ns and clk_late
19.4 ns after the clock edge, because the delay chain was built from
inverters with L = 0.8 um, about 1 ns a stage at tt.

The chain now uses four inverters with L = 0.3 um and two buffers for each half
of d, and the wordline enables take clk_mid and clk_late in one NAND3 instead
of two gates more. The wordline last stages were widened to 4 um. The next
pattern run at tt gave an access time of 5.8 ns with no errors.

Runs: ``signoff sim`` of the pattern bench at tt in a development
configuration, before and after the change (the first with stand-ins for the
header and sequencer, the second with both blocks on transistors).
