.subckt vco_varbias pgate vgate vwell vdd vss

* MIRROR LEG
* one finger of the tail unit, 12.5 uA from the filtered reference, so neither level follows vdd
xleg divider pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* LEVELS
* The divider top near 1.35 V keeps the n-well above most of the tuning range with little back
* bias. vgate sits near 0.37 V because the top band swings up to 3.7 Vpp at 1.98 V and -40 C, and
* with the gate at 0.27 V its negative peak put 2.035 V from vtune (1.6 V) to the gate. A higher
* gate lifts the C-V knee further above 1.1 V of vtune and costs band overlap at ff, 1.98 V, -40 C.
xrtop divider vgate vss sky130_fd_pr__res_high_po w=0.35 l=84.2   ; 78k
xrbot vgate vss vss sky130_fd_pr__res_high_po w=0.35 l=32.3   ; 30k

* WELL FILTER
* The leg's channel noise across the divider moves the n-well, and through the varactor's body
* effect the frequency, by about -102 dBc/Hz at 1 MHz at the top band. The well draws no DC
* current, so 1 Mohm into 10.4 pF of MIM here (and the varactor block's 1.2 pF) filters it from
* 14 kHz, and the resistor's own noise above that falls with the square of the capacitance. The
* 12 us time constant settles well inside the 100 us power-up wait.
xrwell divider vwell vss sky130_fd_pr__res_high_po w=0.35 l=1080  ; 1.0M
xcwell1 vwell vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcwell2 vwell vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcwell3 vwell vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcwell4 vwell vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

.ends vco_varbias
