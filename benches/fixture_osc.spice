.include sources.spice
.include divider_input.spice

* OSCILLATOR UNDER TEST
* The oscillator alone, its buffer loaded by a transistor copy of the divider's clock inputs in
* place of the divider, for runs that judge the tank and not the divided outputs
xdut vdd 0 iref en pd vtune b3 b2 b1 b0 lp ln outp outn off vco_osc
xclock outp outn vdd_div 0 divider_input
