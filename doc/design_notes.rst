====================
Pawref design notes
====================

These notes hold the operating point, the currents and noise against their
budgets, the trim against the process and mismatch spread, the drawn core,
the runs made outside CI and every design failure met with its cause and fix.
Each figure names the run that made it and whether it comes from the
schematic or from the extracted core. ``make notes`` runs the benches of
``benches/notes.toml`` (node voltages and margins, block currents, start-up
release, noise shares) with ``signoff sim ... --schematic`` at typical,
slow_cold and fast_hot, and writes ``build/notes/BENCH.txt``. Those benches
name devices, so they use the schematic core.

1. Operating point
==================

The node voltages below come from the ``margins`` bench (``make notes``,
schematic), at the code chosen at 27 C and 3.3 V for each corner's process.

.. list-table::
   :header-rows: 1

   * - Node
     - slow_cold (V)
     - typical (V)
     - fast_hot (V)
     - fast_cold (V)
   * - ``pg``
     - 1.896
     - 2.208
     - 2.499
     - 2.611
   * - ``pc``, MN2C drain
     - 1.622
     - 1.852
     - 2.018
     - 2.337
   * - ``ng``
     - 1.620
     - 1.414
     - 1.113
     - 1.515
   * - MP1 to MP3 drains (``s1``)
     - 2.591
     - 2.766
     - 2.871
     - 3.195
   * - MN1, MN2 drains
     - 0.874, 0.874
     - 0.807, 0.816
     - 0.692, 0.710
     - 0.905, 0.922
   * - Q1 top, Q2 top, Q3 top
     - 0.740, 0.697, 0.754
     - 0.644, 0.589, 0.663
     - 0.499, 0.425, 0.524
     - 0.740, 0.697, 0.754
   * - ``vtrim``, the selected tap
     - 1.0409
     - 1.0437
     - 1.0430
     - 1.0417
   * - ``VREF``
     - 1.1968
     - 1.2000
     - 1.1989
     - 1.1977

The drain-source voltage of each core and buffer MOS above its saturation
voltage (``vdss`` of the PSP model) is listed below from the same runs.

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold
     - typical
     - fast_hot
     - fast_cold
   * - MP1
     - 181 mV
     - 234 mV
     - 313 mV
     - 182 mV
   * - MP2
     - 180 mV
     - 233 mV
     - 311 mV
     - 181 mV
   * - MP3
     - 181 mV
     - 234 mV
     - 313 mV
     - 182 mV
   * - MP1C
     - 812 mV
     - 1144 mV
     - 1473 mV
     - 1524 mV
   * - MP2C
     - 536 mV
     - 350 mV
     - 88 mV
     - 428 mV
   * - MP3C
     - 1366 mV
     - 1489 mV
     - 1514 mV
     - 1972 mV
   * - MN1
     - 39 mV
     - 42 mV
     - 34 mV
     - 71 mV
   * - MN2
     - 39 mV
     - 51 mV
     - 52 mV
     - 88 mV
   * - MN1C
     - 660 mV
     - 498 mV
     - 279 mV
     - 524 mV
   * - MN2C
     - 662 mV
     - 928 mV
     - 1166 mV
     - 1329 mV
   * - buffer MTAIL
     - 181 mV
     - 233 mV
     - 313 mV
     - 182 mV
   * - buffer MTAILC
     - 658 mV
     - 909 mV
     - 1118 mV
     - 1367 mV
   * - buffer M1
     - 1001 mV
     - 936 mV
     - 835 mV
     - 993 mV
   * - buffer M2
     - 785 mV
     - 673 mV
     - 482 mV
     - 788 mV
   * - buffer M3
     - 476 mV
     - 345 mV
     - 146 mV
     - 390 mV
   * - buffer M4
     - 692 mV
     - 608 mV
     - 498 mV
     - 594 mV
   * - buffer M5
     - 1103 mV
     - 1079 mV
     - 1038 mV
     - 1104 mV
   * - buffer MLOAD
     - 181 mV
     - 234 mV
     - 313 mV
     - 182 mV
   * - buffer MLOADC
     - 1235 mV
     - 1358 mV
     - 1387 mV
     - 1841 mV

Every MOS of the core and buffer is saturated at the four corners. The
tightest devices are the pair MN1 and MN2, whose drains sit a cascode's
gate-source voltage below ``ng``.

The buffer's clamp MCL (section 2) is a follower that holds the gate of M5
up at power-up and is meant to be off in normal operation. Its current
from the same runs is listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold
     - typical
     - fast_hot
     - fast_cold
   * - buffer MCL
     - 11.1 nA
     - 13.4 nA
     - 14.9 nA
     - 15.1 nA

MCL drew 63 to 90 nA at these corners before its bias was halved (failure
35), which cost the buffer loop about 14 dB of gain at 10 Hz.

2. Currents against the budget
==============================

The block currents below come from the ``blocks`` bench (``make notes``,
schematic), which gives each block its own supply ammeter and averages the
last 10 us of a 210 us power-up.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget at 27 C
     - slow_cold
     - typical
     - fast_hot
   * - core, two branches and output branch
     - 24 uA
     - 17.2 uA
     - 24.4 uA
     - 35.8 uA
   * - buffer with divider and clamp
     - 20 uA
     - 13.6 uA
     - 19.3 uA
     - 28.4 uA
   * - start-up after release
     - below 0.5 uA
     - 0.208 uA
     - 0.222 uA
     - 0.216 uA
   * - total, limit 90 uA at typical
     - 44.5 uA
     - 31.0 uA
     - 43.9 uA
     - 64.4 uA

The buffer's power-up clamp (MCB, MCR1, MCR2, MCL) adds about 1 uA.

3. Noise
========

The output noise from 10 Hz to 100 kHz is 66.8 uVrms at typical on the
extracted core (``signoff run signoff/pawref.toml``, section 10).
The shares below come from the ``shares`` bench (``make notes``, schematic,
72.5 uVrms), which integrates the output noise of each noise source
over the band and adds the sources of each device. A device's own total is
not used, because ngspice's total is wrong for the OSDI devices. Repeated
units form one group.

.. list-table::
   :header-rows: 1

   * - Group
     - uVrms at the output
     - share of the power
   * - MP2, core PMOS diode
     - 38.2
     - 27.8 %
   * - R (15.5 units)
     - 32.5
     - 20.1 %
   * - MN2
     - 26.0
     - 12.8 %
   * - MN1
     - 25.9
     - 12.8 %
   * - MP1
     - 22.3
     - 9.4 %
   * - MP3, output mirror
     - 16.2
     - 5.0 %
   * - Q1 group
     - 15.0
     - 4.3 %
   * - buffer divider, top units
     - 11.0
     - 2.3 %
   * - kR
     - 10.1
     - 1.9 %
   * - Q2 group
     - 10.0
     - 1.9 %
   * - buffer M2
     - 4.8
     - 0.4 %
   * - buffer M1
     - 4.8
     - 0.4 %
   * - buffer divider, bottom units
     - 4.3
     - 0.3 %
   * - buffer M3
     - 2.6
     - 0.1 %

The schematic reads higher than the extracted core. The gap was 1.4 uVrms
(68.2 against 66.8) before the cascodes were doubled and CN was sized on
the extraction (section 6), and it is now about 6 uVrms, with every core
group a little higher. Its cause was not run down, and the extracted
figure is the one judged. The core PMOS diode MP2 leads, because its noise
reaches the output through the core's imbalance and again through the
output copy. The 60 uVrms stretch
row is missed. The one attempt at it is recorded in ``doc/attempts.rst``.

Below the band the core's flicker noise rises on. ``noise`` runs a second
.noise from 0.1 to 10 Hz, so that the band's own total stays ngspice's, and
integrates it to 30.2 uVrms at typical, 24.9 at slow_cold, 36.7 at fast_hot
and 24.6 at fast_cold (``signoff sim signoff/pawref.toml noise``, extracted
core). It prints 6.6 times the rms as an estimate of the peak-to-peak (199 uV
at typical), which no time-domain run has checked. The second run adds about
25 s of CPU time a corner.

4. Start-up release
===================

The ``release`` bench (``make notes``, schematic) holds the start-up alone
and sweeps ``pg`` down from the supply. The pull-down releases where ``kick``
falls through half the supply. The copy is a quarter of a core unit, so the
core's branch current at release is four times the copy's current there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Copy source-gate voltage at release
     - Core branch current at release
     - Running branch current (``margins``)
   * - slow_cold
     - 0.875 V
     - 0.73 uA
     - 5.73 uA
   * - typical
     - 0.758 V
     - 0.73 uA
     - 8.12 uA
   * - fast_hot
     - 0.582 V
     - 0.67 uA
     - 11.95 uA

The start-up draws 0.395 uA after release at fast_cold (ff MOS, wcs
passives, -40 C, 3.6 V), its highest, against the 0.5 uA row.

