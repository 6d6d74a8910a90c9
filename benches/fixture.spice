.include sources.spice
.include divider_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include fdiv_load.spice

* DEVICE UNDER TEST
xdut vdd vdd_div 0 iref en pd vtune b3 b2 b1 b0 lp ln ip in qp qn fdiv saklo_vco

* LOADS
* Each quadrature output drives a mixer's LO driver, and fdiv one logic input.
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load
xloadfdiv fdiv vdd_load 0 fdiv_load
