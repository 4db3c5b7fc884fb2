Supply-current bench ran past its time
======================================

What failed
-----------

The supply-current bench, which runs the logic as kit cells beside the analog
part, averaged its current over one DIR period of 33 clocks and ended on the
period counter after 51 µs of circuit time, yet took 20.7 minutes of CPU at
reltol = 1e-4 with the trapezoidal rule. Under the Gear settings of the other
converter benches it was stopped after 20 minutes without an answer.

Cause
-----

Every clock edge makes the step control take some 40 steps of a few tens of
picoseconds across the flops, and each step solves about 2,900 transistors. At
2 ns clock edges and reltol = 1e-4 that came to about 20 s of CPU for each
microsecond, twice the first cut's rate, and the 50 ns maximum step added little.
The flops had needed reltol = 1e-4 because they mis-latched with 1 to 2 ns clock
edges at the default tolerance (see the note on kit flops and reltol).

Fix
---

The bench drives the clock with 100 ps edges through its 50 Ω, at which the kit's
flops latch correctly at the default tolerances, and uses 200 ns maximum steps.
The run now takes 9.7 minutes and reads 3.169 µA against 3.174 µA at the old
settings, over a period of 32.5 µs against 32.8 µs. The period is read about 1%
short, which moves the mean current far less than its 0.5 µA margin.
