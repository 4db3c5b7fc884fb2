* ctrl_cosim: thermo_ctrl alone in d_cosim, driven by digital sources
*
* The test fills in the library and the stop time, and writes stimulus.txt
* (RST_N, the clock's enable, TRIM and OFFSET) beside the deck.

* 1 MHz clock, held low until the stimulus enables it
vcontrol control 0 1
aoscillator control oscillator clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180)
agate [oscillator run] clk clock_gate
.model clock_gate d_and

* DIR toggles every 10 clocks, so a window of N clocks holds N/10 edges
adir clk dir dir_divider
.model dir_divider d_fdiv(div_factor=20 high_cycles=10)

astimulus [rst_n run trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ offset11 offset10 offset9 offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0] stimulus
.model stimulus d_source(input_file="stimulus.txt")

* Both vectors most significant bit first
acosim [offset11 offset10 offset9 offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 dir rst_n clk]
+ [rot valid dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic
.model logic d_cosim(simulation="@LIBRARY@")

.tran 1u @STOP@

.control
run
eprint clk valid dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 > outputs.txt
.endc
.end
