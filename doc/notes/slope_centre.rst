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

The capacitor is sized from the measured df/dT. It became 4.58 pF (47.7 µm square),
and the spread bench read 96.3 Hz/K at tt, 3.7% below the target, with 30.1 kHz at
22 °C.

Centring after the full rotation
--------------------------------

With the full rotation and the chopped comparators the slope at 50 ns steps read 75.9 Hz/K
at ss_cold and 121.4 Hz/K at ff_hot (means of 8 samples), which sat 1.4 points below an even
split about the target. The capacitor went to 47.37 µm square (4.52 pF). At the 25 ns steps
that the spread bench now uses, the runs without mismatch read 76.75 Hz/K at ss_cold
(−23.2%), 95.24 Hz/K at tt and 122.05 Hz/K at ff_hot (+22.1%). With 8 mismatch samples the
spread row reads −24.16% at ss_cold and +25.82% at ff_hot (σ of 0.36 and 1.22 Hz/K), from
``signoff sim signoff/thermo.toml spread --corner tt,ss_cold,ff_hot``, with the ladder and
core extracted and the other blocks on their schematics.

