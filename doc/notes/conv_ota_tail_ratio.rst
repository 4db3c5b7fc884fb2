OTA tail short of its 1:8 ratio
===============================

What failed
-----------

The OTA tail was one pfet_01v8_lvt of W = 16 µm copying a W = 2 µm diode at
L = 4 µm, meant to give 400 nA from the 50 nA of IB_OTA. The converter bench
measured 0.335 µA for the whole OTA and the operating point showed a tail of
about 285 nA at every corner, a ratio of 5.7. That is below the 375 nA that the
idle node needs when I_OUT reaches 250 nA (ff_hot, top trim code).

Cause
-----

The narrow diode and the wide copy do not have the same threshold, so the
current ratio is not the width ratio.

Fix
---

The tail is now eight unit devices of W = 2 µm, each the same as the diode.
The tail measures about 410 nA at tt, ss_cold and ff_hot.
