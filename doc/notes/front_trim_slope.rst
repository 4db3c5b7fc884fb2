Trim taps spaced on the current, not on the slope
=================================================

What failed
-----------

The trim sets the sensor's gain, which is the slope of the count against
temperature. Read that way, as each code's I_OUT slope between 0 and 85 °C
(mean of both ROT states) on the drawn ladder and core, code 0 reached
−39.881% at tt, −39.847% at ss_cold and −39.876% at ff_hot against −40%, and
the largest step between adjacent codes was 0.7161%, 0.7183% and 0.7121%
against 0.7%, at codes 123 to 127. The smallest steps, near code 0, were
about 0.64%. The trim bench had passed with −40.05% and 0.6965% at worst.

Cause
-----

The trim bench read I_OUT at 27 °C as each code's gain, and the tap table
was sized to that figure. I_OUT(T) does not pass through zero at 0 K, so a
ratio of two codes' currents is not the ratio of their slopes. At the top
codes the slope steps some 3 to 4% more than the current, and code 0 reaches
0.2 to 1.1 points less.

Fix
---

The trim bench now takes each code's gain as its slope between 0 and 85 °C in
both ROT states, solved with reltol 1e-7, abstol 1 fA and vntol 1 nV. The
same sweeps in one ROT state with every tolerance ten times looser move no
step and no reach by more than 0.00014 points, which the project row
``trim_resolution`` keeps below 0.01.

The taps are now generated from measured slopes. ``make ladder-slopes``
runs the trim bench at the three corners and writes each code's slope beside
the tap resistance it was measured on (spice/thermo_ladder_slopes.txt), and
tcl/gen/taps.tcl writes the tap table from it. At each corner it fits the
log of the slope as a quartic in the log of the tap resistance. Each code
keeps its own residual from that fit, because the residual follows the
code's bit pattern (the tap mux's leakage at 85 °C) and is nearly the same
at every corner, up to 0.01 points on a step. Code 76 stays at 80 kΩ, and
each further tap is placed so that the largest step over the three corners
is 0.686% below code 76 and 0.694% above it.

The steps above code 76 are as large as the step row allows with a little
margin, because the reach up is what covers the slowest parts. A first cut
with 0.682% above code 76 reached +41.16 to +41.44%, and its pulse-frequency
slope on the model at tt reached 1.3802 of code 76's. In CI the trim then
refused one model sample at ss_cold (seed 4), whose code-76 slope of 2.875
counts per kelvin needed a gain of 1.3913. On transistors that sample's
untrimmed slope is as the others' (77.1 Hz/K in the spread bench, the
others 76.5 to 77.5 Hz/K). Its model fit is 12% low, with a fitted
capacitance 7% above the nominal run's, but the trim must still cover it.

One pass from the old ladder's slopes was enough. On the new drawn ladder:

========  ==========  ==========  ============
Corner    Code 0      Code 127    Largest step
========  ==========  ==========  ============
tt        −40.502%    +42.193%    0.6956%
ss_cold   −40.466%    +42.287%    0.6966%
ff_hot    −40.499%    +42.003%    0.6932%
========  ==========  ==========  ============

Code 0's tap rose from 141.9 to 144.1 kΩ and code 127's from 53.5 to
53.9 kΩ. The ladder's coefficient reads +218.90 ppm/K at ss_cold, against
+219.05 ppm/K before. On the converter model at tt the pulse-frequency slope
at codes 0 and 127 is 0.5960 and 1.3877 of code 76's (``make trim-table``),
against 0.6022 and 1.3967 before.