A supply dip to 1.0 V starves the core, so the output falls and the
start-up has to kick the core again when the supply returns. The
``brownout`` bench holds the running reference at code 8, dips the supply
with 1 us edges to 1.0 V for 20 us and measures from the end of the
rising edge until the output stays within 1% of its value before the dip.
The figures below come from ``signoff sim signoff/pawref.toml brownout``
at each corner (extracted core, about 26 s of CPU a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest output in the dip
     - Supply current at the end of the dip
     - Settling after the return
     - Highest output
   * - slow_cold
     - 0.348 V
     - 0.49 uA
     - 11.5 us
     - 1.2085 V
   * - typical
     - 0.308 V
     - 0.55 uA
     - 6.2 us
     - 1.2035 V
   * - fast_hot
     - 0.481 V
     - 5.08 uA
     - 2.8 us
     - 1.1931 V
   * - fast_cold
     - 0.386 V
     - 0.56 uA
     - 8.6 us
     - 1.2071 V

The own rows hold the settling to 50 us and the highest output to the
1.26 V of ``power_up_peak``.

5. Trim and mismatch
====================

Q1 and Q2 are 18 and 144 devices, twice the first circuit's, because the kit
gives every npn13G2 instance its own 10% IS draw, and the Q1/Q2 difference
dominates the untrimmed spread. The kR string below ``tap[0]`` is one unit
shorter than in the first circuit (99 units), which moves every code up by
one and centres the slow and fast processes in the 16 codes. The table
below comes from the 30 fixed-seed samples of ``trim`` in ``signoff run
signoff/pawref.toml`` of the CI run in section 10, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - typical
     - fast_hot
   * - untrimmed output at code 8, mean
     - 1.2051 V
     - 1.1986 V
     - 1.1946 V
   * - untrimmed output, sigma
     - 5.77 mV
     - 5.76 mV
     - 5.75 mV
   * - ideal code, mean
     - 6.78
     - 8.36
     - 9.34
   * - ideal code, sigma
     - 1.39 codes
     - 1.40 codes
     - 1.41 codes
   * - ideal code, mean - 3 sigma to mean + 3 sigma
     - 2.62 to 10.93
     - 4.15 to 12.57
     - 5.10 to 13.58
   * - trimmed output, lowest to highest sample
     - 1.1980 to 1.2020 V
     - 1.1980 to 1.2020 V
     - 1.1980 to 1.2021 V

The untrimmed sigma was 6.42 mV before the cascodes were doubled (section
6). Why it fell with them was not run down.

Trim search records
-------------------

``make trim-records`` runs the trim search alone on more mismatch samples
than CI: 30 at sf MOS and 30 at fs MOS with typical passives
(``benches/samples.toml``, 27 C and 3.3 V), and 300 at typical, each with
the transient operating point after the search (``trim_state``, the
search of ``trim_search`` with the state at the corner, which
``trim_search`` no longer takes; section 10). Every sample gives its
figures, including the four that stopped before the power-up steps were
shortened (failure 34). The figures below are from one run on the present
circuit, extracted core, with the search from the taps and KLU (``make
trim-records RECORD_JOBS=8``, 2151 s of wall time and 238 CPU minutes
beside two other simulations), when ``trim_search`` still took that state
itself; ``trim_state`` runs the same deck lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf MOS, 30 samples
     - fs MOS, 30 samples
     - typical, 300 samples
   * - samples with figures
     - 30 of 30
     - 30 of 30
     - 300 of 300
   * - trimmed output, lowest to highest
     - 1.1980 to 1.2021 V
     - 1.1981 to 1.2020 V
     - 1.1979 to 1.2021 V
   * - codes chosen
     - 5 to 10
     - 5 to 10
     - 4 to 12
   * - ideal code, mean and sigma
     - 8.26, 1.39
     - 8.30, 1.39
     - 8.03, 1.47
   * - untrimmed sigma at code 8
     - 5.73 mV
     - 5.72 mV
     - 6.03 mV

Temperature coefficient over mismatch
-------------------------------------

``make tc-mismatch`` runs ``tc`` on the 30 fixed-seed samples at typical,
each at its own code chosen at 27 C and 3.3 V, on the extracted core of
the present circuit (``make tc-mismatch RECORD_JOBS=8``, 1261 s of wall
time and 161 CPU minutes, alone on the machine). The spread is
set below beside the model's, over its 1000 samples in the ``model`` bench
of the CI run (section 10).

.. list-table::
   :header-rows: 1

   * - Box coefficient, -40 to 125 C
     - transistors, 30 samples
     - model, 1000 samples
   * - mean
     - 10.9 ppm/C
     - 11.0 ppm/C
   * - sigma
     - 3.7 ppm/C
     - 3.9 ppm/C
   * - 95th percentile
     - 18.1 ppm/C
     - 18.8 ppm/C
   * - largest
     - 20.4 ppm/C (sample 1)
     - 28.3 ppm/C

The model's 10,000 samples of ``make model-trim`` give a 95th percentile of
19.3 ppm/C and a largest value of 39.3 ppm/C at typical (section 11.3). The
nominal run without mismatch gives 7.2 ppm/C, so mismatch rather than the
corner sets the coefficient of a part. The datasheet's largest
coefficient is taken from this spread.

6. Operating point and crossing runs
====================================

No DC bench uses a nodeset. The 16-code sweep is one transient: a power-up
from the unpowered operating point with a 1 us supply edge, 40 us to reach
the running state, then each code for 5 us, sampled at the end of each code.
It agrees with an operating point a code within 1 uV. ``trim`` takes its
state at the corner from the same sweep there. Every other operating point
(the state at the corner, each temperature of ``tc``, ``core`` and the
model's whole circuit, and the operating points of ``.noise`` and ``.ac``)
is ngspice's transient operating point, a 40 us power-up with 0.07 us steps
and no Newton iteration first (failure 34). ``trim_search``, ``tc`` and
``core`` take no state at the corner (section 10): the first's figures are
the search's own, and each temperature of the others is its own power-up,
which their measurements check for the running state. Nothing names an inner node of a cell, so the extracted core
runs the same way as the schematic.

Each crossing of the specification's ranges is run by ``make crossings``
(``benches/crossings.toml``, ``signoff sim`` with ``--samples 0`` on the
extracted core, each crossing's benches in turn). The figures below are from
one run on the present circuit, with the fs crossing run again alone.

.. list-table::
   :header-rows: 1

   * - Crossing (MOS, passives)
     - VREF at the corner (V), code
     - largest trim step (mV)
     - tc_box (ppm/C)
     - PSRR at 10 kHz, DC (dB)
     - noise (uVrms)
     - buffer PM, core loop PM (deg)
     - settle after 10 us (us), peak (V)
     - core, start-up current (uA)
   * - ff MOS, bcs, 125 C, 3.0 V
     - 1.1996, 9
     - 5.52
     - 8.1
     - 50.2, 54.9
     - 74.6
     - 73.4, 98.8
     - 24.7, 1.1978
     - 35.7, 0.147
   * - ff MOS, wcs, -40 C, 3.6 V (``fast_cold``)
     - 1.2019, 7
     - 3.15
     - 10.3
     - 51.1, 58.9
     - 61.1
     - 77.2, 94.7
     - 16.0, 1.2175
     - 17.2, 0.395
   * - tt MOS, wcs, 27 C, 3.3 V
     - 1.2019, 7
     - 4.09
     - 10.6
     - 52.6, 56.8
     - 70.3
     - 80.8, 95.6
     - 24.1, 1.2206
     - 22.2, 0.222
   * - tt MOS, bcs, 27 C, 3.3 V
     - 1.1996, 9
     - 4.09
     - 7.4
     - 51.3, 55.7
     - 70.0
     - 71.5, 101.0
     - 22.4, 1.2262
     - 26.9, 0.222
   * - ss MOS, wcs, 125 C, 3.6 V
     - 1.2019, 7
     - 5.54
     - 12.4
     - 48.8, 50.7
     - 81.3
     - 82.3, 94.9
     - 24.7, 1.2027
     - 29.6, 0.175
   * - ss MOS, bcs, 125 C, 3.6 V
     - 1.1996, 9
     - 5.54
     - 8.8
     - 48.9, 50.2
     - 75.2
     - 73.2, 98.4
     - 24.1, 1.1997
     - 35.8, 0.175
   * - sf MOS, typ, 27 C, 3.3 V
     - 1.1997, 8
     - 4.09
     - 7.5
     - 56.2, 55.8
     - 67.4
     - 76.0, 97.6
     - 24.2, 1.2237
     - 24.3, 0.210
   * - fs MOS, typ, 27 C, 3.3 V
     - 1.1995, 8
     - 4.09
     - 7.2
     - 57.9, 57.5
     - 67.6
     - 77.0, 98.2
     - 22.2, 1.2213
     - 24.3, 0.235

Every bench meets its row at every crossing. The supply rejection at 10 kHz
is lowest at the two ss crossings at 125 C and 3.6 V (48.8 dB with wcs and
48.9 dB with bcs passives), above the 48 dB aimed at, and the coefficient
and the noise are highest at ss MOS with wcs passives (12.4 ppm/C and
81.3 uVrms). With the present 0.07 us operating point steps, ``tc`` at fs
MOS stops at -40 C with 'timestep too small', so the fs line was run with
0.05 us steps (failure 34). That stop is open. The
crossing of ff MOS, wcs passives, -40 C and 3.6 V, where the start-up's
current after release is highest, is the corner ``fast_cold`` of
``signoff/pawref.toml``, and its line repeats the CI run's figures there.

Supply rejection
----------------

The supply rejection at 10 kHz is set by two paths. At DC, ``pc`` follows VDD
one for one, and MN2C passes a fraction of that to MN2's drain (``d2``),
about 1/40 at ss MOS and 125 C. The pair's drains sit only 0.14 V above its
sources there, below the 0.16 V saturation voltage of the PSP model, so
MN2's output conductance turns the movement of ``d2`` into an offset of the
pair of about 0.85 mV per volt of supply (a scratch operating point at ss
MOS, bcs passives, 125 C and 3.6 V on the schematic, not kept). At
10 kHz, MN2C's gate-drain capacitance also carries supply current from
``pc`` into ``ng``, and CN returns an equal current from ``s1`` into
``d2``.

The cascodes MN1C and MN2C are 3840u/0.45u, 16 times the pair's width,
which lowers their gate-source voltage and gives the pair's drains about
30 mV more at 125 C. The pair itself is unchanged, because its gm sets how
much of the PMOS mirror's noise reaches the output. CN is two 24.4 um cmim
units (1.79 pF typical), because the kit's cmim is at most 30 um a side. On
the extracted core the value of CN that cancels best lies between 1.76 and
1.88 pF over the four corners and the two ss crossings, while the cmim
spreads by 10% with the cap corner, so CN is centred between the bcs and
wcs corners. The required value does not follow the MOS corner (it is
nearly the same at ss and ff MOS), so an hv MOS capacitor, whose oxide
moves by 4%, would narrow the worst error on the schematic only to about
7.5% against 9% for the cmim. These values come from scratch decks with
ideal capacitors in place of CN, fitted at 10 kHz, which are not kept.

The figures below are on the extracted core, each from ``signoff sim
signoff/pawref.toml psrr`` or ``signoff sim benches/crossings.toml psrr``
at the corner with ``--samples 0``. The first two columns are the circuit
of the parent of the commit that widened the cascodes, the last two the
present circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz before (dB)
     - DC before (dB)
     - 10 kHz now (dB)
     - DC now (dB)
   * - typical
     - 52.6
     - 55.4
     - 58.4
     - 58.1
   * - slow_cold
     - 54.0
     - 54.4
     - 54.5
     - 56.7
   * - fast_hot
     - 50.2
     - 53.6
     - 53.6
     - 57.1
   * - fast_cold
     - 60.9
     - 60.5
     - 51.5
     - 61.1
   * - ss MOS, bcs, 125 C, 3.6 V (``ss_bcs_hot_high``)
     - 44.4
     - 45.1
     - 49.0
     - 50.2
   * - ss MOS, wcs, 125 C, 3.6 V (``ss_wcs_hot_high``)
     - not rerun
     - not rerun
     - 49.2
     - 51.2

fast_cold loses 9.4 dB at 10 kHz because its wcs cmim now over-cancels by
about 10%. The other crossings of ``benches/crossings.toml``, run the same
way on the present circuit, are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 10 kHz (dB)
     - DC (dB)
   * - ``ff_bcs_hot_low``
     - 50.4
     - 55.5
   * - ``tt_wcs``
     - 53.2
     - 58.1
   * - ``tt_bcs``
     - 51.8
     - 57.9
   * - ``sf``
     - 57.3
     - 56.9
   * - ``fs``
     - 59.2
     - 59.0

 The attempts on the way are listed below, with the 10 kHz
rejection at ``ss_bcs_hot_high``. The schematic figures come from
``signoff sim ... --schematic`` runs of each circuit.

.. list-table::
   :header-rows: 1

   * - Change
     - PSRR at the crossing
     - Why it was left
   * - pair 160u/10u, cascodes and CN unchanged
     - 51.4 dB (schematic)
     - noise 72.3 uVrms at typical and 82.2 uVrms at fast_hot on the
       schematic, against 66.8 and 74.9 uVrms before, because the pair's gm
       falls and more of MP1 and MP2 reaches the output
   * - pair 320u/10u, cascodes 3840u, CN 1.69 pF
     - 48.6 dB (extracted)
     - the pair's gate capacitance on ``ng`` slowed the power-up, and the
       state at slow_cold after the benches' 40 us power-up was 1.176 V
   * - cascodes 3840u, CN 1.60 pF
     - 46.4 dB (extracted)
     - CN too small at the bcs corners (48.5 dB at fast_hot)
   * - cascodes 3840u, CN 1.79 pF
     - 49.0 dB (extracted)
     - kept

The other rows at typical on the present circuit, from ``signoff sim
signoff/pawref.toml BENCH --corner typical --samples 0`` (extracted core),
are listed below beside the figures of the CI run in section 10.

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - now
   * - ``tc`` box
     - 8.2 ppm/C
     - 7.1 ppm/C
   * - ``noise`` (fast_hot in brackets)
     - 66.8 uVrms (74.9)
     - 66.5 uVrms (75.2)
   * - ``trim`` output, code, largest step
     - 1.1990 V, 8, 4.09 mV
     - 1.1987 V, 8, 4.09 mV
   * - ``core_loop`` phase margin, unity-gain frequency
     - 87.5 deg, 1542 kHz
     - 99.6 deg, 836 kHz
   * - ``ramp`` settling after the 10 us ramp at slow_cold
     - 22.0 us
     - 29.6 us
   * - ``core_tc_box``, worst corner (``signoff run
       signoff/pawref_core.toml``)
     - 11.3 ppm/C
     - 10.7 ppm/C

7. Shunt on every node
======================

``benches/stimulus.inc`` keeps ``.option rshunt=1e11``, which the transient
operating points need to hold the rppd contact nodes. Its current moves VREF
by +0.8 mV at typical and fast_hot. The node is the Rb string between ``pg``
and ``pc``, which lies in series in the MN2 branch: shunting its 99 visible
nodes alone moves VREF by +0.26 mV, and the rest comes from the two inner
nodes of each of its rppd units (about 6 nA out of the MN2 branch in all).
The kR string moves it by -0.026 mV, R by +0.005 mV and the ports together by
-0.005 mV. Real leakage cannot act there, because the kit's rppd unit has no
DC path to its body. Junction leakage enters the core only at the ports,
through cascode drains of equal size on both sides (MN1C and MN2C on ``ng``
and ``pc``, MP1C and MP2C on ``ng`` and ``pg``). 1 nA drawn from ``pc``
moves VREF by +0.12 mV and 1 nA from ``ng`` by -0.065 mV, while an MN2C
drain leaks about 35 pA at ff MOS and 125 C. The shunt is therefore a
simulator aid that shifts every corner by the same 0.8 mV, and no leakage in
silicon reproduces it.

8. Drawn core
=============

``layout/pawref_core.tcl`` draws the core in Magic (``make layout``). The
cell is 320.0 by 282.9 um, 90,556 um2 by signoff's LVS. Its blocks are placed
as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Position (um)
     - Matching
   * - NMOS pair and cascodes
     - x 1 to 171, y 83 to 169
     - MN1 and MN2 cut into quarters of 6 fingers, MN1C and MN2C into
       quarters of 48, each pair in two rows ABBA over BAAB, so both devices
       share one centroid in x and in y; a guard ring round every quarter
   * - PMOS mirror and cascodes
     - x 8 to 156, y 49 to 80
     - mirror as one 14-finger row A B C C B A with a dummy at each end;
       each cascode in its own n-well tied to its source
   * - CN
     - x 202 to 270, y 51 to 78
     - two cmim units side by side
   * - R, kR and Rb
     - x 2 to 111, y -109 to -2
     - 231 rppd units of 4 by 6.5 um in 12 rows of 22 with a dummy at each
       row end; the R row sits in the middle of the kR rows
   * - Q1, Q2 and Q3
     - x 154 to 306, y -72 to -3
     - Q1 and Q2 as 6 by 3 tiles of 3 by 3, Q1 at each tile's centre, in a
       ring of dummies; Q3 as 3 by 3 in its own ring of dummies beside them

Every Q1/Q2 tile is alike, so Q1 and Q2 share the array's centre and each Q1
sees the gradient of its own eight Q2 neighbours. A horizontal channel of 31
Metal3 tracks at a 1.4 um pitch joins the blocks through Metal4 risers. Magic
extracts 3,522 fF of wiring capacitance (``pex`` in ``signoff run
signoff/pawref_core.toml``). The largest couplings are ``ngate`` to VSS
(705 fF), ``d1`` to ``ng`` and ``d2`` to ``pc`` (about 140 fF each) and
``pg`` to VDD (178 fF).

The simulated core is Magic's extraction with ``selft=0`` on every npn13G2,
as in the schematic, and without the 109 dummies whose every terminal is on
one net (``make pex`` with ``layout/pex_netlist.py``, set as the core's
``extracted`` netlist in both configurations, and matched to the schematic
by signoff's ``pex`` check). Such a dummy carries no current to any other
net, so dropping it changes no node. With the kit's self-heating on, the
transient sweep stopped with 'timestep too small' in a Q3 device at
slow_cold, and the operating points at 65 C and 95 C of ``tc`` at fs MOS
stopped in a dummy HBT. The self-heating is about 5 mK at 0.5 uW a device.

The latch-up and wide-metal spacing margins below come from
``layout/margins.py`` (``make layout-margins``) on the drawn GDS. They are
figures for the datasheet. The kit's DRC in ``signoff run`` is the sign-off.

.. list-table::
   :header-rows: 1

   * - Rule
     - Narrowest or farthest
     - Limit
     - Margin
   * - LU.b, N+ outside an n-well to a substrate tie
     - 10.45 um (farthest)
     - 20 um
     - 9.55 um
   * - Metal1 beside a line wider than 0.3 um
     - 0.450 um (narrowest)
     - 0.22 um
     - 0.230 um
   * - Metal2 beside a line wider than 0.39 um
     - 0.800 um (narrowest)
     - 0.24 um
     - 0.560 um
   * - Metal3 beside a line wider than 0.39 um
     - 0.700 um (narrowest)
     - 0.24 um
     - 0.460 um
   * - Metal4 beside a line wider than 0.39 um
     - 0.400 um (narrowest)
     - 0.24 um
     - 0.160 um
   * - Metal5 beside a line wider than 0.39 um
     - no neighbour within 5 um
     - 0.24 um
     - -
   * - lines wider than 10 um on Metal1 to Metal5
     - Metal5 only, no neighbour within 5 um
     - 0.6 um
     - -
   * - TopMetal2 beside a line wider than 5 um
     - no such line
     - 5 um
     - -

9. Design failures
==================

Each failure met so far is listed with its cause and fix.

1. **The flat point moved with the Q3 count.** The plan's m k of 5.85 assumed
   one Q3 device. With nine devices VBE3 is VT ln 9 lower, so the flat m k is
   6.8 to 7.0. The kR string below ``tap[0]`` was set to 100 units.
2. **A net name clash in the core schematic.** An inner node of the R string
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
9. **Start-up as a one-shot latch.** The first start-up gated its sink from
   its own output, so a core that stopped later was never restarted. The sink
   is now always on, at 0.22 uA.
10. **Start-up sink length.** The kit's device check limits hv MOS length to
    10 um, so a sink with its gate on VDD needs 48 devices in series, and the
    copy is a quarter of a core unit rather than 1/32.
11. **HBT self-heating returned NaN.** The kit's thermal node stalled the
    operating point near zero current. Self-heating is off on every HBT of
    the schematic and of the simulated extraction.
12. **The noise analysis failed to converge.** Its operating point fails when
    the input source has no AC value. The supply source is given one.
13. **No operating point away from the three corners.** The nodesets were
    chosen by the corner's supply, so ss MOS at 3.6 V started from the ff
    state, and even ``tc`` at typical failed at -40 C once Q1 and Q2 were
    doubled. A transient operating point for every operating point failed on
    about one power-up in 30 with the doubled HBTs, mostly in the 16 power-ups
    of the code sweep. The sweep became one transient with a power-up and a
    staircase of codes, and the nodesets were removed.
14. **The code sweep stopped at a code edge.** On 2 of 30 fast_hot samples a
    code change with edges of tens of picoseconds stopped the HBT model with
    'timestep too small'. Each trim pin now carries 1 pF, which gives 10 ns
    edges.
15. **Power-ups stopped in the HBT model.** A uic start took the nodesets as
    initial conditions and began from a half-charged circuit, and steps above
    0.5 us stopped the HBT model near zero current. Every power-up starts from
    the unpowered operating point, with the step held to 0.5 us on the 1 ms
    ramp and 0.2 us on the 10 us ramp.
16. **Power-up overshoot to 1.56 V.** The buffer's second stage M5 was cut off
    while its gate sat at VSS and dragged the output up through Cc when the
    loop caught up, on the 10 us ramp once the bias arrived and on the 1 ms
    ramp near 1.7 V of supply. A replica-biased follower (MCB, MCR1, MCR2,
    MCL) holds M5's gate at 0.54 V or more. A larger load alone was tried and
    removed, because the gate still started at 0 V.
17. **The extracted core stopped power-ups.** Magic's extraction carries no
    ``selft`` parameter, so the kit's self-heating came back on every HBT,
    and the dummy HBTs, with every terminal on VSS, stopped operating points
    with 'timestep too small'. The simulated extraction sets ``selft=0`` and
    leaves out the shorted dummies.
18. **Layout: rppd lost EXTBlock.** Magic writes rppd without it, and a mask
    hint list on the top cell lost all but its first rectangle once the
    resistors moved. The hint is on the rppd unit cell.
19. **Layout: contacts on the tie edges.** Substrate ties painted edge to
    edge put contacts on the Activ edge. The ties are 0.6 um of pSD with the
    contact inset by 0.2 um.
20. **Layout: wide Metal1 beside the gate strips.** A solid pad on a guard
    ring made a wide line 0.185 um from the gate strips (M1.e). The pad sits
    0.45 um out and joins the ring with stubs.
21. **Layout: small Metal2 gate pads.** With ``viagate`` on 0.45 um fingers
    the gate pads fell below the minimum area. A Metal2 bar joins them.
22. **Layout: floating dummy column.** The emitter row lines stopped at the
    last column centre, so LVS found 11 extra npn devices. The lines run 2 um
    further.
23. **Layout: half devices from one ABBA row.** One row of quarters gave half
    of each device. Two rows, ABBA over BAAB, give the whole.
24. **Layout: Magic exits 0 after a Tcl error.** ``make layout`` checks the
    log for the cell's final bounding box and the GDS for content.
25. **Random stops in the kit's HBT model.** In the first whole CI run one
    power-up of ``startup`` at fast_cold and one transient operating point of
    a ``trim`` sample at slow_cold stopped with 'timestep too small' in a Q2
    device. The 10 us ramps now step at 0.1 us, the current tolerance is
    1 pA, and ``trim`` no longer needs an operating point at the corner. The
    runs are deterministic, so a run that passes stays passed, but a change
    to a bench can move one of its runs onto such a stop.
26. **The drawn core's row was judged on schematics.** With the start-up,
    trim tree and buffer listed as cells without a layout,
    ``signoff/pawref_core.toml`` judged ``core_tc_box`` on the schematic.
    The configuration lists the core alone, and the ``core`` bench includes
    the loading blocks' netlists.
27. **A DC temperature sweep does not start.** Its first point fails before
    the transient operating point can help, at every corner, so ``tc`` and
    ``core`` keep one transient operating point a temperature.
28. **CI over its 30 minutes.** The whole run took 1856 to 1901 s. Each of
    the 31 ``trim`` runs at typical swept the 16 codes twice under the same
    conditions, each code edge cost about 80 time steps under the default
    truncation error, and every transient operating point ran 50 us although
    the slowest power-up (slow_cold, -40 C) is within 2 uV of its end by
    37 us. The search's sweep now stands for the corner's at 27 C and
    3.3 V, the code sweep runs with ``trtol`` 50 (its 16 levels move by under
    0.3 uV, with 948 instead of 1613 time points), and the operating points
    end at 40 us. All 90 mismatch runs of ``trim`` gave the same figures as
    before.
29. **Schematic pictures lost wires and text.** ImageMagick's SVG reader
    stops on xschem's class-based styles ('vector graphics nested too
    deeply') and drops elements without an error. ``xschem/plot_schematic.py``
    copies each layer's style into its elements before rasterising.
30. **Unnamed nets in the drawn buffer.** A wire without a label gets a
    made-up name, and a wire's own ``lab`` attribute does not name the net,
    so inner nets came out as ``net1`` to ``net8``. Every net carries a
    label, and the netlists were compared with the old ones.
31. **String ends on instance arrays.** A one-bit wire cannot meet the pin of
    a 100-instance array, so the ends of each series string are named inside
    its bus label (``pg,b[1..99]``).
32. **The kit's cap_cmim symbol printed its formula.** Its Tcl evaluation
    fails on ``w=26.5u``, so CN hides its symbol texts and its comment gives
    the size and capacitance.
33. **CI over its 30 minutes again.** A clean clone took 1987 s and then
    2234 s. Each of the 60 mismatch samples of slow_cold and fast_hot swept
    all 16 codes a second time at the corner's temperature and supply, for
    the step figures that only the nominal run is judged on, and the two
    configurations ran one after the other, with most cores idle at the
    end of each. The own rows ``trim_range_corners`` and
    ``vref_trimmed_process`` now take their figures from ``trim_search``,
    the same search with one operating point at the corner instead of the
    second sweep (all 30 slow_cold samples give the same figures to the
    last digit), and ``make test`` runs the two configurations at once.
34. **No operating point on four mismatch samples.** With 0.1 us steps the
    power-up of the transient operating point stopped at its first time
    point in a Q2 unit of the extracted core ('timestep too small'), on
    sample 22 of 30 at fs MOS with typical passives and on samples 93, 220
    and 296 of 300 at typical, so ``trim_search`` gave those samples no
    figures. A 1 us supply ramp in the power-up (the last argument of
    ``optran``) let the three typical samples finish but not the fs
    sample, while 0.05, 0.07 and 0.08 us steps let all four finish with the
    same code and state. With 0.07 us steps the 360 samples of ``make
    trim-records`` all finished (section 5), but ``tc`` at fs MOS with
    typical passives stopped the same way at -40 C in ``make crossings``.
    There 0.05 and 0.03 us finished with the same output (1.19812 V), and
    0.07 us with a 1 or 3 us supply ramp did not. With 0.05 us steps,
    however, the CI run stopped 4 of the 60 ``trim_search`` samples at
    slow_cold that 0.07 us passes, so the stop depends on the step in no
    orderly way. The steps stay at 0.07 us, which passes CI and the 360
    record samples, and the fs crossing's ``tc`` is open. A power-up
    that cannot stop on its first time point (a gentler start than
    optran's full supply step with every node at zero) is the fix still
    to be found.
35. **The buffer clamp loaded its own stage.** MCL carried 63 to 90 nA in
    normal operation (``make notes``), because the clamp held ``x`` only
    about 170 mV below its running level, and in weak inversion the
    distance sets the leak for a given pull-down current whatever the
    sizes. The clamp bias MCB is halved to 1 uA, which moves the clamp
    about 60 mV further down. MCL now carries about 13 nA, the buffer loop
    gain at 10 Hz rises from 64.6 to 78.9 dB at typical and from 60.9 to
    75.3 dB at fast_cold (``loop``, extracted core), and the power-up peak
    rises from 1.2066 V to 1.2254 V against 1.26 V. A bias of 0.5 uA cut
    MCL to 2.6 nA but took the peak to 1.2498 V.
36. **Supply rejection of 44.4 dB at ss MOS, bcs passives, 125 C and
    3.6 V.** The rejection at DC was already 45.1 dB there, so CN could not
    mend it. MN1 and MN2 sat 9 to 21 mV below their saturation voltage, and
    ``d2`` follows ``pc`` through MN2C. The cascodes went from 1920u to
    3840u, which gives 49.0 dB at 10 kHz and 50.2 dB at DC (section 6).
37. **A longer pair slowed the power-up.** MN1 and MN2 at 320u/10u gave
    the pair's drains room with no loss of noise, but their gate capacitance
    on ``ng`` left the state at slow_cold at 1.176 V after the benches' 40 us
    power-up. The pair went back to 240u/5u.
38. **CN sized on the schematic was too small on the extracted core.** The
    extraction needs about 17% more CN than the schematic, and the first
    1.60 pF left 46.4 dB at the crossing. CN is now 1.79 pF, and the kit's
    cmim is at most 30 um a side, so it is two units.
39. **1 mA from a class-AB output at slow_cold.** With MPO at 100u/1u, VREF
    fell 224 mV and rang between 0.9 and 1.43 V, because MPO was too weak at
    ss and -40 C and drove ``x`` into the clamp. MPO is 300u/1u, MABN
    20u/4u, and the clamp bias MCB 0.5 uA.
40. **The loop rang at 1 mA with a Miller capacitor on ``x`` only.**
    ``xp`` is a high impedance while MABN carries MIB1's current, so it
    formed a second slow integrator. CCP with RZP on ``xp`` splits the
    poles. Moving CCP to ``x`` restored 56.8 dB of supply rejection but rang
    at 14 MHz while sourcing 1 mA, so it stays on ``xp``.
41. **35.8 degrees with 100 pF.** The split Miller capacitor with 24 kOhm
    nulling resistors gave too little margin. Both resistors are 36 kOhm,
    which gives 45.4 degrees at fast_hot.
42. **Overshoot to 1.91 V at power-up and 1.89 V after a brown-out.** CCP
    holds ``xp`` to the output, and MIB1's 2 uA slews it at about 0.13 V/us
    against 0.33 V/us on the 10 us ramp, so MPO opened as VDD rose. The
    RC-triggered pull-up MXU holds ``xp`` at VDD while VDD rises fast. A
    20 um MXU stopped the power-up operating point at its first step, so it
    is 4 um with a 3.7 us time constant.
43. **Supply rejection of 42.5 dB at 10 kHz with the class-AB stage.** CCP
    couples supply ripple on ``xp`` into the output, against 51 to 57 dB
    with the class-A stage. A capacitor from ``xp`` to VDD changed nothing.
    The row's 40 dB holds, and the 48 dB aimed at is open.
44. **A DC load stopped the power-up operating point.** Starting the
    power-up with 100 uA drawn from VREF stopped in Q1. The ``load`` bench
    steps its load in a transient after the power-up, and a DC sweep of the
    load stopped the same way.
45. **The decoupled runs lost their operating point.** With CEXT high the
    bare 10 pF loop oscillates during the power-up that gives the operating
    point, so the ``converter`` bench read a decoupled output 1.6 mV away
    from the bare one. The capacitor was then put on from the power-up with
    its far plate at the running output, and the ``loop`` bench used a carrier in
    the same way. Both runs went with the mode (failure 56).
46. **Case folding joined the pins to the select lines.** ``TRIM[3]`` and
    ``trim[3]`` are one net in SPICE, so the cell's inputs are
    ``pad_trim[3:0]`` and ``pad_cext`` and the select lines at the top are
    ``trim_sel`` and ``cext_sel``.
47. **The pin stages made every bench slow.** Stacks of four 10 um devices
    with 1 fF wire loads and a default bias of 40 devices in series took
    ``trim_search`` from 73 to 190 CPU-s. Single long devices biased from
    ``pg`` bring it to 90 CPU-s.
48. **Shoot-through while a pin snapped.** Unlimited output inverters drew
    188 uA, and after the first fix the supply current still stepped by 4.8
    to 6.7 uA. Both inverters run from current-limited rails, about 2 uA for
    the true line and 0.5 uA for the complement, which keeps the step at
    2.1 to 3.3 uA. Limiting both to 1 uA left a tree stage half on.
49. **The output dipped below code 0 as TRIM[3] switched.** The charge of
    the switches' gates moved ``vtrim`` by up to 1 mV. The 5 pF hold
    capacitor CH cuts the dip to 0.04 to 0.2 mV, which still misses the
    row (``doc/attempts.rst``).
50. **KLU changed the low-frequency AC figures** (section 12.3), so only
    the operating-point and transient benches use it.
51. **The model's whole-circuit sweep lost its state.** With the pin stages
    and the class-AB buffer, the DC temperature sweep of ``whole.sp`` fell
    to 0.14 V at -32.5 C at slow_cold (ngspice restarts a DC sweep point
    from junction values once Newton from the last point fails) and came
    back two trim codes low, so ``model_agreement`` read 7.62 mV. Operating
    points from the nodesets of the nearest temperature fell to the
    unpowered state at 95 C and above. Each of the 12 temperatures is now
    the end of its own 40 us power-up, as in ``tc``: 0.021 to 0.027 mV at
    the four corners (``signoff sim signoff/pawref.toml model``, extracted
    core). Power-up steps of 0.2 us stopped one temperature at typical.
52. **The power-up into the external capacitor never finished.** The
    bond wire's 1 nH rang with the 10 pF on VREF at 1.6 GHz with a Q of
    100, which held the steps of a run of milliseconds to fractions of a
    nanosecond (over 12 minutes at typical with 0.47 uF). Its DC reference,
    an operating point with CEXT high and the wire open, came out at 1.02 V,
    because the loop with CEXT high is unstable without the capacitor, and
    1 us steps stopped the HBT model 1.2 us into the supply ramp. The bench
    (``benches/notes/cext_powerup.sp``) then left the inductance out, took
    its DC reference with CEXT open, and held the steps to 0.1 us. ``make
    cext-powerup RECORD_JOBS=8`` then ran its 12 runs in 874 s of wall time
    (77 CPU minutes): VREF settled within 1% in 46 to 198 us after the
    supply ramp, and peaked at 1.206 to 1.258 V. The bench and its target
    went with the mode (failure 56).
53. **A faulted load run gave no value.** With the output PMOS on a fixed
    bias, the output at slow_cold sat at 1.0 V even without load, and the
    ``load`` measurement refused it as not running, so the planted fault
    counted as not caught there. A dead output now fails regulation by at
    least its distance from 1.200 V (1852 mV in that run), with a test case
    (``load_dead``).
54. **signoff refused the search without a state.** With the operating
    point at the corner left out, ``trim_search`` ran only at 27 C, and
    signoff refused it at slow_cold as a deck that sets its own
    temperature. Its two rows now name 27 C and 3.3 V (``at``), the
    conditions of the search that they judge (section 10).
55. **The 1 ms ramp crawled at fast_cold.** With code 6, the input stage of
    the low TRIM[3] pin chatters by about 0.3 mV at VDD late in the ramp,
    and Newton took 16 iterations a time point at a relative tolerance of
    1e-4 (764 s against 119 s at code 8). The cause is not found; the ramp
    runs at 1e-3, where its figures move by at most 0.1 uV (section 10).
56. **The decoupled mode was not stable.** The ``loop`` bench linearised
    CEXT high at the end of its 40 us power-up, where that loop had not
    settled (a DC loop gain of about 230 against about 46,000 settled), and
    ``decoupled_pm`` read 90.0 to 90.3 degrees. With a 400 us power-up the
    same deck (schematic buffer, extracted core) gave 37 degrees with 0.47 uF at typical and 35 at fast_cold,
    and 20 uA to 1 mA sourced took the margin to between -6.8 and 13.5
    degrees with 0.47 and 1 uF. A transient at typical with 0.47 uF
    oscillated without end under load, 16.3 mV peak to peak at 1 mA. These
    runs are not kept in the repository. The mode is withdrawn: CEXT
    must be held low or left open, VREF takes at most 100 pF, and
    ``decoupled_pm``, the CEXT high runs of ``loop`` and ``converter`` and
    ``make cext-powerup`` are removed. The circuit is unchanged.

10. CPU time
============

The CPU time of each bench at typical, one run with no mismatch, on the
extracted core, is listed below (``signoff sim signoff/pawref.toml BENCH
--corner typical --samples 0``, wall time of the command while other
simulations shared the machine, so an upper bound). Apart from ``brownout``
and ``model``, the times were taken before the cascodes were doubled and the
operating point's steps shortened, which each add a few percent.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
   * - ``trim``
     - 107 s
   * - ``trim_search``
     - 78 s a run at slow_cold (30 samples and the nominal run, ``--samples 30``)
   * - ``tc``
     - 270 s (at fast_hot)
   * - ``noise``
     - 116 s
   * - ``psrr``
     - 116 s
   * - ``loop``
     - 132 s
   * - ``core_loop``
     - 98 s
   * - ``ramp``
     - 135 s
   * - ``startup``
     - 96 s
   * - ``supply``
     - 37 s
   * - ``brownout``
     - 26 s (24 to 27 s over the four corners run alone)
   * - ``core``
     - 235 s (``signoff/pawref_core.toml``)
   * - ``model``
     - 272 s (259 to 282 s over the four corners, four runs at a time,
       section 11.2; 125 s with the DC temperature sweep that failure 51
       replaced)

The trim search, which every bench that needs the trimmed code repeats,
took most of CI: a transient through all 16 codes, 5 us each after a 40 us
power-up, cost 90 to 114 s a run with the pin stages and the class-AB
buffer, and CI ran it about 150 times. The search now powers up for 50 us at
code 8, reads the 16 taps there, and steps to code 0 for 10 us. The tree
carries no DC current, so the output at code c is VREF(8) + G (tap c - tap
8), with G from the outputs at codes 8 and 0 (``benches/sweep.ngs``). At
typical and slow_cold the two methods agree within 3 to 17 uV at the codes
that change one bit, while at codes 4, 8 and 12, where three or four bits
change, the transient sweep read 20 to 47 uV low. The operating point at
code 8 gives 1.19974 V at typical, which the new search gives and the
transient sweep, 5 us after the step from code 7, missed by 49 uV. The
search takes 50.6 s in place of about 90 s (``trim_search`` at typical,
``--samples 0``, alone on the machine). With KLU (section 12.3) a
``trim_search`` run took 30 s and a ``trim`` run 15 s on average over all
their CI runs, eight at a time (``signoff sim signoff/pawref.toml trim
trim_search -j 8``), which pays for the model's power-ups.

The whole ``.ci/run`` on a clean clone of the circuit before the output
stage and pins (the drawn core, the model from blocks) ended in SIGNOFF
PASS on both configurations after 2604 s of wall time with 280 CPU minutes,
while three design runs shared the machine from its 31st minute, so it does
not show the 30 minutes and 200 CPU minutes that CI aims at. With the pin
stages and the class-AB buffer and the old search, the spec phase alone ran
for about 45 minutes and the trim search averaged 114 s a run. With the
search from the taps, the spec phase of ``signoff/pawref.toml`` took about
26.5 minutes on a clean clone (stopped in its faults, because the model's
whole-circuit deck lost its vectors to the search's save, since mended), and
the trim search averaged 47 s a run. The next clean clone (the present
sources but for documents and ``signoff/pending``) took 2067 s of wall time
with 191 CPU minutes, of which the spec phase took 1486 s, while one stray
design run shared the machine. It ended in SIGNOFF PASS for
``signoff/pawref_core.toml`` and SIGNOFF FAIL for ``signoff/pawref.toml``:
``model_agreement`` missed at slow_cold (7.62 mV, failure 51), which also
left the fault ``model_q3_density`` nothing to catch, and the fault
``buffer_output_pmos_fixed_bias`` gave no value at slow_cold.

With those mended, ``.ci/run`` on a clean clone, alone on the machine,
ended in SIGNOFF OPEN for ``signoff/pawref.toml`` (spec 29 of 30, with
``trim_midlevel`` pending; faults 5 of 5) and SIGNOFF PASS for
``signoff/pawref_core.toml``, after 3438 s of wall time with 249 CPU
minutes. It missed both of CI's aims, 30 minutes and 200 CPU minutes,
which stood open in ``signoff/pending`` until the changes below. The spec phase took
1595 s and is bound by CPU: its runs add up to about 220 minutes on eight
cores, led by ``trim_search`` (60 runs, 45 s each), ``ramp`` (463 s a
run), ``model`` (427 s a run), ``tc`` (389 s a run) and ``core`` (406 s a
run). The fault phase took 1802 s, because signoff runs the four corners
of the fault ``model_q3_density`` one after another, each a whole
``model`` run of about 6.7 minutes, whose 12 whole-circuit power-ups
(failure 51) take three quarters. In this run a ``model`` run took 406 to
446 CPU-s against 259 to 282 CPU-s with four runs at a time, and the
other benches stretch alike with eight runs at a time. The ways open are
a whole-circuit comparison that needs fewer power-ups, and shorter
``ramp`` and ``tc`` runs. Operating points from the nodesets of the
corner's state do not serve as they are: at the 12 temperatures, against
each temperature's own power-up, they fell to the unpowered state at -40
and -25 C at typical, at 110 and 125 C at slow_cold and at 110 C at
fast_cold, came out 1.6 to 2.7 uV away at slow_cold and fast_cold but
10.2 uV at fast_cold and 20 C, and 46 to 47 uV high at typical, 310 uV at
110 C (``whole.sp`` from the CI run's folders, with the power-ups replaced
by operating points; fast_hot fell to source stepping and was stopped).
The even 46 uV at typical says that the DC state and the end of a 40 us
power-up differ there. The power-up's state holds: at 27 C and code 8 a
400 us power-up reads 1.199738 V at 40 us and 1.199734 V at 400 us. Which
node holds the DC state off is not yet found.

Five changes then cut the work, each checked against the CI run above with
``signoff sim`` on the same figures (extracted core):

- ``trim_search`` takes no state at the corner. Its two rows are figures of
  the search at 27 C and 3.3 V and now say so (``at = {temp = 27, vdd =
  3.3}``), which signoff needs of a deck that runs at 27 C alone. A run
  took 23 s against about 45 s, with the same figures (slow_cold samples 1
  and 2). The operating point after the search on every mismatch sample
  stays in ``make trim-records`` (``trim_state``, section 5).
- ``tc`` and ``core`` take no state at the corner either, because each of
  their temperatures is its own power-up; their measurements now fail a
  power-up that is not in the running state (test cases ``tc_dead_point``
  and ``core_dead_point``). Their figures are the same at every corner.
- ``model`` runs the whole circuit beside its block runs, which it does not
  need, and its 12 power-ups in three decks at once, with the same figures
  at the four corners. ``signoff sim signoff/pawref.toml tc model`` took
  6 min 23 s of wall time and 42.7 CPU minutes for both benches at the
  four corners; one corner's ``model`` alone took about 2.5 minutes.
- The planted model fault reruns ``model_agreement_typical``, a copy of the
  locked ``model_agreement`` at typical with its limit, so that its run is
  one corner's ``model`` (90.6 mV at typical, caught) and not four in turn.
- The 1 ms ramp of ``ramp`` runs with a relative tolerance of 1e-3. At
  fast_cold and code 6 the input stage of the low TRIM[3] pin
  (``xpins.sw4``) chatters by about 0.3 mV at VDD over the last 0.4 ms,
  while the output is smooth to 0.5 uV, and at 1e-4 Newton took 16
  iterations a time point: the run took 764 s, against 119 s with code 8.
  An absolute tolerance of 1e-11 stopped the HBT model on the 10 us ramp,
  and a gmin of 1e-11 did not help. At 1e-3 the four corners' figures moved
  by at most 0.1 uV, and the fast_cold run took 424 s (``signoff sim
  signoff/pawref.toml ramp``, 7 min 11 s of wall time and 13.7 CPU minutes
  for the four corners). Whether the chatter is the kit's PSP model at
  nearly zero drain voltage or the stage itself is not found.

The extraction also holds 264 nets with capacitance alone, one at the
centre of each slot of the resistor array (about 2.7 fF to the substrate
and 0.15 to 0.43 fF to the unit's ends), which the extraction ties to
ground through 1e15 Ohm and the shunt of section 7 discharges with a time
constant of about 0.3 ms. Tying them through 1 GOhm instead did not speed
the fast_cold ramp.

With these changes ``.ci/run`` on a clean clone of the present sources, alone
on the machine, ended in SIGNOFF OPEN for ``signoff/pawref.toml`` (spec 30 of
31, with ``trim_midlevel`` pending; faults 5 of 5) and SIGNOFF PASS for
``signoff/pawref_core.toml``, after 1386 s of wall time with 160 CPU minutes,
within both of CI's aims. The spec phase took 1120 s and the fault phase
235 s, led by ``startup_gate_before_inverter`` (233 s); the fault
``model_q3_density`` took 132 s and read 90.6 mV at typical. Every figure
is the one of the run before, but for ``ramp``'s at fast_cold, 0.1 uV
apart. A ``model`` run took 348 to 376 CPU-s, and the longest run was
``ramp`` at fast_cold (633 s beside the others).

The second .noise run of ``noise`` (0.1 to 10 Hz, section 3) then added
about 25 s of CPU time a corner. ``.ci/run`` on a clean clone of the sources
with it, alone on the machine, ended in the same verdicts (spec 30 of 31 and
faults 5 of 5 for ``signoff/pawref.toml``, SIGNOFF PASS for
``signoff/pawref_core.toml``) with the same figures, after 1466 s of wall
time with 165 CPU minutes, once more with the filter sizing of section 13
and its tests, after 1491 s with 170 CPU minutes, and with the ``mos_cap``
notes bench of section 13.2, after 1429 s with 161 CPU minutes. Without the
decoupled mode (failure 56) it ended in SIGNOFF OPEN for
``signoff/pawref.toml`` (spec 29 of 30, with ``trim_midlevel`` pending;
faults 5 of 5) and SIGNOFF PASS for ``signoff/pawref_core.toml``, with the
same figures, after 1448 s of wall time with 161 CPU minutes.

The datasheet's curves come from ``make plots``, which runs ``tc``, ``trim``,
``psrr``, ``loop`` and ``ramp`` at typical, slow_cold and fast_hot and
``noise`` at typical and fast_hot, two benches at a time. On the present
circuit, with 0.07 us operating point steps, it took 1749 s of wall time
beside other record runs. ``make loads`` runs the buffer loop with 22, 47
and 100 pF at typical and fast_hot, one run at a time.

11. Model
=========

The model in ``model/`` (numpy and scipy) solves the core's loop itself from
blocks simulated alone at the corner, and no voltage or current of the
running core enters it. I is the current in R and MN2, and the equations
are the following.

.. code-block:: text

   I R(T)    = VBE1(T, s1 I1) - VBE2(T, s2 I) + D(T, I, I1/I, pc)
   Ipc       = p(T, I, pc) I
   I1        = m1(T, Ipc) Ipc (1 + d1)
   Iout      = m3(T, Ipc) Ipc (1 + d3)
   VREF      = G(T) [VBE3(T, s3 Iout) + Iout Rk(code, T) + Vos(T)]

VBE1, VBE2 and VBE3 are one simulated npn13G2 at its group's current over
its count and mean area, so NF and its drift come with them. D is the
equal-VGS pair's VGS difference with MN2 at I and MN1 at I1. p is the
current that pc gives MN2C over the current in R. s1, s2 and s3 are the
shares of each branch current that reach Q1, Q2 and Q3. m1 and m3 are the
mirror's copies over the current forced out of pc. d1 and d3 are the mirror
errors that the mismatch samples add. The ``model`` bench of
``signoff/pawref.toml`` runs the blocks, solves the loop by Newton, and
compares the result with the whole circuit.

11.1 Block simulations
----------------------

Each block is a plain deck in ``benches/model``, run at the 12 temperatures
of the comparison and at 27 C. ``model/bench.py`` writes the corner's header
and netlist (extracted core) into ``corner.inc``, the levels that the model
predicts into ``model.inc`` (functions of temperature), and the cell's own
device lines into ``devices.inc``. The table lists the blocks.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Deck
     - Circuit and forced values
     - Model terms
   * - ``diodes``
     - one diode-connected npn13G2, its current swept from 9 nA to 18 uA
     - VBE(T, I) of every group
   * - ``units``
     - one rppd unit of R and kR at 8 uA
     - R of a unit for the first current
   * - ``trim``
     - 16 trim trees, one a code, their taps held at known levels
     - tap selected by each code
   * - ``pair``
     - MN1, MN2 and their cascodes (the cell's own lines), MN1's source
       held at the predicted VBE1, MN2 on a sink, MN2C's drain at two levels,
       MN1 at 0.98, 1.00 and 1.02 times MN2's current
     - D, p, s1 and VGS1
   * - ``mirror``
     - MP1 to MP3, their cascodes and Rb (the cell's own lines), the
       predicted current drawn from pc, each copy's drain held at its
       predicted level (ng, tap[15])
     - m1, m3, VDD minus pg and pc
   * - ``strings``
     - R and kR of the cell on the predicted currents, their feet at the
       predicted VBE2 and VBE3
     - R(T), Rk(code, T), s2 and s3
   * - ``buffer``
     - the buffer with its bias held at the predicted pg and pc, inputs at
       1.02 and 1.06 V, 10 pF, and its input and load devices at half the
       branch current
     - G(T), Vos(T), Id/gm of the pair and load, buffer noise and gain
   * - ``core_noise``
     - the core with its start-up and trim tree at the model's code,
       powered up as the benches do
     - core and switch noise at the tree's output
   * - ``whole_state``, ``whole``
     - the whole circuit with 10 pF, the trim search of the benches, .noise
       from nodesets of its own state, then the output at the 12
       temperatures of ``tc``, each from its own power-up, in three
       ``whole`` decks at once, each on every third temperature, beside
       the block runs
     - nothing (the comparison)

The first current comes from the diodes and units alone (ideal pair and
mirror). The pair and mirror run on it, MN2C's drain at 1.0 and 2.4 V, and
the strings on the currents that the model then solves. The pair and mirror
run a second time on the solved currents, with MN2C's drain 0.1 V either
side of the predicted pc, and the buffer on the solved pg and pc. Each
current is swept from 0.8 to 1.2 times its prediction, which holds every
mismatch sample.

The decks instantiate the cell's own device lines because the 100 GOhm
shunt of ``benches/stimulus.inc`` also sits on the inner nodes of every
instance. The extracted core splits MN1, MN2 and their cascodes into 216
instances a side, and their shunt takes 760 ppm of I1 before Q1 at typical. Rb's
inner nodes take about 6 nA beside the current of pc. The current that
reaches a diode therefore differs from the current that a mirror copies,
and the model takes s1, s2, s3 and p from the blocks.

The output noise is the sum in power of the core's density at the tree's
output through the buffer's gain and the buffer's own output density,
integrated from 10 Hz to 100 kHz with a power law between points, as
ngspice integrates. The ``core_noise`` deck is the core and its start-up
alone, without the buffer, and its running state is its own. Noise enters no
comparison of the output against temperature.

Mismatch samples (1000 in the bench, seed fixed in ``model/mismatch.py``)
draw each term from the kit's mismatch libraries, read at run time: qarea
of every npn13G2 instance, delvto and factuo of every MOS that sets the
output (pair, the three mirror devices, buffer input pair and load), and
rsh, w and l of every rppd unit of R, kR and the divider. The kit centres
the rppd counts on 1, so every unit sits about 0.3% high in a mismatch run,
as in the transistor runs. HBT areas enter exactly, as the group current
over its mean area. MOS sensitivities follow from small-signal reasoning
with Id/gm from the pair, mirror and buffer runs. The cascodes, the MOS
width and length terms and the start-up are left out.

11.2 Model against transistors
------------------------------

The figures below come from ``signoff sim signoff/pawref.toml model`` on the
present circuit, one run a corner on the extracted core with the start-up,
pins, trim tree and buffer as schematics, four runs at a time; the CI runs
of section 10 gave the same figures, the last with 348 to 376 CPU-s a run. The error
is the largest difference over the 12 temperatures at the code that the
transistors' own search chose. The ``tc`` figures are the model's own, over
its 1000 samples, each trimmed at 27 C and 3.3 V. The transistor noise is
the whole circuit's .noise at the corner temperature from the ``whole``
deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - ``vref_error_mv``, limit 2 mV
     - 0.021
     - 0.021
     - 0.023
     - 0.027
   * - ``tc_mean_ppm``
     - 11.0
     - 11.1
     - 10.6
     - 10.7
   * - ``tc_sigma_ppm``
     - 3.9
     - 3.5
     - 4.1
     - 3.8
   * - ``tc_p95_ppm``, stretch limit 80 ppm/C
     - 18.8
     - 17.7
     - 19.5
     - 18.3
   * - ``tc_max_ppm``
     - 28.3
     - 30.5
     - 29.5
     - 31.9
   * - box coefficient, model and transistors (ppm/C)
     - 7.26, 7.28
     - 10.27, 10.21
     - 7.23, 7.25
     - 8.88, 8.84
   * - noise, model and transistors (uVrms)
     - 66.5, 65.8
     - 60.1, 59.3
     - 75.0, 74.2
     - 60.1, 58.8
   * - untrimmed sigma at code 8, model (mV)
     - 6.30
     - 6.29
     - 6.29
     - 6.31
   * - chosen code, model and transistors
     - 8, 8
     - 6, 6
     - 9, 9
     - 6, 6
   * - CPU time of the bench
     - 272 s
     - 259 s
     - 280 s
     - 282 s

Before the strings block, with Rk taken as units times the output current,
the model read 0.09 to 0.11 mV high at every corner and temperature,
because the shunt along kR leaves Q3 with 366 ppm less than the output
current at typical (``m_typical``, ``strings`` run). The model's noise reads
1.0 to 2.3% above the transistors' from the same deck (1.3 to 7% on the
earlier circuit), and that difference has not been run down.

Of the CPU time, the blocks take 49 to 54 s (the core's noise power-up
about 26 s and each pair run about 10 s) and the whole circuit 205 to 229 s,
most of it the 12 power-ups of failure 51 in section 9.

11.3 Records
------------

``make model-codes``, ``make model-trim`` and ``make model-noise`` run the
model's block simulations at the four corners and write their data under
``build/model``. The figures below are from one run of each on the extracted
core, after the cascodes were doubled and the buffer clamp's bias halved
(the circuit of the CI run in section 10).

The box coefficient at each code is listed below for the codes around the
chosen one (``model-codes``). The chosen code is the flattest at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - chosen code
     - flattest code
     - code 6
     - code 7
     - code 8
     - code 9
     - code 10
   * - typical
     - 8
     - 8
     - 24.1
     - 14.3
     - 7.2
     - 13.9
     - 24.5
   * - slow_cold
     - 7
     - 7
     - 10.6
     - 10.1
     - 18.1
     - 30.0
     - 41.7
   * - fast_hot
     - 9
     - 9
     - 36.2
     - 24.4
     - 14.5
     - 7.1
     - 13.8
   * - fast_cold
     - 7
     - 7
     - 10.2
     - 10.2
     - 18.5
     - 30.3
     - 42.1

The trimmed coefficient over 10000 samples is listed below
(``model-trim``), each sample at its own code from 27 C and 3.3 V. At
fast_hot 4 of the 10000 samples choose code 15, the top of the range, and
every trimmed output lies within 2.13 mV of 1.200 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - median
     - 90%
     - 95%
     - 99%
     - largest
     - codes used
     - untrimmed sigma
   * - typical
     - 10.5 ppm/C
     - 16.7 ppm/C
     - 19.3 ppm/C
     - 25.0 ppm/C
     - 39.3 ppm/C
     - 2 to 14
     - 6.44 mV
   * - slow_cold
     - 10.4 ppm/C
     - 16.6 ppm/C
     - 19.0 ppm/C
     - 24.1 ppm/C
     - 33.5 ppm/C
     - 1 to 12
     - 6.44 mV
   * - fast_hot
     - 10.6 ppm/C
     - 16.7 ppm/C
     - 19.2 ppm/C
     - 24.8 ppm/C
     - 38.6 ppm/C
     - 3 to 15
     - 6.44 mV
   * - fast_cold
     - 10.4 ppm/C
     - 16.5 ppm/C
     - 19.1 ppm/C
     - 24.5 ppm/C
     - 34.0 ppm/C
     - 1 to 12
     - 6.46 mV

The output noise of the core with its trim tree and of the buffer, at the
chosen code and the corner temperature, is listed below (``model-noise``).
The core's 1/f noise leads below 10 kHz and the buffer adds 13 to 16 uVrms.

.. list-table::
   :header-rows: 1

   * - Corner
     - core and trim tree
     - buffer
     - total
     - density at 1 kHz
   * - typical
     - 69.3 uVrms
     - 14.1 uVrms
     - 70.7 uVrms
     - 376 nV/rtHz
   * - slow_cold
     - 60.0 uVrms
     - 12.9 uVrms
     - 61.4 uVrms
     - 314 nV/rtHz
   * - fast_hot
     - 73.4 uVrms
     - 15.7 uVrms
     - 75.1 uVrms
     - 416 nV/rtHz
   * - fast_cold
     - 59.8 uVrms
     - 12.8 uVrms
     - 61.2 uVrms
     - 306 nV/rtHz

The densities at 10 Hz, 1 kHz and 100 kHz were not taken from this run.

11.4 Failures met
-----------------

Each failure met while the model was built from its blocks is listed with
its cause and fix.

1. **An agreement that could not fail.** The previous model took the core's
   error and the output mirror's ratio from node voltages of the running
   core, so it rebuilt the transistors' output by construction (0.02 mV).
   Every term now comes from a block run alone, and the planted fault
   ``model_q3_density`` (VBE3 at the whole output current in one device)
   gives 90.6 mV at typical against the limit of 2 mV (section 4 of the
   design review).
2. **Rb as a conductance.** With Rb in the mirror deck as a B-source from
   the units run, the model's I was 458 ppm low at typical, and the first
   runs missed the output by 0.66 to 0.90 mV at typical, slow_cold and
   fast_hot. Rb's inner nodes carry the shunt of
   ``benches/stimulus.inc``, about 6 nA that MP2 carries beside the current
   of pc. The mirror deck holds the cell's own Rb units.
3. **One instance for 216.** A pair deck with MN1C as one 1920 um device
   lost 14 ppm of the forced current before Q1, the extracted core's 216
   instances 387 ppm, through the shunt on their inner nodes. The decks take
   the cell's own device lines from the simulated netlist.
4. **The gate shunt counted twice.** With both copies of the MN2 side on
   ng, the share of I1 that reaches Q1 read 0.99887 instead of 0.99924. The
   second copy's gate follows ng through a controlled source.
5. **The VGS difference is not two VGS curves.** At 820 ppm more current in
   MN1, MN2's source moved 33.8 uV, where MN1's own curve moved 42.3 uV,
   because ng moves MN2's VGS through its cascode. Taking D as VGS1(I1)
   minus VGS1(I) plus the difference at equal currents left I 150 ppm high.
   The pair deck sweeps MN1 at 0.98, 1.00 and 1.02 times MN2's current, and
   D is quadratic in that ratio.
6. **kR's shunt.** The output read 0.09 to 0.11 mV high at every corner,
   because Q3 gets 366 ppm less than MP3's copy. The strings block gives
   the taps and the current that reaches Q3.
7. **A vector lost after a sweep.** ngspice dropped the sweep limits of
   ``whole.sp``, computed with let, once the first DC sweep made a new plot
   ('&above: no such variable'). They are copied into variables with set.
8. **Nodesets from the model for the core's noise.** Starting the core
   from the predicted pg, pc, ng and taps fell back on gmin and source
   stepping and took 49 s, against 26 s for the power-up that is kept.
9. **A curve at one temperature.** The search's mirror run holds 27 C alone,
   and a spline through one point stopped the bench ('x must contain at
   least 2 elements'). Such a curve keeps its one base current.

12. Output stage, loads and pins
================================

12.1 Loop gain with other loads
-------------------------------

The ``loop`` bench finds the buffer's loop gain with 10 pF by the voltage
and current injections at the break between ``fb`` and ``inn``, as before. A
third run injects a unit current into VREF. Any further load on VREF is a
current ``-Y v(vref)`` into that node, so each injection's responses with the
load are its responses without it plus the output run's responses times

.. code-block:: text

   i = -Y v(vref) / (1 + Y z),    z = v(vref) of the output run

and the loop gain with the load follows from the corrected responses
(``loaded_loop`` in ``benches/measure.py``). This holds exactly for the
linear network at one operating point, and no load on VREF moves the
operating point, so 47 pF and 100 pF cost no further simulation. The tests
compare the correction with a small-signal network solved with each load in
place (``tests/cases/network.py``), which agree to 1e-9. At typical the
correction gives 65.9 and 49.8 degrees with 47 and 100 pF, against 65.8 and
49.9 degrees from runs with those loads in the deck (schematic buffer,
extracted core).

12.2 Converter bench
--------------------

The ``converter`` bench switches a 10 pF input onto VREF through a
transmission gate (NMOS 4u/0.45u with PMOS 8u/0.45u, 567 Ohm near 1.2 V) for
4 us and empties it through an NMOS (4u/0.45u, 355 Ohm) for 4 us, at
125 kS/s, with 2 ns edges, 10 ns between the phases and gate drivers of
500 Ohm. The input settles in a few nanoseconds, so the error left at the
end of a connect phase is the buffer's. VREF is read 2 ns before the
connect gate's falling edge, because that edge couples about 0.4 mV into
VREF. The errors of the conversions that start 40 us or more after the first
are averaged, against VREF before the first conversion in the same run.
The run keeps steps of 0.1 us, because the reading is the tail of a
recovery from about 0.6 V and longer steps moved it by 30 to 630 uV.

12.3 Solver
-----------

KLU takes a quarter to a third off the power-up operating points (``tc``
306 s against 219 s at typical, with the same box coefficient to 0.1 ppb),
so the operating-point and transient benches use it. It changes the
low-frequency AC results: ``core_loop``'s DC return ratio was 2471 against
1970 and ``psrr``'s DC rejection 59.3 against 56.4 dB at typical, with the
same phase margin and 10 kHz rejection. The AC benches and ``noise`` (which
KLU breaks) therefore keep the default solver. ``trim`` and
``trim_search`` use KLU too: their figures moved by at most 14 uV over all
their runs and samples (``signoff sim signoff/pawref.toml trim
trim_search``, against the CI run of the class-AB circuit), and a
``trim_search`` run took 30 s against 45 s. The model's whole circuit takes
KLU after its noise analysis; its search keeps the default solver, because
KLU's gmin stepping at the search's first operating point prints a singular
matrix warning, which the model's run treats as a failure.

12.4 Class-AB output stage
--------------------------

The second stage is class AB with Monticelli's floating control. The first
stage (M1 and M2 with the M3 and M4 mirror) is unchanged and drives ``x``,
the gate of the NMOS output M5. MABN and MABP carry a 2 uA copy of the core
current (MIB1, from ``pg``) from ``xp``, the gate of the PMOS output MPO, to
``x``, and MIB2, a half-size device on the M3 and M4 mirror, takes the same
2 uA back off ``x``, so the first stage sees no systematic offset. Two diode
stacks fix VGS(M5) + VGS(MABN) and VSG(MPO) + VSG(MABP), so the idle
currents of M5 and MPO follow device ratios over the corners. While MPO
sources, MABN works as a cascode, and 1 mA moves ``x`` by tens of
millivolts. The devices are listed below (currents at typical, schematic
buffer, extracted core, scratch operating point).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
   * - MTAIL, MTAILC
     - 32u/10u, 24u/3u
     - 8.1 uA
   * - M1, M2
     - 400u/2u
     - 4.05 uA each
   * - M3, M4
     - 20u/20u
     - 4.06 uA
   * - MIB1, MIB2
     - 8u/10u, 10u/20u
     - 2.03 uA
   * - M5 (sinks)
     - 90u/2u
     - 3.6 uA idle, 100 uA sunk
   * - MPO (sources)
     - 300u/1u
     - about 5.7 uA idle, 1 mA sourced
   * - MABN, MABP
     - 20u/4u, 40u/2u
     - about 1 uA each
   * - replica stacks MBN1/MBN2 and MBP1/MBP2
     - 10u/2u under 20u/4u, 60u/1u under 40u/2u
     - 1.0 and 1.1 uA
   * - MCB (clamp bias)
     - 2u/10u
     - 0.5 uA
   * - MXU (supply-edge pull-up) with RTR and CTR
     - 4u/1u, 816 kOhm, 4.5 pF
     - none at DC

The buffer then draws about 18.7 uA at typical against its 20 uA budget.
The Miller capacitor is split: CC (three 60 um MIM units) with a 36 kOhm
nulling resistor on ``x`` and CCP (two units) with 36 kOhm on ``xp``, because
``xp`` is a high impedance while MPO carries a load and oscillated at 1 mA
with a capacitor on ``x`` alone. With CEXT high the switches SWC and SWP
open both. That was meant for an external capacitor on VREF, but the loop is
not stable with one (failure 56), so CEXT must be held low. MXU holds
``xp`` at VDD while VDD rises faster than RTR and CTR follow (a time
constant of 3.7 us), so a fast supply edge no longer opens MPO.

The supply rejection at 10 kHz is 42.3 to 45.0 dB (failure 43), against
the 48 dB aimed at.

12.5 Pin input stages
---------------------

Each of TRIM[3:0] and CEXT drives an inverter of single long devices
(0.3u/10u) with feedback devices on its output whose current is limited by
copies of the core current, which gives 0.37 to 0.59 V of hysteresis. Two
inverters of 0.3u/10u devices make the true and complement lines rail to
rail, and they run from current-limited rails shared by the five stages,
because only one pin moves at a time and an unlimited inverter drew 188 uA
while the trigger switched slowly. The defaults come from a 1/64 copy of a
core unit: MU pulls TRIM[3] high and an NMOS mirror pulls TRIM[2:0] and CEXT
low. The figures below come from ``benches/notes/pins.sp`` with ``pg`` from
an ideal 8 uA core unit (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising threshold
     - Falling threshold
     - Hysteresis
     - Crowbar, rising and falling
     - Default, TRIM[3] and others
   * - typical
     - 1.55 V
     - 1.10 V
     - 0.45 V
     - 2.43 and 2.22 uA
     - 0.171 and 0.153 uA
   * - slow_cold
     - 1.51 V
     - 0.92 V
     - 0.59 V
     - 2.10 and 2.00 uA
     - 0.180 and 0.161 uA
   * - fast_hot
     - 1.59 V
     - 1.17 V
     - 0.42 V
     - 2.57 and 2.34 uA
     - 0.162 and 0.145 uA
   * - fast_cold
     - 1.62 V
     - 1.25 V
     - 0.37 V
     - 3.84 and 3.68 uA
     - 0.180 and 0.166 uA

The four trim defaults draw 0.63 to 0.68 uA together when every pin is
driven against its default. A 5 pF MIM (CH) holds ``vtrim`` while a tree
stage changes over. The cell adds about 22% to ``trim_search`` (89.6 against
73.4 CPU-s with ideal pin levels, run side by side), from the extra time
steps of its slow edges. The first cell, of stacked devices with 1 fF wire
loads, took 190 CPU-s.

CEXT must be held low or left open. The ``trim_midlevel`` bench therefore
sweeps only the four trim pins: with CEXT high and 10 pF on VREF the output
oscillates, and a sweep of CEXT drove VREF between 0.99 and 1.69 V.

13. Low-noise filter
====================

13.1 Sizing from the model
--------------------------

An RC low-pass between the trim tree and the buffer filters the core's
noise and the tree's, and adds its resistor's noise through the same
transfer, while the buffer's own noise passes. ``make filter-sizing`` takes
the model's noise records (``make model-noise``: the core with its tree and
the buffer, each at the output, at the code chosen at each corner) and
integrates the output noise from 10 Hz to 100 kHz for each corner frequency
and capacitor, with the kit's rhigh (1360 Ohm a square) and a MIM capacitor
(1.5 fF/um2). The filter is not built yet; the figures below are the
model's, on its blocks from the extracted core.

Unfiltered, the model gives 66.5 uVrms at typical (60.1 to 75.0 over the
corners), of which the buffer's own part is 14.3 uVrms (12.9 to 16.0), the
floor that the filter leaves.

.. list-table::
   :header-rows: 1

   * - Corner frequency, capacitor
     - Resistor
     - rhigh squares
     - MIM area
     - typical
     - worst corner (fast_hot)
   * - 100 Hz, 100 pF
     - 15.9 MOhm
     - 11,703
     - 66,667 um2
     - 23.3 uVrms
     - 27.4 uVrms
   * - 200 Hz, 50 pF
     - 15.9 MOhm
     - 11,703
     - 33,333 um2
     - 26.0 uVrms
     - 30.7 uVrms
   * - 300 Hz, 30 pF
     - 17.7 MOhm
     - 13,003
     - 20,000 um2
     - 28.2 uVrms
     - 33.2 uVrms
   * - 30 Hz, 100 pF
     - 53.1 MOhm
     - 39,009
     - 66,667 um2
     - 19.9 uVrms
     - 23.2 uVrms

A corner of 30 Hz gains 3.4 uVrms at typical over 100 Hz with the same
capacitor, for 3.3 times the resistor, because the buffer's part and kT/C
remain. At a given resistor the capacitor sets the area: 100 pF of MIM is
about three quarters of the drawn core (90,556 um2), which is the case for
an hv MOS capacitor, or for a smaller capacitor with a higher corner. Every
line reads under 30 uVrms at typical, and the worst corner, fast_hot, reads
27.4 uVrms with 100 Hz and 100 pF. The filter's leakage bounds the resistor
from above: through 15.9 MOhm, 10.9 pA at the filter's node moves VREF by
the 0.2 mV that the filter's offset may take (0.174 mV before the buffer's
gain of 23/20).

13.2 Capacitor
--------------

The ``mos_cap`` bench (``make notes``, ``benches/notes/mos_cap.sp``) drives
the gate of one 10 by 10 um sg13_hv_nmos with drain, source and body on VSS
and reads its capacitance at 1 kHz from 0 to 1.6 V of gate voltage. At the
trim tap's 1.0 V it gives 4.12 fF/um2 at typical and 3.99 to 4.36 fF/um2
over the four corners, against 1.5 fF/um2 for the MIM, so 100 pF takes
about 24,000 um2 of gate against 66,667 um2 of MIM. The capacitance still
rises by 11 to 15% a volt at 1.05 V (slow_cold the most), because the tap
lies 0.2 to 0.3 V above the device's threshold: the taps of codes 0 to 15
(about 1.01 to 1.07 V) then move the filter's corner by about 1%, and the
microvolts of noise on the node see a linear capacitor. Of the capacitor,
the filter's node sees only the gate's tunnelling current, which this bench
does not show, and no junction.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.5 V
     - 0.8 V
     - 1.0 V
     - 1.2 V
     - 1.5 V
     - change at 1.05 V
   * - typical
     - 1.93
     - 3.91
     - 4.12
     - 4.22
     - 4.30
     - 13.7 %/V
   * - slow_cold
     - 1.18
     - 3.70
     - 3.99
     - 4.10
     - 4.17
     - 15.5 %/V
   * - fast_hot
     - 3.32
     - 4.09
     - 4.25
     - 4.34
     - 4.43
     - 12.0 %/V
   * - fast_cold
     - 1.74
     - 4.17
     - 4.36
     - 4.44
     - 4.51
     - 11.1 %/V

The figures are fF/um2 of gate (``make build/notes/mos_cap.txt``, one
device, no layout).
