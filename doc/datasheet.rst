SAKLO datasheet
===============

SAKLO is a differential LC VCO for 2.1 to 2.8 GHz, a hard IP block on SKY130 for the local
oscillator of a frequency-hopped 2.4 GHz receiver. A complementary cross-coupled pair drives a
tank made of an external coil, a 4-bit switched MIM bank and a small AC-coupled varactor pair.
The bank selects one of 16 coarse bands and the varactor tunes within a band, so the varactor
stays small and the coil sets the tank Q. A PMOS tail mirror with an RC noise filter sets the
core current from a 50 uA reference, and a differential inverter buffer clocks a quadrature
divide-by-two, which gives the LO in quadrature at half the tank frequency on ip, in, qp and qn.
A divide-by-eight prescaler on ip gives fdiv, a sixteenth of the tank frequency, for band
selection and the PLL. The divider and prescaler take their own supply pin, vdd_div, at the
level of vdd, and a pin pd powers the whole IP down. The core's strength follows the band so
that the phase noise stays flat: codes 0 to 7 run a fixed 60% of the cross-coupled pair on about
3.55 mA, and b3 switches in the rest of the pair for codes 8 to 15 on 3.0 mA (tt).

::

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

The core, the varactor block and the bank are drawn in klayout.db scripts and checked with DRC
and LVS. The tail, footer, CM hold, varactor bias, buffer, power-down control, divider and
prescaler are schematic, and the top cell carries an estimate of the wiring between blocks.
Every block is a hand-written SPICE subcircuit on the sky130A PDK.

.. figure:: vco_core.png

   Drawn core (``vco_core``, 880 um2: fixed NMOS pair, NMOS section, PMOS section and fixed
   PMOS pair from the bottom), from ``make pictures``.

Pins of saklo_vco
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 56

   * - Pin
     - Kind
     - Range
     - Notes
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Supply of core, bias and buffer.
   * - vdd_div
     - supply
     - equal to vdd
     - Supply of the divider and prescaler. It must sit at the level of vdd (see operating
       conditions).
   * - vss
     - ground
     - 0 V
     - Ground of every block.
   * - iref
     - bias input
     - 50 uA sunk
     - Reference of the tail mirror and of the varactor and CM-hold bias. The benches drive it
       from a current source with 1 Mohm in parallel. In power-down the reference is cut from
       the pin and an nfet clamps the pin to vss, so a source that keeps sinking 50 uA holds it
       about 13 mV below vss (tt).
   * - en
     - static input
     - CMOS level
     - High turns the core on. An open en is held low inside the IP by two dividers of
       154 kohm, which draw 24 uA at 1.8 V. Its edge charges the footer switch's gate and the
       header inverter's input through series resistors, so a driver weaker than the benches'
       (100 ohm, 100 ps edges) lengthens start-up.
   * - pd
     - static input
     - CMOS level
     - High powers the IP down. Pulled high inside the IP by 540 kohm, so an open pin powers
       down. Driven low it draws 3.3 uA at 1.8 V.
   * - vtune
     - analog input
     - 0.2 to 1.6 V
     - Frequency falls as vtune rises. The benches drive it through 1 kohm. Its ceiling is
       under operating conditions.
   * - b3 b2 b1 b0
     - static inputs
     - CMOS level
     - Band code, b3 is the MSB. Code 0 is the top band. There is no logic behind the pins.
       Each set bit draws about 11.5 uA into the bank's gate divider, and b3 24 uA more into
       the tail and footer dividers that switch the core's section.
   * - lp, ln
     - tank
     - see the swing rows
     - Coil terminals. The coil is placed between them, outside the IP.
   * - ip, in, qp, qn
     - outputs
     - rail to rail of vdd_div
     - The LO in quadrature at half the tank frequency. qp rises a quarter of the output
       period after ip, and in and qn are the complements of ip and qp. Each drives one mixer
       LO input.
   * - fdiv
     - output
     - rail to rail of vdd_div
     - A sixteenth of the tank frequency, divided from ip. It drives one logic input.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply (vdd)
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Tuning voltage (vtune)
     - 0.2 to 1.6 V, never above vdd + 0.3 V and never above 1.8 V
   * - Reference current (iref)
     - 50 uA
   * - Coil between lp and ln
     - 3.0 nH, Q = 10 at 2.4 GHz
   * - Divider supply (vdd_div)
     - equal to vdd, from the same source
   * - Load on ip, in, qp and qn
     - one mixer LO input each
   * - Load on fdiv
     - one logic input

