Logic bench released reset on a clock edge
==========================================

What failed
-----------

The logic bench passed on the RTL and failed 77 checks on the routed netlist,
where every report came two clocks later than the reference expected. Before
that, a sequence whose wait could never be met ran until Icarus ran out of
memory.

Cause
-----

RST_N rose at 2.5 clock periods, on a rising clock edge. The RTL and the
kit's cell models resolve that race differently, so the first window started
on different clocks. The wait for a TRIM change on a window's first clock was
computed from the running window's start, which had already passed.

Fix
---

RST_N rises between clock edges, and the TRIM change is timed from the next
window's start. The testbench stops itself after 40 windows and counts that
as a failure, so a sequence that stalls ends by its count of windows.
