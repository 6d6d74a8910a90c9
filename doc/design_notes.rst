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
flavours the stack does not fit in the supply at ss_cold. The core's DC operating point was run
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

Bench coil
----------

The coil is not part of the IP. ``benches/coil.spice`` models it as two 1.5 nH halves, each
with 2.26 ohm of copper (tc1 = 3.9e-3), 20 fF across the terminals and 40 fF from each terminal
to vss. The 4.52 ohm in all give Q = omega L / R = 10 at 2.4 GHz and 27 C, which is the coil
of the specification. At the terminals, where the capacitances count, the AC run of
``tests/test_coil.py`` reads:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Q at the terminals
     - L at the terminals
   * - -40 C
     - 13.18
     - 3.084 nH
   * - 27 C
     - 9.73
     - 3.083 nH
   * - 105 C
     - 7.46
     - 3.083 nH

The test fails unless Q at 27 C is 10 within 5% and L is 3.0 nH within 5%. The first bench coil
had a single 2.26 ohm and read Q = 19.2, so every tank figure of the first cut was made on a
tank twice as good as the specified one. ``coil_noisy`` has the same winding and adds the
thermal noise of the 4.52 ohm at the run's temperature (see start-up below). The sweep uses the
quiet ``coil``, because the noise source's breakpoints stalled kicked sweep runs.

The figures of the first cut on the Q = 19 coil, of the redesigned circuit on the Q = 10 coil
as a schematic, and of the same circuit with the core drawn, are side by side below. Each is
the worst over the corners of its run. The first column is the ``signoff run`` of the first cut
(tt, ss_cold and ff_hot). The second is ``signoff sim signoff/saklo.toml sweep`` and
``startup`` at the four corners, run before the core was drawn, with the 126 fF fixed pair and
160 fF wire-load estimates per side of the first cut, 2.5 mA of tail current and the new varactor
bias. Power, power-up and the mismatch samples were not run on that intermediate schematic. The
third column is the ``signoff run`` of the drawn core on a clean clone (``HOME=$(mktemp -d) bash .ci/run``, 1266 s of wall time).

.. list-table::
   :header-rows: 1

   * - Row
     - Q = 19, schematic
     - Q = 10, schematic
     - Q = 10, drawn core extracted
   * - coverage_bottom (GHz)
     - 2.0673 at ff_hot
     - 2.0606 at ff_cold
     - 2.0400 at ff_cold
   * - coverage_top (GHz)
     - 2.8913 at ss_cold
     - 2.9630 at ss_cold
     - 2.8684 at ff_cold
   * - band_overlap (%)
     - 67.0 at ss_cold
     - 144.1 at ss_cold
     - 143.7 at ss_cold
   * - band_step_error (%)
     - 0.69 at tt
     - 1.10 at ss_cold
     - 1.70 at ss_cold
   * - swing (Vpp)
     - 2.273 at ff_hot
     - 1.539 at ff_hot
     - 1.768 at ff_hot
   * - startup_code0 (ns)
     - 3.053 at ff_hot
     - 3.236 at ss_cold
     - 2.803 at ss_cold
   * - startup_code15 (ns)
     - 6.183 at ss_cold
     - 6.959 at ss_cold
     - 6.477 at ss_cold
   * - startup mismatch, code 0 and 15 (ns)
     - 2.915, 5.069
     - not run
     - 2.520, 4.473
   * - power (mW, tt)
     - 6.299
     - not run
     - 7.303
   * - power-up, code 0 and 15 (ns)
     - 3.051, 6.502
     - not run
     - 2.806, 6.491 at ss_cold
   * - device_voltage (V)
     - 2.0031 at ff_hot
     - 2.0153 at ff_cold
     - 2.0182 at ff_cold

Varactor bias
-------------

The first varactor biased its gates at 0.39 vdd and tied its n-well to vdd. Large-signal runs
of the varactor alone showed that the differential capacitance hardly moved below 0.9 V of
vtune and that its range fell to about 55 fF at 1.98 V and -40 C, under the bank step, so the
bands left gaps. Both the gate level and the n-well followed vdd, and the n-well's back bias
at high vdd moved the knee of the C-V curve above the tuning range.

Three n-well connections were tried in a large-signal bench of the varactor pair (0.4 and 0.65 V
peak per side at 2.2 GHz, a scratch deck that was not kept):

- n-well on vtune made the capacitance U-shaped with vtune, because the device then goes from
  inversion through depletion into accumulation. Rejected.
- n-well on vdd with a gate level low enough to centre the knee put more than 1.98 V from gate
  to n-well in the negative peak of the swing.
- n-well on a fixed level near 1.35 V with the gates near 0.25 V kept the knee near 1.1 V at
  every process and corner and kept every oxide under 1.98 V. This is the design.

Both levels come from ``vco_varbias``: one finger of the tail mirror, fed from the filtered
reference, drives 12.5 uA into a res_high_po divider of 88 kohm and 20 kohm, so neither level
follows vdd. The levels are decoupled at the varactor block, because the gate swing reaches the
n-well through the depletion capacitance. The varactors shrank from 260 to 200 um and their
coupling MIMs from 51 to 40 um, since the bias now gives a range of more than three bank steps.

A lower gate level would centre the knee at 0.9 V, but the largest vtune-to-gate voltage, at
vtune 1.6 V in the negative peak, is already 1.883 V. The knee therefore sits near 1.1 V, and
0.2 to 0.9 V moves the capacitance by 11 to 62 fF where it moved 1 to 4 fF before.

``make blocks`` runs ``benches/blocks/vco_varactor_tb.sp`` with the real bias block at tt over the
supply and temperature grid. The ss and ff columns come from the same deck with its ``.lib``
line set to ss and ff. Differential capacitance range from vtune 0.2 to 1.6 V at 2.4 GHz, with
0.45 and 0.65 V peak per side:

.. list-table::
   :header-rows: 1

   * - Supply, temperature
     - tt, 0.45 V / 0.65 V
     - ss, 0.45 V / 0.65 V
     - ff, 0.45 V / 0.65 V
   * - 1.8 V, 27 C
     - 226.3 / 218.5 fF
     - 225.5 / 217.8 fF
     - 227.1 / 219.1 fF
   * - 1.62 V, -40 C
     - 222.8 / 211.4 fF
     - 221.8 / 210.6 fF
     - 223.8 / 212.2 fF
   * - 1.62 V, 105 C
     - 229.8 / 224.8 fF
     - 229.0 / 223.9 fF
     - 230.7 / 225.7 fF
   * - 1.98 V, -40 C
     - 221.0 / 208.0 fF
     - 220.3 / 207.6 fF
     - 221.7 / 208.4 fF
   * - 1.98 V, 105 C
     - 228.9 / 223.1 fF
     - 228.2 / 222.5 fF
     - 229.5 / 223.6 fF

The range varies by less than 11% over the grid, against 136 to 51 fF before. The worst oxide
voltages over the grid and the three processes are 1.855 V from n-well to gate, 1.889 V from
vtune to gate and 0.705 V from gate to vtune.

Tail current
------------

On the Q = 10 coil with the drawn core, the smallest swing of the crossings run was 1.195 Vpp,
at code 15 and 1.6 V with ff, 1.62 V, 105 C and the passives high. There the hot coil and the
bank's on-state loss bring the tank resistance down, and the core is current limited. The same
run deck with 64 tail units in place of 53 read 1.448 Vpp in place of 1.204 Vpp. The tail has
64 units now, 3.0 mA at tt, and the CM hold's replica narrowed from 2.0 to 1.6 um so that the
held common mode stays within 6 mV of the running one at tt (``make blocks``, bias bench:
0.7129 V held against 0.7192 V running). The larger swing lowered the top band by 1.1% at tt, which the
fixed pair took back (see band centring below). Codes 0 to 7 now add a group of 12 units behind
its own switch (per-band core strength below), and the bias bench reads 3.008 mA with it off.

Layout
------

The core, the varactor block and the bank are drawn by ``layout/vco_core.py``,
``layout/vco_varactor.py`` and ``layout/vco_bank.py``, each a short klayout.db script on the
kit's layers. ``make layout`` writes ``build/gds``, and ``make pictures`` the PNGs in ``doc``.
The areas below are signoff's ``area_um2`` of each block's own configuration in the clean-clone
``.ci/run`` of commit 79abe54.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Floorplan and matching
   * - ``vco_core``
     - 880 um2
     - Four rows, from the bottom: the fixed NMOS pair (24 fingers of 4 um), the switched NMOS
       section (16 of 4 um), the switched PMOS section (16 of 8 um) and the fixed PMOS pair (24 of
       8 um). Each row is in units of two fingers on a shared drain ordered ABBA, so both devices
       of each pair have their centroid at the row centre, with one dummy finger at each end on
       the row's source net. Four met3 trunks, lp ln lp ln, span the narrowest row and join the
       drains of all four rows, so lp and ln see the same length, layers and crossings. Each row
       sits in its own tap ring. The fixed PMOS ring is the tail and the section's ring is
       tail_s, 1.7 um apart for the n-well spacing.
   * - ``vco_varactor``
     - 12754 um2
     - The two varactors share one n-well on the tank axis, with an n-tap on the axis and a ring
       around them. The lp and ln coupling MIMs sit above and below them as mirror images, and
       the two gate resistors (137 segments of 40 um each, joined by met1) face each other
       across the axis. The three decoupling MIMs sit over the resistor arrays, centred on the
       axis. A p-tap ring closes the block.
   * - ``vco_bank``
     - 16110 um2
     - Fifteen units in a row, ordered by bit 3 3 2 3 2 1 3 0 3 1 2 3 2 3 3, so every bit has its
       centroid at the centre. The lp half (MIMs above the switches) and the ln half (below) are
       mirror images about the tank axis, and every MIM has its top plate on the tank. The bit
       lines run twice, once on each side of the switches, so both halves see the same lines.
       The four gate dividers sit left of the bit jumpers, bits 3 and 2 above the axis and 1 and
       0 mirrored below. A p-tap rail runs the bank's length on each side, with psdm 0.125 um
       beyond the tap on every side, its ends too (psd.5a).

Each block has its own configuration of kind analog with the four corners of the locked limits
and one bench on the block alone. ``signoff run`` on each showed zero errors in the kit's
KLayout deck (``sky130A_mr.drc``, which has no rule on the implant's enclosure of diffusion or
tap) and Magic's deck, an LVS match and C extraction on a clean clone
(``HOME=$(mktemp -d) bash .ci/run``, 1658 s of wall time, per-band core):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Worst over the corners
   * - ``signoff/vco_core.toml``
     - ``startup_margin``: negative conductance of the core at 2.4 GHz, 3.0 mA, over the loss
       of the Q = 10 tank
     - at least 3
     - 4.691 at ff_hot (6.632 at best)
   * - ``signoff/vco_bank.toml``
     - ``unit_step`` at 2.0 GHz; ``bank_q`` at code 15
     - 50 to 90 fF; at least 40
     - 56.8 fF at ff_hot to 76.4 fF; Q 47.28 at ss_cold
   * - ``signoff/vco_varactor.toml``
     - ``tuning_range`` and ``tuning_ratio``, vtune 0.2 to 1.6 V, 0.45 V peak per side
     - at least 150 fF; at least 2.6
     - 212.0 fF and 2.88 at ff_cold

The bank configuration also holds the planted layout fault: a patch to ``layout/vco_bank.py``
that takes the switch gates of one bit-1 unit to b2, which LVS must refuse.

Wiring capacitance
------------------