The 1.8 V ceiling on vtune is the tighter one over the whole supply range. The varactors' source
and drain are p+ diffusions in an n-well held at 1.35 to 1.51 V, and those junctions must stay
off.

The coil is an external part, never part of the IP. The bench coil (``benches/coil.spice``) has
4.52 ohm of copper in series, 20 fF across and 40 fF from each end to vss, and reads Q = 9.73
and L = 3.08 nH at its terminals at 27 C. In every bench the mixer LO input is a CMOS inverter
(nfet_01v8 2 um, pfet_01v8 4 um, L 0.15 um) plus 10 fF of wire (``benches/divider_load.spice``)
and the logic input on fdiv is a sky130_fd_sc_hd__buf_1 from the PDK's own netlist plus 20 fF
(``benches/fdiv_load.spice``).

vdd_div must stay at the level of vdd. The divider's clocks come from the buffer on vdd, and with
vdd_div above vdd the divider's clocked pfets never turn fully off and leak (design review,
finding 37). Every bench and every locked corner ties vdd_div to vdd.

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - pd
     - en
     - Mode
     - vdd current (tt)
     - vdd_div current (tt)
     - Outputs
   * - high or open
     - any
     - power-down: every bias, the buffer and the divider's supply are open
     - 0.021 to 0.037 uA
     - under 0.001 uA
     - ip, in, qp, qn and fdiv held on vss
   * - low
     - low
     - standby: bias running, core off, buffer halted
     - 712 uA
     - 0.010 uA
     - ip, in, qp, qn and fdiv hold a static state
   * - low
     - high
     - running
     - 4.94 mA (code 0, 0.9 V)
     - 1.20 mA
     - quadrature LO and fdiv

The currents are from the recorded run of every order of pd and en (``make recorded``, deck
``benches/recorded/pd_orders.sp``, tt, code 0, vtune 0.9 V), over the last 5 us of each state and
the last 100 ns of a running one. The power-down rows of the characteristics table give the
current at every corner. In power-down the benches keep sinking 50 uA at iref, and the gate
dividers on en and the band bits still draw from those pins when they are driven high.

Power-up and enable
-------------------

vdd, iref and vtune must be settled, and pd low, at least 100 us before en rises. The varactor
gates are biased through 5.1 Mohm and recover from the vdd and vtune ramps with a time constant
of about 30 us at tt, longer with the resistors high and cold. The tail filter (about 13 us) and
the n-well filter of the varactor bias (about 12 us) settle inside the same wait. With a 50 us
wait, code 15 at ss_cold was still 0.52% off frequency 50 ns after en (design notes, start-up and
power-up). After pd falls every bias recovers as it does after power-up, within 1% of the same
times, so the same 100 us apply before en rises.

The enable opens the core at its header and its footer and leaves the filtered tail gate
charged, so start-up after en is not slowed by the filter. While en is low the CM hold keeps lp
and ln at the running common mode, to avoid a common-mode step through the bank and varactor
MIMs at enable, and the buffer holds its outputs static, so the divider holds its state and draws
no current. The divider has no reset. It starts from whatever state it holds when the buffer's
clocks begin, and the outputs' phase order (qp after ip) is set by the latch pair, not by the
starting state. The rows "Start-up after power-up" below come from the power-up bench, which
ramps vdd, iref, vtune and the code pins from zero in 1 us and raises en 100 us later, and the
row "Divider start" counts the codes at which the divider divides correctly over the last 40
tank cycles of that run.

Outside this order:

- With en already high when pd falls, the core starts only when its bias has recovered, and in
  the meantime the buffer's self-biased outputs sit near mid-supply, so the divider's latches run
  as a ring oscillator from vdd_div (0.74 mA at tt, ``pd_orders.sp``). Keep en low until
  100 us after pd falls.
- With iref stepped at en (deck ``iref_at_en.sp``) the core does not start within the run. The
  differential swing is 0.36 mV at 118 to 120 ns, which is the coil's own noise.
