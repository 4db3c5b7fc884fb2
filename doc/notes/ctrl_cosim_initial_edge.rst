Cosim library reported the window after reset
=============================================

What failed
-----------

In a d_cosim deck whose clock starts only after RST_N has risen, a library
built without ``--x-initial-edge`` reported the first window after reset.
With 250-clock windows and OFFSET 25, the first VALID came 250 clocks after the
first clock edge instead of 500, and the run gave four reports where three
were due.

Cause
-----

Verilator evaluates ``always_ff @(posedge clk or negedge rst_n)`` only on an
edge that it sees. RST_N is 0 from the start of the run, so the model never
sees it fall, and without a clock edge during reset no flop takes its reset
value. skip_window then starts at 0, where the reset would have set it to 1.

Fix
---

tcl/make/cosim.tcl builds both libraries with ``--x-initial-edge``, which makes
the model treat the first value of each input as an edge from unknown, so the
asynchronous reset acts at time 0. The cosim tests start the clock only after
release and check the time of each report, so a library without the option
fails them.
