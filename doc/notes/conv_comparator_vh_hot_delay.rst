VH comparator slow at ss, 1.62 V and 100 °C
===========================================

What failed
-----------

In the crossing runs the VH comparator's delay to the latch input read 156.7 ns at
ss, 1.62 V, 100 °C with high passives, against the project's 150 ns, and 147.8 ns at
ss_cold. The VL comparator read 121.2 ns there.

Cause
-----

Inner nodes of the comparator bench at that crossing (``v(xdh_lo0.out1)`` and the
like, ROT low, 1.62 V): when VINT crosses VH, OUT1 still stands 68 mV above the
diode node G and falls at 0.76 mV/ns on the 24.6 mV/µs ramp, so it reaches G, where
P5 starts to win over N8, 90 ns after the crossing. OUT2 then takes another 66 ns to
lift the output nfet's gate to about 0.45 V. At ss_cold the same numbers are 50 mV,
77 ns and 71 ns. The trip bench, on a ramp of 0.27 mV/µs, reads the VH trip 0.06 mV
late at the same crossing, so the lag is dynamic: the pole at OUT1, whose
conductance is mostly the loads', and the second stage's current, which is one load
unit.

Attempts
--------

VH delay at ss, 1.62 V, 100 °C and at ss_cold (``signoff sim`` on a copy of the
configuration with that crossing added, the comparator bench, no mismatch):

1. Input pair at L = 0.5 µm: 157.95 and 148.59 ns. No gain, as the loads set OUT1's
   conductance.
2. Loads, P5 and P6 at L = 0.5 µm: 126.4 and 128.1 ns, but the delay changed by
   5.41 ns over the supply at ss_cold, against 5 ns.
3. The same at L = 0.75 µm: 143.8 and 139.3 ns, supply change 3.0 and 3.6 ns, but
   the VH comparator drew 0.5038 µA at tt (0.4927 µA before) against 0.5 µA: at
   the shorter length P6's copy rises with its drain voltage.
4. Loads alone at 0.75 µm: 161.6 and 162.0 ns. P5 and P6 then carry 0.75 of a unit
   and the second stage slows more than the first speeds up.
5. As 3, with P6 at L = 1.5 µm behind a 2:1 nfet mirror: 115.9 and 104.8 ns, but the
   trip moved 1.7 mV early at tt, and at ff_hot the second stage held itself
   tripped, so the trip bench found no trip.
6. P5 alone at 0.75 µm, stronger than P6: 112.6 and 94.6 ns, with the same failure
   at ff_hot.
7. As 3, with 24 tail units instead of 25: 147.4 and 143.0 ns, 0.4872 µA.
8. Loads, P5 and P6 at 0.7 µm with 24 tail units: 144.3 and 140.9 ns, supply change
   3.3 and 4.0 ns, 0.4905 µA at tt.

Not adopted yet
---------------

Attempt 8 meets every comparator row on the comparator, trip and toggle benches at
tt, ss_cold and ff_hot: VH delay 81.8 to 140.9 ns, supply change at most 3.98 ns,
trip offset worst −1.245 mV (the VL comparator; the VH one moved from −0.255 to
−0.758 mV at ff_hot), chop residual −0.019 mV, no spurious trips, and the worse
comparator's current at tt still the VL one at 0.4985 µA.

It was not taken into the design, because it moves the converter: on the model at
tt (``make model-parameters``, ``make curvature``) the loop's VH delays went from
170.6 ns in both ROT states to 124.7 and 152.0 ns, their second-order temperature
term from −1.1e-12 to +6.8e-12 s/K², and the curvature constant from 3.73e-5 to
6.54e-5, against the 5/2^17 fixed in the RTL. Taking it needs a new constant in the
RTL (17/2^18 would keep one adder), the flow and the routed netlist again, the
logic's known answers, and the whole sign-off, and the two ROT states' delays no
longer agreeing is not understood yet. The design keeps the comparator as it was,
and the crossing stays open at 156.7 ns; attempt 8 read 144.3 ns.
