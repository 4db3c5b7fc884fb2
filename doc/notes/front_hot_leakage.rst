Junction leakage bent I_OUT upward when hot
===========================================

What failed
-----------

With an ideal, temperature-free 100 kΩ in place of the ladder, I_OUT rose
away from its line above 80 °C, ending 3.1 °C high at 100 °C.

Cause
-----

Each 40 µm by 20 µm unit leaks about 62 pA from its drain at 100 °C. The two
M2 units sit on f2, where only I_D2 − I_D1 (11 nA when hot) flows, so their
leakage alone raised I_OUT by about 2%. The four M5 units at e and the two MD
units at VG1 pulled I5 down by a smaller amount in the other direction.

Fix
---

Every node that carries a mirrored current now has the same drain junction
as the node it is compared with. A junction dummy (a unit with drain, source
and gate tied to the node) at nd matches the two M2 drains on f2, and two at
gp match the M5 drains on e plus half of MD's junction on VG1. The dummies are
meant to be the edge dummies of the common-centroid arrays. With the ideal
resistor the hot end now sits 0.2 °C high, and the core bench reads 0.59 °C
at tt with the ladder in place.
