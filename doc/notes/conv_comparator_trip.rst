Comparator trip point and supply dependence
===========================================

What failed
-----------

The first VL comparator was a five-transistor first stage driving an
nfet_01v8_lvt second stage against a 20 nA pull-up. On the converter's
23 mV/µs ramp its trip moved from 2 mV before VL at tt to 14 mV before VL
at ff_hot (delays of -80 ns to -616 ns), and its delay changed by 5 ns between
1.62 V and 1.98 V.

Moving the trip to the first stage's balance point with a replica second stage
cut the drift, but the delay grew to 210 to 500 ns and it changed by 5 to 26 ns
with the supply.

Cause
-----

The lvt second stage turned on far below the balance level of the first stage,
where that stage has little gain, so the trip depended on the lvt threshold
against the mirror threshold. With the trip at balance, the second stage
current rose slowly through its pull-up, so the time for the latch input to
fall from VDD to VDD/2 followed VDD. Its drain swing also coupled back through
the gate-drain capacitance.

Fix
---

Each second stage is a narrow copy (W ratio 0.21) of its mirror device against
a pull-up near its balance current, so the trip stays close to balance. The VL
comparator's second stage has a cascode with its gate on the tail node. A small
current fed back into the high-gain node once OUT_N is a threshold below VDD
finishes the edge, so VDD/2 no longer sets the delay. On the comparator bench
the delays are now 140 to 144 ns at tt and 152 to 165 ns at ss_cold, and they
move by less than 4 ns over the supply. The VL trip still moves by about 2 mV
between tt and ff_hot (41 ns against 140 ns), which the mismatch work will have
to look at again.
