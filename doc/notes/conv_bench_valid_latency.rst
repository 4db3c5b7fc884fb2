Whole bench read its window one clock early
===========================================

What failed
-----------

After the curvature correction moved VALID one clock later, the whole bench
at tt gave count_error = -1 where it had given 0. The logic counted 15 DIR
edges and the post script 16, and the extra edge lay 0.24 µs after the start
of the script's window.

Cause
-----

A DIR edge that comes before a clock edge is counted two clocks later,
through dir_meta, dir_sync and the edge register, so the logic's window
closes two clocks before the clock on which the window ends. The script took
three clocks from there to VALID when VALID came on that same clock, one too
many, and edges had simply not fallen into that clock in earlier runs. With
VALID one clock later the script had been moved to four, and the run above
had an edge in the gap.

Fix
---

tcl/conversion_post.tcl closes the window three clocks before VALID, which
matches the logic with the report one clock after the window's end. The
post-whole-latency test puts DIR edges 3.5 and 2.3 clocks before VALID, and
fails with a latency of two or four clocks.
