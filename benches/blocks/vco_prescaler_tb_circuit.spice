* vco_prescaler testbench circuit, loaded once per corner by vco_prescaler_tb.sp after the
* corner's models, cells and .param supply

* SUPPLIES
* The prescaler's supply carries its own current alone: the clock driver and the loads have theirs.
vdd vdd 0 {supply}
vss vss 0 0
vdrive vdrive 0 {supply-0.15}
vload vload 0 {supply}

* CLOCK
* Stand-in for the divider's I output driver: two inverters from a pulse with 30 ps edges, the
* last one the size of the divider's output inverter on a rail 150 mV under the supply, as the
* divider's driver rail sits, and loaded by the mixer's LO driver as the divider's I output is.
* Its fast edges matter, because they set how far the clock input stage's first node overshoots.
* The control block sets the frequency and, for the stopped-clock runs, the number of pulses.
vclock clock_source 0 pulse(0 {supply} 100p 30p 30p 310p 680p)
xdrive1n clock_bar clock_source 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1p clock_bar clock_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2n clk clock_bar 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=0.15
+ ad=1.595 as=1.595 pd=12.08 ps=12.08
xdrive2p clk clock_bar vdrive vdrive sky130_fd_pr__pfet_01v8 w=12 l=0.15
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xmixer clk vload 0 divider_load
vprobe clk clk_in 0

* POWER-DOWN CONTROL
* off rises at t_off through 1 kohm; the control block moves t_off into the run for the
* power-down check and leaves it at 1 s otherwise.
voff off_source 0 pulse(0 {supply} 1 100p 100p 1 2)
roff off_source off 1k

* DEVICE UNDER TEST AND ITS LOAD
xdut clk_in fdiv off vdd vss vco_prescaler
xload fdiv vload vss fdiv_load