``python3 -m saklo.wiring build/extracted/*.spice`` sums Magic's coupling capacitors per port
net. To every other net, including the inner nets of the block:

.. list-table::
   :header-rows: 1

   * - Block
     - lp
     - ln
     - tail
     - largest pairs
   * - ``vco_core``
     - 114.4 fF
     - 114.8 fF
     - 82.9 fF (tail_s 60.5, foot 25.7, foot_s 18.5 fF)
     - lp to ln 41.6, tail to vss 29.6, lp to tail 26.4, ln to tail 26.3 fF
   * - ``vco_bank``
     - 140.4 fF
     - 140.4 fF
     -
     - mostly top to bottom plate over each MIM, 17.3 fF from each tank node to vss
   * - ``vco_varactor``
     - 143.4 fF
     - 143.4 fF
     -
     - 137.8 fF from each tank node to its gate over the coupling MIM, 4.1 fF to vss

lp and ln match within 0.4 fF in every block. The schematic carried 160 fF from each tank node
and 30 fF from the tail to vss as estimates. The drawn blocks replace them, and the top cell
keeps 40 fF per tank node and 10 fF on tail and foot for the undrawn links between blocks.

What extraction moved
---------------------

With the schematic's 126 fF fixed pair, typical code 0 at 0.2 V fell from 2.9949 GHz on the
schematic with its estimates to 2.8055 GHz with all three blocks drawn, and code 15 at 1.6 V from
1.9874 to 1.9489 GHz (``signoff sim signoff/saklo.toml sweep --corner tt``). That is about
130 fF more differential capacitance at the top band, of which the varactor's gate wiring and
coupling-MIM bottom plates are about 32 fF at vtune 0.2 V (111 fF in the drawn varactor's own
bench against 79 fF in the schematic block bench). The fixed pair took
the margin back. It is now 2.91 by 2.91 um per MIM, 36 fF for the pair, which puts the typical
bands at 1.9784 to 2.8892 GHz and balances the two band edges at the worst crossings (below).
The band-step error as drawn is 0.57% at tt and 1.70% at ss_cold, the worst corner (``band_step_error``, reported only).

Crossings
---------

``make crossings`` runs the sweep and the start-up bench with the drawn core at every
combination of process (tt, ss, ff), supply (1.62, 1.98 V), temperature (-40, 105 C) and
passives (res and cap both low or both high), 24 in all, from ``signoff/crossings.toml``, and
``python3 -m saklo.crossings`` tabulates them. It is not part of CI. The run of the per-band core
(the same ``signoff sim`` with six workers, beside other runs) took 44 min 51 s of wall time.
The table now carries the largest device voltage of each sweep as well.

Coverage, overlap, swing, oscillation and start-up hold their limits at every crossing. Two
figures miss what the project aims for:

- The bottom edge reads 2.0814 GHz at ss, 1.62 V, -40 C with the passives low, under 2.1 GHz but
  0.1% short of the 1% margin. The per-band core's bands span 2.0485 to 2.8476 GHz at the locked
  corners (ff_cold), so the top edge at the crossings (2.8304 GHz) leaves no room to move them
  down.
- The device voltage exceeds 1.98 V at 8 of the 12 crossings at 1.98 V, up to 2.0352 V at ss,
  1.98 V, -40 C with the passives low, always on a varactor at code 0. The top band's fixed pair
  on its larger current swings up to 3.73 Vpp at these crossings, and the varactor gate's negative peak
  pulls it more than 1.98 V below the n-well (at 0.2 V of tuning) or below vtune (at 1.6 V). At
  the four locked corners it holds (1.9685 V at ff_cold). The last circuit reached 2.035 V at one
  of the review's held-out combinations as well. It stands in ``signoff/pending``.

The worst of each:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - at
     - limit
     - aimed for
     - limit met
     - aim met
   * - f_low_ghz
     - 2.0814
     - ss_1v62_m40_low
     - 2.1
     - 2.079
     - yes
     - no
   * - f_high_ghz
     - 2.8304
     - ff_1v98_m40_high
     - 2.8
     - 2.828
     - yes
     - yes
   * - overlap_min_pct
     - 118.42
     - ff_1v98_m40_high
     - 30
     - 40
     - yes
     - yes
   * - swing_min_vpp
     - 1.4496
     - ff_1v62_105_high
     - 1
     - 1.3
     - yes
     - yes
   * - runs_oscillating
     - 32
     - ff_1v62_105_high
     - 32
     - 32
     - yes
     - yes
   * - device_v_max
     - 2.0352
     - ss_1v98_m40_low
     - 1.98
     - 1.98
     - NO
     - no
   * - t90_code0_ns
     - 8.409
     - ss_1v62_m40_high
     - 50
     - 35
     - yes
     - yes
   * - t90_code15_ns
     - 10.19
     - ss_1v62_105_high
     - 50
     - 35
     - yes
     - yes

All 24, from ``build/crossings/table.md``:

.. list-table::
   :header-rows: 1

   * - crossing
     - lowest f (GHz)
     - highest f (GHz)
     - overlap (%)
     - swing (Vpp)
     - runs oscillating
     - device voltage (V)
     - t90 code 0 (ns)
     - t90 code 15 (ns)
   * - ff_1v62_105_high
     - 1.894
     - 2.8665
     - 191.93
     - 1.4496
     - 32
     - 1.7843
     - 4.663
     - 9.02
   * - ff_1v62_105_low
     - 2.0467
     - 2.8908
     - 279.72
     - 1.6884
     - 32
     - 1.8069
     - 4.403
     - 7.165
   * - ff_1v62_m40_high
     - 1.9142
     - 2.8709
     - 136.69
     - 2.4293
     - 32
     - 1.8938
     - 6.213
     - 7.612
   * - ff_1v62_m40_low
     - 2.0533
     - 2.8913
     - 240.71
     - 2.5712
     - 32
     - 1.9335
     - 5.188
     - 6.377
   * - ff_1v98_105_high
     - 1.8952
     - 2.8593
     - 176.15
     - 1.5373
     - 32
     - 1.9897
     - 3.904
     - 8.298
   * - ff_1v98_105_low
     - 2.044
     - 2.8795
     - 275.61
     - 1.7669
     - 32
     - 1.9368
     - 3.717
     - 6.504
   * - ff_1v98_m40_high
     - 1.9144
     - 2.8304
     - 118.42
     - 2.5142
     - 32
     - 2.0228
     - 3.73
     - 6.138
   * - ff_1v98_m40_low
     - 2.0485
     - 2.8476
     - 229.17
     - 2.6501
     - 32
     - 1.9685
     - 3.542
     - 5.038
   * - ss_1v62_105_high
     - 1.9108
     - 2.9189
     - 190.41
     - 1.6514
     - 32
     - 1.8021
     - 5.893
     - 10.19
   * - ss_1v62_105_low
     - 2.0687
     - 2.9464
     - 279.4
     - 1.9198
     - 32
     - 1.8338
     - 5.493
     - 8.256
   * - ss_1v62_m40_high
     - 1.937
     - 2.9504
     - 140.09
     - 2.6715
     - 32
     - 1.9048
     - 8.409
     - 10.11
   * - ss_1v62_m40_low
     - 2.0814
     - 2.9741
     - 219.97
     - 2.8476
     - 32
     - 1.9443
     - 7.249
     - 8.386
   * - ss_1v98_105_high
     - 1.9112
     - 2.8849
     - 174.47
     - 1.7533
     - 32
     - 1.9866
     - 4.185
     - 8.049
   * - ss_1v98_105_low
     - 2.0655
     - 2.9075
     - 272.45
     - 2.0098
     - 32
     - 1.9338
     - 4.033
     - 6.369
   * - ss_1v98_m40_high
     - 1.9372
     - 2.8719
     - 119.22
     - 2.7355
     - 32
     - 2.0187
     - 4.282
     - 6.043
   * - ss_1v98_m40_low
     - 2.077
     - 2.8908
     - 222.49
     - 2.9098
     - 32
     - 2.0352
     - 3.993
     - 5.028
   * - tt_1v62_105_high
     - 1.9022
     - 2.8881
     - 189.74
     - 1.5718
     - 32
     - 1.7993
     - 5.099
     - 9.162
   * - tt_1v62_105_low
     - 2.0572
     - 2.914
     - 278.23
     - 1.8223
     - 32
     - 1.8284
     - 4.775
     - 7.32
   * - tt_1v62_m40_high
     - 1.9267
     - 2.9095
     - 137.26
     - 2.5428
     - 32
     - 1.9011
     - 7.463
     - 8.538
   * - tt_1v62_m40_low
     - 2.0682
     - 2.9313
     - 240.72
     - 2.7057
     - 32
     - 1.9426
     - 6.049
     - 7.189
   * - tt_1v98_105_high
     - 1.903
     - 2.8698
     - 174.66
     - 1.6654
     - 32
     - 1.9913
     - 4.037
     - 8.072
   * - tt_1v98_105_low
     - 2.0542
     - 2.8912
     - 273.77
     - 1.9062
     - 32
     - 1.9352
     - 3.847
     - 6.367
   * - tt_1v98_m40_high
     - 1.9267
     - 2.8497
     - 119.67
     - 2.6244
     - 32
     - 2.0244
     - 3.989
     - 5.984
   * - tt_1v98_m40_low
     - 2.0635
     - 2.8677
     - 227.54
     - 2.7808
     - 32
     - 2.0031
     - 3.795
     - 5.021

Merged fingers
--------------

Magic writes every finger as its own MOSFET, so the three drawn blocks have 328 MOSFET instances
where their schematics have 51. A sweep at tt on that netlist took 3 min 34 s on 8 workers and 1491 CPU
seconds, against 35 s on the schematic, which would have put CI over 30 minutes. With C-only
extraction the fingers of one device share all four nets, so ``saklo/fingers.py`` writes each
group of parallel fingers as one instance with the summed width, junction areas and perimeters
and nf set to the finger count, as the schematic does. ``make layout`` builds these netlists
in ``build/merged`` from ``signoff extract``, and ``signoff/saklo.toml`` names them in each
drawn cell's ``extracted`` key. The merged core reads code 0 at 0.2 V 0.2% higher than the
unmerged one (2.8055 against 2.7996 GHz at tt), because BSIM4 spreads the junction areas over
nf fingers. The same sweep takes 70 s and 458 CPU seconds.

Simulation cost
---------------

Each sweep run is 15 ns at a 4 ps step, which ngspice resolves into 3769 accepted time points
per pass. A run takes two or three passes (see the varactor bias below), so 7538 to 11307
points, and each 15 ns pass stays under the 10,000 points of the budget. The figures below come
from the sweep table's ``points`` and ``cpu_s`` columns and from the last line of ``.ci/run``
on a clean clone (``HOME=$(mktemp -d) bash .ci/run``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Points per run at tt, mean
     - CPU per point at tt, sweep alone
     - CPU per point at tt, inside ``signoff run``
     - ``.ci/run`` wall time
   * - first cut, schematic, three corners
     - 8362
     - 0.43 ms (5 workers)
     - 1.84 ms
     - 299 s
   * - drawn core, merged extraction, four corners
     - 8362
     - 1.7 ms (8 workers)
     - 7.65 ms
     - 1266 s

A second clean-clone run of the same circuit gave the same figures in 1411 s. Inside the full
run the sweep took 1935 to 2061 CPU seconds per corner. The extraction, the
fourth corner and the longer power-up runs on the extracted netlist account for the rest of
the growth. CI stays under 30 minutes with about 9 minutes to spare.

The power-up bench's 100 us settle run first took 505,000 time points and about 600 s, the
longest single simulation of CI. Its ``tran`` saved only the last 10 ns, and ngspice then caps
the step at a fiftieth of the saved window (0.2 ns) rather than at the 1 ns asked for. The
run now gives the 1 ns ceiling explicitly and takes 101,006 points (96 s alone at tt), and the
start-up from the settled operating point runs beside it. At tt both start-up times are the same
to the printed digit as before (2.632 and 5.005 ns, ``signoff sim signoff/saklo.toml powerup
--corner tt``).

With that ceiling, the model bench at four corners (about 2300 CPU seconds), the buffer loop
bench and the two circuit faults, ``.ci/run`` on a clean clone took 1243 s, of which the spec
check of ``signoff/saklo.toml`` took 1107 s and its faults 107 s.

With the model's impulse sensitivity and the main job, ``.ci/run`` on a clean clone took 1282 s
of wall time and 160 CPU minutes. pytest and the layouts took 8 s. The three drawn blocks'
sign-offs took 25 s, and ``make sweep``, started beside them as a new user would run it, ended
22 s after them (47 s in all), so the main job adds about 22 s. The spec check of
``signoff/saklo.toml`` took 1108 s and its faults 116 s. Inside the spec check the benches'
ngspice runs, summed over the processes that share the 8 cores, divide as below. The sums count
each process's own wall time, so they add up to about 2.5 times the CPU time, but the shares
hold.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice runs
     - Summed run time
     - Share
   * - model (four corners)
     - 1209
     - 13,198 s
     - 55%
   * - startup (four corners, eight mismatch samples)
     - 12
     - 3850 s
     - 16%
   * - powerup (four corners)
     - 24
     - 3814 s
     - 16%
   * - sweep (four corners)
     - 128
     - 2870 s
     - 12%
   * - buffer_loop, power
     - 17
     - 67 s
     - under 1%

The model took 23% more CPU with its kicked twins and the longer passes (47 CPU minutes for
``make pn-records`` against 38). Cuts that keep every check as it is:

- the 2.1 and 2.8 GHz points could start from the converged gate voltages of their band's centre
  point, which may save many of their correction passes (11 of 21 points at tt take a third
  pass);
- each code of the power-up bench runs three decks (at tt: the 100 us settle, 243 s; the
  start-up from the DC operating point that sets its target, 222 s; the start-up after the
  settle, 62 s), and the target run is much like the start-up bench's own run of the same code,
  so one of the two could serve both if the decks were made the same.

Both were made later, with the divider (CI work with the divider, below).

With the per-band core, ``.ci/run`` on a clean clone took 1711 s of wall time, and 1658 s in a
second clean-clone run after two refactors of the measurement code, with the same figures. The
spec check of ``signoff/saklo.toml`` grew from 1108 to 1492 s (1451 s) and its faults from 116 to
140 s (133 s). The core now
has 12 devices in place of 6, and the tail and footer gained switches, inverters and dividers.
The growth was not broken down by bench. CI stays under 30 minutes with about 5 to 6 minutes to spare, so the divider and the
logic need the cuts of finding 35 before they land.

CI work with the divider
------------------------

A clean-clone ``.ci/run`` on another 8-core machine of the same kind took 4268 s (design review,
finding 39). The wall time follows the total simulation work, not the number of workers, so the
work is counted: ``make work`` prints the ngspice runs and accepted time points per bench and
corner of the last runs (``saklo/work.py``, which reads every ngspice log under the run folders),
and the wall time of one typical sweep run simulated again alone, which compares one machine
with another. ``make test`` prints both at its end.

The spec check and faults of that run, counted the same way:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Accepted points
   * - model (four corners)
     - 1139
     - 1.80 M
   * - powerup (four corners)
     - 24
     - 1.81 M
   * - startup (four corners, eight samples)
     - 12
     - 1.50 M
   * - sweep (four corners, every pass)
     - 128 runs of two or three passes
     - 0.96 M
   * - power
     - 1
     - 0.01 M
   * - planted model fault (model at tt)
     - 303
     - 0.48 M
   * - total
     -
     - 6.56 M

The review counted 0.48 M for the sweep, the last pass of each run. The start-up and power decks
printed no counts then, and their figures here come from their decks run again with ``rusage``
(125,046 points for a start-up run of both codes at tt).

The cuts, each keeping its rows' checks:

- The model's noise, drive and kick runs of all 16 band centres run at tt only, where
  ``pn_flatness`` is read. At the other corners each centre gives its frequency from a 15 ns pass
  for ``model_agreement``, and the 2.1 and 2.8 GHz points start from their centre's corrected
  gates. ``make pn-records`` keeps the full model at the four corners outside CI.
- The start-up coil's noise is held for 40 ps, not 10 ps, and the start-up runs step at 8 ps:
  50,040 points for both codes, and t90 at tt moved from 4.232 and 6.277 ns to 4.251 and 6.307 ns.
- The power-up settle takes 5 ns steps. Its end state matches the 1 ns run within 2.1 uV, at
  20,213 points in place of 101,006. The target run from the operating point is gone: the
  start-up after power-up is judged against its own end, as the start-up bench does, and the
  bias at en against the operating point with en low.
- The sweep finds the varactor gates' error from an 8 ns first pass, and the first passes of the
  sweep and the model take 8 ps steps, because they only find that error. At tt the sweep went
  from 219,137 to 187,169 points with the figures the same to the printed digit.

After the cuts and with the divider in, the clean-clone ``.ci/run`` of this change counted
(``make work``, printed at the end of ``make test``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Accepted points
   * - model (16 codes in full at tt, frequencies and two points elsewhere)
     - 838
     - 1.13 M
   * - sweep (four corners, whole IP)
     - 285
     - 0.72 M
   * - startup (four corners, eight samples)
     - 12
     - 0.53 M
   * - powerup (four corners, whole IP)
     - 32
     - 0.40 M
   * - divider (four corners)
     - 54
     - 0.14 M
   * - quadrature (eight samples)
     - 8
     - 0.08 M
   * - power
     - 1
     - 0.01 M
   * - buffer_loop (AC only)
     - 16
     - 0
   * - planted faults (model at tt, quadrature, buffer loop)
     - 350
     - 0.55 M
   * - total
     - 1596
     - 3.56 M

That is 54% of the 6.56 M before the cuts, under the 60% aimed for. The band-selection logic's
whole-circuit run, at most 150,000 points at each of four corners (design review, finding 31),
would take it to 63%, so the logic needs more cuts before it lands. The two largest are the
typical model, run twice (spec check and its planted fault, 0.47 M each), and the start-up's
eight mismatch samples (0.35 M).

The same run took 1907 s of wall time on this machine: the spec check 1561 s and its faults
173 s. One typical sweep run simulated again alone took 14.3 s here (``make work``), against
7.6 s on the review's machine for the sweep deck before the divider, so the two are not
directly comparable. That is over the 30 minutes aimed for. A first clean-clone run of the same
circuit with 125 ns start-up runs took 1885 s (spec 1551 s, faults 186 s, 3.66 M points), and
ending the start-up runs 105 ns after en, as their checks need, cut 0.10 M points but not the
wall time. The power-up bench, which signoff starts after the sweep, start-up, power and model
benches and whose settles run in sequence, ends last, about 1465 s into the spec check.

With the model's pushing gain taken from the running VCO (phase-noise budget, design failures of
the model runs), every point with a noise figure runs two more 24 ns transients, and each point
that ``pushing_agreement`` checks two more. The clean-clone ``.ci/run`` of that change counted:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Accepted points
   * - model (tt 0.74 M, ss_cold 0.30 M, ff_hot 0.30 M, ff_cold 0.24 M)
     - 854
     - 1.58 M
   * - planted faults (the model at tt 0.74 M)
     - 356
     - 0.82 M
   * - total, spec check and faults
     - 1618
     - 4.28 M

The model's tail steps added 0.72 M, and the work is 65% of the 6.56 M, over the 60% aimed
for. Two clean-clone runs of the change took 3341 s (spec check 2763 s, faults 287 s, lone
sweep run 24.5 s) and 3193 s (2661 s, 261 s, 14.9 s), with the same figures and counts. Against
the 1907 s run above (lone sweep run 14.3 s) the wall time grew by about two thirds for a fifth
more work. In the 3193 s run the sweep, start-up and power benches, which the change does not
touch, ran for about the first 1280 s of the spec check before the model started, and no such
timeline of the 1907 s run was recorded, so the growth was not split between the change and the
machine. No cut was made for it.

A later clean-clone ``.ci/run`` with the same counts failed: the sweep at ff_cold had not finished
at the 30 minutes that ``signoff`` allows a bench's command by default, and every row that reads
the sweep gave no value at ff_cold. Its 32 runs took 76 ngspice runs (12 of them a third pass),
more than any other corner (64 to 73), and it ran beside the other three sweeps and the start-up,
power and model benches on 8 cores. tt, ss_cold and ff_hot finished in 22, 22 and 18 minutes; at
ff_cold the last third pass was still running after 28 minutes. The model at tt took 22 minutes
in the same run. The sweep bench now has ``minutes = 60`` in ``signoff/saklo.toml``. Its work is
unchanged.

The next CI run, with the sweep allowed 60 minutes and the same work, failed in the same way at
the model bench: at tt the model had not finished after 30 minutes, so every row that the model
gives at tt had no value there, and the planted well-resistor fault, which is judged by
``pn_flatness``, could catch nothing (4718 s in all, lone sweep run 26.8 s). At tt the model
finds the noise of all 16 band centres (332 ngspice runs, 0.74 M points). Run for the planted
fault, with only the other two faults' short runs beside it, it finished in under 6 minutes in
the passing clean-clone run before it (3808 s); in that run's spec check it started 22 minutes
in, beside the sweeps, start-up decks, power-up and the other model corners, and took 27.5
minutes. The other model corners took 16 to 19 minutes there, and the power-up bench 20 to 22 at
each corner. The model and power-up benches now have ``minutes = 60`` too. Their work is
unchanged.

The clean-clone ``.ci/run`` of that change (commit 938fe5e) passed in 4668 s: spec check 3907 s,
faults 410 s, lone sweep run 49.1 s. CI counted the same work as above, spec check 1262 ngspice
runs and 3,461,326 accepted time points, faults 356 runs and 815,370 points (the model at tt 332
runs and 737,170 points for the planted fault), and the same figures. In its spec check the model
took 32.2 minutes at tt and 19 to 22 at the other corners, the power-up bench 24 to 28 minutes at
each corner and the sweep 35 minutes at ff_cold, so the model at tt would again have run past the
30 minute default.

Varactor bias in short runs
---------------------------

A sweep run starts from the operating point without oscillation. Once the swing builds, the
tank common mode falls, and the coupling MIMs carry that step to the varactor gates, which
recover through 5 Mohm in tens of us. In the full ``signoff run`` of the first cut the first pass of each run read the
gates 10 to 83 mV away from their bias over the three corners, up to about a fifth of a band
step. With the drawn core on the Q = 10 coil it reads 25 to 118 mV over the four corners, and the
last pass stays under 2 mV. The sweep therefore repeats each
run with the initial gate voltages corrected by the measured error until the mean gate voltage
over the measured cycles is within 2 mV of its bias, in at most four passes. A run that is not
within 2 mV after four passes counts as failed. The errors of every pass are in the sweep
table's ``bias_error_mv_by_pass`` column. No long transient was run to compare.

Start-up and power-up
---------------------

The start-up bench raises en at 5 ns from a settled operating point and runs to 110 ns (125 ns
before the cuts of CI work with the divider). The coil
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
for vdd, iref and vtune settled at least 100 us before en. At every corner with that wait, in
the signoff run of ``.ci/run`` on a clean clone with the enlarged tail and n-well filters, t90
reads 2.340 to 3.173 ns for code 0 and 4.188 to 6.669 ns for code 15, and the frequency at
en + 50 ns is within 0.19% of settled.

With the filter's resistor and MIM each 15% high (``bash benches/recorded/powerup_slow_filter.sh``,
results in ``build/recorded/powerup_slow_filter``):

.. list-table::
   :header-rows: 1

   * - en after vdd and iref
     - Swing at en + 50 ns (code 0, code 15)
     - Frequency at en + 50 ns against settled
     - t90 (code 0, code 15)
   * - 20 us
     - 0.005%, 0.010%
     - -3.07%, +0.19%
     - refused, the core has not started
   * - 50 us
     - 72.9%, 63.7%
     - +1.57%, +1.82%
     - refused, the frequency is more than 0.5% off
   * - 100 us
     - 99.1%, 97.3%
     - -0.17%, -0.001%
     - 3.643 ns, 6.080 ns

These are the figures of the per-band core with the 518 kohm, 20.8 pF tail filter and the
1.0 Mohm, 10.4 pF n-well filter (``make recorded``). On the last core the same runs read 0.004%
and 0.003%, 72.6% and 66.3%, and 98.3% and 97.8% with t90 of 2.532 and 5.800 ns. With the earlier 259 kohm, 10.4 pF filter the same runs read 92.1%
and 90.3% at 20 us and 99.9% and 100.3% with t90 of 2.266 and 5.260 ns at 50 us. The larger
filter has a time constant near 17 us when 15% high, and at 50 us the tail current is still
short. A 50 us wait no longer serves with the slow filter, and the 100 us of the port table does.

In the first cut, at 20 us, the tank common mode was still 30 mV low and the code-15 varactor
gate 19 mV high against the 50 us state, because the CM hold's mirror leg and the varactor bias
settle with the filter. The varactor's gate and n-well levels now come from a mirror leg of the
same filter too. The table above is from the current circuit (schematic, Q = 10 coil). Together with the ss_cold result above, this sets the 100 us rule of the port table.

Starting with iref stepped at en (``make recorded``, deck ``iref_at_en.sp``, tt, code 0 at
0.2 V) the core does not start within the run: the differential swing is 0.38 mV at 53 to 55 ns
and 0.36 mV at 118 to 120 ns, which is the coil's own noise, and the filtered tail gate is at
0.934 V at 55 ns, so the tail is still nearly off (figures of the per-band core; the last core
read 0.42 mV, 0.32 mV and 0.936 V, and the 259 kohm, 10.4 pF filter 0.43 mV, 0.41 mV and
0.927 V). The first cut on the Q = 19 coil read
0.928 V, with the tail gate at 0.693 V when settled.

With en left open (``en_open.sp``, tt, code 0, 0.2 V) the operating point has en at 0 V through
the internal pull-down, the header gate at 1.8 V, the tank held at 0.713 V by the CM hold, and
871 uA from vdd (884 uA on the last core), most of it in the self-biased buffer, which had no
enable. With the halt and the four-stage buffer the same deck reads 712 uA, the buffer's first
stages still self-biased and its output stages halted.

Band hop
--------

``hop.sp`` (tt, 0.9 V tuning) runs code 7 to 100 ns, code 8 to 250 ns and code 7 again to
400 ns, with every bit flipping through 1 kohm. ``hop_3_4.sp`` does the same between codes 3
and 4. The 7 to 8 hop switches the core's section in and the top-band tail group out, and 3 to 4
moves b2 only. ``python3 -m saklo.hop`` reads the frequency over each 8 cycles and the step of
the filtered tail gate:

.. list-table::
   :header-rows: 1

   * - Hop
     - Final
     - Within 0.1%
     - Within 0.01%
     - pgate step
   * - 7 to 8
     - 2.498 GHz
     - 33 ns
     - 64 ns
     - 1.4 mV
   * - 8 to 7
     - 2.538 GHz
     - 35 ns
     - 64 ns
     - -2.9 mV
   * - 3 to 4
     - 2.755 GHz
     - 20 ns
     - 48 ns
     - -1.8 mV
   * - 4 to 3
     - 2.839 GHz
     - 28 ns
     - 56 ns
     - -1.5 mV

The slow tail, about 20 ns in time constant, is the bank's terminal bias releasing the units
that turn off. The figures are from ``make recorded`` on the per-band core. Before it, with one
3.0 mA tail and the full pair at every code, 7 to 8 and 8 to 7 read 33 and 36 ns to 0.1%. The
switched tail group and section move the shared tail gate by under 3 mV.

Device voltage
--------------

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

With the drawn core on the Q = 10 coil, the 3.0 mA tail and the fourth corner, the same figure
read 2.0182 V at ff_cold and 2.0049 V at ff_hot, both on a bank series switch (code 1 and 15
at 0.2 V). The cold tank swings up to 3.4 Vpp and carries the switch channel below vss.

Every gate that sat on a rail while its channel rippled past the other rail now sits inside
the supply, each with a DC path that holds the offset:

- **Bank switches.** Each bit reaches its gate line through 4.1 kohm over 151 kohm of
  res_high_po (``vco_bank_gate``), with an 8.9 um MIM that holds the line against the ripple of
  the on channels. At tt the lines sit at 1.738 V, 62 mV under a 1.8 V bit through 1 kohm.
  Lifting the channel terminals instead could not work, because the gate line itself rippled
  above vdd, so the gate-to-body voltage stayed above the supply.
- **Footer.** Its gate sits 3% under en, through 4 kohm over the 150 kohm pull-down.
- **Header and the tail's inverters.** The header's n-well moved from vdd to its source, and the
  enable and section inverters run between two rails 60 mV inside the supply (``gate_low`` and
  ``gate_high``, a 33 kohm divider with 4 pF on each). Their inputs sit 3% under en and b3.
  The section inverter's pull-up has its own well on ``gate_high``.
- **Buffer output stage.** Its pull-down returns to a local rail about 0.08 V above vss, as the
  pull-up already ran from one under vdd, and the upper rail's resistor grew to about 600 ohm.
  The Miller bump on each edge reached 80 mV beyond the rail at ff_cold.
- **Varactor.** The larger top-band swing took the varactor's vtune-to-gate voltage to 1.989 V
  at ff_cold (code 0, 1.6 V). The gate level moved from 0.25 to 0.27 V with the divider's total
  kept, so the n-well did not move.

The bank's drop and Q, from ``make blocks`` (on-unit at 1.9 GHz) and the bank's own
configuration (whole bank at 2.0 GHz):

.. list-table::
   :header-rows: 1

   * - Figure
     - Gates on the bit
     - Gates 60 mV under
   * - On-unit Q, tt / ss_cold
     - 61.2 / 53.5
     - 59.3 / 51.1
   * - On-unit series resistance, tt / ss_cold
     - 16.7 / 16.8 ohm
     - 17.3 / 17.6 ohm
   * - bank_q, tt / ss_cold / ff_hot / ff_cold
     - 56.1 / 49.4 / 54.9 / 112.6
     - 54.6 / 47.3 / 53.9 / 110.3
   * - Footer drop at 3.0 mA, ss_cold
     - 7.0 mV
     - 7.2 mV

Each set bit now draws about 11.5 uA from its pin into the bank and 24 uA more for b3 into the
tail and footer dividers. en draws 24 uA. The sweep at the four corners
(``signoff sim signoff/saklo.toml sweep --corner C``) reads the worst device at 1.9685 V at
ff_cold (the buffer's output pull-down, code 7 at 1.6 V), 1.9368 V at ff_hot (the section
inverter's pull-up), and 1.9047 V at tt and 1.9048 V at ss_cold (a varactor).

Device voltage at the crossings
-------------------------------

``make crossings`` on the per-band core read the largest device voltage over 1.98 V at 8 of the
12 crossings at 1.98 V, up to 2.0352 V on a varactor at code 0 (ss, 1.98 V, -40 C, passives
low). The top band swings up to 3.7 Vpp there, and the varactor gate's negative peak passes
1.98 V below vtune (at 1.6 V) or below the n-well (at 0.2 V). Raising the gate's level moves
both apart, at the cost of the varactor's range at the low-frequency end. Each attempt below set
the gate level through ``vco_varbias``'s divider (its two resistors' lengths in the brackets),
ran ``signoff sim signoff/crossings.toml sweep`` at the crossings named and read the varactor's
largest voltage at code 0 and 1.6 V from the run's device table:

.. list-table::
   :header-rows: 1

   * - Gate level
     - Varactor, ss, 1.98 V, -40 C, low
     - Lowest band edge, ss, 1.62 V, -40 C, low
     - Top band edge and overlap, ff, 1.98 V, -40 C, high
   * - 0.27 V (92.5 / 24 um), before
     - 2.0352 V
     - 2.0814 GHz
     - 2.8304 GHz, 118.4%
   * - 0.34 V (86.3 / 30.2 um)
     - 1.9736 V, the buffer 1.9829 V
     - not run
     - not run
   * - 0.41 V (80.9 / 35.6 um)
     - 1.9231 V
     - 2.0900 GHz
     - 2.8255 GHz, 74.9%
   * - 0.37 V (84.2 / 32.3 um), kept
     - 1.9534 V, the buffer 1.9828 V
     - 2.0873 GHz
     - 2.8270 GHz, 87.2%

0.41 V left the bottom edge 0.5% from 2.1 GHz and cut the overlap at the fast cold crossing to
75%, and 0.37 V keeps the varactor 27 mV under the limit with the edges where they were. These
runs predate the divider. The worst device then was the old buffer's output stage near its local
rails, at 1.9828 V.

With the divider, the prescaler and the four-stage buffer in, the whole IP's sweep takes about
30 CPU minutes per crossing, and the full ``make crossings`` (24 sweeps) did not fit beside the
other runs of this change. The sweep ran at the seven crossings where the earlier runs were
tightest: the six at 1.98 V and -40 C, and ss, 1.62 V, -40 C with the passives low (``signoff sim
signoff/crossings.toml sweep --corner ...``). The start-up and divider benches ran at all 24
(``signoff sim signoff/crossings.toml startup divider``), and ``python3 -m saklo.crossings``
tabulated both logs. The 17 crossings with no sweep are not covered for coverage, overlap,
swing, function and the whole IP's device voltage. The divider bench's own device voltage (the
buffer, divider and prescaler) stands in the table for them and reads at most 1.9534 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bottom edge
     - Top edge
     - Overlap
     - Swing
     - Device voltage
     - Divides (sweep)
   * - tt, 1.98 V, -40 C, low
     - 2.0699 GHz
     - 2.8632 GHz
     - 199.8%
     - 2.79 Vpp
     - 1.9892 V
     - 32
   * - tt, 1.98 V, -40 C, high
     - 1.9371 GHz
     - 2.8458 GHz
     - 90.4%
     - 2.63 Vpp
     - 1.9672 V
     - 32
   * - ss, 1.98 V, -40 C, low
     - 2.0833 GHz
     - 2.8853 GHz
     - 196.0%
     - 2.92 Vpp
     - 2.0100 V
     - 32
   * - ss, 1.98 V, -40 C, high
     - 1.9469 GHz
     - 2.8674 GHz
     - 92.2%
     - 2.74 Vpp
     - 1.9916 V
     - 32
   * - ff, 1.98 V, -40 C, low
     - 2.0551 GHz
     - 2.8435 GHz
     - 200.2%
     - 2.66 Vpp
     - 1.9682 V
     - 32
   * - ff, 1.98 V, -40 C, high
     - 1.9256 GHz
     - 2.8269 GHz
     - 87.0%
     - 2.52 Vpp
     - 1.9555 V
     - 32
   * - ss, 1.62 V, -40 C, low
     - 2.0872 GHz
     - 2.9685 GHz
     - 196.0%
     - 2.85 Vpp
     - 1.8650 V
     - 32

Every one of the seven oscillates and divides at all 32 runs, with the edges 0.6% and 1.0% past
2.1 and 2.8 GHz at the tightest. The varactor now holds at every one of them. The worst device
is the buffer's negative second-stage nfet ``xn2n`` at code 7, 0.2 V: 2.0100 V at ss, 1.98 V,
-40 C, low, 1.9916 V with the passives high and 1.9892 V at tt, 1.98 V, -40 C, low. Its drain
sqn sits on a 1.85 V local rail, and when midn rises at 23 V/ns the gate-drain capacitance of
the second stage lifts sqn 160 mV over that rail before the nfet pulls it down. At the four
locked corners the same device reads at most 1.9682 V (ff_cold), so ``device_voltage`` holds
there. A lower upper rail for the second stage, or a slower midn, is the next step, and the
item stays in ``signoff/pending``.

Start-up holds at all 24 (t90 at most 8.096 and 9.773 ns, ss, 1.62 V, -40 C, high). At the
1.3 Vpp of the divider bench the chain divides all 5 points at 16 of the 24 crossings and 4 of 5
at 7 (3.2 GHz fails, or 2.8 GHz at tt, 1.62 V, -40 C, high). The worst toggle margin is at ff,
1.98 V, 105 C with the passives high: 3 of 5, dividing up to 2.5 GHz. The seven swept crossings
divide at every code at the tank's own swing.

Phase-noise model
-----------------

The ``model`` bench (``python3 -m saklo.modelbench``) gives frequency, amplitude and phase noise
at each corner from its own simulations of the netlist that signoff hands it, so the core, the
varactor block and the bank come from their merged extraction. Its equations are in
``saklo/model.py``. It takes nothing from the sweep or any other bench, and writes
``model_table.csv`` (one row per operating point, every parameter and term) and
``pn_offsets.csv`` (10 kHz to 10 MHz) in its run folder.

Phase noise is Leeson's equation with Scherer's flicker term, in the form of Park et al.,
"Fully Integrated Low Phase-Noise VCOs With On-Chip MEMS Inductors", section II, equation (1),
with Ps = A^2 / (2 Rp) for the peak differential amplitude A across the tank's parallel loss Rp.
Saraf, "Low Power Wide Tuning Range LC-VCO using RF MEMS passives", section 2.3, gives the same
form with half the noise (his equation 2.1), so the model's figures are the more pessimistic of the two
by 3 dB. Two terms are added, because Leeson's form holds neither: the frequency modulation of
the varactor's bias network, and the tail current's noise through the pushing gain (the
mechanism of Saraf's section 2.2.2). Both enter as L = S_f / (2 df^2) for a frequency-noise
density S_f. Every phase-noise figure is an estimate.

The inputs, all at the corner being judged:

- **Amplitude and waveform.** A kicked transient with the coil, at every code at 0.9 V and at
  each point the model tunes to 2.1 or 2.8 GHz. A first 8 ns pass finds the varactor gates'
  error against their bias over its last five whole cycles, and 24 ns passes with corrected
  initial gate voltages follow until the gates sit within 2 mV of it. The last 10 cycles give the
  differential fundamental A, the common mode and each node's first four harmonics. The
  transient's frequency is used only for the agreement figure.
- **Large-signal capacitance.** Each tank node is driven (without the coil) by the transient's
  own waveform at the model's frequency: the common mode plus four harmonics with their phases
  against the differential fundamental. The quadrature part of the differential current over
  three cycles, after two to settle, gives C. The first drive is placed at the resonance of the
  core-off capacitance and the next ones at the frequency that it predicts.
- **Frequency.** f0 solves Im Ycoil(f0) + 2 pi f0 C = 0, with Ycoil the coil's own differential
  admittance from AC analysis at the corner's temperature.
- **Tank loss.** AC analysis with en low (coil, bank, varactor, buffer input, CM hold and the
  core's own devices off, the section's too) at every code on a 0.2 V tuning grid, at f0.
  Q = (omega0 / 2G) dB/domega with B = omega C + Im Ycoil.
- **Impulse sensitivity.** A twin of the last pass carries four charge kicks, 4 ns apart from
  8 ns, at 0, 45, 135 and 90 degrees of the quiet run's own cycle. Each kick is 2% of C A, with C
  from a 3.0 nH estimate of the coil, across the tank in an 8 ps triangle. The phase of the twin
  against the quiet run over the 1.2 ns before the next kick, less the phase before the kick,
  gives the sensitivity at the twin's own phase, and c1, s1, c3 and s3 are fitted to the four.
  The sensitivity is put in units of the ideal tank's cos(theta) with q_max = C A, C being the
  energy-storing capacitance of the Leeson term (Q G / omega0). The amplitude's recovery after
  the last kick gives df/dA and its time constant.
- **Excess noise factor.** ``.noise`` (no KLU) of the biased VCO with the tank held by DC sources
  at six phases of the cycle (v = A sin theta, theta from 7.5 to 82.5 degrees), reading the
  differential noise current into them at f0 through a noiseless CCVS. The noise of the core,
  tail and footer devices at each phase is weighted by Gamma(theta)^2 + Gamma(pi - theta)^2, with
  Gamma the fitted impulse sensitivity, and F = w + S / (4 k T G), where w is the weight's mean
  (1 for an ideal tank, whose weight is 2 cos^2 theta). The same deck checks that every
  res_high_po body lists a noise contribution above zero, and fails if not.
- **Tail noise and flicker corner.** ``.noise`` of the tail current into a node held at its
  operating point, in each point's own noise deck, so each point has its own b3 setting. At
  1 MHz it reads 44.5 to 49.5 pA/rtHz at tt, 24 to 34 at ss_cold, 51.5 to 58.7 at ff_hot and
  51.2 to 58.5 at ff_cold, higher for codes 0 to 7. The flicker corner, where the tail devices'
  1/f part equals the rest, is 1.14 kHz at ff_cold and under 1 kHz (the sweep's lowest point)
  at the other corners, so Scherer's term adds under 0.01 dB at 1 MHz.
- **FM term.** ``.noise`` at the tank's balance point of a noiseless sum of the varactor's control
  nodes (both gates, the n-well and vtune), each weighted by its tuning gain. The gains come from
  drives with the gates or the n-well held 20 mV off their bias, and with vtune 50 mV either
  side, so S_f is in Hz^2/Hz. Only the IP's devices count. The bench's 1 kohm vtune source is
  listed apart (``pn_tuning_source_dbc`` in the table), because its noise belongs to whatever
  drives vtune; with it included the worst 2.8 GHz figure is -111.78 dBc/Hz (ff_cold).
- **Pushing.** The point's converged transient is run again with 50 uA added into the tail
  node and again with 50 uA taken from it, and the pushing gain is the central difference of
  the two frequencies over their last 10 cycles. The same runs give the fundamental's step
  (``amplitude_per_ma_v``). A one-sided step, the converged pass against 100 uA more, reads 5%
  low at code 0 (tt), because the gain falls as the current rises. The project row
  ``pushing_agreement`` holds the gain within 10% of a step of 100 uA either way, at code 0 at
  0.9 V and at every point tuned to 2.8 GHz. The DC gain is taken for the gain at 1 MHz
  offset; no run here modulated the tail current at the offset.

The first model drove each node with a pure sinusoid at the common mode. It read the frequency
1.9% high at code 0 and 0.15% at code 15 (tt), because the voltage-limited top band carries a
third harmonic of about 7% of the fundamental, whose pull on the frequency a sinusoid leaves out.
With the transient's harmonics in the drive the error is 0.52% at code 0, and the drive's
conductance balances the coil's loss within 0.07 mS (0.021 mS at tt) of the tank's 1.4 to
4.0 mS, so the reproduced waveform is the one that the circuit keeps up.

Figures of an earlier ``make pn-records`` (``signoff sim signoff/saklo.toml model --corner
tt,ss_cold,ff_hot,ff_cold -j 4`` with SAKLO_JOBS=2, 6 min 50 s, 47 CPU minutes), drawn core
extracted, with the impulse sensitivity measured at each point. They were made on the core
before the per-band change and with the pushing gain of held drives, a quarter to a sixth of
the VCO's own (design failures, below). The model's figures on the present circuit are under
phase-noise budget.

.. list-table::
   :header-rows: 1

   * - Corner
     - f error, worst code
     - PN at 2.1 GHz
     - PN at 2.8 GHz
     - Spread over codes
     - F over codes
     - Loaded Q
     - FOM at 2.1 / 2.8 GHz
   * - tt
     - 0.54%
     - -123.21 (code 14, 0.92 V)
     - -118.43 (code 1, 0.71 V)
     - 5.25 dB
     - 5.6 to 16.8
     - 7.5 to 10.2
     - 182.2 / 179.0 dB
   * - ss_cold
     - 0.49%
     - -125.09 (code 12, 1.04 V)
     - -120.98 (code 0, 1.21 V)
     - 5.21 dB
     - 8.6 to 19.6
     - 9.4 to 13.0
     - 184.4 / 181.7 dB
   * - ff_hot
     - 0.48%
     - -120.78 (code 15, 1.04 V)
     - -117.56 (code 1, 0.70 V)
     - 3.27 dB
     - 3.9 to 8.7
     - 5.9 to 7.9
     - 179.2 / 178.5 dB
   * - ff_cold
     - 0.61%
     - -123.68 (code 15, 1.19 V)
     - -117.57 (code 1, 0.70 V)
     - 5.80 dB
     - 14.7 to 39.1
     - 10.7 to 13.1
     - 181.4 / 176.3 dB

Against the model with the ideal tank's weighting (same bench, 2 cos^2 theta, the last records
before the change), the spread grew by 1.25 dB at tt, 0.09 dB at ss_cold, 0.56 dB at ff_hot and
1.37 dB at ff_cold, and the 2.8 GHz figure lost 1.6 dB at tt, 1.1 dB at ss_cold, 0.6 dB at ff_hot
and 3.2 dB at ff_cold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread, ideal tank / measured
     - PN at 2.1 GHz
     - PN at 2.8 GHz
     - F over codes
     - FOM at 2.8 GHz
   * - tt
     - 4.00 / 5.25 dB
     - -123.70 / -123.21
     - -120.04 / -118.43
     - 4.6-9.8 / 5.6-16.8
     - 180.8 / 179.0 dB
   * - ss_cold
     - 5.12 / 5.21 dB
     - -126.27 / -125.09
     - -122.11 / -120.98
     - 5.8-12.9 / 8.6-19.6
     - 182.8 / 181.7 dB
   * - ff_hot
     - 2.71 / 3.27 dB
     - -120.84 / -120.78
     - -118.12 / -117.56
     - 3.8-7.1 / 3.9-8.7
     - 179.1 / 178.5 dB
   * - ff_cold
     - 4.43 / 5.80 dB
     - -125.15 / -123.68
     - -120.74 / -117.57
     - 8.3-15.0 / 14.7-39.1
     - 179.7 / 176.3 dB

The cold corners convert the most amplitude into frequency (df/dA at code 0 is -348 MHz/V at
ff_cold and -254 MHz/V at ss_cold, against -238 at tt and -147 at ff_hot), so their top bands lose
the most. Every point still settles its varactor gates in two or three passes.

Phase noise is in dBc/Hz at 1 MHz, the worse of the codes that reach the frequency. The FOM uses
the core's own power (vdd times the footer current, 5.0 to 10.3 mW). Only the spread at tt is a
row.

Impulse sensitivity
-------------------

The first model weighted the core's noise by 2 cos^2 theta, the impulse sensitivity of an ideal
tank. The VCO's own sensitivity carries a large sin(theta) part, because the frequency moves with
the amplitude (AM-to-PM conversion), and the core's noise density rises towards the peaks of
the cycle, where the ideal weight is near zero. The model now measures the sensitivity of each
operating point with four kicks (above). ``make isf`` checks it against a full injection run at
tt, 0.9 V (``signoff sim signoff/saklo.toml isf --corner tt``, ``saklo/isfrecord.py``, 3 min 50 s
and 16.5 CPU minutes on 8 cores). Each of 32 runs places one kick, 2% of C A, at its phase of
the quiet run's cycle 8 ns in, and reads the phase 8 to 18 ns after the kick. A run whose kick
carries no charge gives the numerical floor.

.. list-table::
   :header-rows: 1

   * - Code 0 / code 15 at 0.9 V
     - Code 0
     - Code 15
   * - 32 phases, fitted to harmonics 1, 3 and 5
     - 0.929 cos - 0.817 sin - 0.030 cos3 - 0.201 sin3
     - 0.947 cos - 0.497 sin + 0.002 cos3 - 0.080 sin3
   * - The same, first harmonic normalised to the rms value
     - 1.048 cos - 0.921 sin
     - 1.248 cos - 0.656 sin
   * - The model's four kicks
     - 0.935 cos - 0.797 sin - 0.045 cos3 - 0.183 sin3
     - 0.948 cos - 0.485 sin - 0.003 cos3 - 0.098 sin3
   * - Fit residual (rms) / floor of the null run
     - 0.015 / 0.0034 (3.9 fs)
     - 0.010 / 0.0016 (2.6 fs)
   * - F with 2 cos^2 / the model's four kicks / 32 phases
     - 9.78 / 16.81 / 17.07
     - 4.64 / 5.60 / 5.64
   * - Leeson term at 1 MHz, same order (dBc/Hz)
     - -121.15 / -118.80 / -118.73
     - -124.90 / -124.08 / -124.05

Sensitivities are in units of the ideal tank's cos(theta) (q_max = C A). The largest shift read
was 1.83 ps against a floor under 4 fs. The model's Leeson term is within 0.07 dB of the 32-phase
run at code 0 and 0.03 dB at code 15, inside the 0.5 dB it is held to; ``make isf`` fails if
either code is further off. Two kicks (0 and 90 degrees) fitting c1 and s1 alone read about
1.3 dB optimistic at code 0 in a trial at the same point, so the model takes four and fits the
third harmonic too. Finer steps do not move the sensitivity: at 1 ps the kicks land at
trajectory phases 4 degrees away from those at 4 ps, and the 4 ps fit evaluated at those phases
agrees with the 1 ps readings within 0.5%.

**On the per-band core.** ``make isf`` on the per-band core (fixed pair and 3.55 mA at code 0,
whole core and 3.0 mA at code 15, 8 ngspice at a time, run folder
``build/signoff/saklo.sim.isf``) reads:

.. list-table::
   :header-rows: 1

   * - Code 0 / code 15 at 0.9 V
     - Code 0
     - Code 15
   * - 32 phases, harmonics 1 and 3
     - 0.945 cos - 0.726 sin - 0.024 cos3 - 0.191 sin3
     - 0.944 cos - 0.525 sin + 0.003 cos3 - 0.081 sin3
   * - The same, first harmonic normalised to the rms value
     - 1.107 cos - 0.850 sin
     - 1.232 cos - 0.686 sin
   * - The model's four kicks
     - 0.940 cos - 0.699 sin - 0.040 cos3 - 0.161 sin3
     - 0.943 cos - 0.518 sin - 0.000 cos3 - 0.091 sin3
   * - Fit residual (rms) / floor of the null run
     - 0.012 / 0.0055 (6.3 fs)
     - 0.010 / 0.0016 (2.6 fs)
   * - F with 2 cos^2 / the model's four kicks / 32 phases
     - 8.30 / 12.24 / 12.72
     - 4.70 / 5.78 / 5.83
   * - Leeson term at 1 MHz, same order (dBc/Hz)
     - -122.75 / -121.07 / -120.90
     - -124.82 / -123.92 / -123.89

The model is within 0.17 dB of the 32-phase run at code 0 and 0.03 dB at code 15. The sin(theta)
part at code 0 fell from -0.817 to -0.726, and the largest shift read is 1.84 ps against floors
of 6.3 and 2.6 fs. The 150 ns follow on this core behaves differently from the last one (below).

**Long follow.** At code 0 the bench follows the phase for 150 ns after a kick at 0 degrees and
at 90 degrees, each against the quiet run, with a kick of opposite sign and a kick of no charge
at the same time. The no-charge twin drifts by itself (0.51 fs/ns), so a drift read against the
quiet run alone is mostly the simulator's own step sequence. Against the no-charge twin, the phase after a 90 degree kick reads -0.583 at 2 ns,
-0.627 at 10 ns and -0.642 from 100 ns on, and after a 0 degree kick it falls from 0.880 at
10 ns to 0.869 at 150 ns (``isf_follow.csv``). The odd part, half the difference of the two
signs, gives the same slope. Every slow node returns within a few microvolts within 10 ns of
the kick, as cycle means against the no-charge twin: the varactor gates within 5 uV, the n-well
within 1 uV, the tail node, the tail gate and the CM hold within 0.6 uV. So no slow node keeps
a frequency offset that matters. Counted at most as the residual slope of 8.6e-5 per ns over
the 159 ns of one radian at 1 MHz, the slow part would add 0.013 to the sin(theta) part and
0.07 dB to the Leeson term at code 0, which the model leaves out. Its kicks are read 2.8 to 4 ns
after each kick, where the 90 degree shift has gathered about 95% of its 100 ns value.

On the per-band core the follow is less quiet. The no-charge twin stays within 0.003 rad of the
quiet run to 50 ns and then drifts to -0.29 rad at 148 ns, and the twins kicked with either sign
drift with it, so their even part (second order in the charge) grows after 60 ns. The odd part,
which is the linear response that small noise sees, moves only from -0.578 at 50 ns to -0.602
at 148 ns (-2.9e-4 rad/ns). The varactor gates sit 0.11 to 0.22 mV off the no-charge twin late
in the run, against under 5 uV on the last core. The bench's bound, from the 90 degree kick's
slope against the no-charge twin, reads 0.227 on the sin(theta) part, 1.10 dB at code 0. Taken
from the odd part it would be 0.047, about 0.2 dB. Neither is counted in the model, and the cause of the quiet runs of
this core parting after 50 ns was not found. It stands as an open item of the model.

**What sets the AM-to-PM conversion.** The model table now reports df/dA per code. At 0.9 V it
falls from -238 MHz/V at code 0 to -95 MHz/V at code 15 (tt), with the amplitude recovering in
about 1.0 ns. A 90 degree kick, read against the drives of the model at each point
(``isf_attribution.csv``):

.. list-table::
   :header-rows: 1

   * - Point (tt)
     - s1 / c1 of the four kicks
     - Shift after 90 degrees
     - First two cycles
     - Later cycles, C(A) at held CM
     - Tank CM
     - Varactor gates
   * - code 0, 0.2 V
     - -0.96
     - -0.714
     - -0.446
     - -0.166
     - -0.001
     - -0.009
   * - code 0, 0.9 V
     - -0.85
     - -0.623
     - -0.395
     - -0.198
     - +0.003
     - +0.047
   * - code 0, 1.6 V
     - -0.60
     - -0.405
     - -0.271
     - -0.117
     - +0.001
     - +0.041
   * - code 15, 0.9 V
     - -0.51
     - -0.407
     - -0.299
     - -0.106
     - +0.007
     - +0.021

Shifts are in the sensitivity's units, 16 ns after the kick. About two thirds of the
conversion is gathered in the two cycles after the kick, while the voltage-limited swing sheds
most of the added amplitude. The drives see a steady waveform and do not describe those cycles.
The later cycles are mostly the large-signal capacitance's own dependence on the amplitude at
held common mode, with the tail node following the amplitude at 0.69 V/V. The tank common mode moves 0.34 V per volt of
amplitude, but its pull on C is small (8 MHz/V at code 0), and the n-well adds nothing. The
varactor's operating point scales all of it: at code 0 the conversion falls by 43% from 0.2 to
1.6 V, where the varactor is fully inverted, and the top band, at the largest swing, converts
most. What remains at 1.6 V belongs to the core and its swing.

Phase-noise budget
------------------

Figures of ``make pn-records`` on the present circuit (run folder ``build/model_records``,
14 min 18 s and 105 CPU minutes on 8 cores), drawn core extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - f error, worst code
     - PN at 2.1 GHz
     - PN at 2.8 GHz
     - Spread over codes
     - F over codes
     - Loaded Q
     - FOM at 2.1 / 2.8 GHz
     - Pushing against the VCO
   * - tt
     - 0.41%
     - -119.97 (code 14, 1.10 V)
     - -115.79 (code 1, 0.60 V)
     - 3.74 dB
     - 5.9 to 12.8
     - 7.5 to 10.3
     - 179.0 / 176.6 dB
     - 0.49%
   * - ss_cold
     - 0.24%
     - -122.21 (code 12, 1.24 V)
     - -121.87 (code 0, 1.43 V)
     - 4.25 dB
     - 8.2 to 14.1
     - 9.4 to 13.4
     - 181.6 / 184.4 dB
     - 2.88%
   * - ff_hot
     - 0.42%
     - -119.58 (code 15, 1.17 V)
     - -113.63 (code 1, 0.63 V)
     - 4.76 dB
     - 4.1 to 8.6
     - 6.0 to 7.9
     - 178.0 / 174.0 dB
     - 0.18%
   * - ff_cold
     - 0.49%
     - -118.26 (code 15, 1.30 V)
     - -111.94 (code 0, 1.03 V)
     - 5.01 dB
     - 15.9 to 29.9
     - 10.7 to 13.1
     - 176.0 / 171.0 dB
     - 0.52%

Phase noise is in dBc/Hz at 1 MHz, the worse of the codes that reach the frequency, and the FOM
uses the core's own power (4.4 to 9.9 mW). The last column is ``push_error_pct``, the largest
error of the model's pushing gain against the 100 uA step of the VCO itself. The worst corner
is ff_cold at both frequencies, 10.3 and 3.9 dB inside the -108 dBc/Hz of the specification.
Only the spread at tt is a row.

The tail current's noise through the pushing gain is the largest term at 19 of the 21 points
at tt, 9 of 20 at ss_cold, 10 of 20 at ff_hot and every point at ff_cold. At tt, code 0 at
0.9 V, the terms at 1 MHz are -120.86 dBc/Hz (Leeson), -133.49 (FM of the bias network) and
-117.79 (pushing), -115.97 in all. At code 15 they are -123.83, -141.08 and -121.90, -119.71 in
all. At the ff_cold 2.8 GHz point they are -120.53, -131.63 and -112.65.

- **Pushing gain.** At tt it runs from -16.9 MHz/mA (code 12 at 1.54 V) to -39.2 MHz/mA (code 1
  at 0.60 V), and at ff_cold from -25.5 to -60.8 MHz/mA (code 0 at 0.9 V). The fundamental
  rises 0.16 V per mA at code 0 and 0.21 V per mA at code 15 (tt), and through the AM-to-PM
  conversion (df/dA of -209 and -106 MHz/V there) that gives about 90% of the gain. At ss_cold,
  where the fixed pair's tail current is limited by the stack (start-up margin per band, below),
  the top band's amplitude moves only 0.05 V per mA and its gain is -10.6 to -15.6 MHz/mA.
- **Tail noise.** At tt it is 48.6 pA/rtHz at code 0 and 44.7 pA/rtHz at code 15. The tail
  filter's three res_high_po set 69% and 64% of its power, even 80 times past the filter's
  corner, and the tail devices most of the rest. At ff_cold the filter's share at code 0 is
  77%, and from 10 to 100 kHz it sets 92 to 98% (tt, code 1 at 0.60 V), where the filter
  divides its noise only by the offset over its 12 kHz corner. A larger filter capacitance
  would lower the pushing term at 1 MHz, and no such change was made.
- **Noise factor.** The core's noise sets F. The measured impulse sensitivity raises F at code
  0 from 8.3 (the ideal tank's weighting) to 12.8 at tt, because it weights the densities near
  the peaks of the cycle, where the core is in triode and noisiest.

Design failures of the model runs:

- **Varactor well noise.** The mirror leg of ``vco_varbias`` fed the n-well directly, and its
  channel noise across the 108 kohm divider moved the n-well by about 160 nV/rtHz at 1 MHz.
  Through the body effect (100 MHz/V at code 0) that alone was -101.7 dBc/Hz, past the
  -108 dBc/Hz limit. The n-well now takes the divider through 1.0 Mohm into 10.4 pF of MIM in
  ``vco_varbias``. The well draws no DC current, and the 12 us time constant settles inside the
  100 us power-up wait (``signoff sim signoff/saklo.toml powerup --corner ss_cold``: frequency at
  en + 50 ns -0.19% and +0.02% from settled).
- **Tail filter noise.** Above its 40 kHz corner the tail filter's own 259 kohm set 91% of the
  tail current's noise at 1 MHz, and pushing put code 0 at -123.3 dBc/Hz. The filter is now
  518 kohm and 20.8 pF (corner near 12 kHz, 13 us). Both pushing figures were read with the
  drive-based gain of the next item.
- **Pushing gain from held drives.** The pushing gain came from drives that held each tank node
  on the transient's waveform and common mode, with 100 uA added at the tail and with the
  amplitude 3% up, and the amplitude was taken to follow G = 0 of those held drives. The
  running VCO lets its amplitude and common mode follow the tail current, and its frequency
  moves 4.1 times as far at tt, code 0, 0.9 V (-9.28 against -37.69 MHz/mA from a step of
  100 uA either way) and 6.4 times as far at the ff_cold 2.8 GHz point (code 0, 1.032 V,
  -8.88 against -56.67 MHz/mA). The tail's noise was also read at one point
  and applied to every point, across both settings of b3. The documented phase noise was 3 to
  8 dB optimistic, and a pushing term of -129 to -136 dBc/Hz was taken as small. ``make isf``
  had checked the impulse sensitivity against injection, but no bench had held the pushing
  gain against the VCO itself. The gain now comes from the running VCO, each point reads its
  own tail noise (inputs of the model, above), and ``pushing_agreement`` holds the gain within
  10% of the VCO's. With ``signoff sim signoff/saklo.toml model`` that row read 77.69% at tt and
  84.33% at ff_cold before the change and 0.49% and 0.07% after. pn_2g8 went from -120.42 to
  -115.79 dBc/Hz at tt and from -119.76 to -111.94 at ff_cold, pn_2g1 from -123.05 to -119.97
  and from -123.54 to -118.26, and the spread at tt from 3.08 to 3.74 dB.
- **Sinusoid drive.** See above.
- **Ideal-tank weighting.** 2 cos^2 theta left out the VCO's AM-to-PM conversion, and the
  Leeson term at code 0 read 2.4 dB optimistic at tt (impulse sensitivity above).
- **Mean of samples.** The gate-error mean over a time window was a plain mean of the samples,
  which ngspice crowds around a source's breakpoints. With the kicks' breakpoints in the deck,
  many points needed a fourth pass. Means over time are now trapezoidal between interpolated ends
  (``measure.time_mean``), and the first pass reads whole cycles.
- **Kick placement.** Kicks placed by extrapolating the first pass's cycle into the converged run
  landed away from their phases and gave one odd fit at 2.1 GHz (code 13). They are placed on
  the quiet run's own crossings, and each kick is read at the phase that the twin had.

Flatness
--------

With the per-band core (below) and the VCO's own pushing gain, the spread of phase noise over
the 16 codes at 0.9 V is 3.74 dB at tt (``make pn-records``), 0.26 dB inside the 4 dB of the
specification. Code 0 is the worst (-115.97 dBc/Hz) and code 15 the best (-119.71). The Leeson
term alone spreads 2.97 dB. The pushing term adds the rest, because the top band has both the
larger gain (-37.5 against -25.5 MHz/mA) and, on its 3.55 mA, the larger tail noise (48.6
against 44.7 pA/rtHz). With the bench's 1 kohm vtune source counted, the spread reads 3.9985 dB.
The other corners read 4.25 dB (ss_cold, where code 8 is the worst), 4.76 dB (ff_hot) and
5.01 dB (ff_cold). The specification states flatness at typical, so only tt is a row, and the
other three are printed by ``make pn-records`` alone.

The first circuit missed the 4 dB at tt: 5.25 dB with the measured impulse sensitivity, and
4.0019 dB with the ideal tank's weighting, against which the attempts below were made. Every
phase-noise figure from here to the end of the per-band core's tables was read with the
drive-based pushing gain (design failures of the model runs, above). Code 0 was the worst and
code 15 the best. With a fixed coil the Leeson term goes as (G + Gn) f0^4 / A^2, where Gn is
the core's noise conductance: f0 moved by a factor of 1.38 over the codes (5.6 dB in f0^4), and
the top band's voltage-limited amplitude gained back only 2.3 dB of it, so the Leeson term alone
spread 3.74 dB. The FM and pushing terms fall with f0 faster still, and every dB they keep adds
to the spread.

Three recorded attempts, each a full model run at tt (``signoff sim signoff/saklo.toml model
--corner tt``) with the harmonic drive and with the bench's vtune source counted apart:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spread
     - Code 0 / code 15 (dBc/Hz)
   * - 1: n-well through 4.9 Mohm into the varactor block's 1.2 pF
     - 4.41 dB
     - -118.45 / -122.86
   * - 2: n-well through 1.0 Mohm into 10.4 pF more
     - 4.07 dB
     - -118.80 / -122.87
   * - 3: tail filter 518 kohm and 20.8 pF
     - 4.0019 dB
     - -120.14 / -124.14

Before attempt 1 the well noise alone put code 0 at -101.7 dBc/Hz. What remains at code 0
beyond the Leeson term is the FM of the varactor block's own 5.1 Mohm gate resistors (78% of
the FM term) and the tail devices' channel noise (a third of the pushing term). Both are inside
blocks that are either drawn or already filtered to their resistor floor. An experiment with the
tail cut to 50 units (2.34 mA) at every code read 3.80 dB, but only because code 15 lost 0.8 dB
and code 0 0.6 dB, with 10% less swing margin at the hot crossings, so it was not taken.

With the measured impulse sensitivity F ran from 16.8 at code 0 to 5.6 at code 15, and the
Leeson term alone spread 5.28 dB at tt (5.254 dB in all). The filters could not close the row,
so the core's strength now follows the band.

Per-band core strength
----------------------

The core is a fixed pair that runs at every code and a section of the same devices that b3
switches in for codes 8 to 15:

.. list-table::
   :header-rows: 1

   * - Codes
     - Pair
     - Tail at tt
     - Why
   * - 0 to 7 (b3 low)
     - fixed pair: PMOS 96/0.35, NMOS 48/0.15 per device
     - 76 units, 3.55 mA
     - The tank loss is lowest here, and the full pair's noise conductance set F
   * - 8 to 15 (b3 high)
     - fixed pair and section (PMOS 64/0.35, NMOS 32/0.15): the old 160/80 pair
     - 64 units, 3.0 mA
     - The band's own loss needs the whole pair for a start-up margin of 2 at ff_hot

The top-band current was first written here as 3.43 mA. The model bench reads 3.55 mA at code 0
at tt, as 76 units of a mirror that gives 3.0 mA from 64 should, and the table and
``vco_tail``'s comment now give that figure.

The section's sources reach the tail and the foot through a PMOS switch in ``vco_tail`` and an
NMOS switch in ``vco_footer``. The NMOS switch returns through the footer, so en low opens the
section too. The top-band tail group sits behind its own drain switch, whose gate is the
divided b3, and one inverter on b3 drives the PMOS section switch. The filtered tail gate
is shared, and a hop between codes 7 and 8 moves it by under 3 mV (band hop above).

The pattern was chosen with the model at tt (``signoff sim signoff/saklo.toml model --corner
tt``). The first attempt ran on eight codes (0, 3, 4, 7, 8, 11, 12, 15) with the bench's code
list cut in a scratch copy. Every other run covers all 16 codes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spread
     - Code 0 / code 15 (dBc/Hz)
     - What it showed
   * - Full pair. Tail of 46, 52, 58 and 64 units on b3 and b2, more for the lower bands
     - 6.37 dB
     - -117.29 / -123.66
     - Code 0 is not voltage limited at tt. Its amplitude goes 1.317, 1.516, 1.689 V at 2.19, 3.0
       and 3.9 mA while F only goes 14.7, 16.5, 17.6, so its noise falls with current.
   * - Pair at 60% at every code, 3.0 mA (scratch, not drawn)
     - 4.65 dB
     - -119.98 / -124.63
     - At code 0 F fell from 16.5 to 10.6 and df/dA from -232 to -124 MHz/V. The bands moved up
       to 3.08 to 2.14 GHz with the pair's capacitance, and code 15 at ff_hot would lose its
       start-up margin.
   * - Fixed 60% pair and switched section, drawn, 3.0 mA at every code
     - 4.24 dB
     - -119.18 / -123.42
     - The section's devices stay on the tank with floating sources. At code 0 the noise
       conductance reads 21.9 mS against 14.9 mS for the 60% pair alone.
   * - The same with 12 tail units more for codes 0 to 7
     - 2.82 dB
     - -120.52 / -123.35
     - The design, before the fixed MIM pair was dropped (band centring below)

The top-band group lowered code 0 by 1.3 dB and moved code 15 by 0.07 dB. The per-band circuit, at the four
locked corners with an earlier ``make pn-records``, against the same record of the last circuit
(one 3.0 mA tail and the full pair):

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread before / after
     - pn_2g1 before / after
     - pn_2g8 before / after
     - F over codes before / after
     - FOM 2.1 / 2.8 GHz before / after
   * - tt
     - 5.25 / 2.98 dB
     - -123.21 / -123.09
     - -118.43 / -120.44
     - 5.6-16.8 / 5.8-12.2
     - 182.2, 179.0 / 182.1, 181.3
   * - ss_cold
     - 5.21 / 3.93 dB
     - -125.09 / -125.29
     - -120.98 / -122.09
     - 8.6-19.6 / 8.1-13.7
     - 184.4, 181.7 / 184.7, 184.6
   * - ff_hot
     - 3.27 / 2.09 dB
     - -120.78 / -120.63
     - -117.56 / -118.52
     - 3.9-8.7 / 4.1-8.3
     - 179.2, 178.5 / 179.0, 178.8
   * - ff_cold
     - 5.80 / 3.30 dB
     - -123.68 / -123.55
     - -117.57 / -119.74
     - 14.7-39.1 / 15.6-28.5
     - 181.4, 176.3 / 181.3, 178.9

Phase noise is in dBc/Hz at 1 MHz, F is the model's excess noise factor with the measured
impulse sensitivity, and the FOM uses the core's power. With that model the spread met the 4 dB
of the specification at every corner. With the VCO's own pushing gain it meets it at tt alone
(flatness, above). df/dA at 0.9 V falls from -238 to
-196 MHz/V at code 0 and stays near -100 MHz/V at code 15 (tt).

**Start-up margin per band.** ``make startup-margin`` runs the core on its own tail, footer and
CM hold at each corner of the model records, with b3 low and high, and reads the core's negative
conductance at each band's frequency against that band's own Rp from the model table. The
weakest code at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Weakest code
     - Core current
     - Rp
     - Margin
   * - ff_hot
     - 15 (whole core)
     - 3.21 mA
     - 250 ohm
     - 2.70
   * - ff_hot, fixed pair only
     - 7
     - 3.72 mA
     - 317 ohm
     - 2.94
   * - tt
     - 15
     - 3.00 mA
     - 303 ohm
     - 3.80
   * - ss_cold
     - 7
     - 1.50 mA
     - 484 ohm
     - 3.84
   * - ff_cold
     - 15
     - 3.05 mA
     - 440 ohm
     - 6.33

The core current is read from the operating point of the margin bench, where the core does not
oscillate. At ss_cold the fixed pair alone leaves the tail less stack voltage, so the top bands
draw 1.5 mA there against 2.0 mA with the section in. The core's own row, ``startup_margin`` of
``signoff/vco_core.toml`` (whole core, ideal 3.0 mA, 452 ohm), reads 4.69 at ff_hot, and the
fixed pair alone 3.76 (``gm_ratio_fixed``, printed only).

**Power.** ``signoff sim signoff/saklo.toml power --corner tt`` reads 7.77 mW at code 0 and
7.33 mW at code 15, core, bias and buffer together.

**Band centring.** The new core's trunks cross four rows and add about 18 fF per tank node, but
the fixed pair carries 40% less device capacitance at the top bands. With the 36 fF fixed MIM
pair cut to 2.75 um (about 32 fF) the top edge read 2.812 GHz at ff_cold, so the pair was
dropped. The sweep at the four
corners now reads the top edge at 2.8476 GHz (ff_cold) and the bottom at 2.0485 GHz (ff_cold),
1.7% and 2.5% beyond the range, with an overlap of at least 140% (ss_cold). The step from code 7
to 8 carries the section's capacitance, so the band-step error reads up to 50% at ff_cold
(reported only).

Supply pushing
--------------

The pushing bench (``make pushing``, run folder ``build/pushing``) repeats the sweep's runs at
codes 0 and 15 at each corner's vdd and 30 mV away (up from 1.62 V, down from 1.98 V, centred at
tt), each from its own operating point, with the varactor gates settled to 20 uV. The slope is
fitted over the last 20 cycles of a 32 ns run, and it moves by at most 0.86 MHz/V against the 20
cycles before. On the last core a 2 ps step moved the tt slope of code 0 at 0.2 V by 0.15 MHz/V.
In MHz/V, last core and per-band core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, 0.2 V
     - Code 0, 1.6 V
     - Code 15, 0.2 V
     - Code 15, 1.6 V
   * - tt
     - -21.3 / -103.6
     - -0.6 / -34.4
     - -13.1 / -14.5
     - -6.3 / -6.2
   * - ss_cold
     - -223.4 / -301.5
     - -103.2 / -160.9
     - -12.0 / -20.0
     - +3.9 / +0.0
   * - ff_hot
     - -8.4 / -13.1
     - -3.9 / -6.3
     - -8.0 / -8.9
     - -5.8 / -6.2
   * - ff_cold
     - -30.0 / -38.0
     - -12.1 / -13.9
     - -17.4 / -18.0
     - -10.6 / -10.2

The top band pays for its flatter phase noise with pushing. Its fixed pair on 3.55 mA swings
further into the supply, so the swing and, through the AM-to-PM conversion, the frequency follow
vdd, and at ss_cold the fixed pair's tail current is limited by the stack (start-up margin
above). For the supply's noise through -104 MHz/V to stay under the -121 dBc/Hz of the Leeson
term at 1 MHz at tt, vdd must be quieter than about 12 nV/rtHz there, against about 60 nV/rtHz
on the last core. The code 15 figures barely moved.

Planted model fault
-------------------

``tests/faults/vco_varbias_well_resistor.patch`` types the n-well filter resistor of
``vco_varbias`` at l=10.8 for l=1080, about 10 kohm in place of 1.0 Mohm. The well filter then
corners near 1.4 MHz and the leg's noise reaches the n-well at 1 MHz. With the patch applied to a
copy of the per-band core, ``signoff sim signoff/saklo.toml model --corner tt`` read a spread of
5.2567 dB against 2.9807 dB without it, and pn_2g8 -115.76 against -120.44 dBc/Hz. The
``[[fault]]`` entry aims it at ``spec:pn_flatness``, which now passes on the clean design, so
``signoff run`` must see the row fail with the patch in. On the last circuit the row failed
without the patch as well, and the entry could not catch.

The other slips considered were estimated by hand from the model's terms, not simulated:

- the tail filter resistors at l=1.72 (6 kohm in all): the resistor noise at the tail gate rises
  about 13 dB and the pushing term reaches about -116 dBc/Hz at code 0;
- the eight filter MIMs with both plates on pgate: about 11 dB more pushing, about -118 dBc/Hz;
- the reference diode at twice its width: half the tail current, so the current-limited bottom
  bands lose about 6 dB of signal power and gain back about 1.5 dB of noise factor;
- the n-well decaps at w=l=3.6: the well keeps 1.0 Mohm into 1.3 pF, and the FM term stays near
  -119 dBc/Hz.

These estimates were made on an earlier circuit with the ideal tank's weighting and with the
drive-based pushing gain, and were not repeated. The VCO's own pushing gain is 4.1 times that
gain at tt, code 0 (12 dB), so by the same hand count the two filter slips would put the
pushing term near -104 and -106 dBc/Hz there, past the -108 dBc/Hz of the specification. None of
these slips was simulated.

Quadrature divider
------------------

``vco_qdiv`` divides the buffer's clocks by two into ip, in, qp and qn. It is a master-slave pair
of static latches, the master transparent while ckp is high and the slave while ckn is high, so
I moves on ckp's rising edge and Q half an input period later. Each latch is a pair of clocked
inverters that share their clock devices, an always-on keeper of a fifth of the input stage, and
a breaker (below). Each output has a driver of two inverters for about 35 fF of load (the mixer's
LO driver, its wire and, on ip, the prescaler's clock input). The latches and the drivers sit on
local rails of their own (285 and 256 ohm for the latches, 422 and 214 ohm for the drivers, each
with 1.8 pF), because the clocked devices push the latch nodes and the outputs 80 to 110 mV past
their rails at ff_cold, which would put more than 1.98 V on a device.

The latch was chosen by its measured toggle range. ``benches/blocks/vco_qdiv_cml_tb.sp`` drives the
static pair and a current-mode pair (resistor-loaded latches, a differential to single-ended
stage per output and the same drivers) from the same clock source, at tt and with its corner
lines set to ss, 1.62 V and -40 C:

.. list-table::
   :header-rows: 1

   * - Latch
     - Divides at tt
     - Divides at ss, 1.62 V, -40 C
     - Power at tt, 2.8 GHz
   * - static, clocked inverters
     - 0.5 to 5.0 GHz
     - 0.5 to 3.6 GHz
     - 1.30 mW
   * - current mode with level restore
     - 0.5 to 5.5 GHz
     - 0.5 to 3.6 GHz
     - 2.50 mW

Both cover 1.9 to 3.2 GHz at the slow corner with the same margin, and the static pair takes
half the power and no bias, so it stays off with its clocks stopped. These figures are from the
first cut of the latch, before the rails and the drivers took their final sizes.

The prescaler's clock input loads ip and not qp. Behind a latch output of 0.6 to 1.2 kohm its
12 fF would delay I by 2.5 to 5 degrees (design review, finding 32), so ``vco_qdiv`` carries a
copy of the prescaler's input cell ``vco_clkin`` on qp, its output loaded by a 22 fF MIM like
the prescaler's first stage. The whole-VCO decks that do not judge the divider (model, start-up,
buffer loop) load the buffer with ``benches/divider_input.spice``, a copy of the two latches'
clock devices, whose capacitance a pytest checks against the cell.

The phase-noise floor of the divided outputs is an estimate: ``benches/blocks/vco_qdiv_noise_tb.sp``
runs ``.noise`` on one latch held at its trip point and turns the output noise into phase noise
through the edge's slope. It gives about -142 dBc/Hz at 1 MHz and -158 dBc/Hz far out at tt, so
at the divided outputs the VCO's phase noise less 6 dB dominates at every offset the
specification names.

Every divider row is judged with the buffer between the source and the divider:

- ``divider_toggle``: the divider bench drives the buffer with a 1.3 Vpp differential sine
  through 150 ohm per side, 10% under the smallest tank swing of any corner or crossing
  (1.45 Vpp), at 1.9, 2.2, 2.5, 2.8 and 3.2 GHz, and counts the points at which ip, in, qp, qn
  and fdiv divide. It also prints the highest frequency up to which every point divides and the
  smallest swing that still divides 3.2 GHz.
- ``divider_function``: inside the sweep, at every code and both tuning ends of the whole IP.
- ``quadrature_mismatch`` and ``duty_mismatch``: 8 fixed-seed mismatch samples at tt, at 2.1,
  2.45 and 2.8 GHz at the tank's running swing.

A window of input cycles judges the outputs. Each output must rise once per two input cycles,
ip and in (qp and qn) must be complementary within a quarter input period, qp must rise a
quarter of the output period after ip, every output must pass 10% and 90% of vdd in every cycle,
and each half period of fdiv must last 4 periods of ip, its own clock, to within half of one. The
window moves
by a quarter input period when an output edge sits on one of its ends, since the outputs keep a
fixed phase to the input and such an edge would be counted at both ends or at neither.

Prescaler
---------

``vco_prescaler`` divides ip by eight into fdiv, three static divide-by-two stages in a ripple
chain behind ``vco_clkin``. The first stage is a scaled copy of the divider's latch, and each
later stage is clocked by inverters from the stage before, because the first stage's outputs
cross slowly at ss_cold and used directly as clocks they left both latches of the next stage half
open (the stage toggled at random for about 15 ns after start-up). The stages sit on local rails
(736 plus 574 ohm and 485 plus 341 ohm) that keep every device under 1.96 V at ff_cold from
0.9 GHz on, and fdiv is driven from taps part way along them, so it still passes 90% of vdd at
ss_cold. ``off`` holds fdiv low.

fdiv's duty is not part of the plan, since the band-selection counter and a PLL use its rising
edges, but its edges are matched at tt. With the first driver (a 1 um pfet against a 0.5 um nfet,
behind a stacked pair of 0.42 um) fdiv rose in 670 ps and fell in 400 ps, and its duty read 53.5%
at tt (sweep at tt, code 1, 0.2 V). The driver's pfet is now 2.5 um and the stack 1 um, and the
same run reads 50.0%, ff_cold 49.8% at 2.8 GHz (divider bench). At ss_cold the third stage's own
outputs rise 0.29 ns slower than they fall, and the duty reads up to 54% in the upper bands of
the sweep there.

Buffer into the divider
-----------------------

The buffer was sized for the bench load (an inverter of 2 and 4 um plus 10 fF per output). With
the divider in, each output drives the divider's clock inputs (about 17 fF) and 5 fF of wire,
and with the power-down switches and the halt the output stage sat between resistor rails of
1.2 and 1 kohm. The divider bench at ss_cold then divided 1 of its 5 points (only 1.9 GHz), and
the sweep at ss_cold found the outputs short of the rails at codes 0 to 8 (``function`` 16 of 32
runs), a row that the earlier buffer met.

The buffer now has four inverting stages per side, so outp stays in phase with lp:

- the first stage as before, an lvt inverter self-biased through 57 kohm, on rails of 314 and
  200 ohm with 1 pF each, which hold midp inside the supply at ff_cold, where its bias current
  is about three times that of ss_cold;
- a small lvt second stage (0.7 um nfet, 3 um pfet at L 0.35) that loads midp little and
  amplifies its partial swing, on rails of its own per side (2.9 kohm and 1.05 kohm);
- a third stage (1.5 and 5 um) on a 1.5 kohm upper rail that drives the output stage's 12 um of
  gates;
- an output stage (4 um lvt nfet, 8 um pfet) on a 356 ohm upper rail with 2 pF, and a
  cross-coupled pfet pair that holds each output on its rail while its own pfet turns off. At
  ff_cold the released channel charge lifted an output about 100 mV over its rail without the
  pair, and 40 to 60 mV with it.

The halt moved to the second stage: halt opens the positive side's upper second-stage rail and
run the negative side's lower one, so sqp falls, sqn rises, outp is held low, outn high, and
only the first stages draw current while en is low.

It was compared with the previous buffer on the same benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous buffer
     - Four stages
   * - divider bench at ss_cold, points that divide
     - 1 of 5
     - 4 of 5
   * - clocks at 3.2 GHz and 1.3 Vpp, ss_cold
     - up to 0.27 V
     - -0.05 to 1.51 V
   * - sweep at ss_cold, runs with rail-to-rail outputs
     - 16 of 32
     - 32 of 32
   * - quadrature error, 8 samples at tt
     - 0.33 to 1.96 deg
     - 1.59 to 3.06 deg
   * - duty error, 8 samples at tt
     - 1.78 to 2.55%
     - 1.02 to 1.63%
   * - input capacitance per side, block bench
     - 8.97, 8.92 fF
     - 9.28, 9.01 fF
   * - buffer power at tt and 2.9 GHz, block bench
     - 0.95 mW
     - 1.61 mW
   * - self-bias loop margin at ss_cold
     - 60.8 deg
     - 62.6 deg

The divider bench was ``signoff sim signoff/saklo.toml divider --corner C``, the quadrature
``signoff sim signoff/saklo.toml quadrature --corner tt --samples 8``, the sweep ``signoff sim
signoff/saklo.toml sweep --corner ss_cold`` and the loop ``buffer_loop``. The buffer block bench
is ``benches/blocks/vco_buffer_tb.sp`` with the divider's clock inputs and 5 fF per output as its
load. The two sides of the loop differ (68.5 and 62.6 deg at ss_cold), because the loop bench
holds en low and the halt opens a different second-stage rail on each side.

The four-stage buffer trades quadrature for drive. Its two sides differ in timing by 1.38 degrees
(one standard deviation over 16 scratch mismatch samples) against 0.58 for the previous buffer,
mostly at the slow edges of the third-stage nfet and the second-stage pfet. Widening the third
stage's nfet to 4 um took that to about 0.8 degrees but stopped I and Q at ss_cold (2.8 GHz at
the running swing, or 3.2 GHz). Cross-coupling the two sides and a larger output stage both made
it worse. A divider with larger latch and driver devices read 2.33 degrees with this buffer and
1.80 with the previous one, and failed I and Q at ss_cold at 2.8 and 3.2 GHz. The
``quadrature_mismatch`` row stays in ``signoff/pending``.

The attempts on the divider's toggle range at ss_cold:

#. The divider and prescaler with the buffer of the bench load: 3 of 5 points at ss_cold.
#. The buffer with power-down switches, the halt and the real divider load: 1 of 5.
#. The four-stage buffer, with fdiv judged against ip: 4 of 5. The quadrature outputs divide at
   every point, and 3.2 GHz fails in the prescaler's first stage, which runs at 1.6 GHz on local
   rails that sit 0.2 V inside the 1.62 V supply (1.41 and 0.14 V).
#. The prescaler's rail resistors halved (368 plus 287 ohm and 243 plus 170 ohm): 3.2 GHz
   divides, but 2.8 GHz stalls with the third stage at its balance point, and the divider bench at
   ff_cold reads 2.027 V on a device. Reverted.

The 3.2 GHz point lies 10% over the top band at ss_cold (2.946 GHz in the sweep there), and the
sweep at ss_cold divides at every code and both tuning ends at the tank's own swing. The
``divider_toggle`` row stays in ``signoff/pending`` with 4 of 5 at ss_cold. A first stage with
rails that follow its current at ss_cold but hold the device voltage at ff_cold (a clamp rather
than a resistor) is the next step.

Power-down
----------

The pin ``pd`` (high = off) is pulled to vdd by 540 kohm of res_high_po inside ``vco_pd``, so an
open pin powers the IP down and a pin driven low draws 3.3 uA at tt. ``vco_pd`` turns pd into
``off`` and ``on``. While the IP runs, ``on`` sits about 70 mV under vdd and ``off`` about 60 mV
over vss, each set by a divider of about 1 Mohm that carries no current in power-down, because
with full-rail levels every switch on these lines would see exactly vdd and any ripple coupled
onto them would pass 1.98 V at ff. In power-down:

- the reference diode and the filter are cut from iref by a transmission gate (the pin sits
  near 0.7 to 1.1 V while the IP runs, and the gate drops 8 to 27 mV), iref is clamped to vss by
  an nfet, and pgate is pulled to vdd, so the tail mirror, the varactor bias leg and the CM hold
  leg are off. The bench keeps sinking 50 uA at iref, and iref reads -12.7 mV at tt, -15.1 mV
  at ff_hot and -10.9 mV at ss_cold, against about -16 V had the diode alone been opened
  (design review, finding 33);
- a 400 um pfet header opens the bank's mid-supply divider (5.9 mV of drop at ss_cold, code 15);
- an 80 um header opens the tail's inverter rails;
- the buffer's self-bias resistors are opened at their mid ends by transmission gates, inp is
  pulled to vss and inn to vdd, so outp sits low and outn high and the divider's clocks are
  static. An nfet alone as the switch failed twice: a standard one was 30 Mohm at ss_cold and
  took the loop's unity gain to 0.6 MHz, and any nfet alone clipped the feed node, which pulled
  the input bias 0.15 V low and put 1.999 V on the first stage at ff_cold;
- an 800 um, 0.5 um long pfet header opens vdd_div for the divider and prescaler
  (``vco_divheader``), and five small nfets hold ip, in, qp, qn and fdiv on vss.

The gate dividers on en and on the band bits (about 12 uA from each high pin) draw from those
pins and stay as they are.

Supply current with pd high and en low, from the transient of ``benches/blocks/vco_pd_tb.sp``
(``make blocks``) over 240 to 250 us, about 90 us after pd rose, before the divider's header
was added. Each block's share comes from a copy of the top cell built from the same blocks with
an ammeter in each block's supply, and the deck fails if the copy's total differs from the top
cell's by more than 1%:

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ff_hot
     - ss_cold
   * - buffer
     - 18.4 nA
     - 3.06 uA
     - 0.031 nA
   * - tail
     - 0.19 nA
     - 9.9 nA
     - 0.045 nA
   * - bank
     - 0.024 nA
     - 9.2 nA
     - 0.004 nA
   * - vco_pd, CM hold, varactor bias
     - under 0.05 nA
     - under 0.05 nA
     - under 0.05 nA
   * - oscillator, total
     - 18.6 nA
     - 3.08 uA
     - 0.087 nA

The buffer's share is mostly the n-side first-stage lvt pfet, which stands off vdd so that outn
can be held high. With the four-stage buffer the same deck at tt reads 21.6 nA with en low and 36.1 nA
with en high. The ff_hot and ss_cold decks were not run again, and the power-up bench's
``pd_current`` row gives the whole IP's current at every corner. With en high during power-down the tail's share rises to 1.31 uA at ff_hot,
the enable inverter's pfet leaking. The divider and prescaler then drew 7.9 uA at ff_hot from
vdd_div with their clocks stopped, which took the power-up bench to 10.09 uA at ff_hot, over the
10 uA budget. With the header on vdd_div the same bench reads 2.49 uA
(``signoff sim signoff/saklo.toml powerup --corner ff_hot``). The header first left the
divider's own output drivers without a supply, so the outputs floated at the leakage balance,
0.073 V at ff_hot and 0.11 V with pd open at tt; the five hold nfets take them to a few nV.

After pd falls, every bias recovers as it does after power-up. The time to come within 1 mV of
the operating point, from the same deck:

.. list-table::
   :header-rows: 1

   * - Node
     - tt, after pd falls / after power-up
     - ff_hot
     - ss_cold
   * - pgate
     - 100.4 / 100.8 us
     - 82.5 / 82.8 us
     - 119.7 / 120.3 us
   * - vgate
     - 122 / 122 us
     - 99 / 99 us
     - 145 / 144 us
   * - bank mid
     - 0.06 us
     -
     -
   * - tank common mode
     - 84 / 97 us
     -
     -

vwell is still 71 mV off at en time after pd falls, against 68 mV after power-up (tt), and 184
against 181 mV at ss_cold. The start-up rows after the 100 us wait hold at every corner (power-up
bench), so the wait that the datasheet states stays 100 us after pd falls.

Halt while en is low
--------------------

With en low and pd low the core is off but the bias runs, and the buffer's self-biased first
stages sit at their trip point. Both outputs then sat near 0.76 V at tt, both latches of the
divider were half transparent, and the pair ran as a ring oscillator: ip toggled rail to rail
and vdd_div drew 0.31 mA (a scratch deck of the whole IP at tt, en low, 20 ns). It also made
the 100 us power-up settle crawl. The buffer now halts while en is low. The tail's header gate
(``halt``, high while en is low) opens the positive side's upper second-stage rail, and its
complement ``run`` opens the negative side's lower one, so sqp falls and sqn rises, outp is held
low and outn high, the divider holds a state, and only the first stages draw current (186 uA at
tt, the divider 34 nA, a scratch run of the buffer and divider). The switches sit at the far
ends of the rail resistors and carry only the rails' mean current. The two second-stage rails
that never open carry matched switches held on from the other side's quiet rails, so both sides
stay alike. The first cut halted the output stages the same way, and its outputs then sat
between resistor rails of 1.2 and 1 kohm that the real divider load could not afford (buffer
into the divider, above).

Orders of pd and en
-------------------

``benches/recorded/pd_orders.sp`` (``make recorded``) runs the whole IP at tt, code 0, vtune 0.9 V,
through every order of pd and en: pd low and en low from the ramp, en high, pd high with en
high, en low with pd high, en high again with pd high, pd low with en still high, en low, pd high
with en low, and a second run with pd left open. The coil there is quiet, and a kick at each
rise of en starts the core. The running states last 300 ns, the others 20 us or more. Supply
current over the last 5 us of each state (the last 100 ns of a running one) and the outputs'
levels over the same window:

.. list-table::
   :header-rows: 1

   * - State
     - vdd
     - vdd_div
     - ip, in, qp, qn, fdiv
   * - pd low, en low (from the ramp)
     - 712 uA
     - 0.010 uA
     - static: ip and qp at 1.8 V, in, qn and fdiv under 3 uV
   * - en high
     - 4935 uA
     - 1202 uA
     - running, 0.03 to 1.69 V
   * - pd high, en still high
     - 0.037 uA
     - 0.0002 uA
     - under 1 uV
   * - en low, pd high
     - 0.021 uA
     - 0.0002 uA
     - under 1 uV
   * - en high again, pd high
     - 0.036 uA
     - 0.0002 uA
     - under 1 uV
   * - pd falls, en still high (300 ns later)
     - 751 uA
     - 740 uA
     - toggling, 0.006 to 1.73 V
   * - en low, then pd high
     - 0.019 uA
     - 0.0004 uA
     - within 0.3 mV of vss
   * - pd left open, en low (second run)
     - 0.021 uA
     - 0.0001 uA
     - under 0.1 uV

With pd high the IP draws 19 to 37 nA at tt whatever en does, and every output sits on vss. The
one order to avoid is pd falling while en is high. The bias then recovers over its 100 us with
the core off, the buffer is not halted, its self-biased outputs sit near mid-supply, and the
divider's latches run as a ring oscillator that draws 0.74 mA from vdd_div. The datasheet keeps
en low for 100 us after pd falls, as after power-up.

Design failures
---------------

- **Standard-threshold core.** No stack headroom at ss_cold (table above). Fixed with the
  low-threshold pair.
- **Sweep time-out at ff_cold.** In one clean-clone CI run the sweep at ff_cold, the corner
  with the most third passes, was still running at signoff's 30 minute default for a bench's
  command. The sweep bench is allowed 60 minutes (CI work with the divider).
- **Model time-out at tt.** In the next CI run the typical model, which runs all 16 band
  centres, had not finished at the same default, and ``pn_flatness`` gave no value. The model
  and power-up benches are allowed 60 minutes (CI work with the divider).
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
- **Power-up step ceiling.** The settle run saved only its last 10 ns, so ngspice capped its
  step at 0.2 ns and the run took 505,000 points. The 1 ns ceiling is now given explicitly.
- **Varactor well noise.** The bias leg's channel noise reached the n-well unfiltered, -101.7
  dBc/Hz at code 0. Fixed with 1.0 Mohm and 10.4 pF on the well (phase-noise model above).
- **Tail filter noise.** The 259 kohm filter resistor's own noise set the pushing term at
  -123.3 dBc/Hz. Fixed with 518 kohm and 20.8 pF.
- **Pushing gain from held drives.** The model's pushing gain came from drives that held the
  amplitude and common mode, and read a quarter to a sixth of the running VCO's, and the tail's
  noise came from one point. Both now come from each point's own runs (phase-noise budget).
- **Sinusoid drive.** Driving the tank with a pure sinusoid read the top band 1.9% high. The
  drive now carries the transient's harmonics.
- **A node named like a parameter.** A node ``vtune`` in a polynomial E source was read as the
  parameter vtune, and ngspice reported a singular node "0.9". The frequency-noise sum is a B
  source with v(vtune) instead.
- **Noise plots.** After a one-point ``noise`` analysis ngspice makes no integrated-noise plot,
  so ``setplot previous`` wrote the constants plot. Every analysis now sweeps two points or
  more and names its density plot.
- **Tail current for the lower bands.** A tail of 46 to 64 units on b3 and b2, more for the
  lower bands, raised the spread from 5.24 to 6.37 dB, because code 0 is current limited at tt.
  The top bands now get more current and a smaller pair.
- **Cut code list.** Cutting the model bench's code list to save time made it stop with an
  IndexError, because the centre points are indexed by list position. The eight-code runs of the
  first attempt used a scratch fix of that indexing, and every later run covers all 16 codes.
- **Section returned to vss.** With the NMOS section switch to vss, en low left the section on
  when b3 was high, and the model's core-off tank loss read 188 ohm in place of 376 ohm at codes
  8 to 15, so its spread (3.56 dB) meant nothing. The section returns through the footer now.
- **Gate rails of the tail.** With the inverters on vdd and vss, the enable inverter's pull-up
  read 2.0055 V (header gate 25 mV below vss), the section inverter's pull-down 1.989 V (its
  output 9 mV above vdd) and its pull-up 1.981 V from gate to well. The inverters now run
  between ``gate_low`` and ``gate_high``, and the section inverter's pull-up has its own well.
- **Header well.** The header's gate rippled below vss while its n-well sat on vdd, 2.0013 V at
  ff_cold. The well is on the header's source.
- **Buffer pull-down.** With the bank and footer mended, the buffer's output stage led at
  2.0103 V at ff_cold (output below vss against a pull-up well on vdd). A local low rail, 2 pF on
  each rail and 600 ohm in the upper one took it to 1.9685 V in three steps (2.0067, 1.9848 and
  1.9779 V).
- **Varactor at the larger swing.** The top-band group took code 0's swing at ff_cold to 3.36 Vpp
  at 1.6 V and the varactor's vtune-to-gate voltage to 1.9892 V. The gate level rose 20 mV.
- **Bank gate MIM.** The first redraw of the bank failed DRC (capm.2b_a in KLayout, capm.11 in
  Magic), because the met3 landing of a divider MIM's top plate sat 0.46 um from its bottom plate.
  It moved 1.6 um above the plate.
- **Footer divider.** 9 kohm over 300 kohm took 11.3 ns to bring the footer gate up at ss_cold.
  4 kohm over 150 kohm takes 6.0 ns. A single 150 kohm pull-down lost the node that
  ``en_open.sp`` probes, so it is two halves.
- **Core implants.** The redrawn core's two NMOS rings left their p-tap implants 0.35 um apart,
  under the 0.38 um of psdm.1. The gap is filled with psdm.
- **TSPC prescaler.** The first prescaler had three true single-phase clock stages on one local
  rail. At the ss, 1.98 V, -40 C crossing with the passives low its stages put 2.19 V across a
  device (sweep there), since a dynamic node driven by the clock overshoots with nothing to hold
  it, and with the clock stopped in power-down its dynamic nodes floated. The stages are static
  latches on rails of their own now.
- **Clocked hold in the divider latch.** A latch whose cross-coupled hold stage was clocked let
  the divider lock at 2.5 GHz at tt with both nodes of each latch equal, master low and slave
  high, and never toggle. The keeper is always on now, a fifth of the input stage, and a breaker
  tips the latch out of a state with both nodes equal.
- **Ring oscillation while en is low.** With the core off the buffer's self-biased outputs sat
  near mid-supply, both divider latches were half transparent, and the pair ran as a ring
  oscillator that drew 0.31 mA from vdd_div. The buffer halts its outputs while en is low
  (halt while en is low, above).
- **Floating outputs behind the header.** The header that opens vdd_div in power-down also took
  the supply of the divider's own output drivers, and the outputs floated at 0.073 V at ff_hot
  and 0.11 V with pd open at tt. Five small nfets now hold them on vss.
- **fdiv counted in half periods.** The first fdiv check counted the tank's rising edges between
  two of fdiv's edges and wanted 8. fdiv's duty read 53.5% at tt, so a correct fdiv held 9 and 7
  edges in alternate half periods whenever a tank edge fell between its two delays, and the sweep
  at tt refused 10 of 32 runs that divided correctly, which stopped ``make sweep`` in CI. Timing
  each half period against the tank's period and wanting 8 within half of one still refused the
  upper bands at ss_cold, where the duty reads up to 54%. The check now times fdiv's half periods
  against ip, the prescaler's own clock, and wants 4 within half of one (a duty within 50 +- 6%),
  which still refuses a clock cycle lost or gained.
- **Operating point at ff_cold.** With en high at the operating point the buffer's outputs sit at
  one level, both divider latches are transparent, and the divider and prescaler together have no
  stable state. At ff_cold ngspice's gmin and source stepping failed and the transient operating
  point ran for over 20 minutes per run. Starting the sweep with en low converged in 3 s, but the
  en edge then kicked the tail's gate rails (33 kohm and 4 pF each, a time constant near 130 ns),
  which put 1.992 V on the section inverter, and the varactor gates of 12 runs were still 6 to
  31 mV off their bias after four passes. The sweep and pushing runs now set every latch's state with ``.ic``, and the operating
  point converges in about 6 s.

Buffer self-bias loop
---------------------

Each side of the buffer's first stage is an lvt inverter (``xn1p``, ``xp1p``) whose input inp is
driven from the tank through 34 fF and biased through 57 kohm of res_high_po (``xrfp``) from
its output midp. The resistor and the gate-drain capacitance carry signal both ways and the
gates are a capacitive load, so the loop has no point where it can be cut without loading it.
It is measured with Tian's method in the ``buffer_loop`` bench (``python3 -m saklo.bufferloop``):

- The script reads ``vco_buffer`` from the netlist that signoff hands it and moves the input
  end of each feedback resistor to a new node (inp_return, inn_return). A 0 V source from the
  gates to that node and a 0 A source into it form the probe. The probe is bench
  instrumentation, not part of the IP, and a faulted or extracted buffer is probed the same way.
- The deck is the whole ``saklo_vco`` with the coil of ``benches/coil.spice`` and the fixture's
  supply and divider loads, with en held low. With the core off the tank is a passive load on
  the coupling MIMs, which is the state in which the self-bias settles before en. With en high
  the operating point would be the core's own balance point, whose negative resistance would
  put a right-half-plane tank pole into the buffer's loop gain.
- Each deck runs two AC analyses, 40 points per decade from 100 kHz to 100 GHz, first with 1 V
  in the voltage source and then with 1 A in the current source. The loop gain is
  T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(inp_return) / v(inp) from the first run and Ti
  the ratio of the currents into the return and the gate side from the second. This equals
  Tian's return ratio (y21 - y12) / (y11 + y22 + 2 y12) of the loop through the probe.
  ``tests/test_loopgain.py`` checks it on a loop of known gain with a path that bypasses the
  break.
- Code 0 at 0.2 V and code 15 at 1.6 V are run on both sides, four decks of one thread each.
  The phase margin is taken at every unity crossing, with the phase unwrapped from 100 kHz, and
  the worst crossing of the worst deck is the figure ``pm_deg``. A loop with positive feedback
  at 100 kHz, one that never crosses unity and one still above unity at 100 GHz are refused.

``signoff sim signoff/saklo.toml buffer_loop --corner CORNER``, drawn core extracted, worst side
and code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity-gain frequency
     - Loop gain at 100 kHz
   * - tt
     - 65.68 deg
     - 0.433 GHz
     - 13.6
   * - ss_cold
     - 56.71 deg
     - 0.427 GHz
     - 18.5
   * - ff_hot
     - 75.20 deg
     - 0.452 GHz
     - 9.58
   * - ff_cold
     - 71.45 deg
     - 0.567 GHz
     - 11.6

Both sides read the same to the printed digit, and code 0 is 0.1 to 0.2 degrees worse than code
15. The dominant pole is near 40 MHz at tt, where the 57 kohm meets the gate capacitance and
the first stage's Miller capacitance, and the margin falls as the gain rises at ss_cold. The row
``buffer_loop_pm`` asks for at least 45 degrees. The loop only sets a DC bias, and 45 degrees
(about 2.3 dB of closed-loop peaking) keeps its response to the common-mode step that en puts
on the tank well damped.

Buffer after power-up
---------------------

The power-up bench also judges the buffer's first stage now. The settle run saves the last
10 ns before it hands over to the start-up run, 5 ns before en, and from those the bench takes
the largest |v(inp) - v(midp)| or |v(inn) - v(midn)| (``buffer_offset_uv``). The start-up run
from the power-up state also saves v(outp) and v(outn), and the bench takes the time from en to
the start of the last unbroken run of tank cycles in which both outputs pass 10% and 90% of vdd
(``buffer_rail_ns``). The rows ``buffer_bias_powerup`` (at most 1 mV) and
``buffer_rail_powerup`` (at most 50 ns, the start-up limit) read the worse of code 0 and 15.

The figures below come from ``power_up()`` of ``saklo/powerup.py`` run for one code at a time on
the header and netlists that ``signoff sim signoff/saklo.toml buffer_loop --corner CORNER``
wrote. ``signoff sim signoff/saklo.toml powerup`` was not run after this change. The table
predates the larger tail filter (518 kohm, 20.8 pF) and the n-well filter of 1 Mohm and
10.4 pF. With both in the circuit, ss_cold reads 0.437 and 0.754 uV, 3.037 and 5.608 ns, and a
t90 of 3.173 and 6.669 ns, from the same code on the netlists of that circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset before en (code 0, 15)
     - en to rail-to-rail outputs (code 0, 15)
     - t90 (code 0, 15)
   * - tt
     - 0.103, 0.137 uV
     - 1.878, 3.527 ns
     - 2.710, 4.947 ns
   * - ss_cold
     - 0.247, 0.303 uV
     - 2.889, 5.198 ns
     - 3.081, 6.445 ns
   * - ff_hot
     - 0.032, 0.052 uV
     - 1.641, 3.901 ns
     - 2.803, 5.210 ns
   * - ff_cold
     - 0.029, 0.044 uV
     - 1.270, 2.387 ns
     - 2.343, 3.786 ns

The offset is below the solver's 1 uV voltage tolerance, so the self-bias has settled long
before en. The outputs reach the rails before the tank reaches 90% of its swing, because the
two stages have gain to spare.

Planted circuit faults
----------------------

``tests/faults/vco_buffer_wide_output.patch`` types the positive side's output nfet ``xn2p`` at
w=40 in place of w=4. Its gate then loads the first stage's output and moves that pole down,
and the ``[[fault]]`` entry of ``signoff/saklo.toml`` expects ``spec:buffer_loop_pm`` to fail.
With the patch applied in a clone, ``signoff sim signoff/saklo.toml buffer_loop --corner
CORNER`` read 45.11 deg at tt, 38.23 deg at ss_cold, 54.61 deg at ff_hot and 50.21 deg at
ff_cold, so the row fails at ss_cold by 6.8 degrees. The row takes four AC decks per corner,
about 8 s of wall time. With the output stage's pull-down on its own low rail (device voltage
above), the same run at ss_cold reads 38.94 deg with the patch.

These candidates were tried first, each on a patched clone:

.. list-table::
   :header-rows: 1

   * - Patch
     - Run
     - Result
   * - the 64 tail units at l=0.15 in place of l=0.5
     - ``power --corner tt``
     - 14.33 mW (11.21 mW at code 0) against 16 mW, not caught
   * - ``xrfp`` at l=6 (5.7 kohm)
     - ``buffer_loop --corner ss_cold``
     - 63.1 deg, the margin rises
   * - ``xn1p`` at l=1.5
     - ``buffer_loop --corner ss_cold``
     - 52.9 deg
   * - ``xp2p`` at w=80
     - ``buffer_loop --corner ss_cold``
     - 48.1 deg
   * - ``xcout`` on midp in place of vout
     - ``buffer_loop --corner ss_cold``
     - 42.9 deg
   * - ``xn2p`` at w=40
     - ``buffer_loop --corner ss_cold``
     - 38.2 deg, chosen
   * - ``xn2p`` at w=40 and ``xp2p`` at w=80
     - ``buffer_loop --corner ss_cold``
     - 33.9 deg

The short tail units would carry up to about three times the current at the same gate
voltage, but the stack of header, tail, core pair and footer limits the core. The supply current
rose from 4.06 to 7.96 mA at code 15, and the power stayed 1.7 mW under its limit, so the power
row does not catch this slip. The single extra zero on ``xn2p`` is the plainest slip that the
loop row catches with a margin, and it was chosen over the pair of edits.

The four-stage buffer (buffer into the divider, above) has no ``xn2p`` of w=4, so that patch no
longer applies. Its first stage now drives only the small second stage, and the same kind of slip
was sought there, each on a patched clone with ``signoff sim signoff/saklo.toml buffer_loop
--corner ss_cold`` (the figure is the worse side, and the unpatched buffer reads 68.45 deg on the
positive side and 62.61 deg on the negative one):

.. list-table::
   :header-rows: 1

   * - Patch
     - Result
   * - ``xn2p`` at w=7 for w=0.7
     - 58.66 deg
   * - ``xp2p`` at w=30 for w=3
     - 51.85 deg
   * - ``xrfp`` at l=6 (5.7 kohm)
     - 62.6 deg, the negative side unchanged
   * - ``xn1p`` at w=20 for w=2
     - 62.34 deg
   * - ``xrhigh1`` at l=15 (3.1 kohm)
     - 56.02 deg
   * - ``xchigh1`` at 10 fF for 1 pF
     - 62.43 deg
   * - ``xn2n`` at w=7 for w=0.7
     - 58.22 deg
   * - ``xp2n`` at w=30 for w=3
     - 38.51 deg, chosen

``tests/faults/vco_buffer_wide_second_stage.patch`` is the last. The negative side's second-stage
pfet sits on the rail that the halt leaves connected while en is low, which is the state of the
loop bench, so that pfet conducts there and its gate, with its Miller capacitance, loads midn.

Planted divider fault
---------------------

``tests/faults/vco_qdiv_weak_driver.patch`` types the nfet of the divider drivers' output
inverter at w=2.5 for w=5.5. The falling edges of every quadrature output then slow against
their rising ones, and ``signoff sim signoff/saklo.toml quadrature --corner tt`` on a patched clone
read the duty error at 3.99 to 4.67% over the 8 samples (the quadrature error at 1.56 to
3.36 deg), so the ``[[fault]]`` entry expects ``spec:duty_mismatch`` to fail. The run takes
78,200 time points. The slave latch wired to the master's clock phase was tried first: the divider
bench at tt divided none of its 5 points, but ``divider_toggle`` already misses at ss_cold
(``signoff/pending``), and a fault must turn a passing row into a failing one.
