SAKLO core negative conductance with its section off and on, on the bias blocks at the corner of a model run

.include $HEADER
.include $CELLS

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref_bench iref 0 50u
rref_bench iref 0 1meg
ven en 0 {vdd}
vb3 b3 0 0
vpd pd_drive 0 0
rpd pd_drive pd 1k
xpd pd off on spare_bank vdd 0 vco_pd
rspare_bank spare_bank 0 1g

* CORE ON ITS OWN TAIL AND FOOTER
* A 1 H choke shorts lp to ln at DC, as the coil does, so the core sets its own
* common mode. At the band frequencies only the core loads the probe.
xtail iref en b3 off on tail_out section_out pgate halt run vdd 0 vco_tail
vtail tail_out tail 0
vsection section_out tail_s 0
xcore lp ln tail foot tail_s foot_s 0 vco_core
xfoot foot foot_s en b3 0 vco_footer
xhold lp ln pgate vdd 0 vco_cmhold
lchoke lp ln 1

* PROBE
* 1 A into lp and out of ln, so v(lp) - v(ln) reads the differential impedance
iprobe ln lp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* SETTINGS
op
let supply = v(vdd)
set supply = "$&supply"
foreach bit3 0 1
  let level3 = $bit3 * $supply
  alter vb3 dc = $&level3
  op
  let tail_ma = (i(vtail) + i(vsection)) * 1e3
  echo "tail b3 $bit3 ma $&tail_ma"
  ac lin 25 1.9e9 3.1e9
  let f_hz = real(frequency)
  let gneg_ms = -real(1 / (v(lp) - v(ln))) * 1e3
  wrdata conductance_$bit3 f_hz gneg_ms
end
.endc
.end
