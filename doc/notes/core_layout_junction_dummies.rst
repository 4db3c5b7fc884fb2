Extracted core leaks twice at its junction dummies
==================================================

What failed
-----------

The first drawn core was clean in both DRC decks and matched in LVS, but its
extraction bent I_OUT at the hot end. With a fixed 70 kΩ between VG2 and VG1
(the core_alone bench), I_OUT fell 0.9% below the schematic's at 100 °C and
the nonlinearity read 1.65 °C at tt against 0.45 °C on the schematic. The
core bench with the ladder and tap mux read 1.95 °C at tt against the
specification's 0.8 °C.

Cause
-----

The junction dummies xdgp1, xdgp2 and xdnd have their source and drain on one
net (gp or nd). For such a transistor, Magic's ext2spice writes its own side's
junction on one terminal and the junction of the whole net on the other, or
zero once the net has been written. gp then carried 75.4 µm² of n+ junction
instead of the drawn 49.3 µm², and nd 37.1 µm² instead of 24.4 µm². Those
dummies are there to match leakage on gp and nd, so the extra junction pulled
I5 down above about 60 °C. Every other net matched the schematic's areas.

Fix
---

The layout is unchanged. The benches simulate Magic's extraction after
tcl/make/shorted_junctions.tcl gives each transistor with its source on its
drain the side that Magic measured on both terminals (the generator draws both
sides alike), through the cell's ``extracted`` key in both configurations
(``make extracted``). gp and nd then hold their drawn junctions, and core_alone
reads 0.45 °C at tt, 0.44 °C at ss_cold and 0.46 °C at ff_hot, as the
schematic does. The ring dummies on VSS and VDD are rewritten the same way,
which only changes the rails' junctions to the substrate and the well.
