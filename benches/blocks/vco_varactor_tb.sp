vco_varactor block testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/vco_varactor.spice
.include $ROOT/cells/vco_varbias.spice
.param supply=1.8
.temp 27

vdd vdd 0 {supply}
vtune tunesrc 0 0.2
rtune tunesrc vtune 1k

* BIAS
* A diode-connected copy of the tail unit at 12.5 uA stands in for the tail's pgate.
ipgate pgate 0 12.5u
xdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias pgate vgate vwell vdd 0 vco_varbias

* TANK DRIVE
vlp lpsrc 0 dc 0.85 sin(0.85 0.45 2.4e9)
vln lnsrc 0 dc 0.85 sin(0.85 -0.45 2.4e9)
rlp lpsrc lp 1
rln lnsrc ln 1

xdut lp ln vtune vgate vwell 0 vco_varactor

.control
set num_threads=1
option noinit
set supplies = ( 1.8 1.62 1.62 1.98 1.98 )
set temps = ( 27 -40 105 -40 105 )
set worstwellgate = 0
set worsttunegate = 0
set worstgatetune = 0

* LARGE-SIGNAL CAPACITANCE AND OXIDE CHECK
* Cdiff is the quadrature current over the last four periods. The gate mean is set by charge
* sharing at the start of the transient and stays within 20 mV of vgate, because the coupling
* capacitor is five times the varactor.
foreach point 1 2 3 4 5
  set supplynow = $supplies[$point]
  set tempnow = $temps[$point]
  alter vdd dc = $supplynow
  option temp = $tempnow
  foreach peak 0.45 0.65
    alter @vlp[sin] = [ 0.85 $peak 2.4e9 ]
    alter @vln[sin] = [ 0.85 -$peak 2.4e9 ]
    foreach tune 0.2 0.9 1.6
      alter vtune dc = $tune
      tran 2p 5n 0 2p
      linearize
      let omega = 2*pi*2.4e9
      let tstart = 5n - 4/2.4e9
      meas tran gatemax max v(xdut.gp) from=$&tstart to=5n
      meas tran gatemin min v(xdut.gp) from=$&tstart to=5n
      meas tran gatemean avg v(xdut.gp) from=$&tstart to=5n
      meas tran tunemax max v(vtune) from=$&tstart to=5n
      meas tran tunemin min v(vtune) from=$&tstart to=5n
      meas tran wellmax max v(vwell) from=$&tstart to=5n
      meas tran biasgate avg v(vgate) from=$&tstart to=5n
      let quadrature = -i(vlp)*cos(omega*time)
      meas tran charge integ quadrature from=$&tstart to=5n
      let cdiff = charge*2.4e9/4/($peak*omega)*1e15
      let wellgate = wellmax - gatemin
      let tunegate = tunemax - gatemin
      let gatetune = gatemax - tunemin
      echo "vdd $supplynow temp $tempnow peak $peak vtune $tune  Cdiff $&cdiff fF  vgate $&biasgate vwell $&wellmax  gate $&gatemin to $&gatemax, mean $&gatemean"
      echo "vdd $supplynow temp $tempnow peak $peak vtune $tune  oxide well-gate $&wellgate tune-gate $&tunegate gate-tune $&gatetune"
      if $tune = 0.2
        set cmin = $&cdiff
      end
      if $tune = 1.6
        set cmax = $&cdiff
      end
      if wellgate > $worstwellgate
        set worstwellgate = $&wellgate
      end
      if tunegate > $worsttunegate
        set worsttunegate = $&tunegate
      end
      if gatetune > $worstgatetune
        set worstgatetune = $&gatetune
      end
      destroy all
    end
    let range = $cmax - $cmin
    echo "vdd $supplynow temp $tempnow peak $peak  Cdiff range $&range fF from vtune 0.2 to 1.6 V"
  end
end
echo "worst oxide over the grid: well-gate $worstwellgate V  tune-gate $worsttunegate V  gate-tune $worstgatetune V"
.endc
.end