- With en left open (deck ``en_open.sp``) the core is off and the IP draws 712 uA from vdd,
  most of it in the buffer's self-biased first stages.

Band selection
--------------

The band code on b3 to b0 switches binary-weighted MIM units across the tank, so the frequency
falls as the code rises. The table gives each band at tt, from the sweep bench of the signoff
run named under electrical characteristics.

.. include:: datasheet_tables.rst
   :start-after: .. begin codes
   :end-before: .. end codes

Electrical characteristics
--------------------------

The tables and plots of this section are generated by ``make datasheet`` (``python3 -m
saklo.datasheet build/signoff/saklo doc``) from the folder that ``signoff run
signoff/saklo.toml`` writes. The generated file names that folder on its first line. As
committed, they come from the signoff run that ``.ci/run`` made on a clean clone.

.. include:: datasheet_tables.rst
   :start-after: .. begin source
   :end-before: .. end source

The Netlist column says what was simulated:

- extracted means that the core, the varactor block and the bank were simulated from their
  extraction (with each device's fingers merged) and the tail, footer, CM hold, varactor bias and
  buffer from their schematics, with the bench coil. signoff's own table calls these rows "met
  on the schematic", because part of the VCO stays schematic.
- model means the Python model of the VCO. Its phase noise is an estimate, because ngspice has
  no periodic noise analysis and its devices are silent in transient.

The Bench column names the bench of ``signoff/saklo.toml`` that made the figure. The Limit column
gives the specification's limit, or the project's own row where the specification has none.

.. include:: datasheet_tables.rst
   :start-after: .. begin characteristics
   :end-before: .. end characteristics

The figures are defined as follows.

- Frequency and swing are taken over the last 10 whole cycles of a 15 ns sweep run that started
  from its operating point with a short kick. Swing is the differential tank voltage, peak to
  peak.
- Tuning gain is (f at 0.2 V - f at 1.6 V) / 1.4 V for one code, the mean over the tuning range.
- Band overlap is the range that two adjacent codes both cover, as a share of the step between
  their band centres. Band step error is taken in tank capacitance (1/f^2) and is reported only,
  since there is no trim.
- Supply power is all the power that the IP draws from vdd, averaged over 10 ns of steady
  oscillation. The divider and prescaler draw from vdd_div, which is its own row, and the output
  loads have their own supply. Power was run at tt only, where the specification states it.
- Start-up runs from en crossing vdd/2 until the differential envelope last enters 90% of its
  final value, the mean over the last 20 ns of a run that ends 105 ns after en. The start-up
  bench puts the coil's own thermal noise, seeded, in series with the winding. The mismatch rows
  are 8 fixed-seed samples at tt. The benches drive en from a source with 100 ps edges through
  100 ohm. en charges the footer switch's gate (nfet_01v8 320/0.15) and the header inverter's
  input, each through a res_high_po w=0.35 l=4, so a weaker driver, such as a small standard
  cell, lengthens start-up.
- Start-up after power-up is judged against the end of the same run, as the start-up bench
  is. The frequency row gives the error 50 ns after en.
- Thin-oxide device voltage is the largest voltage across any two terminals of a thin-oxide
  device of the IP, divider and prescaler included, in steady oscillation at every code and both
  tuning ends.
- Power-down current is the current of vdd and vdd_div together with pd high and en low, read
  from a transient over its last 10 ns, 40 us after a 1 us power-up ramp with pd high, with the
  reference still sunk. The power-down output level is the highest of ip, in, qp, qn and fdiv
  over the same window.

Frequency per code
~~~~~~~~~~~~~~~~~~

Frequency at both tuning ends and tuning gain of every code, minimum, typical and maximum over
the four corners, from the same sweep tables.

.. include:: datasheet_tables.rst
   :start-after: .. begin per-code
   :end-before: .. end per-code

.. include:: datasheet_tables.rst
   :start-after: .. begin bands-figure
   :end-before: .. end bands-figure

Start-up waveform
~~~~~~~~~~~~~~~~~

.. include:: datasheet_tables.rst
   :start-after: .. begin startup-figure
   :end-before: .. end startup-figure

The end of the start-up run and the sweep differ in frequency and swing. The sweep repeats each
run with the varactor gate voltages corrected to their bias, because the coupling MIMs carry the
common-mode step of start-up onto the gates and these recover through 5.1 Mohm over tens of
microseconds. The start-up run has no such correction and ends 105 ns after en. No run long
enough to follow the gates back to their bias after en was made.

Divided outputs
---------------

ip, in, qp and qn switch at half the tank frequency, rail to rail of vdd_div, and fdiv at a
sixteenth. The quadrature error and the duty cycle rows of the characteristics table are taken
at 2.1, 2.45 and 2.8 GHz of tank frequency over 8 fixed-seed mismatch samples at tt, the divider
rows from the divider bench, which drives the buffer and the divider with 1.3 Vpp differential
from a 150 ohm source per side, 10% under the smallest tank swing of any corner.

.. figure:: divided_tt.png

   Quadrature outputs and fdiv at tt, code 7, vtune 0.2 V, from the sweep bench of the signoff
   run named above (``make datasheet``, ``python3 -m saklo.divplot``).

The phase noise at ip to qn is the VCO's less 6 dB plus the divider's own floor, and at fdiv the
VCO's less 24 dB. The floor is an estimate from ``.noise`` of one latch held at its trip point,
turned into phase noise through the slope of its edge (``benches/blocks/vco_qdiv_noise_tb.sp``,
tt): about -142 dBc/Hz at 1 MHz and -158 dBc/Hz far from the carrier. At 1 MHz it is more than
10 dB under the VCO's estimate less 6 dB at every code and corner.

Band hop
--------

A hop changes the band code while the core runs. The recorded hop runs (``make recorded``, decks
``benches/recorded/hop.sp`` and ``hop_3_4.sp``, measured by ``python3 -m saklo.hop``) hold code 7
until 100 ns, code 8 until 250 ns and code 7 again until 400 ns, and the same for codes 3 and 4,
at tt with 0.9 V of tuning. Every bit that differs flips at each hop and is driven through
1 kohm. The 7 to 8 hop also switches the core's section in and the top-band tail group out. The
frequency is averaged over each 8 cycles.

.. list-table::
   :header-rows: 1

   * - Hop
     - Final frequency
     - Settled within 0.1%
     - Settled within 0.01%
   * - 7 to 8
     - 2.498 GHz
     - 33 ns
     - 64 ns
   * - 8 to 7
     - 2.538 GHz
     - 35 ns
     - 64 ns
   * - 3 to 4
     - 2.755 GHz
     - 20 ns
     - 48 ns
   * - 4 to 3
     - 2.839 GHz
     - 28 ns
     - 56 ns

The slow part of the settling, with a time constant of about 20 ns, is the bank's terminal bias
releasing the units that turn off. The filtered tail gate moves by under 3 mV at a hop. This
run simulates the schematic, which has no extracted wiring, so its bands sit above those of the
tables above. It is not part of signoff, so ``make datasheet`` does not regenerate these
figures.

Supply pushing
--------------

The frequency moves with vdd through the swing and the device capacitances. The pushing bench
(``make pushing``) runs codes 0 and 15 at both tuning ends at each corner's own vdd and 30 mV
away, each from its own operating point. It is largest on code 0, whose fixed pair swings
furthest into the supply, and most at ss_cold.

.. include:: datasheet_tables.rst
   :start-after: .. begin pushing
   :end-before: .. end pushing

Supply noise
~~~~~~~~~~~~

The supply must be quiet enough that pushing does not add to the VCO's own phase noise. The
table gives, for codes 0 and 15 at both tuning ends at every corner, the supply noise density at
1 MHz that adds as much phase noise as the VCO makes itself, so a regulator can be sized from its
first row. The top band at ss_cold needs the quietest supply. vdd_div carries the divider, whose
delay moves with its supply as well, but its pushing is not part of this table.

.. include:: datasheet_tables.rst
   :start-after: .. begin supply-noise
   :end-before: .. end supply-noise

Phase noise
-----------

Phase noise comes from the Python model of the VCO (``saklo/model.py``), which uses Leeson's
equation with Scherer's flicker term (Park et al., "Fully Integrated Low Phase-Noise VCOs With
On-Chip MEMS Inductors", section II, equation 1). At each corner the ``model`` bench takes the
tank loss from AC analysis with the core off, the large-signal capacitance from a drive of the
tank at the oscillation's own waveform, the excess noise factor from .noise of the biased core
over the cycle weighted by the VCO's own impulse sensitivity (charge kicks at four phases in a
transient of each operating point), the flicker corner from the tail current's .noise, and the amplitude from its
own transients of the extracted VCO. It adds the FM term of the varactor bias network and the
pushing term of the tail, with the tail current's noise from .noise at each operating point and
the pushing gain from the running VCO: each point's transient is run again with 50 uA added
into and taken from the tail node. Every phase-noise figure of this datasheet is an estimate.

