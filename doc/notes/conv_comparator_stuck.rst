VH comparator held itself tripped at ff_hot
===========================================

What failed
-----------

With positive feedback into OUT2, the VH comparator at ff_hot started in the
tripped state and never released, so the bench found no falling edge of OUT_N.

Cause
-----

The feedback source gave more current into OUT2 than the nfet sink on OUT2
could take, so OUT2 stayed high with P5 off and OUT_N stayed low.

Fix
---

The feedback source is now L = 12 µm and the OUT2 sink L = 2 µm, so the sink
always wins once P5 turns off. The same rule holds for the VL comparator, where
the first stage mirror sinks up to the whole 330 nA tail.
