Ladder segments of 0.5 µm fail the layout rules
===============================================

What failed
-----------

The first cut's segment, 0.5 µm long and 5.73 µm wide, drawn by the kit's
res_high_po_5p73 generator, fails Magic's full rules with P+ poly.1a
("xhrpoly resistor width < 0.35um") at every segment.

Cause
-----

The generator draws the resistor body 0.16 µm shorter than l (its l_delta of
−0.08 µm at each end), so l = 0.5 gives a body 0.34 µm long. The rule holds
the body to 0.35 µm in both directions. The model and the generator's own
check accept l = 0.5.

Fix
---

Segments are at least 0.51 µm long, which passes both Magic's rules and the
KLayout deck, and every length sits on the 0.01 µm grid that a centred cell
needs. The coefficient of one segment rises from +212.4 to +214.1 ppm/K at tt.
