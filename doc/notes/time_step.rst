Pulse frequency depended on the time step
=========================================

What failed
-----------

The first whole-circuit runs used 0.5 µs time steps. At tt the logic counted 15
edges where the deck counted 17, and the half period of the integrator differed by
up to 1.5% between runs that differed only in step size and integration method.

The spread bench then read the slope from one to three periods at 50 ns steps at
22 and 32 °C, 97.45 Hz/K against 94.93 Hz/K at 10 ns steps with reltol = 1e-4. Its
frequencies were 0.2 to 0.4% high, and more so at the higher frequency, which the
10 K span turned into 2.5 points of slope.

Later, with trtol = 1 and reltol = 1e-4 at 50 ns, the trapezoidal runs agreed with
6.25 ns steps at tt, but at ss_cold the VH comparator tripped 1.2 mV early in some
periods and not in others, so single periods differed by 0.3%.

Cause
-----

Around each comparator trip the latch and the steering switches move in tens of
nanoseconds, and the comparators' first stages move over about a microsecond before
it. Steps that are long against that read the comparator delays short. Against a
6.25 ns run at tt and 47 °C (period 30.950 µs), the period read:

============================================  ==========
Setting                                       Period, µs
============================================  ==========
fixed 50 ns steps, default tolerances         30.796
fixed 25 ns steps, default tolerances         30.902
trapezoidal, trtol = 1, reltol = 1e-4, 100 ns 30.759
trapezoidal, trtol = 1, reltol = 1e-4, 50 ns  30.950
trapezoidal, trtol = 1 alone, 50 ns           30.740
trapezoidal, reltol = 1e-4 alone, 50 ns       30.741
Gear, trtol = 1, reltol = 1e-4, 50 ns         30.952
============================================  ==========

A tighter tolerance alone does not help, because the step control only refines a
trip that it already sees. With both, it does, but the trapezoidal rule, even damped
with xmu = 0.45, rang on RESET_N when the step collapsed at a trip. In one ss_cold
period RESET_N rose to 1.654 V on the 1.62 V supply and the latch flipped 66 ns
early. Gear integration does not ring there. Before each flip at the old settings
DIR and the latch nodes alternated by ±15 mV from one step to the next.

Fix
---

The converter's frequency benches use Gear integration with trtol = 1 and
reltol = 1e-4 (benches/lib/transient.sp), first with a 50 ns maximum step. At ss_cold and 7 °C it then
tripped at the same level in all nine periods of a 200 µs run (period 43.607 µs at
50 ns and at 25 ns), where the trapezoidal rule did not at 50 ns and Gear did not at
100 ns. The first period after the reset's ramp is then as long as the later ones to
1e-5, so the frequencies are read from that one whole period, from the first DIR
edge to the third. A counter of DIR edges ends each run there.

Halving the step to 25 ns moved the figures by:

=========  =====================  =====================  ==================
Corner     spread slope, Hz/K     spread, 25 ns          supply shift, °C
=========  =====================  =====================  ==================
tt         93.845                 93.849 (+0.005%)       0.6298 / 0.6294
ss_cold    75.433                 75.437 (+0.005%)
ff_hot     120.253                120.235 (−0.015%)
=========  =====================  =====================  ==================

With the chopped comparators the latch sometimes flipped one step early at 50 ns
at ff_hot (see the note on the early flip), so the spread, trim-cover and supply
benches now take 25 ns steps. The runs below have no mismatch, the ladder and
core extracted and the other blocks on their schematics, and were made with
``signoff sim signoff/thermo.toml BENCH --corner tt,ss_cold,ff_hot --samples 0``
with the bench's ``step`` parameter changed in a scratch copy.

=========  ==================  ==================  ==================
Corner     spread, 50 ns       spread, 25 ns       spread, 12.5 ns
=========  ==================  ==================  ==================
tt         95.247 Hz/K         95.239 Hz/K         95.252 Hz/K (+0.014%)
ss_cold    76.739 Hz/K         76.753 Hz/K         76.744 Hz/K (−0.012%)
ff_hot     121.58 Hz/K         122.05 Hz/K         122.04 Hz/K (−0.008%)
=========  ==================  ==================  ==================

The supply shift at 12.5 ns read 0.698 °C at tt, 0.623 °C at ss_cold and
0.914 °C at ff_hot. At 50 ns it had read 0.693, 0.734 and 0.299 °C, the last
two moved by early flips. The 25 ns figures are those of the CI run in the
README. The trim-cover slope at code 127 read 134.96, 108.92 and 177.47 Hz/K at
50 ns and 134.95, 108.89 and 172.74 Hz/K at 25 ns. At ff_hot, code 127 and
47 °C, both ROT states gave 58,943.1 Hz at 25 ns and 58,943.7 Hz at 12.5 ns.

The supply bench now takes 12.5 ns steps (see the note on the supply bench's
early flip). On the ladder with the re-spaced taps it read 1.2112 °C at ff_hot
at 25 ns, 0.9137 °C at 12.5 ns and 0.9122 °C at 6.25 ns, against a margin of
0.086 °C at 12.5 ns (``signoff sim signoff/thermo.toml supply --corner ff_hot
--at step=...``).

The startup bench reads a time against a 200 µs limit. It takes 200 ns steps
and starts the clock 20 µs before release, and read 24.06 µs at tt against
24.30 µs at 100 ns. The whole-circuit bench counts DIR edges and checks the
count to ±1 and the frequency to ±25%. It ran 50 ns steps until the latch
glitched at ff_hot (see the note on that glitch) and now runs 25 ns, which read
the same counts at tt and ss_cold as 50 ns. A run at 12.5 ns was not made.

The supply-current bench keeps the damped trapezoidal rule at reltol = 1e-3 with the
absolute tolerances relaxed to 100 pA, 10 µV and 0.1 fC, with 100 ps clock edges
(see the note on its run time), because the kit's flops mis-latch under Gear
integration, and it reads a mean current rather than a trip time. Its post-script
voids the figure unless the logic's window counter and DIR count followed every
clock and DIR edge of the averaged period. At tt it read 4.4207 µA at 200 ns maximum
steps and 4.4929 µA at 100 ns (the run folder's deck with ``.param step=100n``, run
with signoff's ngspice start-up file), 1.6% apart against the row's margin of 1.58 µA,
and 4.4474 µA at the default absolute tolerances. The frequency scripts fail where two DIR edges lie within 1 µs, so a chattering
run gives no figure instead of a wrong one. The converter benches use KLU, which was
17% faster than the default solver with the same result. The comparator benches use
the default solver, because KLU stalled on them (see the note on the comparator
bench's run time).

The agree bench counts one whole DIR period on transistors at 25 ns steps, and the
model's loop runs on the stand-in current take the same step. Run with both at
12.5 ns (``signoff sim signoff/thermo.toml agree --at step=12.5e-9``, ROT low, all
three corners at −20, 27 and 100 °C), the transistors' frequency moved by at most
3 Hz (0.01%) and the model's agreement by at most 0.0013 points, from −0.0595 to
+0.0819% at 25 ns against −0.0592 to +0.0821% at 12.5 ns, beside the row's ±0.5%.
