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

The rest stays open. The whole-circuit bench at tt took 28.6 minutes with the
drawn ladder against 10.5 minutes with its schematic, run side by side on the
shared machine. In a scratch copy whose own extracted netlist (the cell's
`extracted` key) had each coupling capacitor moved to ground at both of its
nodes, which keeps the total capacitance, the same bench took 11.9 minutes.
That netlist is not in place, so every transient bench runs the full
extraction.
