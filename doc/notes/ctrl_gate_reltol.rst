Kit flops mis-latched in ngspice at the default reltol
======================================================

What failed
-----------

The synthesized thermo_ctrl, simulated on the kit's transistor-level cells,
did not follow its own gate-level Verilog. In a 16-clock window build the
cycle counter stepped back to 0 on some clocks and a window read 13 where the
RTL and the gate-level Verilog both read 5. A three-bit counter of five kit
cells behind a clkbuf_4 failed the same way, while a plain shift register of
the same flops did not.

Cause
-----

With ngspice's default reltol of 1e-3 and a clock edge of about 1 to 2 ns at
the flops, the step control took steps of 0.2 to 0.4 ns across the flops'
internal switching, and flops whose input follows their own output latched the
wrong value. The three-bit counter counted correctly with any of these changes:
reltol = 1e-4, trtol = 1, a 100 ps or 10 ps maximum step, or 0.1 ns clock
edges. Gear integration made it worse.

Fix
---

A deck that runs the logic on kit cells sets ``.option reltol=1e-4``. With it,
the 16-clock build matched the RTL on every clock (rot toggles at 14.5, 30.5
and 46.5 µs, valid at 38.5 and 54.5 µs with dout = 5), and the three-bit
counter took 7 s against 6.5 s without it. Note that the SR latch of
thermo_latch is built from kit cells as well, and its bench should be checked
at this tolerance.
