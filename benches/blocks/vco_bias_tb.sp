VCO tail, footer and common-mode hold around the core, DC and filter corner

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27

.include $ROOT/cells/vco_tail.spice
.include $ROOT/cells/vco_pd.spice
.include $ROOT/cells/vco_footer.spice
.include $ROOT/cells/vco_cmhold.spice
.include $ROOT/cells/vco_varbias.spice
.include $ROOT/cells/vco_core.spice
.include $ROOT/benches/coil.spice

* SUPPLY AND CONTROLS
vsupply supply 0 {supply}
rsupply supply vdd 0.1
ibias iref 0 dc 50u ac 1u
rbias iref 0 1meg
ven en_drive 0 {supply}
ren en_drive en 100
vpd pd_drive 0 0
rpd pd_drive pd 1k
xpd pd off on spare_bank vdd 0 vco_pd
rspare_bank spare_bank 0 1g

* BLOCKS
* The core's section is tied straight to tail and foot, so the bench reads the whole core at
* full current without the section switches; the footer bench reads the section switch drop.
xtail iref en 0 off on tail_out spare_s pgate halt run vdd 0 vco_tail
rspare_s spare_s 0 1g
vtail tail_out tail 0
xcore lp ln tail foot tail foot 0 vco_core
xcoil lp ln 0 coil
xfooter foot foot_s en 0 0 vco_footer
rfoot_s foot_s 0 1g
xhold lp ln pgate vdd 0 vco_cmhold

* FOOTER AT FULL CURRENT
* A spare footer carries exactly 2.5 mA from ground, so the drop is checked even where
* the triode tail delivers less. It shares en but not the supply.
xfootcheck footcheck footcheck_s en 0 0 vco_footer
rfootcheck_s footcheck_s 0 1g
ifootcheck 0 footcheck 2.5m

.control
set num_threads=1

* enabled
op
let itail = i(vtail)*1e3
let drop_tail = (v(vdd) - v(xtail.mirror))*1e3
let drop_header = (v(xtail.mirror) - v(tail))*1e3
let drop_footer = v(foot)*1e3
let drop_footer_full = v(footcheck)*1e3
let headroom = v(vdd) - v(tail) + v(foot)
let cm_on = (v(lp) + v(ln))/2
let isupply_on = -i(vsupply)*1e3
let vhold_on = v(xhold.hold)
echo "RESULT itail_ma $&itail"
echo "RESULT drop_tail_mv $&drop_tail"
echo "RESULT drop_header_mv $&drop_header"
echo "RESULT drop_footer_mv $&drop_footer"
echo "RESULT drop_footer_2m5_mv $&drop_footer_full"
echo "RESULT headroom_v $&headroom"
echo "RESULT vtail_v $&v(tail)"
echo "RESULT cm_on_v $&cm_on"
echo "RESULT hold_on_v $&vhold_on"
echo "RESULT isupply_on_ma $&isupply_on"

* disabled
let supply_on = v(supply)
set supply_on = $&supply_on
alter ven dc=0
op
let cm_off = (v(lp) + v(ln))/2
let isupply_off = -i(vsupply)*1e6
let itail_off = i(vtail)*1e9
echo "RESULT cm_off_v $&cm_off"
echo "RESULT isupply_off_ua $&isupply_off"
echo "RESULT itail_off_na $&itail_off"

* en left open, driver high behind it
alter ven dc=$supply_on
alter ren 1e12
op
let itail_open = i(vtail)*1e9
echo "RESULT en_open_v $&v(en)"
echo "RESULT itail_open_na $&itail_open"
alter ren 100

* filter corner
* Measured enabled, because the tail gate capacitance is part of the filter.
* A failed meas keeps the old value, so the zero below marks a miss.
ac dec 50 100 10meg
let filter_db = db(v(pgate)/v(xtail.reference))
let filter_corner = 0
meas ac filter_corner when filter_db=-3.0103 fall=1
let filter_khz = filter_corner/1e3
echo "RESULT filter_corner_khz $&filter_khz"
.endc
.end
