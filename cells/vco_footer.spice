.subckt vco_footer foot foot_s en b3 vss

* SWITCH
* 320/0.15 keeps the drop under 10 mV at 3 mA, also with its gate at 1.57 V (en at 1.62 V)
xfooter foot gate vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32
+ ad=92.8 as=92.8 pd=39.14 ps=39.14

* GATE LEVEL
* The gate sits 3% under en, through this resistor over the pull-down. With the gate on en at ff
* (1.98 V) the foot's ripple below vss took the switch past the device limit.
xrseries en gate vss sky130_fd_pr__res_high_po w=0.35 l=4

* PULL-DOWN
* 150 kohm holds an open en low, so the core stays off. It also sets the gate's time constant,
* about 3 ns at ss_cold, against 12 uA from en at 1.8 V.
xrpull1 gate pull vss sky130_fd_pr__res_high_po w=0.35 l=75
xrpull2 pull vss vss sky130_fd_pr__res_high_po w=0.35 l=75

* SECTION SWITCH
* Joins the core's switched section to the foot for codes 8 to 15, about 5 mV at 1.2 mA at
* ss_cold. It returns through the footer, so en low opens the section as well. Its gate sits 3%
* under b3, as the footer's sits under en.
xsection foot_s section_gate foot vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16
+ ad=46.4 as=46.4 pd=29.86 ps=29.86
xrbit b3 section_gate vss sky130_fd_pr__res_high_po w=0.35 l=4
xrbitpull1 section_gate bit_pull vss sky130_fd_pr__res_high_po w=0.35 l=75
xrbitpull2 bit_pull vss vss sky130_fd_pr__res_high_po w=0.35 l=75

.ends vco_footer
