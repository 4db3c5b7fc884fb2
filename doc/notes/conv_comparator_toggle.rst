Comparator tripped when ROT toggled near its threshold
======================================================

What failed
-----------

The first chopped VH comparator tripped at tt when ROT rose while VINT sat
1 mV or 2 mV below VH, and with VINT 3 mV below its output still fell to
1.34 V. Each trip would have ended an integrator ramp early.

Cause
-----

At a toggle the output side and the diode side of the first stage trade
places. For about a nanosecond, while ROTB follows ROT, every drain switch
conducts, so the load gate G shares charge with the old output node, which
sits near VDD. G rose by 40 to 60 mV, the load currents fell by half, and the
new output node was pulled down past G before the diode loop recovered. The
second stage, which trips where OUT1 crosses G, followed it. Longer switches
and 50 fF more on G made it worse.

Fix
---

Each comparator now opens its output pull-down for about a microsecond after
every ROT edge. Each edge starts a ramp of some 20 nA (VH) or 40 nA (VL) on a small
MIM capacitor, and a pair of series nfets closes the path again once the ramp
passes an nfet threshold, so the time does not follow VDD. A first version
clamped OUT2 to VSS instead, and the clamp's two drains on that node cost
20 ns of delay at ss_cold. With the pull-down opened, no trip was seen with
VINT held 2 to 5 mV on the inactive side at any corner, except 2 mV at ff_hot,
where the VL comparator trips 1.4 mV early. The comparator bench holds VINT
3 mV away and counts the falls of every output.
