Converter stopped on the routed clock tree
==========================================

What failed
-----------

tcl/make/gates.tcl stopped twice on the flow's final netlist: first because two
nets were both named net42, then because cell clkload0 (clkinvlp_4) left its
output Y open.

Cause
-----

The converter named unnamed Yosys nets net followed by their number, and
OpenROAD names the nets it inserts the same way. The clock tree builder also
adds dummy loads to balance the skew of its leaf nets, inverters and one
bufinv_16 whose outputs drive nothing.

Fix
---

Unnamed nets are now named bit followed by their number. An open output gets a
node of its own (open1, open2 and so on), while an open input still fails.
The flow then builds its tree without dummy loads (``-dont_use_dummy_load`` in
CTS_ARGS), because at a 1 µs period the skew does not need balancing and the
loads only add clock current.
