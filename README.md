# SAKLO

SAKLO is a differential LC VCO for 2.1 to 2.8 GHz, hard IP on SKY130 for the local oscillator of a frequency-hopped 2.4 GHz receiver. A complementary cross-coupled pair drives a tank made of an off-core coil, a 4-bit switched MIM bank and a small AC-coupled varactor pair. The bank picks one of 16 coarse bands and the varactor tunes inside a band, so the varactor stays small and the coil sets the tank Q. The core's strength follows the band, so the phase noise stays flat: the top eight codes run a fixed 60% of the pair on a larger current, and b3 switches in the rest of the pair for the lower eight, where the tank loss is higher. A PMOS tail mirror with an RC noise filter sets the core current from a bench reference, and a differential inverter buffer clocks a quadrature divide-by-two, which gives the LO in quadrature at half the tank frequency (ip, in, qp, qn). A divide-by-eight prescaler on ip gives fdiv, a sixteenth of the tank frequency, for band selection and the PLL. The divider and prescaler run from their own supply pin vdd_div, held at the level of vdd. A pin pd powers the whole IP down. Every block is a hand-written SPICE subcircuit on the sky130A kit, in `cells/`. The core (cross-coupled pair, varactor block and bank) is drawn with short klayout.db scripts in `layout/` and simulated from its extraction.

```
          vdd                                         vdd_div
           |                                             |
  iref --[tail mirror + RC filter]      [buffer x2]--->[quadrature /2]---> ip, in, qp, qn
                    |                        ^              | ip
            en --[header switch]             |        [prescaler /8]---> fdiv
                    | tail                   |
             [complementary pair]  [CM hold] | (AC coupled)
     lp o------+----+----+-----------+-------+
               |         |
            [bank]   [varactor]                    coil (off core, lp to ln)
     ln o------+----+----+-----------+-------+
                    |
            en --[footer switch]
                    |
                   vss
        b3..b0 --> bank      vtune --> varactor
        pd --> power-down control: every bias, the buffer's self-bias and the vdd_div header
```

| Drawn block | Area | Picture |
|---|---|---|
| `vco_core` | 880 um2 | [doc/vco_core.png](doc/vco_core.png) |
| `vco_varactor` | 12754 um2 | [doc/vco_varactor.png](doc/vco_varactor.png) |
| `vco_bank` | 16110 um2 | [doc/vco_bank.png](doc/vco_bank.png) |

