.subckt vco_tail iref en b3 off on tail tail_s pgate header_gate run vdd vss

* REFERENCE
* 32/0.5 in four 8 um fingers is the mirror unit, about 0.11 V overdrive at 50 uA at every corner
xref reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4
+ ad=9.28 as=9.28 pd=18.9 ps=18.9

* REFERENCE SWITCH
* Opens the diode and the filter from iref in power-down, because the bench may keep sinking
* its 50 uA there. The pin sits at 0.4 to 1.0 V over the corners, so both halves are needed, and
* this size drops 8 to 27 mV, which moves the reference by at most 0.05% through the bench's
* 1 Mohm.
xrefn reference on iref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.9 as=2.9 pd=10.58 ps=10.58
xrefp reference off iref vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=4
+ ad=5.8 as=5.8 pd=21.16 ps=21.16

* REFERENCE CLAMP
* Holds iref 11 to 15 mV under vss against the bench's 50 uA in power-down. L 0.5 keeps its
* leakage off the reference in running mode, where its gate sits about 60 mV over vss.
xclamp iref off vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=2.32 as=2.32 pd=8.58 ps=8.58

* NOISE FILTER
* 518 kohm against 20.8 pF of MIM plus about 5 pF of tail gate puts the corner near 12 kHz.
* Above the corner the filter resistor's own noise sets the tail current's noise, and it falls
* as 1/(R C^2); at 259 kohm and 10.4 pF it pushed the top band to -123 dBc/Hz at 1 MHz. The caps
* return to vdd, so supply steps move gate and source of the tail together.
xrfilt1 reference filter1 vss sky130_fd_pr__res_high_po w=0.35 l=172
xrfilt2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=172
xrfilt3 filter2 pgate vss sky130_fd_pr__res_high_po w=0.35 l=172
xcfilt1 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfilt2 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfilt3 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfilt4 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfilt5 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfilt6 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfilt7 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfilt8 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* FILTER PULL-UP
* Holds pgate at vdd in power-down, so the tail, the CM hold and the varactor bias legs are off.
* Long and narrow, because its leakage in running mode lands on pgate through the filter.
xpgateup pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL
* 64 units of the reference, twelve lines of five and one of four, for 3.0 mA at tt where
* the tail sees much less drain voltage than the reference. 3.0 mA keeps 1.4 Vpp of swing at
* code 15 with the coil hot and the bank at its lossiest (ff, 1.62 V, 105 C, passives high).
* The low overdrive keeps the current in triode at ss_cold, where the lvt core leaves about
* 0.1 V for header, tail and footer. The kit model bins stop near 1000 um of total width,
* hence the split.
xtail1 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail2 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail3 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail4 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail5 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail6 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail7 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail8 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail9 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail10 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail11 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail12 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20
+ ad=46.4 as=46.4 pd=28.18 ps=28.18
xtail13 mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16
+ ad=37.12 as=37.12 pd=25.86 ps=25.86

* TOP-BAND GROUP
* 12 more units for codes 0 to 7, 3.55 mA at tt. The top bands carry only the fixed pair and
* their phase noise still falls with current, while the bottom bands keep 3.0 mA and stay
* inside the power budget. The switch's well is on the group node, so with its gate on b3_low
* it never sees the full supply.
xtailtop1 group_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=24
+ ad=55.68 as=55.68 pd=30.5 ps=30.5
xtailtop2 group_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=24
+ ad=55.68 as=55.68 pd=30.5 ps=30.5
xswitchtop mirror b3_low group_top group_top sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24
+ ad=69.6 as=69.6 pd=31.6 ps=31.6

* HEADER
* L 0.2 because shorter headers leak 0.1 to 11 nA/um at ff_hot, and that current lifts
* the held tank common mode through the 1 Mohm ties. 1200 um drops about 10 mV at ss_cold.
* Turning the header on pulls the tail drains down, and their Cgd kicks pgate 20 to 30 mV
* low, so the current starts up to 30% high and settles with the filter time constant.
* The n-well sits on the source, because with it on vdd the gate's ripple below vss put more
* than 1.98 V from gate to well at ff.
xheader1 tail header_gate mirror mirror sky130_fd_pr__pfet_01v8 w=600 l=0.2 nf=60
+ ad=174 as=174 pd=55.38 ps=55.38
xheader2 tail header_gate mirror mirror sky130_fd_pr__pfet_01v8 w=600 l=0.2 nf=60
+ ad=174 as=174 pd=55.38 ps=55.38

* ENABLE INVERTER
* The running core ripples the tail by about 80 mVpp, and the header's gate capacitance carries
* it onto header_gate. A strong pull-down and 2 pF of MIM keep that ripple near 25 mV. The
* pull-down returns to a rail about 60 mV above vss and its input sits 3% under en, so
* header_gate never dips below vss and no junction or oxide of the inverter sees more than vdd.
xrenable en en_low vss sky130_fd_pr__res_high_po w=0.35 l=4
xrenpull1 en_low en_pull vss sky130_fd_pr__res_high_po w=0.35 l=75
xrenpull2 en_pull vss vss sky130_fd_pr__res_high_po w=0.35 l=75
xinvp header_gate en_low vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74
xinvn header_gate en_low gate_low vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=4.64 as=4.64 pd=18.32 ps=18.32
xcgate header_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF

* SECTION SWITCH
* Joins the core's switched section to the tail for codes 8 to 15. 400 um drops about 10 mV
* at 1.2 mA at ss_cold. Its n-well is on the tail, for the same reason as the header's.
xsection tail section_gate tail_s tail sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40
+ ad=116 as=116 pd=45.8 ps=45.8

* SECTION INVERTER
* b3 reaches the inverter 3% low, through the same divider as en, and 2 pF holds the switch
* gate against the tail ripple. The inverter runs between the two rails below, with its pull-up
* in a well of its own on gate_high.
xrbit b3 b3_low vss sky130_fd_pr__res_high_po w=0.35 l=4
xrbitpull1 b3_low b3_pull vss sky130_fd_pr__res_high_po w=0.35 l=75
xrbitpull2 b3_pull vss vss sky130_fd_pr__res_high_po w=0.35 l=75
xsinvp section_gate b3_low gate_high gate_high sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74
xsinvn section_gate b3_low gate_low vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=4.64 as=4.64 pd=18.32 ps=18.32
xcsection section_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF

* RUN
* The complement of header_gate for the buffer's halt switch, high while en is high, on the same
* rails as the section inverter, so neither level sits on a supply.
xrunp run header_gate gate_high gate_high sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunn run header_gate gate_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* INVERTER RAILS
* About 55 uA through a divider puts gate_low 60 mV above vss and gate_high 60 mV under vdd. The
* switch gates ripple with the tail by up to 25 mV, and on a full rail that ripple took the
* inverters' junctions past 1.98 V at ff. Each 4 pF takes a switch gate's charge when it moves.
* The header opens the divider in power-down.
xrailhead rail_top off vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 nf=8
+ ad=23.2 as=23.2 pd=84.64 ps=84.64                        ; about 3 mV
xrrail0 rail_top gate_high vss sky130_fd_pr__res_high_po w=1 l=2.4
xrrail1 gate_high rail_mid vss sky130_fd_pr__res_high_po w=1 l=47
xrrail2 rail_mid gate_low vss sky130_fd_pr__res_high_po w=1 l=47
xrrail3 gate_low vss vss sky130_fd_pr__res_high_po w=1 l=2.4
xchigh gate_high vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45   ; 4 pF
xclow gate_low vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45    ; 4 pF

.ends vco_tail
