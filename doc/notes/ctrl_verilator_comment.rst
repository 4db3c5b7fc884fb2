A comment that begins with "Verilator" stops the cosim build
============================================================

What failed
-----------

The first d_cosim wrapper had a comment line that began with the word
Verilator. Verilator stopped with BADVLTPRAGMA ("Unknown verilator comment"),
so no library was built.

Cause
-----

Verilator reads any comment that starts with its own name as a metacomment
(``// verilator lint_off ...``), whatever follows.

Fix
---

The comment was reworded so that it no longer starts with that word. The
ctrl-cosim-lint test runs Verilator's lint on the wrapper at both window
lengths, so a new metacomment of this kind fails the tests before it reaches a
bench.
