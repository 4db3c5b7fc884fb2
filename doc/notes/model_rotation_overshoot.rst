Model stalled after a ROT exchange
==================================

What failed
-----------

A conversion of the converter model at 27 °C, right after one at 85 °C,
read a count of 0 in every window.

Cause
-----

The model adds the charge of each ROT exchange to the running ramp as a step
of voltage. When the ramp was within that step of its threshold, the time
left to the threshold came out negative, and Icarus took the negative delay
as a very long one.

Fix
---

A ramp that the exchange carries past its threshold trips at once. The
model's test checks its frequency and count against the period equation.
