* pair, extracted by Magic
.subckt pair lp ln tail vss
X0 tail lp ln tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X1 ln lp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=0 ps=0 w=10 l=0.35
X2 tail ln lp tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=10 l=0.35
X4 lp ln tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 lp lpm vss sky130_fd_pr__res_high_po_0p35 l=40
C0 lp ln 2.9e-14
C1 lp vss 5.2e-15
.ends
