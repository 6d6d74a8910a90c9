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
set run_outputs = ( fdiv fdiv fdiv xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 xdut.q1 )
set run_ratios = ( 8 8 8 2 2 2 2 2 2 2 2 )
set run_settles = ( 16 16 16 10 10 10 10 10 10 10 10 )

* DEVICES
* instance, drain, gate, source and bulk of every MOSFET of vco_prescaler as instantiated here;
* tests/test_prescaler_bench.py checks this list against the cells
set terminals = ( )
set terminals = ( $terminals xdut.xclkin.xn1 xdut.xclkin.mid clk_in vss vss )
set terminals = ( $terminals xdut.xclkin.xp1 xdut.xclkin.mid clk_in xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xclkin.xn2 xdut.ck xdut.xclkin.mid vss vss )
set terminals = ( $terminals xdut.xclkin.xp2 xdut.ck xdut.xclkin.mid xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv1.xp1 xdut.xdiv1.x xdut.q1 xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv1.xp2 xdut.xdiv1.a xdut.ck xdut.xdiv1.x xdut.vlocal )
set terminals = ( $terminals xdut.xdiv1.xn1 xdut.xdiv1.a xdut.q1 vss vss )
set terminals = ( $terminals xdut.xdiv1.xp3 xdut.xdiv1.b xdut.ck xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv1.xn2 xdut.xdiv1.b xdut.xdiv1.a xdut.xdiv1.y vss )
set terminals = ( $terminals xdut.xdiv1.xn3 xdut.xdiv1.y xdut.ck vss vss )
set terminals = ( $terminals xdut.xdiv1.xp4 xdut.q1 xdut.xdiv1.b xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv1.xn4 xdut.q1 xdut.ck xdut.xdiv1.z vss )
set terminals = ( $terminals xdut.xdiv1.xn5 xdut.xdiv1.z xdut.xdiv1.b vss vss )
set terminals = ( $terminals xdut.xdiv1.xclamp xdut.q1 off vss vss )
set terminals = ( $terminals xdut.xdiv2.xp1 xdut.xdiv2.x xdut.q2 xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv2.xp2 xdut.xdiv2.a xdut.q1 xdut.xdiv2.x xdut.vlocal )
set terminals = ( $terminals xdut.xdiv2.xn1 xdut.xdiv2.a xdut.q2 vss vss )
set terminals = ( $terminals xdut.xdiv2.xp3 xdut.xdiv2.b xdut.q1 xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv2.xn2 xdut.xdiv2.b xdut.xdiv2.a xdut.xdiv2.y vss )
set terminals = ( $terminals xdut.xdiv2.xn3 xdut.xdiv2.y xdut.q1 vss vss )
set terminals = ( $terminals xdut.xdiv2.xp4 xdut.q2 xdut.xdiv2.b xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv2.xn4 xdut.q2 xdut.q1 xdut.xdiv2.z vss )
set terminals = ( $terminals xdut.xdiv2.xn5 xdut.xdiv2.z xdut.xdiv2.b vss vss )
set terminals = ( $terminals xdut.xdiv2.xclamp xdut.q2 off vss vss )
set terminals = ( $terminals xdut.xdiv3.xp1 xdut.xdiv3.x xdut.q3 xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv3.xp2 xdut.xdiv3.a xdut.q2 xdut.xdiv3.x xdut.vlocal )
set terminals = ( $terminals xdut.xdiv3.xn1 xdut.xdiv3.a xdut.q3 vss vss )
set terminals = ( $terminals xdut.xdiv3.xp3 xdut.xdiv3.b xdut.q2 xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv3.xn2 xdut.xdiv3.b xdut.xdiv3.a xdut.xdiv3.y vss )
set terminals = ( $terminals xdut.xdiv3.xn3 xdut.xdiv3.y xdut.q2 vss vss )
set terminals = ( $terminals xdut.xdiv3.xp4 xdut.q3 xdut.xdiv3.b xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xdiv3.xn4 xdut.q3 xdut.q2 xdut.xdiv3.z vss )
set terminals = ( $terminals xdut.xdiv3.xn5 xdut.xdiv3.z xdut.xdiv3.b vss vss )
set terminals = ( $terminals xdut.xdiv3.xclamp xdut.q3 off vss vss )
set terminals = ( $terminals xdut.xpoff xdut.drive off xdut.vlocal xdut.vlocal )
set terminals = ( $terminals xdut.xpout fdiv xdut.q3 xdut.drive xdut.vlocal )
set terminals = ( $terminals xdut.xnout fdiv xdut.q3 vss vss )
set terminals = ( $terminals xdut.xnoff fdiv off vss vss )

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
  let wake1 = v(xdut.q1)
  let wake2 = v(xdut.q2)
  let wake3 = v(xdut.q3)
  let wake_current = -i(vdd)*1e6
  echo "$corner_name operating point: q1 $&wake1 V, q2 $&wake2 V, q3 $&wake3 V, supply $&wake_current uA"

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
    rusage all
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
    let dividing = (edge3 lt 1)*(count1 eq ratio)*(count2 eq ratio)*(count3 eq ratio)

    * RAIL TO RAIL
    let window = (time ge edge0)*(time le edge3)
    let lowest = vecmin(v($output)*window + 10*(1 - window))
    let highest = vecmax(v($output)*window - 10*(1 - window))
    let clock_low = vecmin(v(clk_in)*window + 10*(1 - window))
    let clock_high = vecmax(v(clk_in)*window - 10*(1 - window))
    let rails = (lowest lt 0.1*supply)*(highest gt 0.9*supply)
    let pass = dividing*rails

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
        meas tran local_mean avg v(xdut.vlocal) from=$&edge0 to=$&edge3
        let drop_mv = (supply - local_mean)*1e3
        echo "RESULT $corner_name clk $&ghz GHz: power_mw $&power_mw, local rail $&drop_mv mV under vdd, vco_clkin input $&input_ff fF, clk $&clock_low to $&clock_high V"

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
        echo "RESULT $corner_name clk $&ghz GHz: device_v_max $&worst V at $worst_device (goal 1.98 V)"
      end
    else
      if pass eq 0
        set scanning = 0
      end
      if $scanning eq 1
        set top = "$&ghz"
      end
      echo "toggle $corner_name clk $&ghz GHz: clock rises per q1 period $&count1 $&count2 $&count3, q1 $&lowest to $&highest V, clk $&clock_low to $&clock_high V, pass $&pass"
    end
    destroy all
    reset
    let next = $r + 1
    set r = "$&next"
  end
  echo "RESULT $corner_name first stage top toggle frequency $top GHz (highest scanned clk with every lower one passing)"

  * POWER-DOWN
  * 16 clock pulses at 1.47 GHz, then clk stays low as the divider holds it in power-down; off
  * rises 2 ns later. The stack nodes settle on leakage for tens of ns, so the supply current is
  * read over the last 20 ns of a 120 ns run.
  alter @vclock[pulse] = [ 0 $supply 100p 30p 30p 310p 680p 16 ]
  alter @voff[pulse] = [ 0 $supply 13n 100p 100p 1 2 ]
  tran 50p 120n 0 50p
  rusage all
  meas tran down_current avg i(vdd) from=100n to=120n
  meas tran fdiv_down max v(fdiv) from=13.5n to=120n
  meas tran fdiv_running max v(fdiv) from=2n to=11n
  let supply = $supply
  let down_na = -down_current*1e9
  let held = (fdiv_down lt 0.1*supply)*(fdiv_running gt 0.9*supply)
  echo "RESULT $corner_name power-down: supply current $&down_na nA with clk stopped low and off high, fdiv at most $&fdiv_down V (running, up to $&fdiv_running V), held low pass $&held"
  if held eq 0
    echo "FAIL $corner_name: fdiv not held low with off high"
    let next = $failures + 1
    set failures = "$&next"
  end
  destroy all
  remcirc
  let next = $c + 1
  set c = "$&next"
end

* VERDICT
* A failed division or hold makes the run fail; the device voltage is reported against its goal.
if $failures gt 0
  echo "FAIL: $failures checks failed"
  quit 1
end
echo "RESULT every division and power-down check passed"
.endc
.end
