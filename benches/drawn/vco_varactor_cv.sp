vco_varactor large-signal differential capacitance at 2.4 GHz, vtune 0.2 and 1.6 V
.param cm=0.85

* BIAS
* Ideal gate and well levels, vtune behind 1 kohm
vgate vgate 0 0.25
vwell vwell 0 1.35
vtunesrc tunesrc 0 0.2
rtune tunesrc vtune 1k

* TANK DRIVE
vlp lpsrc 0 dc {cm} sin({cm} 0.45 2.4e9)
vln lnsrc 0 dc {cm} sin({cm} -0.45 2.4e9)
rlp lpsrc lp 1
rln lnsrc ln 1

xdut lp ln vtune vgate vwell 0 vco_varactor

.control
set num_threads=1
let omega = 2*pi*2.4e9

* QUADRATURE CURRENT
* Cdiff is the current in phase with cos over the last four of twelve periods.
foreach tune 0.2 1.6
  alter vtunesrc dc = $tune
  tran 2p 5n 0 2p
  linearize
  let tstart = 5n - 4/2.4e9
  let quadrature = -i(vlp)*cos(omega*time)
  meas tran charge integ quadrature from=$&tstart to=5n
  let cdiff = charge*2.4e9/4/(0.45*omega)*1e15
  if $tune = 0.2
    set cmin = $&cdiff
  else
    set cmax = $&cdiff
  end
  destroy all
end
let cmin = $cmin
let cmax = $cmax
let range = cmax - cmin
let ratio = cmax/cmin
echo "cdiff_low_ff = $&cmin"
echo "cdiff_high_ff = $&cmax"
echo "range_ff = $&range"
echo "ratio = $&ratio"
.endc
.end