The worst corner is ff_cold at both frequencies, and there the tail current's noise through the
pushing gain is the largest term at every operating point (at 2.8 GHz, code 0: -112.7 dBc/Hz
of pushing against -120.5 dBc/Hz from the Leeson term, ``make pn-records``). Most of that noise
is the thermal noise of the tail filter's 518 kohm. The figures count the IP's own devices. The
benches drive vtune through 1 kohm, and that resistor's noise through the tuning gain would take
the worst 2.8 GHz figure from -111.9 to -111.8 dBc/Hz (ff_cold, code 0). A loop filter that
drives vtune adds its own noise in the same way. The spread over the codes is 3.74 dB at tt
against 4 dB. At the other corners, where no flatness is specified, it is 4.25 to 5.01 dB
(ff_cold). The figure of merit, -PN + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW) with the core's own
power, is 176.0 to 181.6 dB at 2.1 GHz and 171.0 to 184.4 dB at 2.8 GHz over the corners.

The VCO converts amplitude into frequency: df/dA is -209 MHz/V at code 0 and -106 MHz/V at
code 15 (tt, 0.9 V, ``model_table.csv`` of ``make pn-records``), so its impulse sensitivity
carries a sin(theta) part that an ideal tank lacks. ``make isf`` measures it at 32 phases and
the model's four kicks follow it within 0.17 dB of Leeson term at codes 0 and 15:

