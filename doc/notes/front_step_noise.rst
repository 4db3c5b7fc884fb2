Trim steps scattered with the default tolerance
===============================================

What failed
-----------

At tt the adjacent-code steps, which the ladder sets to about 0.69%, read
anywhere from 0.59% to 0.77%, and the two rotation states differed by 0.1%.

Cause
-----

With reltol at its default of 1e-3 each DC point stops once it is within
0.1%, which is more than a tenth of one step.

Fix
---

Both sweeping benches set reltol to 1e-6. The steps now lie between 0.680%
and 0.691% at tt, the rotation states agree within 0.002%, and the bench takes
about 3% more Newton steps.
