Model's loop runs failed on mismatch samples
============================================

What failed
-----------

The first model bench run on mismatch samples failed all 24 of them with
"VINT never made its lowCross crossing" (or highCross at ss_cold). The same
bench had run at every corner without mismatch.

Cause
-----

The loop fit took each comparator's delay from the time VINT crossed its
threshold. With mismatch a comparator can trip a few millivolts before VINT
reaches its threshold, so VINT turned without ever crossing it.

Fix
---

Each crossing is taken on the straight ramp, extrapolated from the ramp's two
measured levels, so a delay can come out negative, and the model ends a ramp
one delay after its threshold whatever that delay's sign. The delays are then
moved alike so that the loop run's own period comes back. All 24 samples
then ran, and the error after trim read at most 0.75 °C.
