Trim bench took nine minutes
============================

What failed
-----------

The first trim bench, 256 DC points of ladder, tap mux and core, ran for
9 min 18 s at tt. Every point logged a dynamic gmin stepping.

Cause
-----

In the HSPICE-compatible mode that the kit needs, ngspice runs a full
operating point from cold junctions at each point of a DC sweep instead of
starting from the last one. The cascoded mirrors never converged from that
start in plain Newton steps, so each point fell back to gmin stepping. A
stack of two nfets into a resistor shows the same in isolation.

Fix
---

The core and trim benches give nodesets for the core's nodes (taken at tt and
27 °C, with the pfet side written from VDD) and for the top two levels of the
tap mux, and use KLU. A point then takes about 17 Newton steps. Note that each
nodeset costs time on every step, so more of them made the bench slower. The
trim bench now runs in 51 to 64 s and the core bench in 13 to 28 s.
