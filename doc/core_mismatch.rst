Core mismatch with and without the full rotation
================================================

In weak inversion an offset anywhere in the path that forms I_D2 − I_D1 acts as an offset on
ΔV, which is only about 8 mV at code 76. The first cut rotated only the gate pair MB1/MB2, so
the three mirror pairs of that path (the I_D1 and I_D2 pfet mirrors and the nfet sink)
spread the slope freely. The core now exchanges the diode and the output device of all three
mirrors with ROT, at their cascode drains, and each of those devices is two 20/20 units in
series.

The run below takes the core alone (ladder, tap mux and core on their schematics, code 76)
through 16 fixed-seed mismatch samples at tt. For each sample it reads the slope of I_OUT,
averaged over both ROT states, between 5 and 50 °C, and compares it with the run without
mismatch. The slope itself is compared, not the slope relative to I_OUT, because a gain
error of the difference path scales I_OUT and its slope alike.

Commands, run on 2026-12-23:

.. code-block:: sh

   make core-mismatch
   git show 189de88:spice/thermo_core.spice > build/mm/thermo_core_first_cut.spice
   make core-mismatch CORE=build/mm/thermo_core_first_cut.spice

Results
-------

.. list-table::
   :header-rows: 1

   * - Core
     - Mean slope shift
     - 1σ of the slope
     - Largest sample
   * - First cut, MB1/MB2 rotated only
     - +0.99%
     - 8.60%
     - +25.3%
   * - Full rotation (four pairs), two-unit mirrors
     - +0.11%
     - 0.25%
     - +0.62%

Per sample, in percent of the nominal slope and in seed order:

- first cut: −1.88, −4.86, −9.32, +9.53, −1.02, +2.36, −5.38, +10.07, −6.25, −8.09, +25.25,
  +2.60, +3.49, +1.95, −3.96, +1.38
- full rotation: −0.09, +0.11, +0.22, +0.02, −0.13, +0.11, +0.16, −0.10, +0.16, −0.25,
  +0.33, +0.11, +0.61, +0.62, −0.14, −0.07

The full rotation leaves 0.25% (1σ) from the core, against 1.1% in the plan's budget for the
difference path. The mean stays positive, as the square of the residual offset predicts.
These runs cover the core only. The comparators, the integrator's copies and the loop delay
add their own spread, which the spread bench measures on the whole converter.
