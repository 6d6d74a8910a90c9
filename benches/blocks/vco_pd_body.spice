* TIMELINE
* Power-up with en low, pd high at 150 us, en high from 250 to 300 us while pd stays high, and pd
* low at 310 us, after which the bias recovers until 460 us. The measures below use the same times.
.param t_ramp=1u t_pd_rise=150u t_en_rise=250u t_en_fall=300u t_pd_fall=310u

* SUPPLY AND REFERENCE
* The bench loads have their own supply, so vsupply and vdivider carry the IP's current alone.
* The DC values are the running levels, which the operating point takes, and the transient
* starts from the ramps' zero.
vsupply vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vdivider vdd_div 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vload vdd_load 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref_bench iref 0 dc 50u pwl(0 0 {t_ramp} 50u)
rref_bench iref 0 1meg

* TUNING, CODE, ENABLE AND POWER-DOWN
* Code 15 at 1.6 V, so every bank unit loads mid. One source voltage per pin feeds both copies
* through resistors of their own.
vtune_bench vtune_source 0 dc 1.6 pwl(0 0 {t_ramp} 1.6)
vbit_bench bit_source 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
ven_bench en_source 0 pwl(0 0 {t_en_rise} 0 {t_en_rise+1n} {vdd} {t_en_fall} {vdd} {t_en_fall+1n} 0)
vpd_bench pd_source 0 pwl(0 0 {t_pd_rise} 0 {t_pd_rise+1n} {vdd} {t_pd_fall} {vdd} {t_pd_fall+1n} 0)

* WHOLE VCO
rtune_bench vtune_source vtune 1k
rb3_bench bit_source b3 1k
rb2_bench bit_source b2 1k
rb1_bench bit_source b1 1k
rb0_bench bit_source b0 1k
ren_bench en_source en 100
rpd_bench pd_source pd 1k
xdut vdd vdd_div 0 iref en pd vtune b3 b2 b1 b0 lp ln ip in qp qn fdiv saklo_vco
xcoil lp ln 0 coil
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load
xloadfdiv fdiv vdd_load 0 fdiv_load

* SPLIT COPY
* The blocks of saklo_vco wired as in its cells, on a supply of their own, with an ammeter in
* each block's vdd branch and one in the bank's supply, which vco_pd feeds. The deck checks that
* the copy draws what the top cell draws from both pins.
vcopy copy_vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref_copy c_iref 0 dc 50u pwl(0 0 {t_ramp} 50u)
rref_copy c_iref 0 1meg
rtune_copy vtune_source c_vtune 1k
rb3_copy bit_source c_b3 1k
rb2_copy bit_source c_b2 1k
rb1_copy bit_source c_b1 1k
rb0_copy bit_source c_b0 1k
ren_copy en_source c_en 100
rpd_copy pd_source c_pd 1k
vmeter_pd copy_vdd c_vdd_pd 0
vmeter_tail copy_vdd c_vdd_tail 0
vmeter_hold copy_vdd c_vdd_hold 0
vmeter_vbias copy_vdd c_vdd_vbias 0
vmeter_buf copy_vdd c_vdd_buf 0
vmeter_bank c_vdd_bank c_vdd_bank_pin 0
vmeter_div copy_vdd c_vdd_div 0
xc_pd c_pd c_off c_on c_vdd_bank c_vdd_pd 0 vco_pd
xc_tail c_iref c_en c_b3 c_off c_on c_tail c_tail_s c_pgate c_halt c_run c_vdd_tail 0 vco_tail
xc_foot c_foot c_foot_s c_en c_b3 0 vco_footer
xc_hold c_lp c_ln c_pgate c_vdd_hold 0 vco_cmhold
xc_vbias c_pgate c_vgate c_vwell c_vdd_vbias 0 vco_varbias
xc_core c_lp c_ln c_tail c_foot c_tail_s c_foot_s 0 vco_core
xc_bank c_lp c_ln c_b3 c_b2 c_b1 c_b0 c_vdd_bank_pin 0 vco_bank
xc_var c_lp c_ln c_vtune c_vgate c_vwell 0 vco_varactor
xc_buf c_lp c_ln c_outp c_outn c_off c_on c_halt c_run c_vdd_buf 0 vco_buffer
xc_divsupply c_off c_vdd_div c_vdd_divider c_ip c_in c_qp c_qn c_fdiv 0 vco_divheader
xc_div c_outp c_outn c_ip c_in c_qp c_qn c_off c_vdd_divider 0 vco_qdiv
xc_pre c_ip c_fdiv c_off c_vdd_divider 0 vco_prescaler
cc_lp c_lp 0 40f
cc_ln c_ln 0 40f
cc_tail c_tail 0 10f
cc_foot c_foot 0 10f
cc_tail_s c_tail_s 0 10f
cc_foot_s c_foot_s 0 10f
cc_outp c_outp 0 5f
cc_outn c_outn 0 5f
cc_off c_off 0 5f
xc_coil c_lp c_ln 0 coil
xc_loadip c_ip vdd_load 0 divider_load
xc_loadin c_in vdd_load 0 divider_load
xc_loadqp c_qp vdd_load 0 divider_load
xc_loadqn c_qn vdd_load 0 divider_load
xc_loadfdiv c_fdiv vdd_load 0 fdiv_load

