VCO core stack headroom at ss_cold, lvt and standard-threshold pairs

* CORNER
* ss FETs with high res and cap, 1.62 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.param supply=1.62
.temp -40

.include $ROOT/cells/vco_tail.spice
.include $ROOT/cells/vco_pd.spice
.include $ROOT/cells/vco_footer.spice
.include $ROOT/cells/vco_cmhold.spice
.include $ROOT/cells/vco_varbias.spice
.include $ROOT/cells/vco_core.spice
.include $ROOT/benches/coil.spice

* STANDARD-THRESHOLD CORE
* same sizes as vco_core with nfet_01v8 and pfet_01v8, the section's sources tied to tail and foot
.subckt vco_core_standard lp ln tail foot vss
xmp1 lp ln tail tail sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=12
+ ad=27.84 as=27.84 pd=23.4 ps=23.4
xmp2 ln lp tail tail sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=12
+ ad=27.84 as=27.84 pd=23.4 ps=23.4
xmn1 lp ln foot vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
+ ad=13.92 as=13.92 pd=15.4 ps=15.4
xmn2 ln lp foot vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
+ ad=13.92 as=13.92 pd=15.4 ps=15.4
xmp3 lp ln tail tail sky130_fd_pr__pfet_01v8 w=64 l=0.35 nf=8
+ ad=18.56 as=18.56 pd=20.9 ps=20.9
xmp4 ln lp tail tail sky130_fd_pr__pfet_01v8 w=64 l=0.35 nf=8
+ ad=18.56 as=18.56 pd=20.9 ps=20.9
xmn3 lp ln foot vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+ ad=9.28 as=9.28 pd=12.9 ps=12.9
xmn4 ln lp foot vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+ ad=9.28 as=9.28 pd=12.9 ps=12.9
.ends vco_core_standard

* SUPPLY
vsupply supply 0 {supply}
rsupply supply vdd 0.1
ven en_drive 0 {supply}
ren en_drive en 100
vpd pd_drive 0 0
rpd pd_drive pd 1k
xpd pd off on spare_bank vdd 0 vco_pd
rspare_bank spare_bank 0 1g

* LVT CORE ON THE BIAS BLOCKS
ibias1 iref1 0 50u
rbias1 iref1 0 1meg
xtail1 iref1 en 0 off on tail_out1 spare_s1 pgate1 halt1 run1 vdd 0 vco_tail
rspare_s1 spare_s1 0 1g
vtail1 tail_out1 tail1 0
xcore1 lp1 ln1 tail1 foot1 tail1 foot1 0 vco_core
xcoil1 lp1 ln1 0 coil
xfooter1 foot1 foot1_s en 0 0 vco_footer
rfoot1_s foot1_s 0 1g
xhold1 lp1 ln1 pgate1 vdd 0 vco_cmhold

* STANDARD CORE ON THE BIAS BLOCKS
ibias2 iref2 0 50u
rbias2 iref2 0 1meg
xtail2 iref2 en 0 off on tail_out2 spare_s2 pgate2 halt2 run2 vdd 0 vco_tail
rspare_s2 spare_s2 0 1g
vtail2 tail_out2 tail2 0
xcore2 lp2 ln2 tail2 foot2 0 vco_core_standard
xcoil2 lp2 ln2 0 coil
xfooter2 foot2 foot2_s en 0 0 vco_footer
rfoot2_s foot2_s 0 1g
xhold2 lp2 ln2 pgate2 vdd 0 vco_cmhold

* BOTH CORES ON AN IDEAL 2.5 MA
* The stack voltage each core needs at full current, against the 1.62 V supply.
itail3 vdd tail3 2.5m
xcore3 lp3 ln3 tail3 0 tail3 0 0 vco_core
xcoil3 lp3 ln3 0 coil
itail4 vdd tail4 2.5m
xcore4 lp4 ln4 tail4 0 0 vco_core_standard
xcoil4 lp4 ln4 0 coil

.control
set num_threads=1
op
let icore_lvt = i(vtail1)*1e3
let headroom_lvt = v(vdd) - v(tail1) + v(foot1)
let cm_lvt = (v(lp1) + v(ln1))/2
let icore_standard = i(vtail2)*1e3
let headroom_standard = v(vdd) - v(tail2) + v(foot2)
let cm_standard = (v(lp2) + v(ln2))/2
let stack_lvt = v(tail3)
let stack_standard = v(tail4)
let spare_lvt = v(vdd) - v(tail3)
let spare_standard = v(vdd) - v(tail4)
echo "RESULT lvt_vtail_v $&v(tail1)"
let foot_lvt = v(foot1)*1e3
echo "RESULT lvt_foot_mv $&foot_lvt"
echo "RESULT lvt_icore_ma $&icore_lvt"
echo "RESULT lvt_headroom_v $&headroom_lvt"
echo "RESULT lvt_cm_v $&cm_lvt"
echo "RESULT standard_vtail_v $&v(tail2)"
let foot_standard = v(foot2)*1e3
echo "RESULT standard_foot_mv $&foot_standard"
echo "RESULT standard_icore_ma $&icore_standard"
echo "RESULT standard_headroom_v $&headroom_standard"
echo "RESULT standard_cm_v $&cm_standard"
echo "RESULT lvt_stack_2m5_v $&stack_lvt"
echo "RESULT lvt_spare_2m5_v $&spare_lvt"
echo "RESULT standard_stack_2m5_v $&stack_standard"
echo "RESULT standard_spare_2m5_v $&spare_standard"
.endc
.end
