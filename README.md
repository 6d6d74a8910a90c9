# SAKLO

SAKLO is a differential LC VCO for 2.1 to 2.8 GHz, hard IP on SKY130 for the local oscillator of a frequency-hopped 2.4 GHz receiver. A complementary cross-coupled pair drives a tank made of an off-core coil, a 4-bit switched MIM bank and a small AC-coupled varactor pair. The bank picks one of 16 coarse bands and the varactor tunes inside a band, so the varactor stays small and the coil sets the tank Q. The core's strength follows the band, so the phase noise stays flat: the top eight codes run a fixed 60% of the pair on a larger current, and b3 switches in the rest of the pair for the lower eight, where the tank loss is higher. A PMOS tail mirror with an RC noise filter sets the core current from a bench reference, and a differential inverter buffer drives the divider input. Every block is a hand-written SPICE subcircuit on the sky130A kit, in `cells/`. The core (cross-coupled pair, varactor block and bank) is drawn with short klayout.db scripts in `layout/` and simulated from its extraction.

```
          vdd                                        vdd
           |                                          |
  iref --[tail mirror + RC filter]                [buffer x2]--> outp, outn
                    |                                    ^
            en --[header switch]                         | (AC coupled)
                    | tail                               |
             [complementary pair]      [CM hold]         |
     lp o------+----+----+-----------------+-------------+
               |         |
            [bank]   [varactor]                   coil (off core, lp to ln)
     ln o------+----+----+-----------------+-------------+
                    |
            en --[footer switch]
                    |
                   vss
        b3..b0 --> bank      vtune --> varactor
```

| Drawn block | Area | Picture |
|---|---|---|
| `vco_core` | 880 um2 | [doc/vco_core.png](doc/vco_core.png) |
| `vco_varactor` | 12754 um2 | [doc/vco_varactor.png](doc/vco_varactor.png) |
| `vco_bank` | 16100 um2 | [doc/vco_bank.png](doc/vco_bank.png) |

The pictures are made by `make pictures` (`layout/png.py`) from the GDS that `make layout` writes. The tail, footer, CM hold, varactor bias and buffer stay schematic, and the top cell carries an estimate of the wiring between blocks.

## Results

