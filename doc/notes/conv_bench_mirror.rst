Converter bench stand-in followed the supply
============================================

What failed
-----------

With a plain nfet mirror standing in for the core's output, the converter
bench ran at 28.38 kHz at 1.62 V and 29.32 kHz at 1.98 V, a 3.3% change that
would be about 10 °C.

Cause
-----

V(IIN) sits one pfet gate voltage below VDD, so the stand-in's drain moved by
0.36 V with the supply and its output current followed through channel-length
modulation. The integrator was not at fault: with an ideal 115 nA sink the
frequency moved by 0.07%.

Fix
---

The stand-in is now a low-voltage cascoded mirror, as the core's own output
is. The bench moves by 0.12% at tt, 0.20% at ss_cold and 0.08% at ff_hot
between 1.62 V and 1.98 V.
