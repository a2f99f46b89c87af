====================
Pawref design notes
====================

These notes hold the first operating point, the currents and noise against
their budgets, and every design failure met so far with its cause and fix.
Figures come from the schematic netlists with estimated wire loads. No layout
is drawn yet.

1. Operating point at slow_cold
===============================

The node voltages below are the end state of a power-up transient of the whole
circuit at code 8 (the runs of ``benches/make_nodeset.py``, ss MOS, wcs
passives, -40 C, 3.0 V, with typical and fast_hot beside it). They replace the
estimates of the architecture's headroom table.

.. list-table::
   :header-rows: 1

   * - Node
     - slow_cold (V)
     - typical (V)
     - fast_hot (V)
     - Requirement
   * - ``pg``
     - 1.896
     - 2.208
     - 2.498
     -
   * - ``pc``, MN2C drain
     - 1.622
     - 1.852
     - 2.017
     - MN2C VDS above 0.3 V
   * - ``ng``
     - 1.638
     - 1.437
     - 1.145
     -
   * - MP1 to MP3 drains
     - 2.591
     - 2.766
     - 2.871
     - mirror VSD above VDsat (0.23 V at slow_cold)
   * - MN1, MN2 drains
     - 0.876, 0.876
     - 0.809, 0.818
     - 0.696, 0.713
     -
   * - Q1, Q3 top
     - 0.754
     - 0.663
     - 0.524
     -
   * - Q2 top
     - 0.712
     - 0.608
     - 0.450
     -
   * - ``tap[15]``, top of kR
     - 1.068
     - 1.073
     - 1.077
     - output mirror keeps 0.5 V
   * - ``tap[7]``
     - 1.046
     - 1.044
     - 1.039
     -
   * - buffer tail
     - 1.782
     - 1.654
     - 1.469
     - tail cascode saturated
   * - ``VREF``
     - 1.206
     - 1.205
     - 1.200
     - code 8

The device margins that follow from these nodes are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold
     - typical
     - fast_hot
   * - MN1 VDS (weak inversion, needs 0.1 V)
     - 0.122 V
     - 0.147 V
     - 0.172 V
   * - MN2 VDS
     - 0.122 V
     - 0.155 V
     - 0.189 V
   * - MN2C VDS (needs 0.3 V)
     - 0.747 V
     - 1.034 V
     - 1.304 V
   * - MP1 to MP3 VSD (VDsat 0.23 V at slow_cold)
     - 0.409 V
     - 0.534 V
     - 0.729 V
   * - MP3C VSD
     - 1.523 V
     - 1.694 V
     - 1.793 V

