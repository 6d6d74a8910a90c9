.subckt vco_cmhold lp ln pgate vdd vss

* MIRROR LEG
* two fingers of the tail unit, about 25 uA
xleg hold pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
+ ad=4.64 as=4.64 pd=17.74 ps=17.74

* REPLICA
* core NMOS current density would give 1.3 um. 1.6 um puts hold near the core's tt operating
* point, because the narrow single finger has a higher threshold than the 5 um core fingers.
xreplica hold hold vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1
+ ad=0.464 as=0.464 pd=4.36 ps=4.36

* TANK TIES
* 1 Mohm per side loads the tank far less than the coil loss
xrp1 hold lp1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrp2 lp1 lp2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrp3 lp2 lp3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrp4 lp3 lp vss sky130_fd_pr__res_high_po w=0.35 l=250
xrn1 hold ln1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrn2 ln1 ln2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrn3 ln2 ln3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrn4 ln3 ln vss sky130_fd_pr__res_high_po w=0.35 l=250

.ends vco_cmhold
