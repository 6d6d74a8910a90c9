VCO core negative conductance at 2.4 GHz against the loss of the 3.0 nH, Q 10 tank

* BIAS
* A 1 H choke shorts lp to ln at DC, as the coil does, so the core sets its own
* common mode. At 2.4 GHz the choke is open and only the core loads the probe.
vsupply vdd 0 {vdd}
itail vdd tail 3.0m
vfoot foot 0 0
lchoke lp ln 1

* CORE
xcore lp ln tail foot 0 vco_core

* PROBE
* 1 A into lp and out of ln, so v(lp) - v(ln) reads the differential impedance
iprobe ln lp dc 0 ac 1

.control
set num_threads=1
op
let core_current = i(vfoot) * 1e3
echo "tail_v = $&v(tail)"
echo "cm_v = $&v(lp)"
echo "core_ma = $&core_current"

ac lin 1 2.4e9 2.4e9
let ydiff = 1 / (v(lp) - v(ln))
let rp = 10 * 2 * pi * 2.4e9 * 3.0e-9
let gdiff = -real(ydiff) * 1e3
let ratio = -real(ydiff) * rp
echo "gdiff_ms = $&gdiff"
echo "gm_ratio = $&ratio"
.endc
.end
