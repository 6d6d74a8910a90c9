vco_varactor block testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/vco_varactor.spice
.param supply=1.8
.temp 27

vdd vdd 0 {supply}
vtune tunesrc 0 0.2
rtune tunesrc vtune 1k

* TANK DRIVE
* 0.85 V common mode, small-signal antiphase for AC and 0.75 V peak per side for the transient
vlp lpsrc 0 dc 0.85 ac 0.5 sin(0.85 0.75 2.4e9)
vln lnsrc 0 dc 0.85 ac 0.5 180 sin(0.85 -0.75 2.4e9)
rlp lpsrc lp 1
rln lnsrc ln 1

xdut lp ln vtune vdd 0 vco_varactor

.control
set num_threads=1
let omega = 2*pi*2.4e9

* SMALL-SIGNAL CAPACITANCE
op
let vbias = v(xdut.vbias)
echo "gate bias $&vbias V"
foreach tune 0.2 0.9 1.6
  alter vtune dc = $tune
  ac lin 1 2.4e9 2.4e9
  let ydiff = -i(vlp)/(v(lp)-v(ln))
  let cdiff = imag(ydiff)/omega*1e15
  let qbranch = imag(ydiff)/real(ydiff)
  echo "vtune $tune  Cdiff $&cdiff fF  Q branch $&qbranch"
  destroy ac1
end

* LARGE SIGNAL AND OXIDE CHECK
* The first pass is at nominal supply and temperature, the second at 1.98 V and 105 C for the
* oxide limit. The gate mean is set by charge sharing at the start of the transient, and it
* stays within 20 mV of the bias because the coupling capacitor is large.
foreach stress 0 1
  if $stress = 1
    alter vdd dc = 1.98
    option temp=105
  end
  foreach tune 0.2 1.6
    alter vtune dc = $tune
    tran 2p 5n 0 2p
    linearize
    let omega = 2*pi*2.4e9
    let supplynow = v(vdd)[0]
    let tstart = 5n - 4/2.4e9
    meas tran gatemax max v(xdut.gp) from=$&tstart to=5n
    meas tran gatemin min v(xdut.gp) from=$&tstart to=5n
    meas tran gatemean avg v(xdut.gp) from=$&tstart to=5n
    meas tran tunemax max v(vtune) from=$&tstart to=5n
    meas tran tunemin min v(vtune) from=$&tstart to=5n
    let quadrature = -i(vlp)*cos(omega*time)
    meas tran charge integ quadrature from=$&tstart to=5n
    let ceff = charge*2.4e9/4/(0.75*omega)*1e15
    let gatewell = supplynow - gatemin
    let tunegate = tunemax - gatemin
    let gatetune = gatemax - tunemin
    let ripple = tunemax - tunemin
    echo "vdd $&supplynow vtune $tune  large-signal Cdiff $&ceff fF  gate $&gatemin to $&gatemax V, mean $&gatemean V"
    echo "vdd $&supplynow vtune $tune  worst oxide: well-gate $&gatewell V  tune-gate $&tunegate V  gate-tune $&gatetune V  tune ripple $&ripple V"
    destroy all
  end
end
.endc
.end
