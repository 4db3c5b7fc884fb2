Comparator bias node kicked at every ROT edge
=============================================

What failed
-----------

In the comparator bench the supply current of a comparator with VINT
mid-window moved between 0.47 and 0.61 µA for several microseconds after each
ROT edge, where it should have stayed flat.

Cause
-----

The blanking current sources, the output pull-up and the feedback source were
2/8 µm copies of IB. Their drains swing rail to rail, and each one carried its
large channel charge onto IB, which holds some 4 pF of mirror gates and
recovers through a 50 nA diode in about 3 µs. The tail current followed IB.

Fix
---

Those four devices set no matched current, so they are now small pfets on IB
(0.42/2 µm, and 0.42/8 µm for the feedback source), with a few femtofarads of
gate. The 2/8 µm units are kept for the IB diode, the tail and the VH
comparator's nfet reference. A 0.42/2 µm feedback source first gave more
current than the OUT2 sink at ff_hot, and the VL comparator held itself tripped
out of its operating point, as in an earlier note on the VH comparator. At
0.42/8 µm it gives 2 to 3 nA against 70 to 100 nA in the sink.
