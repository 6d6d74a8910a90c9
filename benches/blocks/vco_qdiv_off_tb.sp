vco_qdiv with the clocks stopped: supply current with off low and high, outputs held low by off

* CORNER
* For the fast hot case use section ff, supply=1.98 and .temp 105.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27

.include $ROOT/cells/vco_qdiv.spice
.include $ROOT/cells/vco_clkin.spice
.include $ROOT/benches/divider_load.spice

* SUPPLIES
vdiv vdd_div 0 {supply}
vload vdd_load 0 {supply}

* STOPPED CLOCKS
* In power-down the buffer holds ckp low and ckn high. off rises at 20 ns with a 100 ps edge.
vckp ckp_source 0 0
vckn ckn_source 0 {supply}
rckp ckp_source ckp 1k
rckn ckn_source ckn 1k
voff off_source 0 pulse(0 {supply} 20n 100p 100p 1 2)
roff off_source off 1k

xdiv ckp ckn ip in qp qn off vdd_div 0 vco_qdiv
xprescaler ip prescaler vdd_div 0 vco_clkin
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load

.control
set num_threads=1
save i(vdiv) v(ip) v(in) v(qp) v(qn)
tran 50p 40n 0 200p
rusage all
meas tran current_on avg i(vdiv) from=15n to=19n
meas tran current_off avg i(vdiv) from=35n to=39n
foreach output ip in qp qn
  meas tran high_$output max v($output) from=35n to=39n
end
let on_na = -current_on*1e9
let off_na = -current_off*1e9
let outputs_mv = max(max(high_ip, high_in), max(high_qp, high_qn))*1e3
echo "RESULT stopped_off_low_current_na $&on_na"
echo "RESULT stopped_off_high_current_na $&off_na"
echo "RESULT off_high_outputs_max_mv $&outputs_mv"
.endc
.end
