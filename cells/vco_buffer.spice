.subckt vco_buffer lp ln outp outn off on halt run vdd vss

* POSITIVE SIDE
* The coupling capacitor is only about twice the first-stage gate capacitance, so the tank sees
* under 10 fF and the gate still gets 0.75 of the tank swing.
xcp lp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4                ; 34 fF
xrfp inp feedp vss sky130_fd_pr__res_high_po w=0.35 l=60     ; 57k self-bias, 1 fF at each end
xn1p midp inp low1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2
+ ad=0.58 as=0.58 pd=3.74 ps=3.74                          ; lvt for gain at ss_cold
xp1p midp inp high1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xn2p sqp midp low2p vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1
+ ad=0.2 as=0.2 pd=1.98 ps=1.98                            ; small, so midp keeps its swing at ss_cold
xp2p sqp midp high2p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2
+ ad=0.87 as=0.87 pd=4.74 ps=4.74                          ; 4x the nfet for equal edges at ss_cold
xn3p gp sqp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
xp3p gp sqp high3 high3 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=6.74 ps=6.74                          ; drives the output stage's 12 um of gates
xn4p outp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74                          ; lvt, so it turns on early in gp's rise
xp4p outp gp highout highout sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74                          ; 17 fF of clock inputs and 5 fF of wire
xcrossp outp outn highout highout sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=7.74 ps=7.74

* NEGATIVE SIDE
xcn ln inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrfn inn feedn vss sky130_fd_pr__res_high_po w=0.35 l=60
xn1n midn inn low1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2
+ ad=0.58 as=0.58 pd=3.74 ps=3.74
xp1n midn inn high1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xn2n sqn midn low2n vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1
+ ad=0.2 as=0.2 pd=1.98 ps=1.98
xp2n sqn midn high2n vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2
+ ad=0.87 as=0.87 pd=4.74 ps=4.74
xn3n gn sqn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
xp3n gn sqn high3 high3 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=6.74 ps=6.74
xn4n outn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xp4n outn gn highout highout sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74
xcrossn outn outp highout highout sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=7.74 ps=7.74

* OUTPUT STAGE
* The second stage is lvt like the first, because it amplifies midp's partial swing and tracks the
* first stage's trip point. From sqp on the swing is rail to rail, so standard devices follow, and
* the four inversions keep outp in phase with lp. Each cross pfet holds its output on highout
* while the output's own pfet turns off. At ff_cold that pfet's released channel charge otherwise
* lifted the output about 100 mV over its rail, and with the cross pfets it is 40 to 60 mV.
* Over mismatch the two sides' edges drift apart further than with a two-stage buffer, mostly
* through xn3 and xp2, whose slow edges make them sensitive, and that skew is most of the
* divider's quadrature error. Widening xn3 cuts it but stops the chain at 3.2 GHz at ss_cold.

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

* LOCAL RAILS
* Every node that swings to a rail overshoots it through Cgd at ff_cold, by up to 60 mV on the
* outputs and 80 mV on sqp and gp, so each stage runs between rails that keep every device at or
* under 1.96 V there. The lower rails of the third and output stages are vss, because their pfets
* sit in wells on their own upper rails and the outputs only dip 30 mV under vss. The drops cost
* speed at ss_cold, where the resistors are 30% higher and 3.2 GHz draws more current than 1.9 GHz
* does at ff_cold. The first stage's rails carry its bias current, which is about three times
* larger at ff_cold than at ss_cold, so they hold midp inside the supply at ff_cold and cost
* little gain at ss_cold.
xrhigh1 vdd high1 vss sky130_fd_pr__res_high_po w=2.85 l=1.5   ; 314 ohm
xchigh1 high1 vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23          ; 1 pF
xrlow1 low1 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.5      ; 200 ohm
xclow1 low1 vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xrhigh2p vdd_high2p high2p vss sky130_fd_pr__res_high_po w=2.85 l=24   ; 2.9 kohm
xchigh2p high2p vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xrlow2p low2p vss_low2p vss sky130_fd_pr__res_high_po w=2.85 l=8       ; 1.05 kohm
xclow2p low2p vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xrhigh2n vdd_high2n high2n vss sky130_fd_pr__res_high_po w=2.85 l=24
xchigh2n high2n vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xrlow2n low2n vss_low2n vss sky130_fd_pr__res_high_po w=2.85 l=8
xclow2n low2n vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xrhigh3 vdd high3 vss sky130_fd_pr__res_high_po w=2.85 l=12     ; 1.5 kohm
xchigh3 high3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20          ; 0.8 pF
xrhighout vdd highout vss sky130_fd_pr__res_high_po w=5.73 l=5  ; 356 ohm
xchighout highout vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32      ; 2 pF

* HALT
* With en low the first stages stay self-biased at their trip point, so without a halt both
* outputs would sit near mid-supply, and the divider's latches, both half transparent, ran as a
* ring oscillator. halt (the header gate, high while en is low) opens the positive side's upper
* second-stage rail and run, its complement, the negative side's lower one, so sqp falls and sqn
* rises, outp is held low and outn high, the divider holds, and only the first stages draw
* current. The two second-stage rails that never open carry equal switches held on from the other
* side's quiet rails, so both sides stay alike and no gate sits on a supply.
xhaltp vdd_high2p halt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74
xkeepn vdd_high2n low2p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=9.74 ps=9.74
xhaltn vss_low2n run vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74
xkeepp vss_low2p high2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=5.74 ps=5.74

.ends vco_buffer
