Crossing runs
=============

The sign-off corners tie slow process to cold, the low supply and high passives, and fast
process to hot, the high supply and low passives. The crossing runs take those ties apart. We
ran each block's shortest bench once at six crossings, without mismatch, with
``make crossings`` on 2026-12-25. The ladder and core are extracted and the other blocks run
on their schematics. Every figure and row verdict of that run is in the generated record
(``doc/crossing_runs.rst``).

========================  ===========================================  =====================
Crossing                  What it tests                                Worst row it moved
========================  ===========================================  =====================
ss, 1.98 V, −20 °C, high  slow and cold at the high supply             reach down −40.39%
ss, 1.62 V, −20 °C, low   slow transistors against low passives        core_loop_margin 52.6°
ss, 1.62 V, 100 °C, high  slow and hot                                 comparator_delay_vh
ff, 1.62 V, 100 °C, low   fast and hot at the low supply               trip offset −1.25 mV
ff, 1.98 V, 100 °C, high  fast transistors against high passives       delay_shift 2.87 ns
ff, 1.98 V, −20 °C, low   fast and cold                                crossover 66.0 kHz
========================  ===========================================  =====================

Results
-------

Every row that the sign-off corners meet is met at the crossings, with one exception. The
core's nonlinearity stays at or below 0.37 °C, the trim rows keep their reach (−40.39% and
+42.00% at worst) and step (0.6966%), the OTA keeps 67.3° and the core loops 52.6° of phase
margin, and the comparators keep their trip offset within ±1.25 mV, their chop residual
within 0.02 mV, and make no spurious trip. The ladder's coefficient reads 213.9 to
218.9 ppm/K, as at the sign-off corners, and stays on the pending list as out of reach.

The exception is the VH comparator's delay at ss, 1.62 V and 100 °C, 156.7 ns against the
project's 150 ns. At ss_cold it is 147.8 ns, and the VL comparator reads 121.2 ns at the same
crossing. The ramp there is 24.6 mV/µs against 17.0 mV/µs at ss_cold. The lag is dynamic:
when VINT crosses VH the first stage's output stands 68 mV above the diode node and takes
90 ns to reach it, and the second stage then takes 66 ns to switch the output nfet. Eight
attempts are recorded in the design note "VH comparator slow at ss, 1.62 V and 100 °C".
The best, with the loads and the second stage's copies at L = 0.7 µm and 24 tail units,
reads 144.3 ns there and meets every comparator row at the sign-off corners, but it takes
the model's curvature constant at tt from 3.73e-5 to 6.54e-5, which the RTL's 5/2^17 would
no longer follow, so it is not adopted yet. The row stands on the pending list
(``crossing_comparator_delay_vh``). A longer delay adds a nearly constant time to each
half period, which the two-point trim removes to first order.

The comparators' supply current reads 0.486 to 0.527 µA at the crossings. Its row applies at
tt only, where the specification sets the supply current, and reads 0.4985 µA there. It is
above 0.5 µA at the three ff crossings.
