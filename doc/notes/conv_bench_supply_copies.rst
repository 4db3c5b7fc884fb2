Supply bench with two copies of the circuit
===========================================

What failed
-----------

The supply bench first ran one copy of the analog part at 1.62 V and another at
1.98 V in the same deck. At tt it read a shift of 0.665 °C, where the same
bench with one copy, run at each supply in turn, read 0.630 °C. The low supply's
frequency differed by 3 Hz (0.01%) between the two decks.

Cause
-----

Both copies share every time step, so each comparator trip in one copy sets the
steps that the other copy sees in the middle of its ramp. The shift is only
0.2% of the frequency, so 0.01% is already 0.035 °C. A second copy also draws
its own mismatch, so a sampled run would compare two different parts, and the
shared matrix made each step about four times as costly as one copy's.

Fix
---

The bench runs one copy, first at 1.62 V and then, after ``alterparam`` and a
reset, at 1.98 V. Halving the step to 25 ns moved the shift from 0.6298 to
0.6294 °C at tt.
