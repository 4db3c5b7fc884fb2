Comparator bench stalled in its operating point
===============================================

What failed
-----------

With 34 comparators and 17 latches in one deck, the comparator bench took 5 to
13 minutes at one corner, where an earlier version with four comparators fewer
had taken 4. The transient itself ran at 16 s a microsecond.

Cause
-----

The first Newton solve of the operating point failed, and dynamic gmin
stepping then took 2,000 to 7,000 iterations at 25 ms each. Which deck failed
changed with small edits, not with any one group of comparators. Each
comparator has nodes that float while it rests: the feedback node, the
blanking ramp that is not running, and the mirror outputs behind an off
device.

Fix
---

The deck was given rshunt = 1e10, 10 GOhm from every node to ground. That cut
the operating point to about 400 iterations. It draws 0.1 nA at 1 V, against
20 to 40 nA in the blanking ramps and 115 nA of I_OUT on the ramps.

The comparator benches no longer use rshunt. They run on the Sparse 1.3
solver in place of KLU, with every supply on from the start, and their
operating points converge in dynamic gmin stepping (see "Comparator benches
did not finish at ss_cold").