The areas are signoff's `area_um2` figures of each block's own configuration in the clean-clone `.ci/run` of commit 79abe54 (the core's 879.5 um2 rounded). The pictures are made by `make pictures` (`layout/png.py`) from the GDS that `make layout` writes. The tail, footer, CM hold, varactor bias and buffer stay schematic, and the top cell carries an estimate of the wiring between blocks.

## Results

Every figure below comes from the `signoff run signoff/saklo.toml` that `.ci/run` made on a clean clone (`HOME=$(mktemp -d) bash .ci/run`), at the four corners of the locked limits (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, res and cap high; ff_hot: ff, 1.98 V, 105 C, res and cap low; ff_cold: ff, 1.98 V, -40 C, res and cap low). Its last line was `SIGNOFF OPEN`. In the Netlist column, extracted means that the core, the varactor block and the bank were simulated from their extraction (with each device's fingers merged) and the tail, footer, CM hold, varactor bias and buffer from their schematics, with the coil of `benches/coil.spice`. signoff's own table calls these rows "met on the schematic", because part of the VCO stays schematic. Model means the phase-noise model of `saklo/model.py`, fed by the `model` bench's own simulations of that same netlist at each corner; all of its phase noise is an estimate.

| Row | Limit | Worst | Where | Netlist | Bench | Status |
|---|---|---|---|---|---|---|
| function_typ: 32 runs oscillate, buffers rail to rail | at least 32 runs | 32 | tt | extracted | sweep | met |
| function: the same at every corner | at least 32 runs | 32 | all | extracted | sweep | met |
| coverage_bottom: code 15 at 1.6 V | at most 2.1 GHz | 2.0551 GHz | ff_cold | extracted | sweep | met |
| coverage_top: code 0 at 0.2 V | at least 2.8 GHz | 2.8435 GHz | ff_cold | extracted | sweep | met |
| band_overlap: smallest overlap of adjacent bands | at least 30% of a step | 112.2% | ss_cold | extracted | sweep | met |
| band_step_error (stretch, reported only) | none | 50.0% | ff_cold | extracted | sweep | reported |
| startup_code0: en to 90% of final swing | at most 50 ns | 8.096 ns | ss_cold | extracted | startup | met |
| startup_code15 | at most 50 ns | 9.771 ns | ss_cold | extracted | startup | met |
| startup_code0_mismatch, 8 fixed-seed samples | at most 50 ns | 4.262 ns | tt | extracted | startup | met |
| startup_code15_mismatch, 8 fixed-seed samples | at most 50 ns | 6.636 ns | tt | extracted | startup | met |
| swing: smallest differential tank swing | at least 1.0 Vpp | 1.771 Vpp | ff_hot | extracted | sweep | met |
| power: core, bias and buffer from vdd | at most 16 mW | 8.516 mW | tt | extracted | power | met |
| pn_2g1: phase noise at 1 MHz, 2.1 GHz (estimate) | at most -108 dBc/Hz | -118.26 dBc/Hz | ff_cold | model | model | met |
| pn_2g8: phase noise at 1 MHz, 2.8 GHz (estimate) | at most -108 dBc/Hz | -111.95 dBc/Hz | ff_cold | model | model | met |
| pn_flatness: spread over the 16 codes at 0.9 V (estimate) | at most 4 dB | 3.741 dB | tt | model | model | met |
| model_agreement: model frequency against the transient | at most 1.5% | 0.47% | ff_cold | model | model | met |
| pn_2g1_stretch, pn_2g8_stretch (stretch, estimate) | at most -114 dBc/Hz | -119.97, -115.79 dBc/Hz | tt | model | model | met |
| top_fast_stretch (stretch) | at least 2.9 GHz | 2.8774 GHz | ff_hot | extracted | sweep | missed |
| device_voltage (project row and goal) | at most 1.98 V | 1.9682 V | ff_cold | extracted | sweep | met |
| startup_powerup_code0: en 100 us after pd falls (project row) | at most 50 ns | 8.114 ns | ss_cold | extracted | powerup | met |
| startup_powerup_code15 (project row) | at most 50 ns | 10.09 ns | ss_cold | extracted | powerup | met |
| buffer_bias_powerup: first-stage offset before en (project row) | at most 1000 uV | 2.718 uV | ff_hot | extracted | powerup | met |
| buffer_rail_powerup: en to rail-to-rail outputs (project row) | at most 50 ns | 18.62 ns | ss_cold | extracted | powerup | met |
| buffer_loop_pm: phase margin of the buffer's self-bias loop (project row) | at least 45 deg | 62.61 deg | ss_cold | extracted | buffer_loop | met |
| pushing_agreement: the model's pushing gain against the VCO's own tail step of 100 uA either way (project row) | at most 10% | 1.92% | ss_cold | model | model | met |
| divider_function: I, Q at f/2 and fdiv at f/16 at every code and tuning end (project row) | at least 32 runs | 32 | all | extracted | sweep | met |
| divider_toggle: 1.9 to 3.2 GHz at 1.3 Vpp through the buffer (project row) | 5 points | 4 | ss_cold | schematic | divider | missed, pending |
| quadrature_mismatch, 8 fixed-seed samples (project row) | at most 2 deg | 3.06 deg | tt | schematic | quadrature | missed, pending |
| duty_mismatch, 8 fixed-seed samples (project row) | at most 3% | 1.63% | tt | schematic | quadrature | met |
| divider_power: divider and prescaler from vdd_div (project row) | at most 3.5 mW | 2.043 mW | tt | extracted | power | met |
| divider_start: the divider divides after power-up, no reset (project row) | at least 2 codes | 2 | all | extracted | powerup | met |
| pd_current_typ, pd_current: vdd and vdd_div with pd high (project rows) | at most 1 uA at tt, 10 uA | 0.0217 uA at tt, 4.102 uA | tt, ff_hot | extracted | powerup | met |
| pd_outputs: highest output with pd high (project row) | at most 100 mV | 0.0004 mV | ff_hot | extracted | powerup | met |
| afc_bench, afc_reset, afc_route, afc_setup_slack, afc_hold_slack, afc_count | see the limits | | | | | not built, pending |

The same run signed off each drawn block against its own configuration (`SIGNOFF PASS` for `signoff/vco_core.toml`, `vco_varactor.toml` and `vco_bank.toml`: zero DRC errors in the kit's KLayout deck (`sky130A_mr.drc`, which has no rule on the implant's enclosure of diffusion or tap) and Magic's deck, LVS match, C extraction and the rows on the block alone), and caught the planted layout fault of the bank. It caught all three planted faults of the VCO: the buffer's negative second-stage pfet typed ten times too wide fails `buffer_loop_pm` (38.51 deg), the divider drivers' output nfet typed w=2.5 for 5.5 fails `duty_mismatch` (4.67%), and the n-well filter resistor of the varactor bias typed a hundred times too short fails `pn_flatness` (4.89 dB). `.ci/run` took 3193 s of wall time, over the 30 minutes aimed for, on this machine, where one typical sweep run simulated again alone took 14.9 s. Its spec check ran 1262 ngspice runs with 3.46 M accepted time points and its faults 356 runs with 0.82 M, 65% of the 6.56 M before the cuts. The model's tail steps added 0.72 M of that (design notes, CI work with the divider). A later clean-clone `.ci/run` of commit 938fe5e, with the same counts, figures and faults, took 4668 s (spec check 3907 s, faults 410 s) on this machine in a slower state, where the same sweep run alone took 49.1 s; there the model at tt took 32 minutes and ran under the 60 minutes its bench is allowed.

The model reads the frequency of every code within 0.47% of a transient of the same netlist, and gives the figure of merit (-PN + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW), with the core's own power) as 176.0 to 181.6 dB at 2.1 GHz and 171.0 to 184.4 dB at 2.8 GHz over the corners (`make pn-records`). It weights the core's noise by the VCO's own impulse sensitivity, measured at each operating point by charge kicks at four phases of the cycle, and agrees within 0.17 dB with a 32-phase injection run at codes 0 and 15 on this core (`make isf`). It takes the tail's pushing gain from the running VCO, each operating point's own transient run again with 50 uA added into and taken from the tail node, and the tail current's noise from `.noise` at each point. The project row `pushing_agreement` holds that gain within 10% of the VCO's step for 100 uA either way. The tail's noise through the pushing gain is the largest term at most operating points, most of it from the tail filter's 518 kohm, and ff_cold is the worst corner at both frequencies (design notes, phase-noise budget). Its phase noise counts the IP's own devices. The bench's 1 kohm vtune source is listed apart in the model table, and with it the spread at tt reads 3.9985 dB. The spread over the codes is 3.74 dB at tt, where the specification states it, and 4.25 to 5.01 dB at the other corners (ff_cold, `make pn-records`). It stays that low at tt because the core's strength follows the band: the top eight codes run a fixed 60% of the pair on 3.55 mA, and b3 adds the rest of the pair for the lower eight on 3.0 mA (design notes, per-band core strength). The top band pays for it with supply pushing, -101.8 MHz/V at code 0 and 0.2 V at tt and -300.9 MHz/V at ss_cold (`make pushing`, datasheet). `make pn-records` runs the model at the four corners outside CI and plots phase noise against offset and against code:

![Phase noise against offset](doc/pn_offset.png)

![Phase noise at 1 MHz against code](doc/pn_code.png)

With the divider in, the whole IP's sweep ran at the seven crossings of process, supply, temperature and passives where the earlier runs were tightest (the six at 1.98 V and -40 C, and ss, 1.62 V, -40 C with the passives low), and the start-up and divider benches at all 24 (design notes, device voltage at the crossings). All seven oscillate and divide at every code, with the band edges 0.6% and 1.0% past 2.1 and 2.8 GHz at the tightest. The varactor now holds, but the buffer's second stage reads 2.0100 V at ss, 1.98 V, -40 C with the passives low, and the item stays in `signoff/pending`. Start-up holds at all 24 (at most 9.77 ns), and at 1.3 Vpp the divider divides all 5 points at 16 crossings, 4 at 7 and 3 at ff, 1.98 V, 105 C with the passives high.

`signoff/pending` lists every open item with its reason, and `doc/design_notes.rst` records the runs behind the design, the per-band core strength and the attempts that chose it, and every design failure met so far. The product datasheet is `doc/datasheet.rst`.

### Bands at typical

Frequency and differential tank swing per code at both tuning ends, tt, drawn core extracted. The table was generated by `python3 -m saklo.table build/signoff/saklo/spec/sweep/tt/sweep_table.csv --markdown` from the same run, and `make sweep` prints it again from a fresh typical sweep.

| code | f at 0.2 V (GHz) | f at 1.6 V (GHz) | swing at 0.2 V (Vpp) | swing at 1.6 V (Vpp) |
|---:|---:|---:|---:|---:|
| 0 | 2.8804 | 2.6585 | 3.222 | 3.145 |
| 1 | 2.7950 | 2.5902 | 3.167 | 3.089 |
| 2 | 2.7170 | 2.5270 | 3.112 | 3.034 |
| 3 | 2.6453 | 2.4680 | 3.059 | 2.981 |
| 4 | 2.5791 | 2.4133 | 3.008 | 2.929 |
| 5 | 2.5176 | 2.3620 | 2.958 | 2.878 |
| 6 | 2.4608 | 2.3144 | 2.909 | 2.829 |
| 7 | 2.4072 | 2.2691 | 2.861 | 2.782 |
| 8 | 2.3799 | 2.2438 | 2.587 | 2.516 |
| 9 | 2.3320 | 2.2029 | 2.546 | 2.475 |
| 10 | 2.2865 | 2.1639 | 2.506 | 2.435 |
| 11 | 2.2438 | 2.1273 | 2.468 | 2.396 |
| 12 | 2.2034 | 2.0921 | 2.430 | 2.358 |
| 13 | 2.1651 | 2.0589 | 2.393 | 2.321 |
| 14 | 2.1286 | 2.0271 | 2.357 | 2.284 |
| 15 | 2.0939 | 1.9966 | 2.322 | 2.249 |

![Band coverage at tt](doc/bands_tt.png)

The plot was made from the same sweep table by `python3 -m saklo.plot build/signoff/saklo/spec/sweep/tt/sweep_table.csv doc/bands_tt.png "Band coverage at tt, drawn core extracted (signoff run, sweep bench)"`.

## Ports of saklo_vco

| Pin | Kind | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | the oscillator's supply |
| vdd_div | supply | equal to vdd | the divider's and prescaler's supply; it must sit at the level of vdd, because above vdd the divider's clocked pfets leak (design review, finding 37) |
| iref | bias | 50 uA sunk by the bench | benches put 1 Mohm beside the source; the bench keeps sinking it in power-down, where an nfet clamps the pin to vss |
| en | static input | CMOS level | high turns the core on; held low inside the IP by two 154 kohm dividers, which draw 24 uA at 1.8 V; its edge charges the footer switch's gate and the header inverter's input through series resistors, so a driver weaker than the benches' (100 ohm, 100 ps edges), such as a small standard cell, lengthens start-up |
| pd | static input | CMOS level | high powers the IP down; pulled high inside the IP by 540 kohm, so an open pin powers down, and a pin driven low draws 3.3 uA at 1.8 V |
| vtune | analog input | 0.2 to 1.6 V | benches drive it through 1 kohm; never above 1.8 V, so the varactor's p+ to n-well junctions (n-well at 1.35 to 1.51 V) stay off |
| b3 b2 b1 b0 | static inputs | CMOS level | b3 is the MSB; code 0 is the top band; a set bit draws about 11.5 uA into the bank's divider, b3 24 uA more into the tail and footer |
| lp, ln | tank | | coil terminals |
| ip, in, qp, qn | outputs | rail to rail of vdd_div | the LO in quadrature at half the tank frequency, qp a quarter period after ip; each into a mixer's LO driver; held on vss in power-down and while en is low they hold a static state |
| fdiv | output | rail to rail of vdd_div | a sixteenth of the tank frequency, from ip, into one logic input; held on vss in power-down |

vdd, iref and vtune must be settled at least 100 us before en rises. The varactor gates recover from the ramps of vtune and vdd through 5.1 Mohm, and at ss_cold 50 us left code 15 0.5% off frequency at 50 ns after en. After pd falls, the same 100 us apply before en rises. The load of every bench is, per quadrature output, a mixer's LO driver input (nfet_01v8 2 um, pfet_01v8 4 um, L 0.15 um) plus 10 fF of wire, in `benches/divider_load.spice`, and on fdiv the input of a kit sky130_fd_sc_hd__buf_1 plus 20 fF, in `benches/fdiv_load.spice`. The coil is a lumped 3.0 nH model in `benches/coil.spice`, never part of the IP. Its Q is omega L / R = 10 at 2.4 GHz and 27 C, with 4.52 ohm of copper in series, which reads Q = 9.73 and L = 3.08 nH at its terminals (`tests/test_coil.py`).

## Blocks

| Cell | Contents |
|---|---|
| `saklo_vco` | the top cell: the oscillator, the divider and the prescaler on vdd_div, and estimated wiring between blocks |
| `vco_core` | cross-coupled nfet_01v8_lvt and pfet_01v8_lvt pairs: a fixed pair (60%) and a section (40%) whose sources are tail_s and foot_s |
| `vco_bank` | 15 equal switched MIM units, bit k has 2^k units, with each bit's gate line held 3% under the pin by a divider |
| `vco_varactor` | two AC-coupled pfet_01v8 varactors in an n-well at a fixed level, their gate resistors, and decoupling of vtune, gate and well levels |
| `vco_varbias` | gate (about 0.27 V) and n-well (about 1.35 V) levels of the varactors from one mirror leg of the filtered reference, so neither follows vdd; the n-well level is filtered by 1.0 Mohm and 10.4 pF |
| `vco_tail` | reference, RC noise filter (518 kohm, 20.8 pF, near 12 kHz), 64-unit tail mirror (3.0 mA) and a 12-unit group for codes 0 to 7, header switch, the section's PMOS switch, and the en and b3 inverters on rails 60 mV inside the supply |
| `vco_footer` | footer switch, the section's NMOS switch, and their gate dividers 3% under en and b3 |
| `vco_cmhold` | replica that holds the tank at its running common mode while the core is off |
| `vco_buffer` | per side an AC-coupled lvt inverter with resistor self-bias, then an output inverter between two local rails inside the supply |
| `vco_pd` | power-down control: the 540 kohm pull-up on pd, off and on levels a little inside the supply, and the header of the bank's mid-supply divider |
| `vco_osc` | the oscillator: tank, core, bias, power-down control and buffer, with the buffer's outputs as internal clocks |
| `vco_qdiv` | quadrature divide-by-two: two static latches clocked by the buffer, four output drivers, a dummy prescaler input on qp, on local rails |
| `vco_clkin` | the prescaler's clock input stage, two inverters on rails of their own; the divider carries the same cell on qp |
| `vco_prescaler` | divide-by-eight from ip to fdiv: three static divide-by-two stages on local rails, fdiv held low by off |
| `vco_divheader` | the header that opens vdd_div for the divider and prescaler in power-down, and the nfets that hold ip, in, qp, qn and fdiv on vss there |

## Use

The project needs ngspice 45 with the sky130A kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off command that judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run signoff/saklo.toml` is signed off. Today that line is `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met or not built yet.

Two commands do all the set-up and work on a fresh machine. Both install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make sweep` | the main job: the typical sweep of 32 runs and its table of frequency and swing per code |
| `make test` | the tests: pytest on the measurement code, the phase-noise model and its injection code, the datasheet generator and the coil, the layouts, then the list of open items, `signoff run` on each drawn block's configuration beside the main job (`make sweep`, log in `build/main_job.log`), and `signoff run signoff/saklo.toml` |

Other targets run one bench at one corner (`make startup`, `make power`, `make powerup`, `make model`, `make divider`, each with `CORNER=ss_cold`, `CORNER=ff_hot` or `CORNER=ff_cold` if wanted), the quadrature and duty error over the 8 mismatch samples at tt (`make quadrature`), the block benches (`make blocks`), the recorded runs of the design notes (`make recorded`, which include every order of pd and en), the ngspice runs and accepted time points of the last runs per bench and corner with the wall time of one sweep run alone (`make work`, which `make test` prints at its end), the sweep, start-up and divider benches at all 24 crossings of process, supply, temperature and passives (`make crossings`, outside CI), the supply pushing at codes 0 and 15 at the four corners (`make pushing`, about 25 minutes on 2 cores, into `doc/pushing.csv`), and the start-up margin of each code against its own band's loss on the model records (`make startup-margin`). `make layout` draws the three blocks into `build/gds`, extracts them with `signoff extract` and merges each device's fingers (`saklo/fingers.py`) into `build/merged`, which the sweep and start-up simulate. `make pictures` redraws the PNGs of the drawn blocks. `make pn-records` runs the phase-noise model in full at the four corners and writes `doc/pn_offset.png`, `doc/pn_code.png` and `doc/pn_codes.csv`, the band centres' phase noise that the datasheet's supply-noise table reads. `make isf` injects charge at 32 phases of the cycle at codes 0 and 15 at tt, follows the phase for 150 ns and splits the AM-to-PM conversion into its parts, against the model's own four kicks (about 4 minutes, outside CI, `doc/isf.png`), and `make datasheet` regenerates the datasheet's tables and plots from `build/signoff/saklo`, the folder that `signoff run signoff/saklo.toml` writes. `.ci/run` installs what it uses and calls `make test`. Runs land in `build/`, which is never committed, and no GDS is committed.

## Repository

| Path | Contents |
|---|---|
| `cells/` | the IP, one subcircuit per file |
| `layout/` | one klayout.db script per drawn block, the layer table (`kit.py`) and the picture script |
| `benches/` | the start-up and power decks, the fixture, coil and divider load; `blocks/` holds block benches, `drawn/` the benches of the drawn blocks' own configurations, and `recorded/` the decks of the recorded runs |
| `saklo/` | Python that writes the command benches' decks and measures frequency, swing, buffer edges, band overlap, band-step error, start-up and hop settling from `wrdata` files; the phase-noise model (`model.py`), its bench (`modelbench.py`), the charge-injection measurement (`isf.py`) and its 32-phase record (`isfrecord.py`); the buffer loop-gain bench; the divider and quadrature benches and their measurements of division, quadrature, duty and toggle range (`divider.py`, `division.py`); the divided-output plot (`divplot.py`); the count of CI's work (`work.py`); the shared ngspice runner; the finger merge of extracted netlists, the wiring-capacitance table, the crossings table and the datasheet generator |
| `signoff/` | the configuration of the VCO, one per drawn block, the crossings, the locked limits and the pending list |
| `tests/` | pytest cases; inputs the project writes are in `tests/cases/`, the planted layout and circuit faults in `tests/faults/` |
| `doc/` | datasheet, design notes, design review and plots |
