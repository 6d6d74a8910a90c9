SAKLO supply power, code 0 at 0.2 V and code 15 at 1.6 V
.include cells/vco_osc.spice
.include cells/saklo_vco.spice
.include benches/coil.spice
.param bit3=0 bit2=0 bit1=0 bit0=0 vtune=0.2 en_low={vdd} t_en=0
.include benches/fixture.spice
xcoil lp ln 0 coil

* KICK
ikick lp ln pulse(0 0.5m 0.1n 50p 50p 0.2n 1)

.control
save i(vsupply) v(vdd) i(vdivider) v(vdd_div)
tran 4p 20n 8n
meas tran current_code0 avg i(vsupply) from=10n to=20n
meas tran divider_current_code0 avg i(vdivider) from=10n to=20n
let power_code0 = -current_code0 * mean(v(vdd)) * 1e3
let divider_code0 = -divider_current_code0 * mean(v(vdd_div)) * 1e3
set power_code0 = "$&power_code0"
set divider_code0 = "$&divider_code0"
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
alterparam vtune=1.6
rusage accept
reset
tran 4p 20n 8n
meas tran current_code15 avg i(vsupply) from=10n to=20n
meas tran divider_current_code15 avg i(vdivider) from=10n to=20n
let power_code15 = -current_code15 * mean(v(vdd)) * 1e3
let divider_code15 = -divider_current_code15 * mean(v(vdd_div)) * 1e3
let power_worst = max($power_code0, power_code15)
let divider_worst = max($divider_code0, divider_code15)
echo "power_code0_mw = $power_code0"
echo "power_code15_mw = $&power_code15"
echo "power_mw = $&power_worst"
echo "divider_power_code0_mw = $divider_code0"
echo "divider_power_code15_mw = $&divider_code15"
echo "divider_power_mw = $&divider_worst"
rusage accept
.endc
.end
