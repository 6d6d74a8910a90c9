.include divider_load.spice

* SUPPLY AND REFERENCE
* The divider load has its own supply, so vsupply carries the IP's power alone.
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
iref_bench iref 0 50u
rref_bench iref 0 1meg

* TUNING AND CODE
vtune_bench vtune_source 0 {vtune}
rtune_bench vtune_source vtune 1k
vb3_bench b3_source 0 {vdd*bit3}
vb2_bench b2_source 0 {vdd*bit2}
vb1_bench b1_source 0 {vdd*bit1}
vb0_bench b0_source 0 {vdd*bit0}
rb3_bench b3_source b3 1k
rb2_bench b2_source b2 1k
rb1_bench b1_source b1 1k
rb0_bench b0_source b0 1k

* ENABLE AND POWER-DOWN
ven_bench en_source 0 pulse({en_low} {vdd} {t_en} 100p 100p 1 2)
ren_bench en_source en 100
vpd_bench pd_source 0 0
rpd_bench pd_source pd 1k

* DEVICE UNDER TEST
xdut vdd 0 iref en pd vtune b3 b2 b1 b0 lp ln outp outn saklo_vco
xloadp outp vdd_load 0 divider_load
xloadn outn vdd_load 0 divider_load