Every MOS is saturated at slow_cold. The tightest devices are the pair
(0.122 V against about 0.1 V) and MP2C at fast_hot (0.375 V against a VDsat of
0.286 V, from the core's block bench, which is not in the repository). The cascodes' body effect takes most of
the pair's headroom, so the cascodes are eight times the pair's width at
minimum length.

2. Currents against the budget
==============================

The supply current is measured by the ``supply`` bench (whole circuit, after a
10 us ramp, averaged over the last 10 us). The split by block comes from the
block benches that were run while each cell was designed. Those decks are not
kept in the repository, so their figures cannot be rerun from it.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget at 27 C
     - typical
     - slow_cold
     - fast_hot
   * - core, two branches and output branch
     - 24 uA
     - 24.3 uA
     - 17.1 uA
     - 35.8 uA
   * - buffer with divider
     - 20 uA
     - 18.2 uA
     - 13.0 uA
     - 26.8 uA
   * - start-up after release (``startup`` bench)
     - below 0.5 uA
     - 0.22 uA
     - 0.21 uA
     - 0.22 uA
   * - total (``supply`` bench)
     - 44.5 uA, limit 90 uA
     - 42.8 uA
     - 30.2 uA
     - 62.9 uA

3. Noise
========

The output noise at typical is 66.3 uVrms from 10 Hz to 100 kHz at code 7
(``signoff sim signoff/pawref.toml noise --corner typical``), with
352 nV/rtHz at 1 kHz. The per-device shares below come from ``.noise`` of each
block bench at typical, summed from each device's own noise sources, because
ngspice's per-device total is wrong for OSDI devices. These block benches are
not kept in the repository either. The core's 56.8 uVrms at
the tap becomes 65.3 uVrms at the output through the gain of 1.150, and the
buffer with its divider adds 14.1 uVrms in quadrature.

.. list-table::
   :header-rows: 1

   * - Device
     - uVrms at its block output
     - share of the block
   * - MP2 (core PMOS diode, reaches the output twice)
     - 31.3
     - 30.5 %
   * - R (15.5 rppd units)
     - 24.5
     - 18.7 %
   * - MN1, MN2 (each)
     - 19.5
     - 11.8 % each
   * - MP1
     - 17.3
     - 9.3 %
   * - MP3
     - 14.1
     - 6.2 %
   * - Q1 group, Q2 group (each)
     - 12.2
     - 4.6 % each
   * - kR
     - 8.8
     - 2.4 %
   * - buffer divider, top three units (each)
     - 6.35
     - 61 % of the buffer together
   * - buffer pair M1, M2 (each)
     - 4.8
     - 23 % of the buffer together
   * - buffer mirror M3, M4 (each)
     - 2.65
     - 7 % of the buffer together
   * - trim tree, selected path
     - 1.9
     -

The rppd units do make thermal noise in ``.noise``. The 60 uVrms stretch limit
is missed by 6 uVrms. The PMOS thermal noise leads, so the next step is a
lower gm of the core PMOS (longer, narrower devices) within the slow_cold
headroom.

4. Core current at release
==========================

The start-up releases when its quarter-size copy of the core current exceeds
the always-on sink of 48 long NMOS in series. The release point below is four
times the sink current, measured on the sink alone at each condition, against
the running branch current.

.. list-table::
   :header-rows: 1

   * - Condition
     - Sink
     - Branch current at release
     - Share of running current
   * - typical
     - 0.219 uA
     - 0.88 uA
     - 0.11
   * - slow_cold
     - 0.206 uA
     - 0.82 uA
     - 0.14
   * - fast_hot
     - 0.213 uA
     - 0.85 uA
     - 0.07
   * - ff MOS, wcs passives, -40 C, 3.6 V
     - 0.392 uA
     - 1.57 uA
     - 0.27
   * - ss MOS, bcs passives, 125 C, 3.0 V
     - 0.118 uA
     - 0.47 uA
     - 0.04

The release lies below half of the running current everywhere and near a
tenth at fast_hot. The architecture's quarter to a half is not met at three
conditions, because the sink's spread against the PTAT core current is about
6 to 1 over the crossings. After release the core climbs on its own loop gain,
which the ``ramp`` and ``startup`` benches show at every corner.

5. Runs outside CI
==================

The crossing of fast MOS, wcs passives, -40 C and 3.6 V was run with a
temporary fourth corner, ``fast_cold``, added to a copy of the configuration
(``signoff sim signoff/pawref.toml BENCH --corner fast_cold``). Before the last
change of the transient tolerances, ``startup`` there gave a core
draws 17.2 uA after both ramps and the start-up 0.39 uA, both within their
rows, and ``psrr`` at the same crossing gives 55.2 dB at 10 kHz and 58.6 dB
at DC (``signoff sim signoff/pawref.toml psrr --corner fast_cold``), against
the 14 dB that the second review found for a start-up that never releases.
With the present benches, ``tc`` gives 8.2 ppm/C, ``noise`` 59.3 uVrms,
``loop`` 77.2 degrees and ``supply`` 30.6 uA there, all within their rows.
Three benches do not yet run there. ``trim`` finds code 5 (1.1986 V at 27 C)
but its sweep at -40 C gives a step of 34.7 mV and a negative one, so one code
did not reach the running state. ``ramp`` and ``startup`` stop with 'timestep
too small' in the kit's HBT model near zero current. The crossing therefore
stays out of the configuration and is listed in ``signoff/pending``.

The planted start-up fault was applied to a copy, and ``ramp`` was run there
at slow_cold (``signoff sim signoff/pawref.toml ramp --corner slow_cold``). No
operating point reaches the running state, so the trim search fails and
``settle_10us``, ``settle_1ms`` and ``vref_corners`` give no value, which fails
each row.

6. Design failures
==================

Each failure met so far is listed with its cause and fix.

1. **The flat point moved with the Q3 count.** The plan's m k of 5.85 assumed
   one Q3 device. With nine devices VBE3 is VT ln 9 lower, so the flat m k is
   6.8 to 7.0. The kR string below ``tap[0]`` was set to 100 units.
2. **A net name clash in the core generator.** An inner node of the R string
   was named ``r2`` and shorted the string to MN2's source. It was renamed.
3. **Supply rejection of 40.7 dB at 10 kHz.** ``pc`` follows VDD, and MN2C's
   gate-drain capacitance feeds supply current into ``ng``. A 1.05 pF cmim
   from MP1's drain to MN2's drain sends the same current into the other
   branch.
4. **Core noise of 69.5 uVrms at fast_hot.** The pair was doubled to
   1200 um2 each, with the cascodes scaled to match.
5. **Pair out of headroom.** A 100u/6u pair under a 400u/2u cascode left
   0.076 V at slow_cold, because hv NMOS VGS rises steeply with L and the
   cascodes carry body effect. Minimum-length cascodes at eight times the
   pair's width fixed it.
6. **MP2C at 31 mV of margin at fast_hot.** I Rb grows with temperature. Rb
   went from 112 to 100 units.
7. **Buffer phase margin overstated.** Voltage injection alone read 91 degrees
   while a step overshot by 4%, because the 800 um2 input gate loads the
   divider tap near the unity-gain frequency. The ``loop`` bench injects a
   voltage and a current and combines them, and the nulling resistor went
   from 7 to 12 kOhm.
8. **A pole at the divider tap.** The input gate and 65 kOhm at ``fb`` made a
   step overshoot by 15%. A 3.9 pF cmim across the top three divider units
   cancels it.
9. **Buffer overshoot at power-up.** During slewing the first-stage output
   falls far enough to turn M5 off, so a 10 us ramp overshoots by 30% at
   slow_cold. It is back in the 1% band well inside the 50 us limit, and no
   fix has been made yet.
10. **Start-up as a one-shot latch.** The first start-up gated its sink from
    its own output, so a core that stopped later was never restarted, and
    every DC analysis could settle on the dead core with a released start-up.
    The sink is now always on, at 0.22 uA.
11. **Start-up sink length.** The kit's device check limits hv MOS length to
    10 um, so a sink with its gate on VDD needs 48 devices in series, and the
    copy is a quarter of a core unit rather than 1/32.
12. **HBT self-heating returned NaN.** The kit's thermal node stalled the
    operating point near zero current. Self-heating is off on every HBT
    (about 5 mK at 0.5 uW per device).
13. **The whole circuit would not find its operating point.** A DC sweep of
    the trim code carried a failed step into every later code, and a rough
    nodeset failed on about half of the codes. Each code now has its own
    operating point from nodesets that power-up transients of each process
    give (``benches/make_nodeset.py``), and a 100 GOhm shunt on every node
    holds the rppd thermal nodes, which moves the output by +0.7 mV.
14. **The noise analysis failed to converge.** Its operating point fails when
    the input source has no AC value. The supply source is given one.

7. CPU time
===========

The CPU time of each bench at typical, one run with no mismatch, is listed
below (``signoff sim signoff/pawref.toml BENCH --corner typical --samples 0``,
user time of the command and its ngspice run).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
   * - ``trim``
     - 31.9 s
   * - ``tc``
     - 35.6 s
   * - ``noise``
     - 18.2 s
   * - ``psrr``
     - 17.5 s
   * - ``loop``
     - 18.6 s
   * - ``ramp``
     - 29.0 s
   * - ``startup``
     - 7.8 s
   * - ``supply``
     - 4.9 s

The whole ``.ci/run`` on a clean clone took 217 s of wall time on 8 cores,
with ``signoff run`` at 197 s for the rows (30 mismatch samples of ``trim``
and every bench at three corners) and 8 s for the planted fault.
