Logic bench counted edges that the logic never saw
==================================================

What failed
-----------

After the trim taps were re-spaced, the logic bench failed one check on the
RTL and on the routed netlist alike: the window after the fast DIR source
was switched off reported 6 where the reference expected 7.

Cause
-----

The reference counted every edge of the model's DIR and of the fast source,
while the logic sees only the one that drives DIR at the time. The window
that holds the switch back to the model had 15 clocks of fast DIR, during
which the reference also counted any edge of the model's DIR, and a switch
between sources that stand at different levels makes an edge that the
reference did not count. Whether either happens depends on the model's
phase at that moment, which the new model parameters moved.

Fix
---

The reference counts the edges of the DIR that the logic receives. The bench
then passes its 22 conversions on the RTL and on the routed netlist.
