.subckt saklo_vco vdd vss iref en vtune b3 b2 b1 b0 lp ln outp outn

* BIAS AND ENABLE
xtail iref en tail pgate vdd vss vco_tail
xfoot foot en vss vco_footer
xhold lp ln pgate vdd vss vco_cmhold

* TANK AND CORE
xcore lp ln tail foot vss vco_core
xbank lp ln b3 b2 b1 b0 vdd vss vco_bank
xvar lp ln vtune vdd vss vco_varactor
xcfix1 lp ln sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46   ; 63 fF: with xcfix2 126 fF centres code 0 at 0.2 V on 2.90 GHz at tt
xcfix2 ln lp sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46   ; crossed so each node sees one bottom plate

* OUTPUT
xbuf lp ln outp outn vdd vss vco_buffer

* WIRE LOAD ESTIMATES
* Estimates until the core is drawn: 80 fF differential on the tank, short stubs elsewhere.
cwire_lp lp vss 160f
cwire_ln ln vss 160f
cwire_tail tail vss 30f
cwire_foot foot vss 30f

.ends saklo_vco
