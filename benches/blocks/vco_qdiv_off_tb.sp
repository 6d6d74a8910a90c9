vco_qdiv and vco_prescaler with the clocks stopped: supply current with off low and high, outputs held low by off

* The control block writes one deck per corner (tt and ff_hot) around the circuit below and
* loads it, so one run covers both.

.control
set num_threads=1

* CORNERS
set corner_names = ( tt ff_hot )
set processes = ( tt ff )
set supplies = ( 1.8 1.98 )
set temperatures = ( 27 105 )
set passives = ( nom low )

set failures = 0
set c = 1
while $c le 2
  set corner_name = $corner_names[$c]
  set supply = $supplies[$c]

  * CORNER DECK
  * In power-down the buffer holds ckp low and ckn high. off rises at 40 ns with a 100 ps edge.
  echo "vco_qdiv stopped clocks, $corner_name" > corner.cir
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $processes[$c]" >> corner.cir
  echo ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_$passives[$c].spice" >> corner.cir
  echo ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_$passives[$c].spice" >> corner.cir
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >> corner.cir
  echo ".include $ROOT/cells/vco_qdiv.spice" >> corner.cir
  echo ".include $ROOT/cells/vco_clkin.spice" >> corner.cir
  echo ".include $ROOT/cells/vco_prescaler.spice" >> corner.cir
  echo ".include $ROOT/benches/divider_load.spice" >> corner.cir
  echo ".include $ROOT/benches/fdiv_load.spice" >> corner.cir
  echo ".temp $temperatures[$c]" >> corner.cir
  echo "vdiv vdd_div 0 $supply" >> corner.cir
  echo "vload vdd_load 0 $supply" >> corner.cir
  echo "vckp ckp_source 0 0" >> corner.cir
  echo "vckn ckn_source 0 $supply" >> corner.cir
  echo "rckp ckp_source ckp 1k" >> corner.cir
  echo "rckn ckn_source ckn 1k" >> corner.cir
  echo "voff off_source 0 pulse(0 $supply 40n 100p 100p 1 2)" >> corner.cir
  echo "roff off_source off 1k" >> corner.cir
  echo "xdiv ckp ckn ip in qp qn off vdd_div 0 vco_qdiv" >> corner.cir
  echo "xprescaler ip fdiv off vdd_div 0 vco_prescaler" >> corner.cir
  echo "xloadip ip vdd_load 0 divider_load" >> corner.cir
  echo "xloadin in vdd_load 0 divider_load" >> corner.cir
  echo "xloadqp qp vdd_load 0 divider_load" >> corner.cir
  echo "xloadqn qn vdd_load 0 divider_load" >> corner.cir
  echo "xloadfdiv fdiv vdd_load 0 fdiv_load" >> corner.cir
  echo ".end" >> corner.cir
  source corner.cir

  * STOPPED CLOCKS
  * The rails and latch nodes settle on leakage for tens of ns, so each current is the mean of
  * the last 10 ns before off rises and before the run ends.
  save i(vdiv) v(ip) v(in) v(qp) v(qn) v(fdiv)
  tran 100p 80n 0 400p
  rusage accept
  meas tran current_on avg i(vdiv) from=30n to=40n
  meas tran current_off avg i(vdiv) from=70n to=80n
  foreach output ip in qp qn fdiv
    meas tran high_$output max v($output) from=70n to=80n
  end
  let on_na = -current_on*1e9
  let off_na = -current_off*1e9
  let outputs_mv = max(max(max(high_ip, high_in), max(high_qp, high_qn)), high_fdiv)*1e3
  echo "RESULT $corner_name stopped_off_low_current_na $&on_na"
  echo "RESULT $corner_name stopped_off_high_current_na $&off_na"
  echo "RESULT $corner_name off_high_outputs_max_mv $&outputs_mv"
  let held = outputs_mv lt 100*$supply
  if held eq 0
    echo "FAIL $corner_name: an output is not held low with off high"
    let next = $failures + 1
    set failures = "$&next"
  end
  reset
  destroy all
  remcirc
  let next = $c + 1
  set c = "$&next"
end

if $failures gt 0
  echo "FAIL: $failures checks failed"
  quit 1
end
.endc
.end
