Latch leakage at ff_hot
=======================

What failed
-----------

The converter bench at ff_hot measured 0.35 µA in the latch, against 7 nA at
tt, although the latch only switches twice a period.

Cause
-----

At L = 0.15 µm an off pfet_01v8 of W = 0.84 µm leaks about 60 nA at ff and
100 °C. The nfets of the same length leak less than 0.1 nA.

Fix
---

Every pfet in the latch, and the pfet of the integrator's reset inverter, is
now L = 0.5 µm, which leaks a few pA. The latch draws 6 nA at ff_hot.
