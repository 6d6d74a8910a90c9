vco_prescaler block testbench at the four corners

* The circuit is in vco_prescaler_tb_circuit.spice. For each corner the control block writes a
* deck with that corner's models and supply around it and loads it, so one run covers all four.

.control
set num_threads=1

* CORNERS
set corner_names = ( tt ss_cold ff_hot ff_cold )
set processes = ( tt ss ff ff )
set supplies = ( 1.8 1.62 1.98 1.98 )
set temperatures = ( 27 -40 105 -40 )
set passives = ( nom high low low )

* RUNS
* Each run starts from the operating point. The first three check fdiv against clk; the rest
* raise the clock until the first stage stops toggling.
set run_frequencies = ( 0.9e9 1.47e9 1.6e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 )
set run_outputs = ( fdiv fdiv fdiv xdut.s1p xdut.s1p xdut.s1p xdut.s1p xdut.s1p xdut.s1p xdut.s1p xdut.s1p )
set run_ratios = ( 8 8 8 2 2 2 2 2 2 2 2 )
set run_settles = ( 24 24 24 10 10 10 10 10 10 10 10 )

* DEVICES
* instance, drain, gate, source and bulk of every MOSFET of vco_prescaler as instantiated here;
* tests/test_prescaler_bench.py checks this list against the cells
set terminals = ( )
set terminals = ( $terminals xdut.xclkin.xn1 xdut.xclkin.mid xdut.xclkin.inr vss vss )
set terminals = ( $terminals xdut.xclkin.xp1 xdut.xclkin.mid xdut.xclkin.inr xdut.xclkin.rail1 xdut.xclkin.rail1 )
set terminals = ( $terminals xdut.xclkin.xn2 xdut.ck xdut.xclkin.mid vss vss )
set terminals = ( $terminals xdut.xclkin.xp2 xdut.ck xdut.xclkin.mid xdut.xclkin.rail2 xdut.xclkin.rail2 )
set terminals = ( $terminals xdut.xckbn xdut.ckb xdut.ck xdut.low vss )
set terminals = ( $terminals xdut.xckbp xdut.ckb xdut.ck xdut.high xdut.high )
set terminals = ( $terminals xdut.xm1.xnip xdut.m1n xdut.s1n xdut.xm1.tail vss )
set terminals = ( $terminals xdut.xm1.xnin xdut.m1p xdut.s1p xdut.xm1.tail vss )
set terminals = ( $terminals xdut.xm1.xntail xdut.xm1.tail xdut.ck xdut.low vss )
set terminals = ( $terminals xdut.xm1.xpip xdut.m1n xdut.s1n xdut.xm1.head xdut.high )
set terminals = ( $terminals xdut.xm1.xpin xdut.m1p xdut.s1p xdut.xm1.head xdut.high )
set terminals = ( $terminals xdut.xm1.xphead xdut.xm1.head xdut.ckb xdut.high xdut.high )
set terminals = ( $terminals xdut.xm1.xknp xdut.m1n xdut.m1p xdut.low vss )
set terminals = ( $terminals xdut.xm1.xkpp xdut.m1n xdut.m1p xdut.high xdut.high )
set terminals = ( $terminals xdut.xm1.xknn xdut.m1p xdut.m1n xdut.low vss )
set terminals = ( $terminals xdut.xm1.xkpn xdut.m1p xdut.m1n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm1.xbreak1 xdut.xm1.break xdut.m1n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm1.xbreak2 xdut.m1p xdut.m1p xdut.xm1.break xdut.high )
set terminals = ( $terminals xdut.xm1.xbreakdummy xdut.m1n xdut.high xdut.high xdut.high )
set terminals = ( $terminals xdut.xs1.xnip xdut.s1n xdut.m1p xdut.xs1.tail vss )
set terminals = ( $terminals xdut.xs1.xnin xdut.s1p xdut.m1n xdut.xs1.tail vss )
set terminals = ( $terminals xdut.xs1.xntail xdut.xs1.tail xdut.ckb xdut.low vss )
set terminals = ( $terminals xdut.xs1.xpip xdut.s1n xdut.m1p xdut.xs1.head xdut.high )
set terminals = ( $terminals xdut.xs1.xpin xdut.s1p xdut.m1n xdut.xs1.head xdut.high )
set terminals = ( $terminals xdut.xs1.xphead xdut.xs1.head xdut.ck xdut.high xdut.high )
set terminals = ( $terminals xdut.xs1.xknp xdut.s1n xdut.s1p xdut.low vss )
set terminals = ( $terminals xdut.xs1.xkpp xdut.s1n xdut.s1p xdut.high xdut.high )
set terminals = ( $terminals xdut.xs1.xknn xdut.s1p xdut.s1n xdut.low vss )
set terminals = ( $terminals xdut.xs1.xkpn xdut.s1p xdut.s1n xdut.high xdut.high )
set terminals = ( $terminals xdut.xs1.xbreak1 xdut.xs1.break xdut.s1n xdut.high xdut.high )
set terminals = ( $terminals xdut.xs1.xbreak2 xdut.s1p xdut.s1p xdut.xs1.break xdut.high )
set terminals = ( $terminals xdut.xs1.xbreakdummy xdut.s1n xdut.high xdut.high xdut.high )
set terminals = ( $terminals xdut.xc2an xdut.c2p xdut.s1n xdut.low vss )
set terminals = ( $terminals xdut.xc2ap xdut.c2p xdut.s1n xdut.high xdut.high )
set terminals = ( $terminals xdut.xc2bn xdut.c2n xdut.s1p xdut.low vss )
set terminals = ( $terminals xdut.xc2bp xdut.c2n xdut.s1p xdut.high xdut.high )
set terminals = ( $terminals xdut.xm2.xnip xdut.m2n xdut.s2n xdut.xm2.tail vss )
set terminals = ( $terminals xdut.xm2.xnin xdut.m2p xdut.s2p xdut.xm2.tail vss )
set terminals = ( $terminals xdut.xm2.xntail xdut.xm2.tail xdut.c2p xdut.low vss )
set terminals = ( $terminals xdut.xm2.xpip xdut.m2n xdut.s2n xdut.xm2.head xdut.high )
set terminals = ( $terminals xdut.xm2.xpin xdut.m2p xdut.s2p xdut.xm2.head xdut.high )
set terminals = ( $terminals xdut.xm2.xphead xdut.xm2.head xdut.c2n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm2.xknp xdut.m2n xdut.m2p xdut.low vss )
set terminals = ( $terminals xdut.xm2.xkpp xdut.m2n xdut.m2p xdut.high xdut.high )
set terminals = ( $terminals xdut.xm2.xknn xdut.m2p xdut.m2n xdut.low vss )
set terminals = ( $terminals xdut.xm2.xkpn xdut.m2p xdut.m2n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm2.xbreak1 xdut.xm2.break xdut.m2n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm2.xbreak2 xdut.m2p xdut.m2p xdut.xm2.break xdut.high )
set terminals = ( $terminals xdut.xm2.xbreakdummy xdut.m2n xdut.high xdut.high xdut.high )
set terminals = ( $terminals xdut.xm2.xbreak3 xdut.m2n xdut.m2n xdut.xm2.nbreak vss )
set terminals = ( $terminals xdut.xm2.xbreak4 xdut.xm2.nbreak xdut.m2p xdut.low vss )
set terminals = ( $terminals xdut.xm2.xbreakdummy2 xdut.m2p xdut.low xdut.low vss )
set terminals = ( $terminals xdut.xs2.xnip xdut.s2n xdut.m2p xdut.xs2.tail vss )
set terminals = ( $terminals xdut.xs2.xnin xdut.s2p xdut.m2n xdut.xs2.tail vss )
set terminals = ( $terminals xdut.xs2.xntail xdut.xs2.tail xdut.c2n xdut.low vss )
set terminals = ( $terminals xdut.xs2.xpip xdut.s2n xdut.m2p xdut.xs2.head xdut.high )
set terminals = ( $terminals xdut.xs2.xpin xdut.s2p xdut.m2n xdut.xs2.head xdut.high )
set terminals = ( $terminals xdut.xs2.xphead xdut.xs2.head xdut.c2p xdut.high xdut.high )
set terminals = ( $terminals xdut.xs2.xknp xdut.s2n xdut.s2p xdut.low vss )
set terminals = ( $terminals xdut.xs2.xkpp xdut.s2n xdut.s2p xdut.high xdut.high )
set terminals = ( $terminals xdut.xs2.xknn xdut.s2p xdut.s2n xdut.low vss )
set terminals = ( $terminals xdut.xs2.xkpn xdut.s2p xdut.s2n xdut.high xdut.high )
set terminals = ( $terminals xdut.xs2.xbreak1 xdut.xs2.break xdut.s2n xdut.high xdut.high )
set terminals = ( $terminals xdut.xs2.xbreak2 xdut.s2p xdut.s2p xdut.xs2.break xdut.high )
set terminals = ( $terminals xdut.xs2.xbreakdummy xdut.s2n xdut.high xdut.high xdut.high )
set terminals = ( $terminals xdut.xs2.xbreak3 xdut.s2n xdut.s2n xdut.xs2.nbreak vss )
set terminals = ( $terminals xdut.xs2.xbreak4 xdut.xs2.nbreak xdut.s2p xdut.low vss )
set terminals = ( $terminals xdut.xs2.xbreakdummy2 xdut.s2p xdut.low xdut.low vss )
set terminals = ( $terminals xdut.xc3an xdut.c3p xdut.s2n xdut.low vss )
set terminals = ( $terminals xdut.xc3ap xdut.c3p xdut.s2n xdut.high xdut.high )
set terminals = ( $terminals xdut.xc3bn xdut.c3n xdut.s2p xdut.low vss )
set terminals = ( $terminals xdut.xc3bp xdut.c3n xdut.s2p xdut.high xdut.high )
set terminals = ( $terminals xdut.xm3.xnip xdut.m3n xdut.s3n xdut.xm3.tail vss )
set terminals = ( $terminals xdut.xm3.xnin xdut.m3p xdut.s3p xdut.xm3.tail vss )
set terminals = ( $terminals xdut.xm3.xntail xdut.xm3.tail xdut.c3p xdut.low vss )
set terminals = ( $terminals xdut.xm3.xpip xdut.m3n xdut.s3n xdut.xm3.head xdut.high )
set terminals = ( $terminals xdut.xm3.xpin xdut.m3p xdut.s3p xdut.xm3.head xdut.high )
set terminals = ( $terminals xdut.xm3.xphead xdut.xm3.head xdut.c3n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm3.xknp xdut.m3n xdut.m3p xdut.low vss )
set terminals = ( $terminals xdut.xm3.xkpp xdut.m3n xdut.m3p xdut.high xdut.high )
set terminals = ( $terminals xdut.xm3.xknn xdut.m3p xdut.m3n xdut.low vss )
set terminals = ( $terminals xdut.xm3.xkpn xdut.m3p xdut.m3n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm3.xbreak1 xdut.xm3.break xdut.m3n xdut.high xdut.high )
set terminals = ( $terminals xdut.xm3.xbreak2 xdut.m3p xdut.m3p xdut.xm3.break xdut.high )
set terminals = ( $terminals xdut.xm3.xbreakdummy xdut.m3n xdut.high xdut.high xdut.high )
set terminals = ( $terminals xdut.xm3.xbreak3 xdut.m3n xdut.m3n xdut.xm3.nbreak vss )
set terminals = ( $terminals xdut.xm3.xbreak4 xdut.xm3.nbreak xdut.m3p xdut.low vss )
set terminals = ( $terminals xdut.xm3.xbreakdummy2 xdut.m3p xdut.low xdut.low vss )
set terminals = ( $terminals xdut.xs3.xnip xdut.s3n xdut.m3p xdut.xs3.tail vss )
set terminals = ( $terminals xdut.xs3.xnin xdut.s3p xdut.m3n xdut.xs3.tail vss )
set terminals = ( $terminals xdut.xs3.xntail xdut.xs3.tail xdut.c3n xdut.low vss )
set terminals = ( $terminals xdut.xs3.xpip xdut.s3n xdut.m3p xdut.xs3.head xdut.high )
set terminals = ( $terminals xdut.xs3.xpin xdut.s3p xdut.m3n xdut.xs3.head xdut.high )
set terminals = ( $terminals xdut.xs3.xphead xdut.xs3.head xdut.c3p xdut.high xdut.high )
set terminals = ( $terminals xdut.xs3.xknp xdut.s3n xdut.s3p xdut.low vss )
set terminals = ( $terminals xdut.xs3.xkpp xdut.s3n xdut.s3p xdut.high xdut.high )
set terminals = ( $terminals xdut.xs3.xknn xdut.s3p xdut.s3n xdut.low vss )
set terminals = ( $terminals xdut.xs3.xkpn xdut.s3p xdut.s3n xdut.high xdut.high )
set terminals = ( $terminals xdut.xs3.xbreak1 xdut.xs3.break xdut.s3n xdut.high xdut.high )
set terminals = ( $terminals xdut.xs3.xbreak2 xdut.s3p xdut.s3p xdut.xs3.break xdut.high )
set terminals = ( $terminals xdut.xs3.xbreakdummy xdut.s3n xdut.high xdut.high xdut.high )
set terminals = ( $terminals xdut.xs3.xbreak3 xdut.s3n xdut.s3n xdut.xs3.nbreak vss )
set terminals = ( $terminals xdut.xs3.xbreak4 xdut.xs3.nbreak xdut.s3p xdut.low vss )
set terminals = ( $terminals xdut.xs3.xbreakdummy2 xdut.s3p xdut.low xdut.low vss )
set terminals = ( $terminals xdut.xoffn xdut.on off xdut.low vss )
set terminals = ( $terminals xdut.xoffp xdut.on off xdut.high xdut.high )
set terminals = ( $terminals xdut.xzn xdut.z xdut.s3n xdut.zfoot vss )
set terminals = ( $terminals xdut.xzon xdut.zfoot xdut.on xdut.low vss )
set terminals = ( $terminals xdut.xzp xdut.z xdut.s3n xdut.high xdut.high )
set terminals = ( $terminals xdut.xzpon xdut.z xdut.on xdut.high xdut.high )
set terminals = ( $terminals xdut.xoutn fdiv xdut.z xdut.flow vss )
set terminals = ( $terminals xdut.xoutp fdiv xdut.z xdut.fhigh xdut.fhigh )

