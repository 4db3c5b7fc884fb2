Shield strips too close to the ladder's pads
============================================

What failed
-----------

The first metal1 VSS strips in the gaps between rows failed DRC: 1,495 places
of m1.3ab in the KLayout deck and 11,396 of met1.3b in Magic's rules. With
wider gaps, 110 places of met1.3a remained where the strips met the ring.

Cause
-----

The pads are 4.54 by 5.69 µm, which makes them wide metal, and wide metal
needs 0.28 µm to any other metal1 rather than 0.14 µm. The strips sat 0.18 µm
from the pads in a 0.5 µm gap. Where a strip joined the ring beside the dummy
straps, the strip and the straps were all attached to one large shape, and
Magic holds such attached features to 0.28 µm as well.

Fix
---

Rows are 0.9 µm apart, the strip is 0.34 µm wide and 0.28 µm from the pads,
and it stops 0.3 µm short of the ring and of the turn. Each strip reaches VSS
through a via1 every 10 µm into the metal2 plane. DRC is clean in both decks.
