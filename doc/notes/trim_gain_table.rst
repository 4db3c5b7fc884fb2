Trim predicted from the ladder's resistances
============================================

What failed
-----------

The first trim runs on the converter model took their gain table from the
ladder's tap resistances, R(76)/R(code). At tt the procedure landed on code
84 with 4.0015 counts per kelvin, but at ss_cold it kept code 111 at 3.865
and at ff_hot code 50 at 4.097, and the error after trim read 2.25 °C and
1.5 °C at −20 °C.

Cause
-----

The prediction from pass 1 was several codes off, and pass 2 reads only the
predicted code and its two neighbours. On the drawn core I_OUT follows
1/(ΔV + vos) with a residual offset vos near 1 mV rather than 1/ΔV, so the
slope moves less than the resistance between codes: the slope reach at code
127 is 1.397 of code 76's where the resistances give 1.495.

Fix
---

The gain table is each code's slope between 0 and 85 °C on the converter
model at tt, against code 76's (``make trim-table``, model/trim_gains_tt.txt).
With it the procedure lands within 0.6% of 4 counts per kelvin on every
corner and mismatch sample, and the error after trim is at most 0.75 °C.
