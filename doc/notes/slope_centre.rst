Untrimmed slope centred off target
==================================

What failed
-----------

The integrating capacitor was first sized from f/T, 28.8 kHz at 300 K for 96 Hz/K.
The spread bench, which takes the slope from the pulse frequency at 22 and 32 °C,
read 85.6 Hz/K at tt, 14% below the 100 Hz/K target instead of the planned 4%.

Cause
-----

I_OUT does not extrapolate to zero at 0 K. The ladder's +225 ppm/K and the constant
loop delay both flatten it, so df/dT is smaller than f/T. After the core's cascodes
were added (see the note on I_OUT and the supply) the slope moved again, to
101.6 Hz/K with a 4.33 pF capacitor.

Fix
---

The capacitor is sized from the measured df/dT. It is now 4.58 pF (47.7 µm square),
and the spread bench reads 96.3 Hz/K at tt, 3.7% below the target, with 30.1 kHz at
22 °C.
