Trim reach fell short at ff_hot with ΔV of 10 mV
================================================

What failed
-----------

With ΔV at 10 mV at code 76 and every step at ss_cold held to 0.69%, the
reach down at ff_hot was only −39.7%.

Cause
-----

The step that a tap spacing gives grows with ΔV, and the resistor corners move
ΔV by about ±13%. The step is therefore largest at ss_cold and smallest at
ff_hot. The gain curve is steeper than x·coth(x) predicts, because in the
kit's models the loop gives I_OUT in proportion to I2 to the power −0.88
rather than −1, so the window between the two corners is about 3.3%.

Fix
---

Code 76 now sits at 80 kΩ (ΔV of 8 mV), and the taps are spaced so that every
step at ss_cold is 0.695% against the gain curves of all three corners. The
M5 feed is 0.46 of IREF, which brings I_OUT back to 114.6 nA at tt. The margins
remain thin. At 27 °C the steps are at most 0.698% at ss_cold and the reach
down is −40.07% at ff_hot.
