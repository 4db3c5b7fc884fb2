* Transient options and the period counter of the converter's benches

* Gear integration with trtol = 1 and reltol = 1e-4 resolves the comparator
* trips at 25 ns steps, and the supply bench takes 12.5 ns. At 50 ns the latch
* now and then flipped one step early at ff_hot, in one ROT state and not the
* other. The trapezoidal rule, even
* damped (xmu = 0.45), let the latch flip on a ringing RESET_N now and then,
* and the VH comparator then tripped 1 to 2.5 mV early in some periods. KLU was
* 17% faster than the default solver with the same result.
.options klu method=gear trtol=1 reltol=1e-4

* Period counter: DONE rises at the second falling edge of DIR. DIR is high in
* reset, so that is its third edge and ends the first whole period, which the
* frequency scripts read. A control block ends the transient there with
* "stop when v(...) > 0.5", which limits it by periods rather than by time.
.subckt bench_period_stop DIR DONE params: level=0.9
adir [DIR] [dir_digital] period_bridge
.model period_bridge adc_bridge(in_low={level} in_high={level})
ainvert dir_digital dir_falling period_inverter
.model period_inverter d_inverter
afirst first_qb dir_falling NULL NULL first_q first_qb period_flop
asecond second_qb first_qb NULL NULL second_q second_qb period_flop
.model period_flop d_dff(ic=0)
adone [second_q] [DONE] period_dac
.model period_dac dac_bridge(out_low=0 out_high=1)
.ends bench_period_stop
