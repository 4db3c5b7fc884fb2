Supply bench lost its temperatures between transients
=====================================================

What failed
-----------

The supply bench reads the corner's temperature from an operating point, sets
the run temperatures 5 °C either side of it, and sets ROT from the supply's value.
Its second transient stopped with "&rot_low: no such variable" and the fourth
with "temp equals what?", and signoff voided the run.

Cause
-----

A vector made with ``let`` belongs to the plot that was current when it was
made. The values were made in the operating point's plot, and after the first
``tran`` the transient's plot was current, so they could no longer be found.
Vectors made before any analysis sit in the constant plot and stay visible.

Fix
---

The control blocks copy such values into shell variables (``set minus =
"$&minus_vector"``) and use ``$minus`` afterwards. The spread benches do the
same for the ROT level.
