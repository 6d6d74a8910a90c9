.subckt vco_osc vdd vss iref en pd vtune b3 b2 b1 b0 lp ln outp outn off

* POWER-DOWN
xpd pd off on vdd_bank vdd vss vco_pd

* BIAS AND ENABLE
xtail iref en b3 off on tail tail_s pgate halt run vdd vss vco_tail
xfoot foot foot_s en b3 vss vco_footer
xhold lp ln pgate vdd vss vco_cmhold
xvbias pgate vgate vwell vdd vss vco_varbias

* TANK AND CORE
xcore lp ln tail foot tail_s foot_s vss vco_core
xbank lp ln b3 b2 b1 b0 vdd_bank vss vco_bank
xvar lp ln vtune vgate vwell vss vco_varactor

* OUTPUT
xbuf lp ln outp outn off on halt run vdd vss vco_buffer

* WIRE LOAD ESTIMATES
* The core, bank and varactor are drawn and bring their own extracted wiring. These stand for the
* undrawn links between blocks: 150 um tank trunks on met4 to the buffer, and short tail and
* foot stubs to the bias blocks.
cwire_lp lp vss 40f
cwire_ln ln vss 40f
cwire_tail tail vss 10f
cwire_foot foot vss 10f
cwire_tail_s tail_s vss 10f
cwire_foot_s foot_s vss 10f

.ends vco_osc
