Pulse frequency depended on the time step
=========================================

What failed
-----------

The first whole-circuit runs used 0.5 µs time steps. At tt the logic counted 15
edges where the deck counted 17, and the half period of the integrator differed by
up to 1.5% between runs that differed only in step size and integration method.

Cause
-----

Around each comparator trip the latch and the steering switches move in tens of
nanoseconds. With long steps the trapezoidal rule rang on DIR and flipped the latch
for 20 to 80 ns (three DIR edges at one threshold crossing, too short for the
synchronizer to see), and the comparator delays were read short. Against a 10 ns
run, 20, 50 and 100 ns steps read the frequency 0.03%, 0.23% and 0.7% high.

Later, at ff_hot and with mismatch, the latch still flipped and flipped back within a
step at 50 ns. Before each flip DIR and the latch nodes alternated by ±15 mV from one
step to the next, which is the trapezoidal rule ringing on stiff nodes. Gear
integration made it worse. With the latch nodes at 1 fF, Newton could also land on the
latch's other stable state without the truncation check noticing, because so little
charge moved.

Fix
---

The supply bench, which needs the frequency to a small fraction of 0.27% (1 °C at
100 °C), runs with 20 ns steps and reltol = 1e-4. At tt it then reads a shift of
0.62 °C against 0.61 °C with 10 ns steps, where 20 ns at the default reltol read
0.36 °C and 50 ns with reltol = 1e-4 read 0.96 °C.

The spread, whole, current and startup benches run with 50 ns steps, which is well
inside their limits. The startup bench first ran with 100 ns steps, since it reads a
time in microseconds, but DIR chattered there at tt 47 µs after the release.

Every transient uses KLU, which was 17% faster than the default solver with the same
result, and sets xmu = 0.45, which damps the trapezoidal ringing. On the failing
ff_hot sample that removed the chatter at 50 ns and read 40.16 kHz against 39.91 kHz
with 10 ns steps. The latch's Q and QB carry a 5 fF wire estimate each in place of
1 fF. The frequency scripts fail where two DIR edges lie within 1 µs, so a chattering
run gives no figure instead of a wrong one.
