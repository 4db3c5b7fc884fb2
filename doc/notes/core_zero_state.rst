Core did not start from power-up
================================

What failed
-----------

The startup bench ramps VDD, IREF and VREFC from 0 V, holds RST_N low for 500 µs and
waits for the second DIR edge. At tt DIR never moved after the release. At ss_cold the
run stopped at once, with no operating point at t = 0.

Cause
-----

Two faults. The cascodes added under the bias-mirror reference (see the note on I_OUT and
the supply) take their gate from vcn, and vcn is made from that same mirror's current, so
the mirror can rest at zero current. In the stuck run gp sat at VDD and vcn at 0.11 V
while VG1 was at its full 0.45 V.

The second fault was in the models. An nfet_01v8 of 0.42 µm by 20 µm (the vcn diode) gives
no operating point at 0 V bias in the ss corner at −20 °C. ngspice reports NaN on every node
and a singular matrix on an unrelated node. The same device 0.5 µm wide, or 0.42 µm wide
and 16 µm long, solves at once. Other sizes in the design were not affected.

Fix
---

A start-up branch of three devices sits in thermo_core. A 4/20 nfet on VG1 pulls a node
low, and while the mirror carries no current a small pfet on that node lifts vcn. Once the
mirror runs, one mirror pfet unit sources three times the pull-down and turns the kicker
off. The vcn diode is now 0.5 µm wide. After both changes the startup bench reads 31 µs at
tt, 46 µs at ss_cold and 20 µs at ff_hot from release to the second DIR edge.