set failures = 0
set c = 1
while $c le 4
  set corner_name = $corner_names[$c]
  set supply = $supplies[$c]

  * CORNER DECK
  echo "vco_prescaler testbench, $corner_name" > corner.cir
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $processes[$c]" >> corner.cir
  echo ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_$passives[$c].spice" >> corner.cir
  echo ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_$passives[$c].spice" >> corner.cir
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >> corner.cir
  echo ".include $ROOT/cells/vco_clkin.spice" >> corner.cir
  echo ".include $ROOT/cells/vco_prescaler.spice" >> corner.cir
  echo ".include $ROOT/benches/divider_load.spice" >> corner.cir
  echo ".include $ROOT/benches/fdiv_load.spice" >> corner.cir
  echo ".param supply=$supply" >> corner.cir
  echo ".temp $temperatures[$c]" >> corner.cir
  echo ".include $ROOT/benches/blocks/vco_prescaler_tb_circuit.spice" >> corner.cir
  echo ".end" >> corner.cir
  source corner.cir
  echo "== $corner_name: vdd $supply V, $temperatures[$c] C, $processes[$c], passives $passives[$c]"

  * WAKE STATE
  * the operating point that every run starts from, with clk low and off low
  destroy all
  op
  let wake1 = v(xdut.s1p)
  let wake2 = v(xdut.s2p)
  let wake3 = v(xdut.s3p)
  let wake_current = -i(vdd)*1e6
  echo "$corner_name operating point: s1p $&wake1 V, s2p $&wake2 V, s3p $&wake3 V, supply $&wake_current uA"

  set top = 0
  set scanning = 1
  set r = 1
  while $r le $#run_frequencies
    set frequency = $run_frequencies[$r]
    set output = $run_outputs[$r]
    let period = 1/$frequency
    let stop = ($run_settles[$r] + 4*$run_ratios[$r] + 6)*period
    let step = period/20
    let most = period/40
    let high = period/2 - 30e-12
    alter @vclock[pulse] = [ 0 $supply 100p 30p 30p $&high $&period 0 ]
    tran $&step $&stop 0 $&most
    rusage accept
    let supply = $supply
    let mid = supply/2
    let ratio = $run_ratios[$r]
    let period = 1/$frequency
    let settle = $run_settles[$r]*period
    let ghz = $frequency/1e9

    * EDGES
    * Rising crossings of half the supply, each taken at the first point above it. Missing
    * edges leave the 1 s sentinel, so a stage that stops fails the count instead of the run.
    let points = length(time)
    let later = time[1,points-1]
    let above = v($output) gt mid
    let rises = above[1,points-1]*(1 - above[0,points-2])
    let clock_above = v(clk_in) gt mid
    let clock_rises = clock_above[1,points-1]*(1 - clock_above[0,points-2])
    let edge0 = vecmin(rises*(later gt settle)*later + (1 - rises*(later gt settle)))
    let edge1 = vecmin(rises*(later gt edge0 + period/2)*later + (1 - rises*(later gt edge0 + period/2)))
    let edge2 = vecmin(rises*(later gt edge1 + period/2)*later + (1 - rises*(later gt edge1 + period/2)))
    let edge3 = vecmin(rises*(later gt edge2 + period/2)*later + (1 - rises*(later gt edge2 + period/2)))
    let count1 = mean(clock_rises*(later ge edge0)*(later lt edge1))*length(later)
    let count2 = mean(clock_rises*(later ge edge1)*(later lt edge2))*length(later)
    let count3 = mean(clock_rises*(later ge edge2)*(later lt edge3))*length(later)
    * the counts come from a mean times a length, so they are compared within half a cycle
    let dividing = (edge3 lt 1)*(abs(count1 - ratio) lt 0.5)*(abs(count2 - ratio) lt 0.5)*(abs(count3 - ratio) lt 0.5)

    * RAIL TO RAIL
    let window = (time ge edge0)*(time le edge3)
    let lowest = vecmin(v($output)*window + 10*(1 - window))
    let highest = vecmax(v($output)*window - 10*(1 - window))
    let clock_low = vecmin(v(clk_in)*window + 10*(1 - window))
    let clock_high = vecmax(v(clk_in)*window - 10*(1 - window))
    * fdiv must pass 10% and 90% of the supply; the first stage's s1p stays between the local
    * rails, so its scan judges the count alone
    let rails = (lowest lt 0.1*supply)*(highest gt 0.9*supply)
    let pass = dividing*(rails + (ratio lt 8) - rails*(ratio lt 8))

    if ratio eq 8
      echo "RESULT $corner_name clk $&ghz GHz: clock rises per fdiv period $&count1 $&count2 $&count3, fdiv $&lowest to $&highest V, divide by 8 pass $&pass"
      if pass eq 0
        echo "FAIL $corner_name: fdiv is not clk/8 rail to rail at $&ghz GHz"
        let next = $failures + 1
        set failures = "$&next"
      else

        * SUPPLY POWER AND INPUT CAPACITANCE
        * over whole fdiv periods; the input charge is the driver's current into vco_clkin, half
        * of its rectified mean per clock period and per volt of swing
        meas tran supply_current avg i(vdd) from=$&edge0 to=$&edge3
        let power_mw = -supply_current*supply*1e3
        let input_current = abs(i(vprobe))
        meas tran input_mean avg input_current from=$&edge0 to=$&edge3
        let input_ff = input_mean*period/(2*(clock_high - clock_low))*1e15
        meas tran high_mean avg v(xdut.high) from=$&edge0 to=$&edge3
        meas tran low_mean avg v(xdut.low) from=$&edge0 to=$&edge3
        let drop_mv = (supply - high_mean)*1e3
        let rise_mv = low_mean*1e3
        echo "RESULT $corner_name clk $&ghz GHz: power_mw $&power_mw, local rails $&drop_mv mV under vdd and $&rise_mv mV over vss, vco_clkin input $&input_ff fF, clk $&clock_low to $&clock_high V"

        * DEVICE VOLTAGE
        * largest voltage between any two terminals of each MOSFET over the three fdiv periods
        let worst = 0
        let device = 0
        set worst_device = none
        while device lt $#terminals/5
          let index = 5*device + 1
          set instance = "$&index"
          let index = index + 1
          set drain = "$&index"
          let index = index + 1
          set gate = "$&index"
          let index = index + 1
          set source = "$&index"
          let index = index + 1
          set bulk = "$&index"
          let vd = v($terminals[$drain])
          let vg = v($terminals[$gate])
          let vs = v($terminals[$source])
          let vb = v($terminals[$bulk])
          let pairs = vecmax(window*abs(vd - vg))
          let next = vecmax(window*abs(vd - vs))
          let pairs = pairs + (next - pairs)*(next gt pairs)
          let next = vecmax(window*abs(vd - vb))
          let pairs = pairs + (next - pairs)*(next gt pairs)
          let next = vecmax(window*abs(vg - vs))
          let pairs = pairs + (next - pairs)*(next gt pairs)
          let next = vecmax(window*abs(vg - vb))
          let pairs = pairs + (next - pairs)*(next gt pairs)
          let next = vecmax(window*abs(vs - vb))
          let pairs = pairs + (next - pairs)*(next gt pairs)
          if pairs gt worst
            let worst = pairs
            set worst_device = $terminals[$instance]
          end
          let device = device + 1
        end
        echo "RESULT $corner_name clk $&ghz GHz: device_v_max $&worst V at $worst_device (at most 1.96 V)"
        if worst gt 1.96
          echo "FAIL $corner_name: $worst_device reaches $&worst V at $&ghz GHz"
          let next = $failures + 1
          set failures = "$&next"
        end
      end
    else
      if pass eq 0
        set scanning = 0
      end
      if $scanning eq 1
        set top = "$&ghz"
      end
      echo "toggle $corner_name clk $&ghz GHz: clock rises per s1p period $&count1 $&count2 $&count3, s1p $&lowest to $&highest V, clk $&clock_low to $&clock_high V, pass $&pass"
    end
    destroy all
    reset
    let next = $r + 1
    set r = "$&next"
  end
  echo "RESULT $corner_name first stage top toggle frequency $top GHz (highest scanned clk with every lower one passing)"

  * STOPPED CLOCK
  * 40 clock pulses at 1.47 GHz, then clk stays low (as the divider holds it in power-down) or
  * high; off rises at 60 ns. Every node is driven, but the rails and nodes settle on leakage
  * for tens of ns, so each supply current is the mean of the last 10 ns before off rises and
  * before the run ends. fdiv must have run rail to rail before the clock stopped.
  set stop_levels = ( low high )
  set k = 1
  while $k le 2
    set stopped = $stop_levels[$k]
    if $k eq 1
      alter @vclock[pulse] = [ 0 $supply 100p 30p 30p 310p 680p 40 ]
    else
      alter @vclock[pulse] = [ $supply 0 100p 30p 30p 310p 680p 40 ]
    end
    alter @voff[pulse] = [ 0 $supply 60n 100p 100p 1 2 ]
    tran 100p 120n 0 200p
    rusage accept
    meas tran on_current avg i(vdd) from=50n to=60n
    meas tran off_current avg i(vdd) from=110n to=120n
    meas tran fdiv_down max v(fdiv) from=61n to=120n
    meas tran fdiv_running max v(fdiv) from=2n to=27n
    let supply = $supply
    let on_na = -on_current*1e9
    let off_na = -off_current*1e9
    let held = (fdiv_down lt 0.1*supply)*(fdiv_running gt 0.9*supply)
    echo "RESULT $corner_name clk stopped $stopped: supply current $&on_na nA with off low and $&off_na nA with off high, fdiv at most $&fdiv_down V with off high (running, up to $&fdiv_running V), held low pass $&held"
    if held eq 0
      echo "FAIL $corner_name: fdiv not held low with off high and clk stopped $stopped"
      let next = $failures + 1
      set failures = "$&next"
    end
    destroy all
    reset
    let next = $k + 1
    set k = "$&next"
  end
  destroy all
  remcirc
  let next = $c + 1
  set c = "$&next"
end

* VERDICT
* A failed division or hold, or a device over 1.96 V, makes the run fail.
if $failures gt 0
  echo "FAIL: $failures checks failed"
  quit 1
end
echo "RESULT every division and power-down check passed"
.endc
.end
