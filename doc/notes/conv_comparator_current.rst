VH comparator over its current budget with VINT mid-window
==========================================================

What failed
-----------

With 28 tail units the VH comparator drew 0.49 µA at tt with VINT 30 mV
below VH, but 0.53 µA with VINT at 0.6 V, where it spends most of a period.

Cause
-----

The second stage's reference P6 copies one unit of the diode side of the load.
Far from the threshold the whole tail flows on the diode side, so P6 carries
twice its balance current, about 110 nA instead of 60 nA.

Fix
---

The tail is now 25 units (310 nA). Making P6 smaller than P5 with a 2:1 nfet
mirror behind it was tried: a stack of two units for P6 saved 50 nA but its
ratio to P5 moved with VDD, and the delay then changed by 5 to 6.5 ns over the
supply. Eight load units a side with P5 as two units cost 20 ns at ss_cold.
