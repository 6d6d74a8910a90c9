VCO core negative conductance at 2.4 GHz against the loss of the 3.0 nH, Q 10 tank

* BIAS
* A 1 H choke shorts lp to ln at DC, as the coil does, so the core sets its own
* common mode. At 2.4 GHz the choke is open and only the core loads the probe.
vsupply vdd 0 {vdd}
itail vdd tail 3.0m
vfoot foot 0 0
lchoke lp ln 1

* WHOLE CORE
* The section switches are closed, as for the bottom bands
xcore lp ln tail foot tail foot 0 vco_core

* FIXED PAIR
* A second core on its own 3.0 mA with the section switches open. The 1 Gohm ties keep
* tail_s and foot_s from floating at DC.
itail_fixed vdd tail_fixed 3.0m
vfoot_fixed foot_fixed 0 0
lchoke_fixed lp_fixed ln_fixed 1
rtail_s tail_s tail_fixed 1g
rfoot_s foot_s foot_fixed 1g
xfixed lp_fixed ln_fixed tail_fixed foot_fixed tail_s foot_s 0 vco_core

* PROBES
* 1 A into lp and out of ln, so v(lp) - v(ln) reads the differential impedance
iprobe ln lp dc 0 ac 1
iprobe_fixed ln_fixed lp_fixed dc 0 ac 1

.control
set num_threads=1
op
let core_current = i(vfoot) * 1e3
let fixed_current = i(vfoot_fixed) * 1e3
echo "tail_v = $&v(tail)"
echo "cm_v = $&v(lp)"
echo "core_ma = $&core_current"
echo "tail_fixed_v = $&v(tail_fixed)"
echo "cm_fixed_v = $&v(lp_fixed)"
echo "core_fixed_ma = $&fixed_current"

ac lin 1 2.4e9 2.4e9
let rp = 10 * 2 * pi * 2.4e9 * 3.0e-9
let ydiff = 1 / (v(lp) - v(ln))
let gdiff = -real(ydiff) * 1e3
let ratio = -real(ydiff) * rp
let ydiff_fixed = 1 / (v(lp_fixed) - v(ln_fixed))
let gdiff_fixed = -real(ydiff_fixed) * 1e3
let ratio_fixed = -real(ydiff_fixed) * rp
echo "gdiff_ms = $&gdiff"
echo "gm_ratio = $&ratio"
echo "gdiff_fixed_ms = $&gdiff_fixed"
echo "gm_ratio_fixed = $&ratio_fixed"
.endc
.end
