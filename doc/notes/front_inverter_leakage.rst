Tap mux drew 190 nA at ff_hot
=============================

What failed
-----------

The tap mux, which should draw no DC current, took 191 nA from VDD at ff_hot
with code 76.

Cause
-----

A minimum-length pfet_01v8 (0.84 µm by 0.15 µm) leaks 63 nA when off at ff and
100 °C. The three complement inverters with a high input each had one.

Fix
---

The inverters in the tap mux and the rotation inverter in the core now use
0.5 µm channels, which leak 5 pA each. The tap mux draws 1.4 nA at ff_hot.
