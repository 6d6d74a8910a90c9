.subckt vco_varactor lp ln vtune vgate vwell vss

* BIAS DECOUPLING
* The gates' swing reaches the n-well through the depletion capacitance, so vwell needs a
* low impedance at the tank frequency as well as at DC.
xcgate vgate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20       ; 0.85 pF
xcwell vwell vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24       ; 1.2 pF

* TUNE DECOUPLING
* Both varactors dump their channel charge into vtune at twice the tank frequency, and these
* currents add. Without this capacitor vtune ripples 0.27 Vpp behind a 1 kohm source.
xctune vtune vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44         ; 3.9 pF, 8 ohm at 4.8 GHz

* POSITIVE SIDE
* The gate resistor is split so that the long segment's substrate capacitance hangs behind
* 190 kohm and not on the gate node. Total 5.1 Mohm gives a gate recovery time of about 30 us.
xcp lp gp sky130_fd_pr__cap_mim_m3_1 w=40 l=40               ; 3.2 pF, 5x the varactor maximum
xrgp1 gp gpm vss sky130_fd_pr__res_high_po w=0.35 l=200      ; 190k
xrgp2 gpm vgate vss sky130_fd_pr__res_high_po w=0.35 l=5280  ; 4.9M
xvp vtune gp vtune vwell sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40
+ ad=58 as=58 pd=31.3 ps=31.3                              ; L 0.5 for the best Cmax/Cmin, 5 um fingers

* NEGATIVE SIDE
xcn ln gn sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrgn1 gn gnm vss sky130_fd_pr__res_high_po w=0.35 l=200
xrgn2 gnm vgate vss sky130_fd_pr__res_high_po w=0.35 l=5280
xvn vtune gn vtune vwell sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40
+ ad=58 as=58 pd=31.3 ps=31.3

.ends vco_varactor
