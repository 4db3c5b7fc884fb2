Synthesized netlist failed Yosys's check
========================================

What failed
-----------

The first synthesis script mapped thermo_ctrl onto sky130_fd_sc_hd and then
stopped in ``check -assert`` with 15 problems: every output port was "used but
has no driver".

Cause
-----

Without the Liberty cells loaded as blackboxes, Yosys knew the kit cells only
by name, so it could not tell their outputs from their inputs. ``insbuf`` and
``hilomap`` had no port directions to work with either.

Fix
---

synth/thermo_ctrl.tcl reads the Liberty file with ``read_liberty -lib`` before
the RTL, so every kit cell has its port directions. The JSON netlist then
carries ``port_directions`` for each cell, which tcl/make/gates.tcl uses to
count the sinks on each net for its wire estimate.