.control
set num_threads=1

* The default reltol left about 50 uV of solver noise on mid, too much against a 1 mV window.
option reltol=1e-4

* REFERENCE LEVELS
* The bias levels the recoveries are measured against, from the operating point with pd low and
* en low
op
let ref_pgate = v(xdut.xosc.pgate)
let ref_vgate = v(xdut.xosc.vgate)
let ref_vwell = v(xdut.xosc.vwell)
let ref_mid = v(xdut.xosc.xbank.mid)
let ref_lp = v(lp)
let supply_op_ua = -(i(vsupply) + i(vdivider))*1e6
echo "RESULT running_pgate_v $&ref_pgate"
echo "RESULT running_vgate_v $&ref_vgate"
echo "RESULT running_vwell_v $&ref_vwell"
echo "RESULT running_mid_v $&ref_mid"
echo "RESULT running_lp_v $&ref_lp"
echo "RESULT running_iref_v $&v(iref)"
echo "RESULT running_on_v $&v(xdut.xosc.on)"
echo "RESULT running_off_v $&v(xdut.off)"
echo "RESULT running_supply_en_low_ua $&supply_op_ua"
set ref_pgate = "$&ref_pgate"
set ref_vgate = "$&ref_vgate"
set ref_vwell = "$&ref_vwell"
set ref_mid = "$&ref_mid"
set ref_lp = "$&ref_lp"

* TRANSIENT
save i(vsupply) i(vdivider) i(vcopy) i(vmeter_pd) i(vmeter_tail) i(vmeter_hold) i(vmeter_vbias)
+ i(vmeter_buf) i(vmeter_bank) i(vmeter_div) v(ip) v(qp) v(fdiv) v(iref) v(xdut.outp) v(xdut.outn) v(pd) v(en) v(xdut.xosc.on) v(xdut.off) v(xdut.xosc.pgate)
+ v(xdut.xosc.vgate) v(xdut.xosc.vwell) v(xdut.xosc.xbank.mid) v(lp) v(ln) v(xdut.xosc.xbuf.inp) v(xdut.xosc.xbuf.midp)
+ v(xdut.xosc.xbuf.inn) v(xdut.xosc.xbuf.midn)
tran 10n 460u 0 200n
rusage accept
let supply_all = i(vsupply) + i(vdivider)

* A failed meas keeps its old value, so every figure starts at a value no run can give and
* is refused below if it still holds it.
let missing = -999

* PD HIGH
* Each state's currents are averaged over its last 10 us, and the 10 us before show the drift.
foreach window 1 2
  if $window = 1
    set state = en_low
    let from = 240u
  else
    set state = en_high
    let from = 290u
  end
  let to = from + 10u
  let earlier = from - 10u
  let total = missing
  let total_before = missing
  let copy = missing
  let block_pd = missing
  let block_bank = missing
  let block_tail = missing
  let block_hold = missing
  let block_vbias = missing
  let block_buf = missing
  let block_div = missing
  meas tran total avg supply_all from=$&from to=$&to
  meas tran total_before avg supply_all from=$&earlier to=$&from
  meas tran copy avg i(vcopy) from=$&from to=$&to
  meas tran block_pd avg i(vmeter_pd) from=$&from to=$&to
  meas tran block_bank avg i(vmeter_bank) from=$&from to=$&to
  meas tran block_tail avg i(vmeter_tail) from=$&from to=$&to
  meas tran block_hold avg i(vmeter_hold) from=$&from to=$&to
  meas tran block_vbias avg i(vmeter_vbias) from=$&from to=$&to
  meas tran block_buf avg i(vmeter_buf) from=$&from to=$&to
  meas tran block_div avg i(vmeter_div) from=$&from to=$&to
  let failed = total = missing | total_before = missing | copy = missing | block_pd = missing
  let failed = failed | block_bank = missing | block_tail = missing | block_hold = missing
  let failed = failed | block_vbias = missing | block_buf = missing | block_div = missing
  if failed
    echo "RESULT pd_current_$state FAIL: a measure failed"
  else
    let supply_na = -total*1e9
    let drift_na = (total_before - total)*1e9
    let copy_na = -copy*1e9
    let pd_own_na = (block_pd - block_bank)*1e9
    let bank_na = block_bank*1e9
    let tail_na = block_tail*1e9
    let hold_na = block_hold*1e9
    let vbias_na = block_vbias*1e9
    let buf_na = block_buf*1e9
    let div_na = block_div*1e9
    let agree = abs(supply_na - copy_na) <= 0.01*abs(supply_na) + 0.01
    echo "RESULT supply_na_$state $&supply_na"
    echo "RESULT supply_drift_na_$state $&drift_na"
    echo "RESULT copy_na_$state $&copy_na"
    echo "RESULT vco_pd_na_$state $&pd_own_na"
    echo "RESULT vco_bank_na_$state $&bank_na"
    echo "RESULT vco_tail_na_$state $&tail_na"
    echo "RESULT vco_cmhold_na_$state $&hold_na"
    echo "RESULT vco_varbias_na_$state $&vbias_na"
    echo "RESULT vco_buffer_na_$state $&buf_na"
    echo "RESULT divider_and_prescaler_na_$state $&div_na"
    if agree
      echo "RESULT copy_agrees_$state yes"
    else
      echo "RESULT copy_agrees_$state FAIL: the split copy draws $&copy_na nA"
    end
  end
  let level_iref = missing
  let level_outp = missing
  let level_outn = missing
  let level_pgate = missing
  let level_mid = missing
  let level_ip = missing
  let level_qp = missing
  let level_fdiv = missing
  meas tran level_ip max v(ip) from=$&from to=$&to
  meas tran level_qp max v(qp) from=$&from to=$&to
  meas tran level_fdiv max v(fdiv) from=$&from to=$&to
  meas tran level_iref avg v(iref) from=$&from to=$&to
  meas tran level_outp avg v(xdut.outp) from=$&from to=$&to
  meas tran level_outn avg v(xdut.outn) from=$&from to=$&to
  meas tran level_pgate avg v(xdut.xosc.pgate) from=$&from to=$&to
  meas tran level_mid avg v(xdut.xosc.xbank.mid) from=$&from to=$&to
  let failed = level_iref = missing | level_outp = missing | level_outn = missing
  let failed = failed | level_pgate = missing | level_mid = missing | level_ip = missing
  let failed = failed | level_qp = missing | level_fdiv = missing
  if failed
    echo "RESULT pd_levels_$state FAIL: a measure failed"
  else
    let iref_mv = level_iref*1e3
    let mid_mv = level_mid*1e3
    echo "RESULT iref_mv_$state $&iref_mv"
    echo "RESULT outp_v_$state $&level_outp"
    echo "RESULT outn_v_$state $&level_outn"
    echo "RESULT pgate_v_$state $&level_pgate"
    echo "RESULT mid_mv_$state $&mid_mv"
    echo "RESULT ip_max_v_$state $&level_ip"
    echo "RESULT qp_max_v_$state $&level_qp"
    echo "RESULT fdiv_max_v_$state $&level_fdiv"
  end
