.subckt vco_divheader off vdd_div vdd_sw ip in qp qn fdiv vss

* HEADER
* Opens the divider's and the prescaler's supply in power-down, where their leakage through
* every device standing off vdd_div reached 7.9 uA at ff_hot. L 0.5, because a 0.15 um pfet
* standing off the supply leaks 0.1 uA/um at ff_hot. 800 um drops about 10 mV at ss_cold.
* Its n-well is on its source, and off sits 3% over vss while the IP runs.
xheader vdd_sw off vdd_div vdd_div sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=80
+ ad=232 as=232 pd=818 ps=818

* DECOUPLING
* holds the switched rail while the divider draws its edge currents through the header
xcsw vdd_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF

* OUTPUT HOLD
* The divider's own drivers hold the outputs low from its supply, which the header opens, so
* with pd high they floated near 0.1 V at tt. These hold them on vss. One of each on the four
* quadrature outputs, so they stay alike.
xholdip ip off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdin in off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdqp qp off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdqn qn off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdfdiv fdiv off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vco_divheader
