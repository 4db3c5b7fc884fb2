$isunknown reported known outputs as unknown in Icarus
======================================================

What failed
-----------

The thermo_ctrl testbench checked ``!$isunknown({dout, valid, rot, ...})`` at
every falling clock edge. Under Icarus 13 the check failed on every edge after
the sixth, although every bit printed as 0 or 1.

Cause
-----

Icarus 13 evaluates ``$isunknown`` of some concatenations wrongly. A small
testbench reproduced it with two 4-bit operands whose bits were all known, in a
module that also held a continuous assignment. The result changed with
unrelated declarations, so we did not pin down the rule.

Fix
---

The testbench reduces the outputs with XOR and compares the result with
``1'bx`` (``^{...} !== 1'bx``), which is unknown only when some bit is unknown
or floating. The same construct should be used by any Icarus test that must
fail on an unknown output.
