.subckt vco_varbias pgate vgate vwell vdd vss

* MIRROR LEG
* one finger of the tail unit, 12.5 uA from the filtered reference, so neither level follows vdd
xleg vwell pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* LEVELS
* vwell near 1.35 V keeps the n-well above most of the tuning range with little back bias, and
* vgate near 0.25 V puts the large-signal C-V knee near 1.1 V of vtune. A lower gate would
* centre the knee but put more than 1.98 V from vtune to the gate in the negative peak.
xrtop vwell vgate vss sky130_fd_pr__res_high_po w=0.35 l=95  ; 88k
xrbot vgate vss vss sky130_fd_pr__res_high_po w=0.35 l=21.5  ; 20k

.ends vco_varbias
