Curvature product made serial
=============================

What failed
-----------

The first cut of the curvature correction formed K·D·(D − 340) in one clock
with two array multipliers, 13 by 14 bits and then by the 17-bit numerator.
The logic grew from 254 to 1,742 cells in Yosys. The supply-current bench
simulates the routed logic as kit cells beside the analog part, and it had
taken 11 minutes on the old logic. On the new logic it had used 12.4 CPU
minutes and was still running when it was stopped.

Cause
-----

The product is needed once every 20,000 clocks, but the array multipliers
put some 1,500 cells into every time step of the current bench, whose cost
follows the number of devices.

Fix
---

The product is now formed by shift and add, one bit of D − 340 a clock, over
14 clocks after the window's end, and the report shows 15 clocks after the
window's last clock instead of one. K was rounded to 5/2**17 (3.81e-5, the
model at tt gave 3.73e-5) so that K·D costs one adder. The routed logic has
114 flops. The testbenches and the whole-circuit post script read the report
15 clocks after the window.
