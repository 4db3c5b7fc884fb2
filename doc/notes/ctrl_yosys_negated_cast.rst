Saturation limit lost its sign in Yosys
=======================================

What failed
-----------

The first cut of the curvature correction gave the right readings in Icarus,
but its netlist from Yosys read -4096 for every window. Icarus on the
netlist of an 8-clock build gave -4096 where the RTL gave -106, -4096 and -1.
The synthesized logic was also suspiciously small, 321 cells against the
1,742 of the correct build.

Cause
-----

The lower saturation limit was written as a negated size cast,
``localparam logic signed [43:0] DOUT_MIN = -44'(4096);``. Yosys's
``read_verilog -sv`` evaluates that to +4096, so every reading compared below
the limit and the multipliers were optimized away. ``read_slang`` and both
simulators take it as -4096. A cast of a negative value, ``44'(-4096)``, and a
sized signed literal, ``-44'sd4096``, are both read correctly.

Fix
---

The limit is written as ``SCALED_BITS'(-4096)``. The RTL testbench cannot
catch a front end's misreading like this one, so the ctrl-netlist test
synthesizes a 16-clock build with ``read_verilog -sv``, as the synthesis script
reads the RTL, simulates Yosys's generic netlist in Icarus and compares 14
readings with the model. With the negated cast put back it fails at once
(count 0 less 1 read -4096, not -1).
