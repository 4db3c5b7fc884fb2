DIR glitch in the whole-circuit bench at 50 ns
==============================================

What failed
-----------

In the CI run of the serial curvature product, the whole-circuit bench at
ff_hot printed no figure: DIR fell from 1.98 V to 0.05 V within one 2.3 ns
step at 530.52 µs and rose again 2.4 ns later, and the post script refused
the two edges as chatter. The same circuit had passed at ff_hot before, on a
run 14 clocks shorter.

Cause
-----

The bench runs the damped trapezoidal rule at 50 ns steps to save time. As
the spread bench's note on early flips found for Gear at 50 ns, a step that
long lets the latch flip where the comparators have not tripped, and here it
flipped back on the next step.

Fix
---

The bench runs 25 ns steps, as the spread and supply benches do. At all
three corners it then read the same counts as at 50 ns where those had no
glitch (15 at tt and 11 at ss_cold, 24 at ff_hot), with count_error 0 and one
ROT toggle a window, in 7.4 minutes of wall time for the three corners.
