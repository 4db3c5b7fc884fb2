I_OUT followed the supply
=========================

What failed
-----------

The first whole-circuit supply run read a shift of 11.6 °C at tt, against 1.0 °C.
The converter alone, with a fixed current in place of the core, moved only 0.12%
over the same range, so the fault was in the core. An operating point of the front
end at 1.62 and 1.98 V gave I_OUT of 112.4 and 116.9 nA, a change of 4%.

Cause
-----

The drains of the gate pair MB1/MB2 and of the bias-mirror reference sit on pfet
diodes that hang from VDD, so they moved by the whole 0.36 V. Even at L = 20 µm the
weak-inversion currents rose by about 5% with that drain voltage. The loop cancels a
common change of I_D1 and I_D2, but the M5 feed comes from the reference mirror and
scales I_OUT directly.

Fix
---

Each of the three devices now has an nfet cascode (10/2, gate on the sink cascode
bias vcn), which holds its drain near 0.17 V. I_OUT now moves 0.12% from 1.62 to
1.98 V. The lower drain voltage cost 7% of the reference copy, so the reference grew
from 37 µm to a full 40 µm unit, which brings I_OUT back to 114.6 nA at tt. The
supply bench then reads 0.42 °C at tt.
