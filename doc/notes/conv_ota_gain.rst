OTA loop gain of 10 at ff_hot
=============================

What failed
-----------

The first OTA had an input pair of L = 1 µm and a mirror of L = 4 µm. With its
integrator load the loop gain at low frequency was 30 at tt and only 10 at
ff_hot, so the idle node followed VINT with an error of several percent of the
difference between VINT and the mirror voltage. That loop was stable even with
no compensation capacitor (phase margin 62 degrees or more at every corner).

Cause
-----

Short devices at 200 nA have a low output resistance, and at 100 °C it drops
further.

Fix
---

The pair is now W/L = 16/4 and the mirror W/L = 4/16. The loop gain is 104 to
134 at tt and ss_cold and 47 to 64 at ff_hot. The longer mirror brings its pole
down, so the loop now needs the 0.5 pF on the output. Without it the worse
window end has 26 to 43 degrees, and with it every corner has 67 to 72 degrees.
