* SUPPLIES AND REFERENCE
* The divider's pin and the bench loads have supplies of their own, so vsupply carries the
* oscillator's power alone.
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd_div}
vload vdd_load 0 {vdd_div}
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
