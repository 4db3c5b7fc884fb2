d_cosim library path lost its capitals
======================================

What failed
-----------

The first bench subcircuit took the path of the Verilator library as a
subcircuit parameter (``params: lib=...``) and passed it to
``.model ctrl_logic d_cosim(simulation={lib})``. With a path that held capital
letters, ngspice printed "Cannot open shared library" for the lower-case path
and went on without the logic, so the run gave no VALID and no ROT.

Cause
-----

ngspice lowers the case of a string that reaches a ``.model`` through a
subcircuit parameter. A path written in quotes in the ``.model`` line itself
keeps its case.

Fix
---

benches/lib/thermo_ctrl_cosim.sp has one subcircuit for each window length,
each with the library path written out in its own ``.model`` line
(thermo_ctrl_cosim for the 250-clock window, thermo_ctrl_cosim_full for the
20,000-clock one). signoff replaces ``$ROOT`` in the quoted path with the
project root before ngspice reads it.

Note that ngspice does not stop when d_cosim fails to load its library. It
prints "d_cosim failed to load simulation binary" and runs on without the
logic. signoff takes that message as an error, but a plain ngspice run of a
bench does not, so a bench's own post script must also fail when it sees no
VALID pulse.