.. figure:: isf.png

   Impulse sensitivity at tt, 0.9 V, in units of the ideal tank's cos(theta), from ``make isf``.

Below about 2 MHz the pushing term leads. At 100 kHz the model gives -78.9 dBc/Hz at 2.8 GHz
(tt, code 1) against -100.9 dBc/Hz from the Leeson term and -99.2 dBc/Hz from the FM term, and
98% of the tail current's noise there comes from the tail filter's 518 kohm, which the filter
divides only by the offset over its 12 kHz corner. A PLL around SAKLO suppresses this inside its
bandwidth.

``make pn-records`` runs the model bench at the four corners outside CI and plots phase noise
against offset at 2.1 and 2.8 GHz (the worse code of each) and at 1 MHz against code:

.. figure:: pn_code.png

   Phase noise at 1 MHz against code at 0.9 V, four corners, model estimate
   (``make pn-records``).

.. include:: datasheet_tables.rst
   :start-after: .. begin phase-noise
   :end-before: .. end phase-noise

What was run
------------

- The characteristics, code and per-code tables, the band, start-up and divided-output plots were
  generated from the signoff run folder named in ``datasheet_tables.rst``. No simulation was run
  to make them.
- The hop, iref-at-en, en-open and pd-and-en figures come from ``make recorded`` on the
  schematic at tt. The hop and iref-at-en runs predate the divider and are quoted from the design
  notes.
- Power was run at tt only, and the mismatch samples at tt only.
- The supply pushing table comes from ``make pushing`` on the same netlist, outside signoff, and
  the phase noise it is set against from ``make pn-records``.
- The sweep, start-up and divider benches also ran at crossings of process, supply, temperature
  and passives (``make crossings`` and the runs named in the design notes, outside CI). Their
  worst figures are in the design notes and not in this datasheet.
- The phase-noise rows come from the ``model`` bench of the same signoff run. The phase-noise
  plots come from ``make pn-records``.
- The divider's phase-noise floor is an estimate from ``.noise`` of one latch at tt and was not
  run at the other corners.
