Design notes
============

These notes keep the runs that shaped the design and every design failure met on the way,
each with its cause and fix. Every figure names the command that made it. Block benches in
``benches/blocks`` and the decks in ``benches/recorded`` run through ``benches/run_deck.sh``
(``make blocks``, ``make recorded``), which fills in ``$PDK_ROOT`` and the project root. They
simulate the schematic. The sweep, start-up, power and power-up benches simulate the drawn core
(``vco_core``, ``vco_bank`` and ``vco_varactor``) from its extraction, unless a run is named as
schematic.

Core headroom at ss_cold
------------------------

The cross-coupled pair uses nfet_01v8_lvt and pfet_01v8_lvt, and so does the buffer's first
stage. The specification names nfet_01v8 and pfet_01v8 for the core, but with the standard
flavours the stack does not fit in the supply at ss_cold. We ran the core's DC operating point
with both flavours at ss, 1.62 V, -40 C, res and cap high, with the real tail, header and footer
(``cd benches/blocks && ngspice -b vco_core_headroom_tb.sp``):

.. list-table::
   :header-rows: 1

   * - Pair
     - Core current
     - Tail node
     - Headroom for header, tail and footer
     - Stack at an ideal 2.5 mA
   * - nfet_01v8_lvt, pfet_01v8_lvt
     - 1.901 mA
     - 1.521 V
     - 0.103 V
     - 1.565 V (0.054 V spare)
   * - nfet_01v8, pfet_01v8
     - 0.013 mA
     - 1.619 V
     - 0.0005 V
     - 2.186 V (0.567 V short)

With the standard pair the tail is pinned at the supply and the core carries 13 uA, so it
cannot start. The low-threshold pair leaves 0.1 V, the tail runs in triode there, and the core
current is set by the stack. The buffer's first stage is low-threshold for the same reason, to
keep gain at ss_cold.

Simulation cost
---------------

Each sweep run is 15 ns at a 4 ps step, which ngspice resolves into 3769 accepted time points
per pass. A run takes two or three passes (see the varactor bias below), so 7538 to 11307
points, 8362 on average, and each 15 ns pass stays under the 10,000 points of the budget. Run
alone on 5 one-thread workers (``SAKLO_JOBS=5 signoff sim signoff/saklo.toml sweep --corner
tt``), the 32 runs at tt took 115 CPU seconds, or 0.43 ms per point. Inside the full ``signoff
run``, where every bench shares the 8 cores, the same runs took 491 CPU seconds, or 1.84 ms per
point. Both come from the sweep table's ``points`` and ``cpu_s`` columns. The whole of ``.ci/run`` on a clean
clone (``HOME=$(mktemp -d) bash .ci/run``) took 299 s of wall time, which it prints on its last
line.

Varactor bias in short runs
---------------------------

A sweep run starts from the operating point without oscillation. Once the swing builds, the
tank common mode falls, and the coupling MIMs carry that step to the varactor gates, which
recover through 5 Mohm in tens of us. In the full ``signoff run`` the first pass of each run read the
gates 10 to 83 mV away from their bias over the three corners, up to about a fifth of a band
step. The sweep therefore repeats each
run with the initial gate voltages corrected by the measured error until the mean gate voltage
over the measured cycles is within 2 mV of its bias, in at most four passes. A run that is not
within 2 mV after four passes counts as failed. The errors of every pass are in the sweep
table's ``bias_error_mv_by_pass`` column. No long transient was run to compare.

Start-up and power-up
---------------------

The start-up bench raises en at 5 ns from a settled operating point and runs 125 ns. The coil
there is ``coil_noisy``, which puts the thermal noise of the coil's own 4.52 ohm, at the run's
temperature and with its tc1, in series with the winding as a seeded trrandom voltage sampled
every 10 ps. Its figures are in the README.

The power-up bench (``signoff sim signoff/saklo.toml powerup --corner tt``) ramps vdd, iref,
vtune and the code pins from zero in 1 us and holds en low for 100 us more. This stretch runs in
1 ns steps, which serve only while the core is off, and its last node voltages start a 125 ns
run in 4 ps steps that raises en 5 ns later. The start-up time is taken against the final
envelope and frequency of the same start-up from the settled operating point, so biases still
moving after power-up show as a slow start or a wrong frequency.

The bench first waited 50 us. In the full ``signoff run`` with that wait, tt read 2.982 and
5.580 ns (frequency at en + 50 ns -0.03% and +0.21% from settled) and ff_hot 3.046 and 5.804 ns,
but code 15 at ss_cold was refused with its frequency +0.52% off. There the varactor gates were
still 84 mV above their settled value, because the vtune and vdd ramps couple onto them and
they recover through 5.1 Mohm with a time constant of about 30 us at tt, longer with the
resistors high and cold. With a 100 us wait (``SAKLO_WAIT_US=100 signoff sim
signoff/saklo.toml powerup --corner ss_cold``) ss_cold read 2.937 and 6.502 ns, with the
frequency -0.06% and +0.18% from settled. The bench now waits 100 us, and the port table asks
for vdd, iref and vtune settled at least 100 us before en. At every corner with that wait
(``signoff sim signoff/saklo.toml powerup``) t90 reads 2.937 to 3.051 ns for code 0 and 5.610
to 6.502 ns for code 15, and the frequency at en + 50 ns is within 0.18% of settled.

