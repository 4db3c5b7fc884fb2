Supply bench flipped early at 25 ns
===================================

What failed
-----------

After the ladder's taps were re-spaced, the supply row read 1.2112 °C at
ff_hot against 1.0 °C. Code 76 and the tap it selects had not moved.

Cause
-----

Without mismatch the two ROT states must give the same frequency. At 1.98 V
they read 48,337 and 48,437 Hz, and the run 5 °C above the corner read
49,059 Hz where the others put it near 48,950 Hz. The latch had flipped one
step early in two of the six runs, as in the note on the early flip at
50 ns. The steps fall differently with any change of the netlist, here the
redrawn ladder. At 12.5 ns both states read 48,334 Hz and the row 0.9137 °C, at
6.25 ns 0.9122 °C. Raising reltol to 2e-5 at 25 ns also gave 0.9115 °C, at
about the same run time.

Fix
---

The supply bench runs 12.5 ns steps. Its figure is a 0.3% change of
frequency, the smallest that a converter bench reads, and each of its runs
takes about twice as long as at 25 ns.
