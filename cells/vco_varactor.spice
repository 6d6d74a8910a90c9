.subckt vco_varactor lp ln vtune vdd vss

* GATE BIAS
* Gate bias is 0.39 of vdd (0.70 V at 1.8 V). The gate swings about 0.72 V at full tank swing, so
* at 1.98 V a lower bias would put more than 1.98 V from gate to n-well in the negative peak.
xrtop vdd vbias vss sky130_fd_pr__res_high_po w=0.35 l=136  ; 127k, about 9 uA in the divider
xrbot vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=87   ; 82k
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20       ; 0.85 pF, 4 MHz with the divider

* TUNE DECOUPLING
* Both varactors dump their channel charge into vtune at twice the tank frequency, and these
* currents add. Without this capacitor vtune ripples 0.27 Vpp behind a 1 kohm source, with it 0.08 Vpp.
xctune vtune vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44         ; 3.9 pF, 8 ohm at 4.8 GHz

* POSITIVE SIDE
* The gate resistor is split so that the long segment's substrate capacitance hangs behind
* 190 kohm and not on the gate node. Total 5.1 Mohm gives a gate recovery time of about 30 us.
xcp lp gp sky130_fd_pr__cap_mim_m3_1 w=51 l=51               ; 5.2 pF, 5x the varactor maximum
xrgp1 gp gpm vss sky130_fd_pr__res_high_po w=0.35 l=200      ; 190k
xrgp2 gpm vbias vss sky130_fd_pr__res_high_po w=0.35 l=5280  ; 4.9M
xvp vtune gp vtune vdd sky130_fd_pr__pfet_01v8 w=260 l=0.5 nf=52
+ ad=75.4 as=75.4 pd=40.7 ps=40.7                          ; L 0.5 for the best Cmax/Cmin, 5 um fingers

* NEGATIVE SIDE
xcn ln gn sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xrgn1 gn gnm vss sky130_fd_pr__res_high_po w=0.35 l=200
xrgn2 gnm vbias vss sky130_fd_pr__res_high_po w=0.35 l=5280
xvn vtune gn vtune vdd sky130_fd_pr__pfet_01v8 w=260 l=0.5 nf=52
+ ad=75.4 as=75.4 pd=40.7 ps=40.7

.ends vco_varactor
