.subckt fdiv_load in vdd vss
* one sky130_fd_sc_hd__buf_1 input from the kit's own netlist (pins A VGND VNB VPB VPWR X)
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_1
cwire in vss 20f
.ends fdiv_load
