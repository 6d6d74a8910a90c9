.subckt saklo_vco vdd vdd_div vss iref en pd vtune b3 b2 b1 b0 lp ln ip in qp qn fdiv

* OSCILLATOR
xosc vdd vss iref en pd vtune b3 b2 b1 b0 lp ln outp outn off vco_osc

* QUADRATURE DIVIDER AND PRESCALER
* on their own supply, so their switching current stays off the oscillator's, behind a header
* that opens in power-down and holds the outputs on vss
xdivsupply off vdd_div vdd_divider ip in qp qn fdiv vss vco_divheader
xdiv outp outn ip in qp qn off vdd_divider vss vco_qdiv
xpre ip fdiv off vdd_divider vss vco_prescaler

* WIRE LOAD ESTIMATES
* 50 um of met2 from each buffer output to the divider's clock inputs, and the off line across
* to the divider
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_off off vss 5f

.ends saklo_vco
