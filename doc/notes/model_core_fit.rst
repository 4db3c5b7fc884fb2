Drawn core bends less than the sinh law
=======================================

What failed
-----------

The model's first core fit solved I5, n and an offset voltage exactly from
I_OUT at codes 0, 76 and 127 at one temperature. On the drawn core at tt it
found no solution: for every trial I5 the three points bent the wrong way.

Cause
-----

Against the gate difference, 1/I_OUT is slightly concave on the drawn core
(slopes of 0.930 and 0.918 between the codes), where the sinh law is convex.
Ratio errors in the copies that form I_D2 − I_D1 scale with the difference
itself, which acts like a larger slope factor. The best exact pair needs n
near 5, which no device has.

Fix
---

I5 is fitted exactly at code 76 at each front-end temperature, and n and the
offset are the least-squares pair for the end codes with n held from 1 to 6.
The fit is then exact at code 76, where the agree bench compares the model
with the transistors, and within about 0.3% at the end codes.
