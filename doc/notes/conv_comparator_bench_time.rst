Comparator benches did not finish at ss_cold
============================================

What failed
-----------

The comparator bench held 34 comparators and 17 latches beside the core, the
ladder and the integrator in one deck. At ss_cold it did not finish within
signoff's 30 minutes, so no comparator row had a figure. Cut from that deck,
the delay and current groups alone ran in 1 min 47 s, while the trip-point
group alone and the planted-offset group alone were still running after 7
minutes.

Once the groups ran to the end, two of them gave wrong figures, and the VL
delay moved by 10 ns when the maximum time step was halved.

Cause
-----

Four things were wrong, and only the first one cost the time.

The time step collapsed from the start of the run, not on the slow ramps. The
trip-point group alone took 212 s for its first 2 µs at ss_cold, at steps of
0.4 to 0.5 ns, before its ramp had begun. One VH and one VL comparator with
their latch did the same when ROT was held high and VINT came from a
behavioural source on the reference node: 24,628 accepted and 8,217 rejected
time points in 2 µs, with VH alternating by ±20 mV from one step to the next,
until ngspice stopped with "timestep too small". With ROT low the same pair
took 147 time points, and with the Sparse 1.3 solver in place of KLU it took
125. Gear integration did not help. rshunt = 1e10 cured the pair and the
trip-point group, but in the toggle group KLU took 84 s for the first 0.6 µs
with rshunt = 1e12 and 89 s without, against half a second on Sparse 1.3. We
did not find which node KLU solves badly.

The comparator and latch supplies rose from 0 V after the operating point, a
workaround from the note "Comparator bench stalled in its operating point".
The comparators' bias then took longer than the run to settle. Between 1 and
5 µs at ss_cold the VH comparator drew 0.05 to 0.08 µA instead of 0.46 µA,
the outputs of the trip comparators sat between 0.49 and 0.67 V when their
ramp began, and three VH comparators tripped 2 mV or more before their
threshold.

In the delay group the integrator's own reset clamp held VINT before the
release. Its nfet had its source on the bench's 0.74 V, so body effect left it
nearly off at ss_cold, and VINT rested at 0.841 V, 41 mV above VH. The VH
comparators had tripped before their ramp began.

At the default tolerances the trapezoidal rule took 10 to 20 ns steps across
an output edge that takes about 15 ns at ss_cold, and rang on OUT_N after it.
The VL delay read 116.2 ns at 20 ns steps and 126.5 ns at 10 ns, and the delay
change over the supply 0.9 ns and 7.0 ns.

Fix
---

The deck is split into three benches, which signoff runs in parallel:

=================  ======================================================  ===================================
Bench              Contents                                                Rows
=================  ======================================================  ===================================
comparator         both comparators in both ROT states at 1.62 and         comparator_delay_vh,
                   1.98 V on the integrator's own ramps, with the core,    comparator_delay_vl,
                   ladder and integrator                                   comparator_delay_shift
comparator_trip    the same eight on a 0.27 mV/µs ramp, and at 1.62 V a    comparator_trip_offset,
                   pair with the planted 10 mV offset and a reference      comparator_chop_residual
                   pair on a 1.6 mV/µs ramp
comparator_toggle  four held 3 mV on the inactive side while ROT toggles,  comparator_spurious_trips,
                   and one of each at the corner's supply with VINT at     comparator_current
                   0.6 V
=================  ======================================================  ===================================

Every comparator bench uses the Sparse 1.3 solver with Gear integration,
trtol = 1 and reltol = 1e-4, as the converter's benches do, and a 20 ns
maximum step. The supplies and bias sinks are on from the start, and the
operating points converge in dynamic gmin stepping. A bench switch holds VINT
60 mV below VH until the release. The delay bench stops at 8 µs, which leaves
about 3 µs after the last trip at ss_cold.

Each bench at each corner, from ``signoff sim signoff/thermo.toml BENCH
--corner CORNER``, with at most two runs on the machine at once:

=================  =========  =========  =========
Bench              tt         ss_cold    ff_hot
=================  =========  =========  =========
comparator         99 s       100 s      99 s
comparator_trip    45 s       42 s       42 s
comparator_toggle  9 s        14 s       15 s
=================  =========  =========  =========

Some 40 s of each delay run passes in signoff before ngspice starts.

The same runs with ``--at step_max=10n`` gave:

======================  ========  ==============  ==============  ==============
Figure                  Margin    tt              ss_cold         ff_hot
======================  ========  ==============  ==============  ==============
delay_vh_ns             1.80 ns   136.42, 136.56  148.20, 148.44  98.93, 99.30
delay_vl_ns             22.64 ns  114.62, 114.88  127.36, 127.91  85.23, 85.49
delay_shift_ns          2.16 ns   2.12, 2.06      2.84, 2.83      2.45, 2.43
trip_offset_mv          0.75 mV   -0.215, -0.215  0.085, 0.085    -1.245, -1.244
chop_residual_mv        0.48 mV   0.003, 0.003    0.005, 0.005    -0.018, -0.018
spurious_trips          0         0, 0            0, 0            0, 0
idd_ua                  1.5 nA    0.4985, 0.4986  0.4898, 0.4898  0.5244, 0.5244
======================  ========  ==============  ==============  ==============

Each pair is the figure at 20 ns and at 10 ns. The margin is the smallest over
the three corners at 20 ns, and the current row holds at tt alone. The largest
move, 0.55 ns in the VL delay at ss_cold, is a fortieth of that row's margin,
and the VH delay moved 0.24 ns against its 1.80 ns.

The trip ramp stays at 0.27 mV/µs, now that the run is short. On a ramp each
comparator reads its trip late by its own delay, so we also ran the trip bench
with the ramps stretched over 37 µs (``--at stop_time=38.5u``, 0.135 mV/µs).
The trip offset moved from -0.215 to -0.264 mV at tt, from 0.085 to 0.033 mV
at ss_cold and from -1.245 to -1.301 mV at ff_hot, no single trip point moved
by more than 0.073 mV, and the chop residual moved by 0.001 mV at most. The
bench therefore resolves the trip points to better than 0.1 mV.
