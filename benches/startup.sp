SAKLO start-up from enable, code 0 at 0.2 V and code 15 at 1.6 V
.include cells/vco_osc.spice
.include benches/coil.spice
.param bit3=0 bit2=0 bit1=0 bit0=0 vtune=0.2 en_low=0 t_en=5n
.include benches/fixture_osc.spice
xcoil lp ln 0 coil_noisy


.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(lp) v(ln) v(en)
* 8 ps steps, because start-up reads the envelope and checks the frequency against the same run.
* The run ends 105 ns after en: the frequency check at en + 50 ns and the 50 ns over which the
* envelope must have settled.
tran 8p 110n
wrdata startup_code0.txt v(lp) v(ln) v(en)
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
alterparam vtune=1.6
rusage accept
reset
tran 8p 110n
wrdata startup_code15.txt v(lp) v(ln) v(en)
rusage accept
.endc
.end
