Outputs unknown with reset held from time 0
===========================================

What failed
-----------

In the first testbench, the reset was declared as ``logic rst_n = 1'b0;``.
Every output of thermo_ctrl stayed unknown through the reset, and the
out-of-reset check failed.

Cause
-----

A declaration initializer sets the variable before any process starts, so the
flops' ``negedge rst_n`` never fires. The asynchronous reset acts only on an
edge in simulation, although the reset level would clear the flops in
silicon.

Fix
---

The reset is declared without a value and driven to 0 by an ``initial`` block,
so it falls from unknown to 0 at time 0 and every flop sees the edge. A reset
test of the logic must start its reset the same way.
