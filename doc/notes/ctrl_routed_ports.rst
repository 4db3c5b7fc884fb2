Routed netlist came out with its ports reordered
================================================

What failed
-----------

The first SPICE subcircuit made from the flow's 6_final.v had its ports in the
order clk, dir, rot, rst_n, valid, dout, offset, trim. The current bench wires
thermo_ctrl_gates by position in the RTL's order (clk, rst_n, dir, trim,
offset, dout, valid, rot), so it would have driven DIR from the reset and read
ROT from a data input without any error.

Cause
-----

OpenROAD writes a netlist's ports in its own order, not in the order of
declaration. Taking the order from the RTL through ``read_slang`` did not help
either, because slang numbers the ports differently again (offset second).

Fix
---

tcl/make/gates.tcl takes an optional port order, a list of port names with each
bus expanded LSB first, and fails unless the list names exactly the netlist's
ports. The Makefile passes the RTL's order, and a test checks the built
subcircuit's port list against the one that the current bench wires.
