Ladder generator found no row plan
==================================

What failed
-----------

The first row planner in tcl/gen/ladder.tcl stopped at "span 'Code 53 to 54'
fits no row end", and once that was mended it put the 525 elements of the
span from code 127 to VG1 into a single row 488 columns long.

Cause
-----

Each row of 63 columns must end on the side of the next row, so it holds an
odd count of elements. The planner placed each span greedily, and a row could
reach its last column with an even count and no way left to mend it. It also
split a span at most once, and only the last span is longer than a row.

Fix
---

A depth-first search picks each span's composition (the best residual first,
then the next ones) and where its pairs and triples fall around the end of a
row, and remembers the positions that led nowhere. A span longer than a row
fills whole rows with single segments, whose count is odd because the row
has 63 columns.