With the filter's resistor and MIM each 15% high (``bash benches/recorded/powerup_slow_filter.sh``,
results in ``build/recorded/powerup_slow_filter``):

.. list-table::
   :header-rows: 1

   * - en after vdd and iref
     - Swing at en + 50 ns (code 0, code 15)
     - Frequency at en + 50 ns against settled
     - t90 (code 0, code 15)
   * - 20 us
     - 94.2%, 93.0%
     - +1.02%, +0.90%
     - refused, the frequency is more than 0.5% off
   * - 50 us
     - 100.0%, 100.1%
     - -0.03%, +0.25%
     - 3.009 ns, 5.624 ns

At 20 us the tank common mode is still 30 mV low and the code-15 varactor gate 19 mV high
against the 50 us state, because the CM hold's mirror leg and the varactor bias settle with the
filter. Together with the ss_cold result above, this sets the 100 us rule of the port table.

Starting with iref stepped at en (``make recorded``, deck ``iref_at_en.sp``, tt, code 0 at
0.2 V) the core does not start within the run: the differential swing is 0.43 mV at 53 to 55 ns
and 0.41 mV at 118 to 120 ns, which is the coil's own noise, and the filtered tail gate is at
0.927 V at 55 ns, so the tail is still nearly off. The first cut on the Q = 19 coil read
0.928 V, with the tail gate at 0.693 V when settled.

With en left open (``en_open.sp``, tt, code 0, 0.2 V) the operating point has en at 0 V through
the internal pull-down, the header gate at 1.8 V, the tank held at 0.713 V by the CM hold, and
884 uA from vdd, most of it in the self-biased buffer, which has no enable.

Band hop
--------

``hop.sp`` (tt, 0.9 V tuning) runs code 7 to 100 ns, code 8 to 250 ns and code 7 again to
400 ns, with every bit flipping through 1 kohm. ``python3 -m saklo.hop`` reads the frequency
over each 8 cycles:

.. list-table::
   :header-rows: 1

   * - Hop
     - Final
     - Within 0.1%
     - Within 0.01%
   * - 7 to 8
     - 2.4693 GHz
     - 33 ns
     - 65 ns
   * - 8 to 7
     - 2.5294 GHz
     - 36 ns
     - 66 ns

The slow tail, about 20 ns in time constant, is the bank's terminal bias releasing the units
that turn off.

Device voltage at ff_hot
------------------------

The project goal holds every thin-oxide device under 1.98 V in steady oscillation at ff_hot.
At ff_hot the supply itself is 1.98 V, so any switch whose gate sits on one rail while its
channel terminal ripples past the other rail exceeds the limit. Three attempts are recorded,
each with ``signoff sim signoff/saklo.toml sweep --corner ff_hot`` unless named otherwise.

#. The first full run read 2.0301 V on the buffer's output stage. Each output edge starts with a
   Miller bump of about 50 mV beyond the rail it leaves. The bump is about Cgd times the input
   slew times the on-resistance that holds the output, which does not depend on the stage's
   width. A buffer bench at ff, 1.98 V, 105 C, driven with 0.7 V peak per side at 2.9 GHz,
   confirmed this: halving the output stage read 2.027 V, halving the first stage 2.014 V, and
   20 fF more on each output 2.017 V.
#. The output stages now run from a local rail, 314 ohm of res_high_po from vdd with 0.8 pF of
   MIM, which sits about 0.1 V below vdd at ff_hot and still clears 90% of vdd at ss_cold. The
   buffer outputs then peak at 1.959 V. The worst device moved to the en inverter at 2.0244 V,
   because the running core ripples the tail by about 80 mVpp and the header's gate capacitance
   carries it onto the header gate (plus or minus 41 mV).
#. The en inverter's pull-down grew from 4 to 16 um and the header gate got 2 pF of MIM to vss.
   The header gate ripple fell to plus or minus 16 mV and the worst device reads 2.0031 V, now a
   bank series switch (``xdut.xbank.xu1.xsw``, code 2 at 1.6 V), whose gate is on vdd while its
   channel follows the tank ripple below vss. The footer reads 1.993 V for the same reason.

The row stays unmet at 2.0031 V and is listed in ``signoff/pending``. Meeting it needs every
rail-driven switch gate offset inward from the rail by more than the ripple, with a DC current
to hold the offset.

Design failures
---------------

- **Standard-threshold core.** No stack headroom at ss_cold (table above). Fixed with the
  low-threshold pair.
- **Wide tail device.** One tail device near 1600 um fell outside the kit's model bins, which
  stop near 1000 um of total width. The tail is now eleven repeated units.
- **Tail ratio.** A plain 1:50 mirror gave 2.37 mA at tt, because the tail sees much less drain
  voltage than the reference. The tail has 53 units of the reference for 2.5 mA.
- **Header leakage.** Headers at L 0.15 leak 0.1 to 11 nA/um at ff_hot, and through the 1 Mohm
  ties that current lifted the held tank common mode to 1.57 V. The header is now at L 0.2.