end

* RECOVERY
* Time from the start of the supply ramp, and from pd falling, until each bias level and the
* tank's common mode last leaves 1 mV of its running value, and how far it still is when en may
* rise (100 us after the ramp's end or after pd falls).
foreach node 1 2 3 4 5
  if $node = 1
    set name = pgate
    let error = abs(v(xdut.xosc.pgate) - $ref_pgate)
  end
  if $node = 2
    set name = vgate
    let error = abs(v(xdut.xosc.vgate) - $ref_vgate)
  end
  if $node = 3
    set name = vwell
    let error = abs(v(xdut.xosc.vwell) - $ref_vwell)
  end
  if $node = 4
    set name = mid
    let error = abs(v(xdut.xosc.xbank.mid) - $ref_mid)
  end
  if $node = 5
    set name = lp
    let error = abs(v(lp) - $ref_lp)
  end
  foreach phase 1 2
    if $phase = 1
      set origin = powerup
      let start = 0
      let wait = 101u
      let stop = 150u
    else
      set origin = pd_fall
      let start = 310u
      let wait = 410u
      let stop = 460u
    end
    let residual = missing
    let last = missing
    meas tran residual find error at=$&wait
    meas tran last find error at=$&stop
    if residual = missing | last = missing
      echo "RESULT recovery_$name FAIL: a measure failed after $origin"
    else
      let residual_uv = residual*1e6
      echo "RESULT residual_uv $name $origin $&residual_uv"
      if last < 1m
        let settle = missing
        meas tran settle when error=1m fall=last from=$&start to=$&stop
        if settle = missing
          echo "RESULT recovery_$name FAIL: a measure failed after $origin"
        else
          let settle_us = (settle - start)*1e6
          echo "RESULT settle_us $name $origin $&settle_us"
        end
      else
        let last_uv = last*1e6
        echo "RESULT settle_us $name $origin over 150 (still $&last_uv uV off)"
      end
    end
  end
end

* BUFFER BIAS
* Largest input-to-output offset of the self-biased first stages when en may rise
let offset_p = abs(v(xdut.xosc.xbuf.inp) - v(xdut.xosc.xbuf.midp))
let offset_n = abs(v(xdut.xosc.xbuf.inn) - v(xdut.xosc.xbuf.midn))
let offset = (offset_p + offset_n + abs(offset_p - offset_n))/2
foreach at 101u 410u
  let buffer = missing
  meas tran buffer find offset at=$at
  if buffer = missing
    echo "RESULT buffer_offset FAIL: a measure failed at $at"
  else
    let buffer_uv = buffer*1e6
    echo "RESULT buffer_offset_uv at $at $&buffer_uv"
  end
end
.endc
