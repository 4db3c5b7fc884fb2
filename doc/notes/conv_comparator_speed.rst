Chopped comparators too slow at ss_cold
=======================================

What failed
-----------

On ideal ramps at each corner's own slope (16.7 mV/µs at ss_cold), the first
chopped comparators with 2/8 bias mirrors took 174 ns (VH) and 191 ns (VL) at
ss_cold against 150 ns.

Cause
-----

Three things added up. The OUT2 sink of the VH comparator was four 2/8 units
from the tail's reference, and in triode, where OUT2 rests, their channel
charge put about 170 fF on that node. The second stage compared one copy of
the output side with a fixed current, so it needed OUT1 to move 130 mV past
the balance point before it tripped, and OUT1 moves at only 0.6 to 0.9 mV/ns
on this ramp. In the VL comparator the mirror that copies the output-side
current into OUT2 ran its two halves at 0.4 V and 1.9 V across source and
drain, and DIBL in the short lvt devices doubled the copy at ff_hot, which
gave a trip 1.9 mV early.

Fix
---

The second stage now compares two copies of one load unit, one from OUT1 and
one from G, so the stage trips where OUT1 crosses G whatever the corner, and
both copies are short devices. In the VL comparator the copy of G drives OUT2
directly and draws nothing while OUT2 rests at VSS, and a cascode with its gate
on IB keeps the mirror's output near its input's voltage. A 3:4 ratio in that
mirror moves the VL trip about 10 mV ahead on OUT1, which buys some 25 ns at
ss_cold for 0.3 mV of early trip at tt and 1.4 mV at ff_hot, where the first
stage's gain falls to 17. The VH comparator keeps the balance ratio, because
its first stage has a gain of only 12 at ff_hot and the same ratio there gave
2.2 mV. The tail took the current that the old OUT2 sink and its reference
used: 17 units (425 nA) in the VL comparator and 25 units of 12.5 nA in the VH
comparator.
