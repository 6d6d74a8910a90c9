.subckt vco_pd pd off on vdd_bank vdd vss

* PULL-UP
* An open pin powers the IP down. 540 um is about 540 kohm, so a pin driven low draws 3.3 uA at tt.
xrpull vdd pd vss sky130_fd_pr__res_high_po w=0.35 l=540

* CONTROL LEVELS
* In running mode on sits about 70 mV under vdd and off about 60 mV over vss, each set by a
* divider of about 1 Mohm that carries no current in power-down. With full-rail levels every
* device on these lines would see exactly vdd, and any ripple coupled onto them would pass the
* 1.98 V limit at ff. In power-down on is at vss and off at vdd.
xronsource vdd on_source vss sky130_fd_pr__res_high_po w=0.35 l=30
xronbleed on vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
xroffsource off_source vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xroffbleed vdd off vss sky130_fd_pr__res_high_po w=0.35 l=1000

* FIRST INVERTER
* The pull-up's well is on its own source, so no terminal of it sees vdd against a low pd.
* L 0.5 because it stands off vdd in power-down, where a 0.15 um pfet leaks 0.1 uA/um at ff_hot.
xonp on pd on_source on_source sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn on pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND INVERTER
* L 0.5 on the pfet, whose gate sits only 70 mV under its source in running mode
xoffp off on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn off on off_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* BANK SUPPLY
* Feeds the bank's mid-supply divider, 0.41 mA at code 15 at ss_cold, where 400 um drops 6 mV.
* L 0.2 keeps its leakage near 0.2 uA at ff_hot.
xbankhead vdd_bank off vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.2 nf=40
+ ad=116 as=116 pd=411.6 ps=411.6

.ends vco_pd
