.subckt vco_buffer lp ln outp outn off on halt run vdd vss

* POSITIVE SIDE
* The coupling capacitor is only about twice the first-stage gate capacitance, so the tank sees
* under 10 fF and the gate still gets 0.75 of the tank swing.
xcp lp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4                ; 34 fF
xrfp inp feedp vss sky130_fd_pr__res_high_po w=0.35 l=60     ; 57k self-bias, 1 fF at each end
xn1p midp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2
+ ad=0.58 as=0.58 pd=3.74 ps=3.74                          ; lvt for gain at ss_cold
xp1p midp inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xn2p outp midp vlowp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74                          ; 2x the divider input
xp2p outp midp voutp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74

* NEGATIVE SIDE
xcn ln inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrfn inn feedn vss sky130_fd_pr__res_high_po w=0.35 l=60
xn1n midn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2
+ ad=0.58 as=0.58 pd=3.74 ps=3.74
xp1n midn inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xn2n outn midn vlown vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xp2n outn midn voutn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74

* POWER-DOWN
* The self-bias switches sit at the resistors' mid ends, so the inputs see none of their
* capacitance. In power-down inp is pulled to vss and inn to vdd, so outp is held low and outn
* high with no current in the resistors. Each input carries one nfet and one pfet drain of the
* same size, the unused one a dummy, so both sides keep the same capacitance. The pfets at the
* inputs are 0.5 um long, because a 0.15 um pfet standing off vdd leaks 0.1 uA/um at ff_hot.
* Each switch is a transmission gate, because the mid node swings rail to rail. An nfet alone
* cut the feed off above about 1.2 V, which pulled the input's bias 0.15 V low and put 2.0 V on
* the first stage at ff_cold. The nfet is lvt, because at ss_cold a standard one at the 0.81 V
* bias point, with its gate 3% under vdd and its body effect, is 30 Mohm and put the loop's unity
* gain near 0.6 MHz. A wider nfet loses phase margin to its own capacitance behind its
* resistance (4 um alone read 45.3 deg at ss_cold, 1.5 um 59.0 deg). The pfet's 1 um keeps the
* bias within 30 mV of a plain resistor's at ff_cold and leaks about 0.1 uA at ff_hot.
xswnp feedp on midp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
xswpp feedp off midp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnn feedn on midn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
xswpn feedn off midn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownp inp off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdummyp inp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xupn inn on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdummyn inn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT RAILS
* Each output edge starts with a Miller bump of up to 80 mV beyond the rail it leaves (ff_cold),
* which breaks the 1.98 V device limit when that rail is vdd or vss. The output stages run
* between local rails inside the supply, about 0.1 V under vdd and 0.08 V over vss at ff, and
* the outputs still clear 10% and 90% of vdd at ss_cold. Each stage has its own pair of rails,
* each a resistor of twice the shared one's and half its capacitance, so that the rails can be
* switched apart.
xroutp vdd_outp voutp vss sky130_fd_pr__res_high_po w=2.85 l=7.8  ; about 1.2 kohm
xcoutp voutp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23             ; 1 pF
xrlowp vlowp vss_lowp vss sky130_fd_pr__res_high_po w=2.85 l=6.4  ; about 1 kohm
xclowp vlowp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xroutn vdd_outn voutn vss sky130_fd_pr__res_high_po w=2.85 l=7.8
xcoutn voutn vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xrlown vlown vss_lown vss sky130_fd_pr__res_high_po w=2.85 l=6.4
xclown vlown vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* HALT
* With en low the first stages stay self-biased at their trip point, so both outputs would sit
* near mid-supply, and the divider's latches, both half transparent, ran as a ring oscillator
* and drew 0.3 mA from vdd_div. halt (the header gate, high while en is low) opens outp's upper
* rail and run, its complement, outn's lower one, so outp falls and outn rises, the divider
* holds, and the output stages draw no current. The switches sit at the resistors' far ends and
* carry only the rails' mean current. The two rails that never open carry equal switches held
* on from the other side's quiet rails, so both sides stay alike and no gate sits on a supply.
xhaltp vdd_outp halt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74
xkeepn vdd_outn vlowp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74
xhaltn vss_lown run vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xkeepp vss_lowp voutn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74

.ends vco_buffer
