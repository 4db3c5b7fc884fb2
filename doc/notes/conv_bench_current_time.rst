Supply-current bench ran past its time
======================================

What failed
-----------

The supply-current bench, which runs the logic as kit cells beside the analog
part, averaged its current over one DIR period of 33 clocks and ended on the
period counter after 51 µs of circuit time, yet took 20.7 minutes of CPU at
reltol = 1e-4 with the trapezoidal rule. Under the Gear settings of the other
converter benches it was stopped after 20 minutes without an answer.

Cause
-----

Every clock edge makes the step control take some 40 steps of a few tens of
picoseconds across the flops, and each step solves about 2,900 transistors. At
2 ns clock edges and reltol = 1e-4 that came to about 20 s of CPU for each
microsecond, twice the first cut's rate, and the 50 ns maximum step added little.
The flops had needed reltol = 1e-4 because they mis-latched with 1 to 2 ns clock
edges at the default tolerance (see the note on kit flops and reltol).

Fix
---

The bench drives the clock with 100 ps edges through its 50 Ω, at which the kit's
flops latch correctly at the default tolerances, and uses 200 ns maximum steps.
The run now takes 9.7 minutes and reads 3.169 µA against 3.174 µA at the old
settings, over a period of 32.5 µs against 32.8 µs. The period is read about 1%
short, which moves the mean current far less than its 0.5 µA margin.

Ran past signoff's 30 minutes in CI
-----------------------------------

What failed
~~~~~~~~~~~

On the routed logic (872 kit cells) the bench took about 24 minutes on this
machine, and in a CI run on another machine ngspice had not finished after
signoff's 30 minutes, so row ``supply_current`` gave no value and CI failed.

Cause
~~~~~

Each run needs 6.9 GB and spends about 2 minutes reading the kit's models for
some 10,000 devices and 1 minute on the operating point; the transient then took
about 25 s of CPU for each microsecond of circuit time, 48.6 µs in all. Run
statistics of 8 µs of the bench: three quarters of the accepted steps lie within
1 ns after a clock edge, each step takes about four Newton iterations of 40 ms,
and raising trtol from 7 to 14 changed nothing, so the Newton iterations and not
the truncation error set the run time. The first 16.6 µs, the reset hold and the
integrator's first ramp, were clocked although the average starts after them.

Fix
~~~

- The absolute tolerances are relaxed to abstol = 100 pA, vntol = 10 µV and
  chgtol = 0.1 fC, with reltol kept at 1e-3. Over the same 8 µs this cut the
  transient's CPU time from 263 to 139 s and moved the mean current from
  4.7448 to 4.7453 µA. reltol = 3e-3 or 2e-3 on top cut it to 105 or 115 s but
  moved the current by 3.6%, and device bypass read 29 µA, so neither is used.
- The clock starts at 11.5 µs, four clocks before the earliest start of the
  average, and the post-script averages over the first whole DIR period that
  starts at least four clocks after the clock's first rising edge.
- Because kit flops mis-latched at loose tolerances before (see the note on kit
  flops and reltol), the post-script now reads the logic's window counter and
  DIR count half a clock after each rising edge of the averaged period and
  voids the figure unless the counter rose by one every clock and the count by
  every DIR edge that reached it through the synchronizer.

- The DIR period at code 76 is 32.00 µs within 10 ns, and at the default
  tolerances it read 31.997 µs, which the old test of the period's length
  against 32 clock periods, with 1 ns to spare, rejected. The post-script now
  counts the rising clock edges inside the averaged period and asks for at
  least 32, which is what the average needs and which also fails if the clock
  had not yet started.

The run (``signoff sim signoff/thermo.toml current --corner tt``) now takes 11.5
minutes of ngspice beside two other runs of the same size, reads 4.4207 µA over a
period of 32.003 µs and checks 32 clocks. The same deck at the default absolute
tolerances took 17.8 minutes and read 4.4474 µA (0.6% apart), and at 100 ns
maximum steps it read 4.4929 µA (1.6% above 200 ns), against the row's margin of
1.58 µA. The deck is run from the run folder with signoff's ngspice start-up file.

In the CI run of commit 14f2f56 on this machine, beside the other benches, it took 13.9
minutes and read the same 4.4207 µA.
