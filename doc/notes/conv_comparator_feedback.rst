Comparator output driven below VSS through the feedback device
==============================================================

What failed
-----------

When a tripped VL comparator was released at a ROT edge, its output fell to
-0.37 V and stayed below VSS for 200 ns.

Cause
-----

The feedback pfet was 0.42/8 µm with its gate on OUT_N. Once OUT2 was pulled
down, the feedback node behind that pfet discharged by 0.6 V, and the pfet's
19 fF of gate capacitance carried the step onto OUT_N, which has about 8 fF
of its own.

Fix
---

The feedback pfet is 0.42/2 µm in both comparators. It still leaks far less
into OUT2 at ff_hot than the OUT2 sink takes, and the output no longer leaves
the rails.
