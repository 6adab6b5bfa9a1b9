The bank block as one subcircuit of 222 ports
=============================================

Symptom
-------

The first banks run at tt (``signoff sim signoff/hoiram1k.toml banks --corner
tt``) ended with "no output changed in the reads": no gated clock rose, no
READY rose and DOUT stayed near 0 V, in 1,107 time points and 400 s. The bank
block was then one kit-cell netlist, hoiram1k_banks, with 220 ports and its
two supplies. On the bank block alone, with EN at 1 and A and SLEEP at 0, the
bank enable stayed at 15 mV, a NOR2 with both inputs low gave 36 mV, and the
supply source carried no current at all.

Cause
-----

ngspice 45 connects only the first 100 ports of a subcircuit. The ports after
the hundredth, here the last outputs and both supplies, are left as nets of
their own inside the subcircuit, without a warning. A bisection on one NOR2
cell in a subcircuit with n extra ports, run with and without the sign-off's
``.spiceinit``, gave a working cell up to 100 ports in all and a dead one from
101; the names and the line length did not matter, and a '+'-wrapped port
list failed the same way.

Fix
---

The bank block is three parts, each synthesised and netlisted on its own:
hoiram1k_bank_ctrl (bank enables, clock gates, parked flags, read-bank
register; 38 ports), hoiram1k_bank_iso (one bank's input isolation, 45 ports,
four instances) and hoiram1k_dout_mux (the multiplexer, 84 ports).
rtl/hoiram1k_banks.sv wires them together and holds no logic; the Icarus
benches and the flow run on it. scripts/logic_spice.py now fails on a design
with more than 100 ports with its supplies, and wraps the port list with '+'.
A test checks that the instances in cells/hoiram1k.spice list each part's
ports as its netlist does.