Every figure below comes from the `signoff run signoff/saklo.toml` that `.ci/run` made on a clean clone (`HOME=$(mktemp -d) bash .ci/run`), at the four corners of the locked limits (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, res and cap high; ff_hot: ff, 1.98 V, 105 C, res and cap low; ff_cold: ff, 1.98 V, -40 C, res and cap low). Its last line was `SIGNOFF OPEN`. In the Netlist column, extracted means that the core, the varactor block and the bank were simulated from their extraction (with each device's fingers merged) and the tail, footer, CM hold, varactor bias and buffer from their schematics, with the coil of `benches/coil.spice`. signoff's own table calls these rows "met on the schematic", because part of the VCO stays schematic. Model means the phase-noise model of `saklo/model.py`, fed by the `model` bench's own simulations of that same netlist at each corner; all of its phase noise is an estimate.

| Row | Limit | Worst | Where | Netlist | Bench | Status |
|---|---|---|---|---|---|---|
| function_typ: 32 runs oscillate, buffers rail to rail | at least 32 runs | 32 | tt | extracted | sweep | met |
| function: the same at every corner | at least 32 runs | 32 | all | extracted | sweep | met |
| coverage_bottom: code 15 at 1.6 V | at most 2.1 GHz | 2.0485 GHz | ff_cold | extracted | sweep | met |
| coverage_top: code 0 at 0.2 V | at least 2.8 GHz | 2.8476 GHz | ff_cold | extracted | sweep | met |
| band_overlap: smallest overlap of adjacent bands | at least 30% of a step | 140.1% | ss_cold | extracted | sweep | met |
| band_step_error (stretch, reported only) | none | 49.6% | ff_cold | extracted | sweep | reported |
| startup_code0: en to 90% of final swing | at most 50 ns | 8.409 ns | ss_cold | extracted | startup | met |
| startup_code15 | at most 50 ns | 10.11 ns | ss_cold | extracted | startup | met |
| startup_code0_mismatch, 8 fixed-seed samples | at most 50 ns | 4.282 ns | tt | extracted | startup | met |
| startup_code15_mismatch, 8 fixed-seed samples | at most 50 ns | 5.998 ns | tt | extracted | startup | met |
| swing: smallest differential tank swing | at least 1.0 Vpp | 1.767 Vpp | ff_hot | extracted | sweep | met |
| power: core and buffer into the divider load | at most 16 mW | 7.772 mW | tt | extracted | power | met |
| pn_2g1: phase noise at 1 MHz, 2.1 GHz (estimate) | at most -108 dBc/Hz | -120.63 dBc/Hz | ff_hot | model | model | met |
| pn_2g8: phase noise at 1 MHz, 2.8 GHz (estimate) | at most -108 dBc/Hz | -118.52 dBc/Hz | ff_hot | model | model | met |
| pn_flatness: spread over the 16 codes at 0.9 V (estimate) | at most 4 dB | 2.981 dB | tt | model | model | met |
| model_agreement: model frequency against the transient | at most 1.5% | 0.66% | ff_cold | model | model | met |
| pn_2g1_stretch, pn_2g8_stretch (stretch, estimate) | at most -114 dBc/Hz | -123.09, -120.44 dBc/Hz | tt | model | model | met |
| top_fast_stretch (stretch) | at least 2.9 GHz | 2.8795 GHz | ff_hot | extracted | sweep | missed |
| device_voltage (project row and goal) | at most 1.98 V | 1.9685 V | ff_cold | extracted | sweep | met |
| startup_powerup_code0: en 100 us after power-up (project row) | at most 50 ns | 8.484 ns | ss_cold | extracted | powerup | met |
| startup_powerup_code15 (project row) | at most 50 ns | 10.44 ns | ss_cold | extracted | powerup | met |
| buffer_bias_powerup: first-stage offset before en (project row) | at most 1000 uV | 0.800 uV | ss_cold | extracted | powerup | met |
| buffer_rail_powerup: en to rail-to-rail outputs (project row) | at most 50 ns | 8.898 ns | ss_cold | extracted | powerup | met |
| buffer_loop_pm: phase margin of the buffer's self-bias loop (project row) | at least 45 deg | 56.79 deg | ss_cold | extracted | buffer_loop | met |
| afc_bench, afc_reset, afc_route, afc_setup_slack, afc_hold_slack, afc_count | see the limits | | | | | not built, pending |

The same run signed off each drawn block against its own configuration (`SIGNOFF PASS` for `signoff/vco_core.toml`, `vco_varactor.toml` and `vco_bank.toml`: zero DRC errors in the KLayout and Magic decks, LVS match, C extraction and the rows on the block alone), and caught the planted layout fault of the bank. It caught both planted circuit faults: the buffer's output nfet typed ten times too wide fails `buffer_loop_pm` (38.94 deg at ss_cold), and the n-well filter resistor of the varactor bias typed a hundred times too short fails `pn_flatness` (5.257 dB at tt). `.ci/run` took 1658 s of wall time (a first clean-clone run of the same circuit, before two code refactors, gave the same figures in 1711 s).

The model reads the frequency of every code within 0.66% of a transient of the same netlist, and gives the figure of merit (-PN + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW), with the core's own power) as 179.0 to 184.7 dB at 2.1 GHz and 178.8 to 184.6 dB at 2.8 GHz over the corners. It weights the core's noise by the VCO's own impulse sensitivity, measured at each operating point by charge kicks at four phases of the cycle, and agrees within 0.17 dB with a 32-phase injection run at codes 0 and 15 on this core (`make isf`). Its phase noise counts the IP's own devices. The bench's 1 kohm vtune source, listed apart in the model table, would take the worst 2.8 GHz figure to -116.70 dBc/Hz. The spread over the codes is 2.98 dB at tt and at most 3.93 dB at the other corners, because the core's strength follows the band: the top eight codes run a fixed 60% of the pair on 3.43 mA, and b3 adds the rest of the pair for the lower eight on 3.0 mA (design notes, per-band core strength). The top band pays for it with supply pushing, -104 MHz/V at code 0 and 0.2 V at tt (`make pushing`, datasheet). `make pn-records` runs the model at the four corners outside CI and plots phase noise against offset and against code:

![Phase noise against offset](doc/pn_offset.png)

![Phase noise at 1 MHz against code](doc/pn_code.png)

The sweep and start-up benches also ran at all 24 crossings of process, supply, temperature and passives on the per-band core (`make crossings`). Every one met coverage, overlap, swing and start-up, with the overlap at least 118.4%, the swing at least 1.45 Vpp and start-up at most 10.2 ns. The top edge kept 1.08% beyond 2.8 GHz, but the bottom edge reached 2.0814 GHz at ss, 1.62 V, -40 C, 0.1% short of the 1% margin aimed for. The device voltage exceeded 1.98 V at 8 of the 12 crossings at 1.98 V, up to 2.0352 V on a varactor at code 0, and stands in `signoff/pending` (design notes, crossings).

`signoff/pending` lists every open item with its reason, and `doc/design_notes.rst` records the runs behind the design, the per-band core strength and the attempts that chose it, and every design failure met so far. The product datasheet is `doc/datasheet.rst`.

### Bands at typical

Frequency and differential tank swing per code at both tuning ends, tt, drawn core extracted. The table was generated by `python3 -m saklo.table build/signoff/saklo/spec/sweep/tt/sweep_table.csv --markdown` from the same run, and `make sweep` prints it again from a fresh typical sweep.

| code | f at 0.2 V (GHz) | f at 1.6 V (GHz) | swing at 0.2 V (Vpp) | swing at 1.6 V (Vpp) |
|---:|---:|---:|---:|---:|
| 0 | 2.8839 | 2.6421 | 3.227 | 3.136 |
| 1 | 2.7982 | 2.5751 | 3.171 | 3.079 |
| 2 | 2.7199 | 2.5130 | 3.117 | 3.024 |
| 3 | 2.6479 | 2.4552 | 3.063 | 2.971 |
| 4 | 2.5814 | 2.4013 | 3.012 | 2.919 |
| 5 | 2.5198 | 2.3509 | 2.961 | 2.868 |
| 6 | 2.4628 | 2.3039 | 2.913 | 2.820 |
| 7 | 2.4091 | 2.2592 | 2.865 | 2.772 |
| 8 | 2.3817 | 2.2345 | 2.590 | 2.506 |
| 9 | 2.3337 | 2.1942 | 2.549 | 2.465 |
| 10 | 2.2881 | 2.1557 | 2.509 | 2.425 |
| 11 | 2.2453 | 2.1194 | 2.470 | 2.386 |
| 12 | 2.2048 | 2.0848 | 2.432 | 2.349 |
| 13 | 2.1664 | 2.0518 | 2.395 | 2.312 |
| 14 | 2.1299 | 2.0204 | 2.359 | 2.276 |
| 15 | 2.0951 | 1.9902 | 2.324 | 2.240 |

![Band coverage at tt](doc/bands_tt.png)

The plot was made from the same sweep table by `python3 -m saklo.plot build/signoff/saklo/spec/sweep/tt/sweep_table.csv doc/bands_tt.png "Band coverage at tt, drawn core extracted (signoff run, sweep bench)"`.

## Ports of saklo_vco

| Pin | Kind | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply domain |
| iref | bias | 50 uA sunk by the bench | benches put 1 Mohm beside the source |
| en | static input | CMOS level | high turns the core on; held low inside the IP by two 154 kohm dividers, which draw 24 uA at 1.8 V |
| vtune | analog input | 0.2 to 1.6 V | benches drive it through 1 kohm; never above 1.8 V, so the varactor's p+ to n-well junctions (n-well at 1.35 to 1.51 V) stay off |
| b3 b2 b1 b0 | static inputs | CMOS level | b3 is the MSB; code 0 is the top band; a set bit draws about 11.5 uA into the bank's divider, b3 24 uA more into the tail and footer |
| lp, ln | tank | | coil terminals |
| outp, outn | outputs | rail to rail | each into one divider input |

vdd, iref and vtune must be settled at least 100 us before en rises. The varactor gates recover from the ramps of vtune and vdd through 5.1 Mohm, and at ss_cold 50 us left code 15 0.5% off frequency at 50 ns after en. The divider load of every bench is, per output, a CMOS inverter input (nfet_01v8 2 um, pfet_01v8 4 um, L 0.15 um) plus 10 fF of wire, in `benches/divider_load.spice`. The coil is a lumped 3.0 nH model in `benches/coil.spice`, never part of the IP. Its Q is omega L / R = 10 at 2.4 GHz and 27 C, with 4.52 ohm of copper in series, which reads Q = 9.73 and L = 3.08 nH at its terminals (`tests/test_coil.py`).

## Blocks

| Cell | Contents |
|---|---|
| `saklo_vco` | the top cell: block wiring and estimated wiring between blocks |
| `vco_core` | cross-coupled nfet_01v8_lvt and pfet_01v8_lvt pairs: a fixed pair (60%) and a section (40%) whose sources are tail_s and foot_s |
| `vco_bank` | 15 equal switched MIM units, bit k has 2^k units, with each bit's gate line held 3% under the pin by a divider |
| `vco_varactor` | two AC-coupled pfet_01v8 varactors in an n-well at a fixed level, their gate resistors, and decoupling of vtune, gate and well levels |
| `vco_varbias` | gate (about 0.27 V) and n-well (about 1.35 V) levels of the varactors from one mirror leg of the filtered reference, so neither follows vdd; the n-well level is filtered by 1.0 Mohm and 10.4 pF |
| `vco_tail` | reference, RC noise filter (518 kohm, 20.8 pF, near 12 kHz), 64-unit tail mirror (3.0 mA) and a 12-unit group for codes 0 to 7, header switch, the section's PMOS switch, and the en and b3 inverters on rails 60 mV inside the supply |
| `vco_footer` | footer switch, the section's NMOS switch, and their gate dividers 3% under en and b3 |
| `vco_cmhold` | replica that holds the tank at its running common mode while the core is off |
| `vco_buffer` | per side an AC-coupled lvt inverter with resistor self-bias, then an output inverter between two local rails inside the supply |

## Use

The project needs ngspice 45 with the sky130A kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off command that judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run signoff/saklo.toml` is signed off. Today that line is `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met or not built yet.

Two commands do all the set-up and work on a fresh machine. Both install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make sweep` | the main job: the typical sweep of 32 runs and its table of frequency and swing per code |
| `make test` | the tests: pytest on the measurement code, the phase-noise model and its injection code, the datasheet generator and the coil, the layouts, then the list of open items, `signoff run` on each drawn block's configuration beside the main job (`make sweep`, log in `build/main_job.log`), and `signoff run signoff/saklo.toml` |

Other targets run one bench at one corner (`make startup`, `make power`, `make powerup`, `make model`, each with `CORNER=ss_cold`, `CORNER=ff_hot` or `CORNER=ff_cold` if wanted), the block benches (`make blocks`), the recorded runs of the design notes (`make recorded`), the sweep and start-up at all 24 crossings of process, supply, temperature and passives (`make crossings`, about 45 minutes, outside CI), the supply pushing at codes 0 and 15 at the four corners (`make pushing`, about 25 minutes on 2 cores, into `doc/pushing.csv`), and the start-up margin of each code against its own band's loss on the model records (`make startup-margin`). `make layout` draws the three blocks into `build/gds`, extracts them with `signoff extract` and merges each device's fingers (`saklo/fingers.py`) into `build/merged`, which the sweep and start-up simulate. `make pictures` redraws the PNGs of the drawn blocks. `make pn-records` runs the phase-noise model at the four corners and writes `doc/pn_offset.png` and `doc/pn_code.png` (about 7 minutes). `make isf` injects charge at 32 phases of the cycle at codes 0 and 15 at tt, follows the phase for 150 ns and splits the AM-to-PM conversion into its parts, against the model's own four kicks (about 4 minutes, outside CI, `doc/isf.png`), and `make datasheet` regenerates the datasheet's tables and plots from `build/signoff/saklo`, the folder that `signoff run signoff/saklo.toml` writes. `.ci/run` installs what it uses and calls `make test`. Runs land in `build/`, which is never committed, and no GDS is committed.

## Repository

| Path | Contents |
|---|---|
| `cells/` | the IP, one subcircuit per file |
| `layout/` | one klayout.db script per drawn block, the layer table (`kit.py`) and the picture script |
| `benches/` | the start-up and power decks, the fixture, coil and divider load; `blocks/` holds block benches, `drawn/` the benches of the drawn blocks' own configurations, and `recorded/` the decks of the recorded runs |
| `saklo/` | Python that writes the command benches' decks and measures frequency, swing, buffer edges, band overlap, band-step error, start-up and hop settling from `wrdata` files; the phase-noise model (`model.py`), its bench (`modelbench.py`), the charge-injection measurement (`isf.py`) and its 32-phase record (`isfrecord.py`); the buffer loop-gain bench; the shared ngspice runner; the finger merge of extracted netlists, the wiring-capacitance table, the crossings table and the datasheet generator |
| `signoff/` | the configuration of the VCO, one per drawn block, the crossings, the locked limits and the pending list |
| `tests/` | pytest cases; inputs the project writes are in `tests/cases/`, the planted layout and circuit faults in `tests/faults/` |
| `doc/` | datasheet, design notes, design review and plots |
