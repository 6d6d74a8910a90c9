vco_buffer block testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/vco_buffer.spice
.include $ROOT/cells/vco_pd.spice
.include $ROOT/benches/divider_input.spice
.param supply=1.8
.temp 27

* SUPPLIES
* The divider load has its own supply so that vdd carries the buffer current alone
vdd vdd 0 {supply}
vload vddload 0 {supply}

* TANK DRIVE
* 0.5 V peak per side around 0.85 V, the frequency is set in the control block
vlp lpsrc 0 dc 0.85 ac 1 sin(0.85 0.5 2.9e9)
vln lnsrc 0 dc 0.85 sin(0.85 -0.5 2.9e9)
rlp lpsrc lp 50
rln lnsrc ln 50

* POWER-DOWN CONTROL
* on a supply of its own too, at the level of vdd
vpdsupply pdsupply 0 {supply}
vpd pd_drive 0 0
rpd pd_drive pd 1k
xpd pd off on spare_bank pdsupply 0 vco_pd
rspare_bank spare_bank 0 1g

* HALT CONTROL
* The running levels that the tail gives, about 60 mV inside the supply
vhalt halt 0 {0.033*supply}
vrun run 0 {0.967*supply}

xdut lp ln outp outn off on halt run vdd 0 vco_buffer

* DIVIDER LOAD
* the clock inputs of vco_qdiv and 50 um of wire per output, as in saklo_vco
xclock outp outn vddload 0 divider_input
cwirep outp 0 5f
cwiren outn 0 5f

.control
set num_threads=1

* BIAS AND INPUT CAPACITANCE
op
let supplynow = v(vdd)
let bias = v(xdut.inp)
let quiescent = -i(vdd)*1e6
echo "self-bias $&bias V  quiescent $&quiescent uA"
ac lin 1 2.4e9 2.4e9
let cin = imag(-i(vlp)/v(lp))/(2*pi*2.4e9)*1e15
echo "small-signal input capacitance $&cin fF"
destroy all

* SWITCHING
* Every one of ten settled cycles must reach below 10% and above 90% of vdd
foreach freq 1.9e9 2.9e9
  alter @vlp[sin] = [ 0.85 0.5 $freq ]
  alter @vln[sin] = [ 0.85 -0.5 $freq ]
  let period = 1/$freq
  let tstep = period/100
  let tstop = 30*period
  tran $&tstep $&tstop 0 $&tstep
  rusage all
  linearize
  let period = 1/$freq
  let omega = 2*pi*$freq
  let supplynow = v(vdd)[0]
  let tstart = 20*period
  let tend = 30*period
  let lowp = -1
  let highp = 10
  let lown = -1
  let highn = 10
  let cycle = 0
  while cycle < 10
    let ta = tstart + cycle*period
    let tb = ta + period
    meas tran minp min v(outp) from=$&ta to=$&tb
    meas tran maxp max v(outp) from=$&ta to=$&tb
    meas tran minn min v(outn) from=$&ta to=$&tb
    meas tran maxn max v(outn) from=$&ta to=$&tb
    if minp > lowp
      let lowp = minp
    end
    if maxp < highp
      let highp = maxp
    end
    if minn > lown
      let lown = minn
    end
    if maxn < highn
      let highn = maxn
    end
    let cycle = cycle + 1
  end
  let low10 = 0.1*supplynow
  let high90 = 0.9*supplynow
  let pass = 0
  if lowp < low10 & lown < low10 & highp > high90 & highn > high90
    let pass = 1
  end
  meas tran current avg i(vdd) from=$&tstart to=$&tend
  let power = -current*supplynow*1e3
  meas tran rise trig v(outp) val=$&low10 rise=1 td=$&tstart targ v(outp) val=$&high90 rise=1 td=$&tstart
  meas tran fall trig v(outp) val=$&high90 fall=1 td=$&tstart targ v(outp) val=$&low10 fall=1 td=$&tstart
  let riseps = rise*1e12
  let fallps = fall*1e12
  let quadrature = -i(vlp)*cos(omega*time)
  meas tran charge integ quadrature from=$&tstart to=$&tend
  let cinlarge = 2*charge/(10*period)/(0.5*omega)*1e15
  echo "f $freq  outp $&lowp to $&highp V  outn $&lown to $&highn V  pass $&pass"
  echo "f $freq  power $&power mW  rise $&riseps ps  fall $&fallps ps  large-signal input capacitance $&cinlarge fF"
  destroy all
end
.endc
.end
