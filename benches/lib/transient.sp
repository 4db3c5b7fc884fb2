* Solver options of the converter's transient benches
* xmu below 0.5 damps the trapezoidal ringing that flipped the latch, and KLU
* was 17% faster than the default solver with the same result.
.options klu xmu=0.45
