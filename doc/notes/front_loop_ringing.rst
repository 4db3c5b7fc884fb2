Core local loops oscillated in transient
========================================

What failed
-----------

The first core settled in every DC run but oscillated in a transient. Fed
with a steady 100 nA, I_OUT swung between about 20 and 480 nA, with f2 and
f4 moving between 0.1 V and 1.7 V.

Cause
-----

Each of b and d is held by a loop through a high-impedance drain node (f2
or f4) and a feedback nfet. Both loops also pass through the diode nodes c
and e, whose gate load is three and five 800 µm² units on 50 nA, so those
poles sit at tens of kHz. Nothing kept the loops' crossover below them.

Fix
---

A 5.5 pF MIM capacitor (three 30 µm by 30 µm plates) now joins f2 to b and
f4 to d. With an ideal 1 pF the loops still oscillate, 2 pF rings, and 3 pF
settles. With 5.5 pF a rotation toggle settles to 0.1% within 90 to 200 µs
at tt, ss_cold and ff_hot, with a glitch of 6 to 10% of I_OUT.
