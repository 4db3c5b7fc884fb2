Extracted ladder slows every transient
======================================

What failed
-----------

The first drawn ladder extracted to about 20,900 capacitors, 16,400 of them
between two ladder nodes. A 400 µs transient of the ladder, the tap mux and
the core at 50 ns steps took 620 s, against 94 s with the first cut's
schematic ladder.

Cause
-----

ngspice spent the time factoring the matrix. Coupling between nodes that lie
far apart along the string, such as a tap's line crossing the pads of other
rows or the pads of neighbouring rows facing each other, turns the string
into a mesh and fills the factors. With the same netlist and every coupling
capacitor removed, keeping those to ground, the transient took 113 s.

Fix
---

The tap lines are on metal3 above a metal2 VSS plane, and a metal1 VSS strip
runs in each gap between rows. The extraction now holds 16,800 capacitors,
12,300 between ladder nodes, and the transient takes 246 s, with 197 s of it
in the factors against 16 s without coupling. Strips in the open half of each
gap between columns were tried too, at a pitch of 6.53 µm, and gained nothing
(285 s), because the segments' heads also couple through their poly and local
interconnect, so they were taken out again.

The rest of the cost went away in the netlist that the benches simulate. The
whole-circuit bench at tt took 28.6 minutes with the full extraction against
10.5 minutes with the schematic ladder, and 11.9 minutes once each coupling
capacitor was moved to ground at both of its nodes, which keeps the load that
every node sees. That netlist is the ladder's ``extracted`` key, built by
``make extracted`` (tcl/make/ground_couplings.tcl).

The moved capacitors still made 29,118 cards, which ngspice loads at every
iteration, so the same script now sums the capacitance to ground of each node
into one card, 4,496 in all. The first spread point at tt (7 °C, ROT low, one
whole period) then took 33.9 s of CPU against 43.1 s, and the spread bench
read 95.247 Hz/K against 95.244 Hz/K without mismatch.
