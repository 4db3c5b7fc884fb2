Latch flipped one step early at 50 ns
=====================================

What failed
-----------

Without mismatch the two ROT states must give the same pulse frequency to
within a few parts per million, and at tt and ss_cold they did. At ff_hot
they did not. The spread bench read 37,151 Hz at 7 °C with ROT low and
37,114 Hz with ROT high, and the trim-cover bench at code 127 and 47 °C read
58,945 Hz and 59,325 Hz. A one-sided error of 0.1% in one frequency moves
the slope by about 0.8%, because the slope comes from a 13% change over
40 K.

Cause
-----

In the bad runs DIR rose 54 ns before the other state's run, in one half
period only. The step before it was 37 ns long, and the latch settled in its
flipped state within that step, while the VL comparator was still some tens
of nanoseconds from its trip. Gear's error estimate accepted the step. At
25 ns and at 12.5 ns both states gave 58,943 Hz. Raising reltol to 2e-5 at
50 ns fixed that case too, for 36% more CPU time, where 25 ns took 20% more.
Steps of 100 ns or more made it worse (4 to 6% on the slope at code 127), and
200 ns let DIR chatter.

Fix
---

The spread, trim-cover and supply benches run 25 ns steps. Without mismatch
the spread slope at ff_hot moved from 121.58 Hz/K at 50 ns to 122.05 Hz/K at
25 ns, and at tt and ss_cold by 0.01%. The step-halving record for the final
design is in the note on the time step.
