Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's
model cards, and again later for two further cases. Each finding below is tied to the test or
run that covers it in this project, with its status. Figures come from the runs
named in ``design_notes.rst`` and in the README.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A standard-threshold pair needs 0.70 + 0.93 V of stack at ss, 1.62 V and -40 C, more
       than the supply, so the core cannot start.
     - fatal
     - Cross-coupled pair in nfet_01v8_lvt and pfet_01v8_lvt.
     - Core operating point at ss_cold with both flavours (design notes); ``function`` and
       ``swing`` rows at ss_cold.
     - met
   * - 2
     - 160 fF bank units give too small a step, so code 15 at ff_hot stays near 2.17 GHz.
     - fatal
     - Unit sized from the step, typical target 1.98 to 2.90 GHz.
     - ``coverage_bottom`` at ff_hot.
     - met, extracted (2.0485 GHz worst, at ff_cold)
   * - 3
     - Capacitance margin left empty raises the bottom band to about 2.13 GHz.
     - serious
     - Margin taken by a fixed MIM pair that puts code 0 at 2.90 GHz.
     - ``coverage_bottom`` and ``coverage_top``; after extraction.
     - met, extracted; the per-band core's own capacitance centres the bands, and the pair was
       dropped
   * - 4
     - Enable steps the tank common mode by about 1.1 V, turning off bank units on and moving
       the varactor gates, so t90 exceeds 50 ns.
     - fatal
     - Header and footer open the core while off, and a CM hold keeps the tank at its running
       common mode.
     - ``startup_code0`` at every corner and over 8 mismatch samples.
     - met, extracted
   * - 5
     - A start-up bench can read a lossy state that outlasts a short run as final.
     - serious
     - Final amplitude from the last 20 ns of a 125 ns run; a run whose envelope moves over 2%
       in its last 50 ns, or whose frequency at en + 50 ns is over 0.5% off, is refused.
     - pytest cases on a rising envelope, a moving frequency and no oscillation.
     - met
   * - 6
     - A self-biased standard-threshold buffer has no gain at ss_cold.
     - serious
     - First buffer stage in nfet_01v8_lvt and pfet_01v8_lvt.
     - ``function`` row at ss_cold.
     - met
   * - 7
     - Swing at ss_cold, code 15, 1.6 V is tight.
     - serious
     - Tail overdrive at most 0.15 V, 3.0 nH coil, slow and hot run as a crossing.
     - ``swing`` at ss_cold; crossing at ss, 1.62 V, 105 C.
     - met, extracted: 1.768 Vpp at the corners, 1.45 Vpp at the worst crossing
   * - 8
     - Varactor and bank oxides see up to 2.3 V.
     - serious
     - Varactor gates and off bank terminals biased away from the rails; 1.98 V held by a
       project goal.
     - Sweep prints the largest device voltage; row ``device_voltage`` and its goal.
     - unmet (2.0182 V at ff_cold), pending after three recorded attempts
   * - 9
     - A serial sweep takes about 38 minutes.
     - serious
     - Sweep decks run in a pool of one-thread ngspice processes; counts bound every run.
     - Points and CPU seconds per run recorded; CI wall time recorded.
     - met
   * - 10
     - en raised before iref settles leaves the filtered tail gate far from its value.
     - minor
     - Port rule on iref before en.
     - Start-up with iref stepped at en (design notes).
     - run; the rule is now 100 us (case 2 below)
   * - 11
     - A floating en leaves the footer gate without a DC path.
     - minor
     - res_high_po pull-down on en inside the IP.
     - Operating point with en open (design notes).
     - met
   * - 12
     - vtune above vdd forward-biases the varactor's S/D to n-well diode.
     - minor
     - Port rule: vtune at most 1.8 V, since the n-well now sits at a fixed 1.35 to 1.51 V.
       An operating point of the varactor and its bias block at tt and ff, 27 and 105 C
       and 1.98 V showed no junction current up to vtune 2.2 V (3 pA), so the rule is kept from
       the junction's built-in voltage, not from a simulated current.
     - Port table of the README; datasheet.
     - stated in the README; datasheet pending
   * - 13
     - The varactor bias resistors add about 43 fF at code 0.
     - minor
     - Counted in the varactor's share of the fixed capacitance.
     - ``coverage_top``.
     - met, extracted
   * - 14
     - Swing and coil Q at the bottom band are lower than first budgeted.
     - minor
     - Budget updated.
     - ``pn_2g1`` at ff_hot.
     - met: -118.26 dBc/Hz, worst at ff_cold (model, estimate)
   * - 15
     - Bank code changes settle through the terminal bias resistors.
     - minor
     - Terminal resistors chosen for 20 ns or less where power allows.
     - Hop run between codes 7 and 8 (design notes).
     - run: 33 to 36 ns to 0.1%, 64 to 68 ns to 0.01% (``make recorded``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 22 10

   * - #
     - Case
     - Fix
     - Test or run
     - Status
   * - 1
     - Each 15 ns sweep run starts from the non-oscillating operating point, so the varactor
       gates, which recover through their 5 Mohm bias in tens of us, sit too low while the
       frequency and overlap are read.
     - Every sweep run is repeated with corrected initial gate voltages until the mean gate
       voltage over the measured cycles is within 2 mV of its bias.
     - Sweep table column ``bias_error_mv_by_pass``: 10 to 83 mV in the first pass, under
       2 mV in the last, at all three corners. No long transient was run to compare.
     - fixed
   * - 2
     - vdd and iref raised together and en raised 20 us later, with the filter 15% slow, start
       up with the biases still moving.
     - Port rule: vdd, iref and vtune settled at least 100 us before en, since the varactor
       gate bias is slower than the filter. The power-up bench ramps them from zero, waits
       100 us and judges start-up against the start-up from a settled operating point.
     - Rows ``startup_powerup_code0`` and ``startup_powerup_code15`` at every corner; the
       recorded 20 us and 50 us runs with the slow filter (design notes).
     - fixed

Review of the first circuit on the specified coil
-------------------------------------------------

The first circuit was run again at corners and crossings it had not met, on a coil set to
Q = 10, and the plan for the drawn core was read against the specification. Findings 16 to 23:

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 22 10

   * - #
     - Case
     - Fix
     - Test or run
     - Status
   * - 16
     - The bench coil had one 2.26 ohm where 4.52 ohm was meant, so it read Q = 19.2 at
       2.4 GHz and every tank figure was made on a tank twice as good.
     - 2.26 ohm in each half, Q = omega L / R = 10 at 2.4 GHz and 27 C (9.73 at the
       terminals). The start-up noise is the thermal noise of that resistance at the run's
       temperature.
     - ``tests/test_coil.py`` (AC of the coil alone); every row re-run at every corner, old and
       new figures side by side in the design notes.
     - fixed
   * - 17
     - On Q = 10 the lowest frequency at ss, 1.62 V, -40 C with the passives low was 2.1185 GHz.
     - Varactor rebiased for three bank steps of range; bands re-centred after extraction
       with the fixed MIM pair; tail raised to 3.0 mA for swing at the hot crossings.
     - ``make crossings`` (24 combinations, design notes); ``coverage_bottom`` and
       ``coverage_top`` at every corner, extracted.
     - fixed; every crossing met with the margin aimed for
   * - 18
     - The varactor range fell to 51 to 60 fF at 1.98 V and -40 C, under the bank step, and
       0.2 to 0.9 V moved it by 1 to 4 fF, because its gate level and n-well followed vdd.
     - Gates near 0.25 V and n-well near 1.35 V from ``vco_varbias``, a mirror leg of the
       filtered reference into a resistor divider. Knee near 1.1 V, held there by the oxide
       limit from vtune to gate.
     - Varactor block bench over supply, temperature and process (220 to 230 fF at 0.45 V
       peak); every row at ff_cold; ``tuning_range`` of ``signoff/vco_varactor.toml``.
     - fixed; knee near 1.1 V, not 0.9 V
   * - 19
     - Block and recorded decks named the kit by an absolute path.
     - The decks name ``$PDK_ROOT`` and ``$ROOT``, which ``benches/run_deck.sh`` fills in.
     - ``make blocks`` and ``make recorded``.
     - fixed
   * - 20
     - AC of the biased core reads the tank capacitance about 6% low against the transient.
     - For the model: loss from AC with the core off, capacitance from a driven large-signal
       bench, fixed pair included.
     - ``model_agreement`` at every corner.
     - fixed: 0.59% worst (ff_cold), with the drive carrying the transient's harmonics
   * - 21
     - A planted fault in a drawn block's schematic moves only LVS, because the extraction is
       simulated.
     - The fault that must move a model figure goes into a block that stays schematic.
     - Its ``[[fault]]`` entry.
     - in ``vco_varbias``; it moves ``pn_flatness`` from 4.00 to 5.89 dB, but that row fails
       without it too, so the entry stays pending
   * - 22
     - A core that never starts makes the start-up bench refuse its run, which scores as an
       error, and a CM tie typed in kohm fails nothing.
     - Start-up faults are aimed at a measured failure or at ``function``.
     - The circuit ``[[fault]]`` entries.
     - fixed: the circuit faults aim at ``buffer_loop_pm`` and ``pn_flatness``, neither through
       start-up
   * - 23
     - The bank unit had one MIM with its top plate on the tank and the other on the switch
       node, so a mirrored drawing could not match it.
     - Both MIMs have their top plate on the tank.
     - LVS of ``vco_bank`` in ``signoff/vco_bank.toml``.
     - fixed

Review of the model
-------------------

The model bench was read against the specification and run at every corner before its figures
were taken. Each finding below comes from those runs, or for finding 28 from the logs of the
previous clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 22 10

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 24
     - The varactor bias leg's channel noise reached the n-well unfiltered: -101.7 dBc/Hz of FM at
       tt, code 0, 1 MHz, past the -108 dBc/Hz limit.
     - 1.0 Mohm and 10.4 pF on the n-well in ``vco_varbias``.
     - ``pn_2g8`` at every corner; power-up at ss_cold for the slower well.
     - fixed: FM term -133.5 dBc/Hz at tt, code 0
   * - 25
     - A pure sinusoidal drive read the top band 1.9% high against the transient, because the
       voltage-limited swing carries a 7% third harmonic.
     - The drive reproduces the transient's common mode and four harmonics per node.
     - ``model_agreement`` at every corner.
     - fixed: 0.59% worst
   * - 26
     - The tail filter resistor's own noise set the pushing term at -123.3 dBc/Hz at code 0.
     - Filter at 518 kohm and 20.8 pF.
     - ``pn_2g8``; power-up at ss_cold.
     - fixed: -129.3 dBc/Hz with the drive-based pushing gain; the filter still sets 69% of the
       tail noise, and pushing reads -117.8 dBc/Hz at tt, code 0 (finding 42)
   * - 27
     - The phase-noise spread over the codes has a floor of 3.74 dB in the Leeson term alone,
       from f0^4 of a fixed coil against the supply-limited top band.
     - None within the drawn blocks; three attempts on the schematic blocks recorded.
     - ``pn_flatness`` at tt.
     - unmet: 4.0019 dB, pending
   * - 28
     - The power-up settle run took 0.2 ns steps because ngspice caps the step at a fiftieth of
       the saved window, about 600 s of CI.
     - The 1 ns ceiling given explicitly.
     - CI wall time.
     - fixed: 101,006 points


Review of the drawn core and the model
--------------------------------------

The landed circuit was run again from a clean clone, its impulse sensitivity was measured by
charge injection, its benches were run at combinations of process, supply, temperature and
passives that no project bench runs, and the plan for flat phase noise, the divider and band
selection was read against the specification. Findings 29 to 38 follow. Where the fix is a
circuit or block not built yet, the status says so, and the matching rows stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 22 10

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 29
     - The flatness margin was not real. At tt the spread read 4.0019 dB with 6 phases of the
       cycle and 3.9914 dB with 24, so model detail moved the row across its limit. F ran from
       4.6 (code 15) to 9.8 (code 0), 15.0 at ff_cold, because the core's noise conductance is
       4 to 9 times the tank loss, and the three recorded attempts changed only filters.
     - Per-band core strength: a fixed 60% pair with 3.55 mA for codes 0 to 7, and b3 switching
       in the rest of the pair on 3.0 mA for codes 8 to 15 (design notes, per-band core
       strength, with the four attempts that chose it).
     - ``pn_flatness`` in CI; ``make pn-records``; ``make isf`` on the new core; the planted
       model fault, now caught by ``signoff run``.
     - met: 3.74 dB at tt; 4.25 to 5.01 dB at the other corners, where no flatness is
       specified
   * - 30
     - The pair cannot simply be cut. The core's start-up row (4.74) is read against a fixed
       452 ohm tank, but the bottom band's own loss at ff_hot is 248 ohm, so its real margin is
       about 2.6. A top-band current cut costs swing at ff_hot, where code 0 is already near
       voltage limiting.
     - Start-up margin stated against each band's own extracted loss at every locked corner, at
       least 2 for the weakest setting; the pair is cut only for the top eight codes, which also
       get more current.
     - ``make startup-margin`` (core on its tail, footer and CM hold, each code against its own
       Rp from the model records); start-up rows at every corner and over mismatch; the
       crossings.
     - met: 2.70 at ff_hot (code 15), 2.94 for the fixed pair (code 7)
   * - 31
     - The whole circuit with its logic was planned at tt only, and its 0.5 us budget left out
       reset release, the start edge and the read (about 0.65 us, 130,000 points at 5 ps).
     - The count run at every locked corner, under 150,000 points each.
     - ``afc_count`` at every corner.
     - open: logic not built, row in ``signoff/pending``
   * - 32
     - The prescaler loads I but not Q: 12 fF behind a 0.6 to 1.2 kohm latch output delays I by
       2.5 to 5 degrees at 1.47 GHz, against a 2 degree limit.
     - An identical dummy input stage on Q inside the divider: the prescaler's own
       ``vco_clkin`` on qp, its output loaded like the prescaler's first stage.
     - ``quadrature_mismatch`` over 8 mismatch samples at tt.
     - dummy built; the row stays in ``signoff/pending`` at 3.06 deg, set by the clock buffer's
       side-to-side mismatch (design notes, buffer into the divider)
   * - 33
     - In power-down with the reference still sunk, the opened diode lets the filter and the
       bench pull iref to about -16 V, and with the diode connected vdd supplies the 50 uA
       against a 1 uA limit.
     - In power-down the diode and the filter are opened at iref and iref is clamped to vss.
     - ``pd_current_typ`` and ``pd_current``, read from the power-up bench's transient with
       50 uA still sunk at iref; ``pd_outputs``; ``make recorded`` (every order of pd and en).
     - met: 0.0217 uA at tt and 4.102 uA at ff_hot (clean-clone ``.ci/run``); iref sits 12.7 mV below vss at tt
   * - 34
     - With the bank switch mended, the footer (gate at en = vdd, foot ringing below vss) still
       exceeds 1.98 V at ff_cold.
     - Bank and footer gates 3% under their pins through dividers; the tail's inverters between
       rails 60 mV inside the supply, the header's well on its source; the buffer's output
       stage between two local rails; the varactor gate level 20 mV higher.
     - ``device_voltage`` at every corner; the bank's Q and the footer's drop on their block
       benches.
     - met: 1.9685 V at ff_cold
   * - 35
     - CI took 1279 s with up to 36 ngspice processes on 8 cores, and the divider and the logic
       will add work. Fewer workers did not help, so time must come from less work.
     - CI time recorded by bench with each landing, with the cuts that keep every check (design
       notes, simulation cost).
     - ``.ci/run`` wall time.
     - recorded: 1282 s, model 55% of the runs; 1711 and 1658 s on the per-band core
   * - 36
     - The band search ends on the highest code still above the target, up to one step plus one
       count above it, not half a step.
     - The search's reach stated as such; code 15 still tunes about 4% down by 1.5 V.
     - The logic bench's reach check at every corner.
     - open: logic not built
   * - 37
     - vdd_div above vdd leaks: at 1.98 V against 1.62 V the divider's clocked pfets pass
       2.8 uA/um at ff, 105 C.
     - vdd_div is held at the level of vdd, as every locked corner sets it, and the datasheet
       states it.
     - Datasheet pins and operating conditions; every bench ties vdd_div to the corner's vdd.
     - met: stated in the datasheet and the README's port table
   * - 38
     - The model missed the AM-to-PM conversion. The impulse sensitivity of the extracted VCO,
       measured by charge injection at 32 phases, is 1.05 cos(theta) - 0.92 sin(theta)
       (rms-normalised) at code 0 and 1.25 cos - 0.66 sin at code 15, where the model assumed
       1.41 cos(theta). The Leeson term was 2.4 dB optimistic at code 0.
     - The model bench kicks each operating point at four phases in a twin of its own transient
       and weights the core's densities with the fitted sensitivity.
     - ``make isf`` (32 phases at codes 0 and 15 against the model, within 0.5 dB);
       ``tests/test_isf.py``; ``pn_flatness``, ``pn_2g1``, ``pn_2g8``.
     - fixed: model within 0.07 dB of 32 phases, 0.17 dB on the per-band core
   * - 39
     - CI's work outgrew the machines. A clean-clone ``.ci/run`` on another 8-core machine took
       4268 s. The wall time follows the total work, not the pool size, and the divider adds a
       quarter to every whole-VCO deck.
     - CI prints its ngspice runs and accepted time points per bench and corner, and the wall
       time of one sweep run alone. The model's noise, drive and kick runs at tt only; start-up
       noise held 40 ps and 8 ps steps; the power-up settle at 5 ns steps and no separate target
       run; the sweep's and model's tuned points from their centres' gates; first passes at 8 ps
       (design notes, CI work with the divider).
     - ``make work`` at the end of ``make test``; the clean-clone wall time beside the lone-run
       time.
     - work not met: the spec check and faults take 4.28 M accepted points, 65% of the 6.56 M
       before the cuts, after the model's tail steps (finding 42) added 0.72 M; the clean-clone
       ``.ci/run`` took 3193 s with a lone sweep run of 14.9 s (1907 s and 14.3 s before them)
   * - 40
     - The device voltage passed 1.98 V at 8 of the 12 crossings at 1.98 V, up to 2.0352 V on a
       varactor at code 0.
     - The varactor gate level raised from 0.27 to 0.37 V (three levels tried, design notes,
       device voltage at the crossings).
     - ``make crossings``; ``device_voltage`` at every locked corner.
     - varactor mended: it holds at the seven crossings swept. The item stays in
       ``signoff/pending``, because the four-stage buffer's second stage reads 2.0100 V at ss,
       1.98 V, -40 C, passives low, and 17 crossings were not swept
   * - 41
     - Supply noise sets the top band's phase noise: through -301 MHz/V at ss_cold, 30 nV/rtHz
       at 1 MHz adds about -104 dBc/Hz.
     - The datasheet gives, per corner, code and tuning end, the supply noise at which pushing
       equals the VCO's own phase noise, tightest first.
     - ``make pushing`` and ``make pn-records``, the datasheet's supply-noise table.
     - met: the datasheet's supply-noise table, tightest at ss_cold, code 0, 0.2 V
       (-300.9 MHz/V, 3.9 nV/rtHz at 1 MHz)
   * - 42
     - Pushing gain from drives holding amplitude and common mode was a quarter to a sixth of the
       VCO's own, so phase noise read 3 to 8 dB optimistic.
     - Gain from each point's tail step.
     - ``pushing_agreement``
     - fixed: pn_2g8 -111.95 dBc/Hz, ff_cold
