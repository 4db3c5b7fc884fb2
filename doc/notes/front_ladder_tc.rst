Ladder coefficient stays above 200 ppm/K
========================================

What failed
-----------

The ladder bench reads a first-order coefficient above the specification's
±200 ppm/K at every corner, worst at code 0, on every ladder that the kit's
res_high_po allows. Three attempts are recorded below. The third is kept and
reads +217.0 to +219.1 ppm/K on the extracted ladder.

Cause
-----

In the kit's models the res_high_po body has tc1 = +514 ppm/K and
tc2 = +1.22 ppm/K² about 30 °C, and the heads have no coefficient. The ladder
bench fits a parabola from −20 to 100 °C and takes its slope at 27 °C, which
for the body is 514 − 2·1.22·3 = 506.7 ppm/K of its 30 °C value. A segment of
length l and width w at tt, 27 °C has (weff = w − 0.001 µm)

* body 325 Ω/sq · (l + 0.247) / weff · 0.99847,
* heads 345.83 Ω·µm / (weff + 0.1558).

For the shortest segment that the layout rules allow (0.51 by 5.73 µm, see
the note on the segment length) that is 42.88 Ω of body and 58.77 Ω of heads,
so the coefficient is 506.7 · 42.94 / 101.65 = +214.0 ppm/K. A wider segment
would not help much: as w grows the body share tends to
325 · 0.757 / (325 · 0.757 + 345.83) = 0.416, or +211 ppm/K. To reach
+200 ppm/K the body share must fall to 200 / 507.5 = 0.394, which needs
l + 0.247 ≤ 0.65 · 58.77 · 5.729 / 325, or l ≤ 0.43 µm at tt and l ≤ 0.42 µm at
ss_cold (sheet 370 Ω/sq, heads 12.5% higher). The model and the generator
stop at 0.50 µm and the rules at 0.51 µm.

Segments in series or in parallel give the weighted mean of their own
coefficients, so no mix of res_high_po segments goes below its best segment.
Every other kit resistor that ngspice honours has a larger positive
coefficient: res_generic_po +892 ppm/K (+891.6 measured), the diffusions and
the well +1259 to +1483 ppm/K, metal1 +3179 ppm/K. ngspice drops the coefficient of
res_xhigh_po. The floor is therefore the best segment, +214.0 ppm/K at tt,
+215.5 ppm/K at ss_cold and +210.8 ppm/K at ff_hot.

Attempts
--------

Each ladder figure is the worst of codes 0, 76 and 127.

+---+---------------------------------------------+---------+---------+---------+
|   | Ladder                                      | tt      | ss_cold | ff_hot  |
+===+=============================================+=========+=========+=========+
| 1 | 0.5 by 5.73 µm segments, one lengthened by  | +225.87 | +227.35 | +222.59 |
|   | up to 1.8 µm in each span (first cut)       |         |         |         |
+---+---------------------------------------------+---------+---------+---------+
| 2 | one segment at each legal width, l = 0.51:  |         |         |         |
|   | 0.35 µm                                     | +259.9  | +260.0  | +258.0  |
|   | 0.69 µm                                     | +236.2  | +237.4  | +233.3  |
|   | 1.41 µm                                     | +223.8  | +225.2  | +220.6  |
|   | 2.85 µm                                     | +217.3  | +218.8  | +214.1  |
|   | 5.73 µm                                     | +214.1  | +215.5  | +210.8  |
|   | 5.73 µm at l = 0.50 (not drawable)          | +212.4  | +213.9  | +209.2  |
+---+---------------------------------------------+---------+---------+---------+
| 3 | 0.51 by 5.73 µm segments, with pairs and    | +216.79 | +218.26 | +213.54 |
|   | triples in parallel, one segment lengthened |         |         |         |
|   | by 0.02 to 0.47 µm in each span, no links   |         |         |         |
+---+---------------------------------------------+---------+---------+---------+
|   | attempt 3 with its metal links, schematic   | +217.05 | +219.05 | +214.07 |
+---+---------------------------------------------+---------+---------+---------+
|   | attempt 3 as drawn, extracted               | +216.99 | +219.10 | +214.08 |
+---+---------------------------------------------+---------+---------+---------+

Attempt 1 was run with `signoff sim signoff/thermo.toml ladder --corner CORNER`
on the first cut. Attempt 2 was a scratch deck with the same corner headers,
one segment of each size fed 100 nA, swept from −20 to 100 °C in 5 °C steps and
fitted as tcl/ladder_post.tcl does. A ladder built from one segment size has
that segment's coefficient. Attempt 3 without links was the generated ladder
with every link shorted, run by hand on the ladder bench. With its links it
is the committed schematic, `signoff sim signoff/thermo.toml ladder --corner
CORNER --schematic`, and as drawn the same command without `--schematic`.

In attempt 3 a span between taps is made of whole segments, at most one pair
and two triples in parallel, and one lengthened segment, so that everything
but a sixth of a segment (17 Ω) comes from 0.51 µm segments. Five spans take
the next composition, with up to a third of a segment, so that every row ends
on the right side. In the first cut the lengthened segment carried up to a
whole segment of extra body. The
ladder holds 1,811 segments in 1,499 elements instead of 1,341. On the
extracted ladder the trim bench reads a reach of −40.50/+41.92% at tt,
−40.91/+42.41% at ss_cold and −40.05/+41.36% at ff_hot, with largest steps of
0.6899, 0.6965 and 0.6824%, so the trim rows stay met.

A first try at attempt 3 without links replaced each link by a 1 mΩ resistor.
The fit then left residuals of up to 31 Ω on 142 kΩ and read +222.4 ppm/K at
ss_cold, which was solver noise, so the links were shorted by merging their
nodes instead. The real links (14 mΩ) leave residuals of about 4 Ω, and the
figure moves by 0.05 ppm/K between the KLU and Sparse solvers.

The metal links add about +0.3 ppm/K (tt) to +0.8 ppm/K (ss_cold). Each
link inside a row is metal1 across the 0.52 µm gap between two 4.54 µm pads,
14 mΩ at 27 °C, and each turn to the next row crosses the 0.9 µm row gap,
19 mΩ on one column and 9 mΩ on two, about 21 Ω in all. Both the schematic and
the extraction carry them as res_generic_m1 with the drawn w and l. Neither
sees the metal inside the pads, where the current gathers along 5.69 µm of
contacts. That adds an estimated 0.124 · 5.69 / (3 · 4.54) = 52 mΩ at each
end of a link, 0.11% of the ladder in all, which would raise the coefficient
by about a further +3 ppm/K.

Fix
---

None within the kit's models. Attempt 3 is kept, 9 ppm/K better than the first
cut and 3 to 4 ppm/K above the floor. The row stays pending and, with these
three attempts, out of reach. The logic's curvature correction handles the
bend.
