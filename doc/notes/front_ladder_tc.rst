Ladder coefficient stays above 200 ppm/K
========================================

What failed
-----------

The ladder bench reads a first-order coefficient of +223 to +227 ppm/K, worst
at code 0, against the specification's ±200 ppm/K.

Cause
-----

The res_high_po body has +514 ppm/K in the kit's models and the heads none.
The ladder is built from the segment with the smallest body share that the
device allows (0.5 µm long and 5.73 µm wide), which alone gives +213 ppm/K.
One segment in each tap span is lengthened by up to 1.8 µm to place the tap
exactly, which adds body resistance and raises the codes with the longest
spans to +226 ppm/K. No kit poly has a negative coefficient that ngspice
honours.

Fix
---

None within the kit's models. This is the first recorded attempt. The row
stays pending, and the logic's curvature correction handles the bend.