- **Filter corner.** The first filter came out near 26 kHz, because the tail gates add about
  5 pF to the MIM. The resistor and MIM were resized for 40 kHz with that load counted.
- **CM replica.** A 1.6 um replica scaled from the core's current density held the tank 18 mV
  off the core's tt operating point, since a narrow single finger has a higher threshold. The
  replica is 2.0 um.
- **Varactor bias in short runs.** First-pass gate errors of 10 to 83 mV. Fixed by the repeated
  passes described above.
- **Envelope pieces.** The envelope took the partial half cycles at the start and end of a
  record as peaks, which distorted the first and last peaks. Only whole half cycles are used now.
- **Band-step error.** Taken in frequency, the steps shrink with the code even for a perfect
  bank. The error is taken in tank capacitance (1/f^2), where ideal binary steps are equal.
- **Model cards.** The kit's cards need HSPICE compatibility, so every run folder gets a
  ``.spiceinit`` with ``ngbehavior=hsa`` and one thread.
- **Power deck.** A vector made before ``reset`` is gone after it, so the code-0 power is kept
  in a string variable across the second run.
- **Buffer bench.** A ternary expression in the control block did not do what it read as. The
  edge check uses if blocks.
- **Band centring.** Before the fixed MIM pair the bands ran 2.057 to 3.109 GHz at tt, and code
  15 at ff_hot reached only 2.124 GHz. A 126 fF fixed pair centres code 0 at 0.2 V on 2.91 GHz
  at tt, with 1.998 GHz at the bottom.
- **Device-voltage goal.** signoff refused a goal on a figure that no row reads, so the sweep's
  figure is a project row, ``device_voltage``, and the goal reads that row.
- **Power-up steps.** A single power-up run in 1 ns steps never oscillates after en. The
  power-up bench now settles in 1 ns steps with en low and starts from that state in 4 ps steps.
- **Power-up target.** Judged against its own final envelope, a start-up with biases still
  moving passed, because its swing and frequency are steady over 125 ns. It is judged against the
  settled start-up now.
- **Power-up wait.** 50 us was too short for the varactor gates at ss_cold. The wait is 100 us.
- **Run log.** The first settle deck had no ``rusage``, so its log lacked the time-point count
  that the bench requires of a finished run.
- **Unseeded recorded runs.** The iref-at-en deck and the header of the slow-filter script set
  no ``.option seed``, so their trrandom noise changed from run to run (0.31 against 0.16 uV at
  53 to 55 ns in two runs of the same deck). Both set seed 1 now, as the signoff header does, and
  the figures above come from the seeded runs.
- **Include paths.** The fixture's include of the divider load broke when decks were written
  in run folders. It is included relative to the fixture.
- **Buffer output overshoot, header gate ripple.** See the device voltage above.
- **Bench coil at Q = 19.** One 2.26 ohm stood where 4.52 ohm was meant. Each half now has
  2.26 ohm, and ``tests/test_coil.py`` holds Q and L at the terminals.
- **Varactor range at high supply and cold.** The gate level at 0.39 vdd and the n-well on vdd
  moved the C-V knee above the tuning range at 1.98 V and -40 C. The gates and n-well now sit
  on fixed levels from ``vco_varbias``.
- **Noise source in the sweep.** With the trrandom source in the sweep's coil, kicked runs
  stopped with "timestep too small" at 0.1 ns. The sweep uses the quiet coil, and only the
  start-up and power-up benches use ``coil_noisy``.
- **Coincident breakpoints.** With the noise samples on a 10 ps grid from zero, one sample fell
  a rounding error away from the en edge at 5 ns, and ngspice took steps below the printed
  resolution of the time column, so the start-up measurement refused every run ("time does not
  increase"). The samples now start at 3 ps.
- **Extracted fingers.** Magic's netlist of the drawn core has one MOSFET per finger and made a
  sweep about seven times slower. The fingers of each device are merged (see merged fingers).
- **Swing at the hot crossing.** 1.195 Vpp at ff, 1.62 V, 105 C with the passives high against
  the 1.3 Vpp aimed for. The tail went from 53 to 64 units, and the CM replica from 2.0 to 1.6 um
  to follow the core's higher current density.
- **Band centring after extraction.** The drawn blocks added about 130 fF at the top band and the
  larger tail current lowered it by 1.1% more. The fixed pair went from 126 to 51 and then to
  36 fF.
- **Varactor decoupling plates.** KLayout's capm.2b flagged the corners where the decoupling
  MIMs share their bottom plate. The met3 bridge between neighbouring plates now reaches 1.2 um
  past the smaller plate's corners.
- **Tune plate over the gates.** A met2 vtune plate over the varactor gates coupled 23 fF from
  each gate to vtune. vtune now runs on met1 columns to a bar on the axis, 19.9 fF.
- **Parallel signoff runs.** Two ``signoff sim`` commands on the same configuration share an
  output folder and the second refuses to start. The crossings run is one ``signoff sim`` over
  every corner with ``-j 8``, and its sweep runs its 32 decks one at a time.
