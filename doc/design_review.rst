=====================
Pawref design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before the first schematic by reviewers who had only the
specification and the plan, and a second time later by reading. Each finding
below is kept with its failing case, its severity, the fix and the run that
covers it. Runs named ``signoff run`` are the whole configuration
``signoff/pawref.toml``, which simulates the extracted core with the
schematic netlists of the other cells; runs named ``signoff sim`` are one
bench at one corner.

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The npn13G2 SiGe base puts the flat point of VBE3 plus PTAT at
       1.044 V, so m k near 8 gives 1.157 V (trim reaches 1.187 V) and m k
       of 8.8 gives about 450 ppm/C.
     - serious
     - Core flat near 1.0435 V and a buffer gain of 23/20 from matched rppd
       units. With nine Q3 devices the flat m k is 6.8 to 7.0, not 5.85.
     - ``tc`` at all three corners (``tc_box``), ``trim`` at typical
       (``vref_typical``), ``ramp`` at every corner (``vref_corners``), in
       ``signoff run``
   * - One Q1 against eight Q2 units with a 10% IS sigma per instance gives
       24 mV of untrimmed sigma, so about 6 of 30 samples saturate the trim.
     - serious
     - Q1, Q2 and Q3 as 9, 72 and 9 separate instances.
     - ``trim`` at typical with 30 samples (``vref_trimmed``,
       ``trim_range``) in ``signoff run``
   * - MN2's drain follows VDD while MN1's stays at VGS1, so drain-induced
       barrier lowering limits supply rejection to about 30 dB.
     - serious
     - NMOS cascodes with gates on ``ng`` at minimum length, and a
       neutralising capacitor from MP1's drain to MN2's drain. They were
       eight times the pair's width and 1.05 pF in the plan, and are sixteen
       times and 1.79 pF since section 4.
     - ``psrr`` at all three corners in ``signoff run``, and MN1/MN2 VDS at
       each corner in the design notes
   * - A release sensed on ``ng`` leaves picoamperes in the core, which then
       climbs for milliseconds.
     - serious
     - Release on a quarter-size PMOS copy of the core current against an
       always-on sink, at 0.04 to 0.27 of the running current.
     - ``startup`` and ``ramp`` at every corner in ``signoff run``, and the
       core current at release in the design notes
   * - A band taken around the last sample passes a dead core, and one final
       value from the 1 ms ramp hides a failed 10 us ramp.
     - serious
     - Band around the corner's DC output found from the running state, the
       run's length printed when the band is never entered, and the worse of
       both ramps.
     - planted fault ``startup_gate_before_inverter`` (fails ``startup`` in
       ``signoff run``), and ``ramp`` on the same patched copy at slow_cold
       (section 3)
   * - The core's white noise reaches the output twice through the core
       PMOS, 186 nV/rtHz and not 140.
     - minor
     - Pair at 1200 um2 and mirror at 320 um2 each, sized from the
       per-device shares.
     - ``noise`` at every corner in ``signoff run``
   * - gm1 of about 108 uS with 15 pF gives 1.27 MHz, so the margin rests
       on gm2.
     - minor
     - Cc of 21.6 pF in four cmim units, a 12 kOhm nulling resistor and a
       3.9 pF capacitor across the top divider units.
     - ``loop`` at every corner in ``signoff run``
   * - With I Rb of 0.25 V the PMOS mirror sits in triode.
     - minor
     - Rb of 100 units, 0.36 V at 27 C, which keeps 0.41 V on the mirror
       at slow_cold and margin on MP2C at fast_hot.
     - operating point at slow_cold in the design notes
   * - ΔVBE is NF(T) VT ln 8, 1.8% high at 27 C and 3.3% at 125 C.
     - minor
     - The model takes ΔVBE(T) from simulation.
     - the diode block of the ``model`` bench at every corner in
       ``signoff run``
   * - The plan's VBE of 0.95 V at slow_cold is about 0.80 V.
     - minor
     - Node table replaced by the first operating point.
     - operating point at slow_cold in the design notes

2. Cases from the second review
===============================

The second review worked three cases through the plan. Each held for the plan
and is entered below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the sink's gate on VDD, fast MOS, wcs resistors, -40 C and
       3.6 V give a sink of 0.185 uA against a copy of 0.181 uA, so the
       pull-down never releases and the supply rejection falls to 14 dB.
     - serious
     - The copy is a quarter of the core unit and the sink a stack of 48
       long devices, 0.39 uA at that crossing against a copy of 1.4 uA, so
       release comes at 0.27 of the running current there and at 0.07 at
       fast_hot.
     - the corner ``fast_cold`` (ff MOS, wcs passives, -40 C, 3.6 V) of
       ``signoff/pawref.toml``, every bench in ``signoff run``
   * - Temperature coefficient, noise and supply rejection are signed off
       on the schematic, while the specification asks for the extracted
       core. 2 pF more on ``pg`` than estimated costs 2 dB of rejection at
       10 kHz unseen.
     - serious
     - A configuration of kind analog for the drawn core, with DRC and LVS,
       and ``tc``, ``noise`` and ``psrr`` on its extracted netlist at every
       corner.
     - ``signoff run signoff/pawref_core.toml`` (DRC, LVS, ``core_tc_box``)
       and every bench of ``signoff run signoff/pawref.toml`` on the
       extracted core
   * - A trim that saturates at a process corner passes every row, because
       only typical checks the trimmed output and the code is chosen at the
       corner's supply.
     - serious
     - Every bench chooses its code at 27 C and 3.3 V for its own process,
       and the trimmed output must lie within 1.196 to 1.204 V at every
       corner.
     - own row ``vref_trimmed_corners`` (``trim`` at every corner) in
       ``signoff run``

3. Review of the first whole circuit
====================================

The first whole circuit, on its schematic netlists, was reviewed by running
its benches at the three corners and at crossings that the specification
allows. The findings and their fixes are listed in the table below. The
runs named there are ``signoff run`` on ``signoff/pawref.toml`` and
``signoff/pawref_core.toml``, or one bench at one corner with ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With ss MOS, wcs passives, 3.6 V and 125 C no operating point of the
       trim search converges, so ``trim``, ``tc`` and ``psrr`` give no value
       after 16 minutes. The nodesets were chosen by the corner's supply.
     - serious
     - No nodeset at all. Every operating point is the end of a power-up
       transient (ngspice's transient operating point, with no Newton
       iteration first), and the 16-code sweep is one power-up followed by
       each code in turn. Nothing names an inner node of a cell, so the
       extracted core runs the same way. The simulated extraction leaves out
       the shorted dummy HBTs, which stopped operating points.
     - ``trim``, ``tc`` and ``psrr`` at that crossing (design notes,
       section 6), and every bench of ``signoff run`` on the extracted core
   * - At ss MOS with wcs passives the ideal code over 30 samples has a mean
       minus three sigma of -0.54, and tt MOS with wcs passives -0.57.
     - serious
     - Q1 and Q2 doubled to 18 and 144 devices, which takes the untrimmed
       sigma from 8.8 mV to 6.4 mV at every corner, and the kR string one
       unit shorter below ``tap[0]``, which centres the codes of the slow and
       fast corners (mean minus three sigma 2.04 at slow_cold, mean plus
       three sigma 14.01 at fast_hot).
     - own rows ``trim_range_corners`` and ``vref_trimmed_process`` (30
       samples at slow_cold and fast_hot) in ``signoff run``
   * - VREF peaks at 1.435 V (typical) and 1.558 V (slow_cold) on the 10 us
       ramp and at 1.309 V on the 1 ms ramp at slow_cold.
     - serious
     - The buffer's second stage M5 was cut off while its gate sat at VSS
       and dragged the output up through Cc once the loop caught up. A
       replica-biased follower now clamps M5's gate to about 0.54 V. The
       ramps also start from the unpowered operating point, because uic took
       the nodesets as initial conditions.
     - own row ``power_up_peak`` (1.26 V or less at every corner) on
       ``ramp.peak_v`` in ``signoff run``
   * - No bench showed that the self-biased core loop is stable.
     - serious
     - The NMOS gates have their own port ``ngate``, tied to ``ng`` at the
       top level, and the bench ``core_loop`` breaks the loop there with a
       voltage and a current injection.
     - own row ``core_phase_margin`` (45 degrees or more) in ``signoff run``
   * - The block figures of the design notes came from decks that were not
       kept.
     - minor
     - The benches behind the notes are ``benches/notes.toml``, run by
       ``make notes``, and each figure of the notes names its target.
     - ``make notes`` (design notes, sections 1 to 4)
   * - A 100 GOhm shunt on every node moved VREF by 0.7 mV.
     - minor
     - The node is the Rb string, in series in the MN2 branch (+0.8 mV at
       typical and fast_hot). The kit's rppd has no DC path to its body, so
       no leakage in silicon acts there, and junction leakage enters the
       core only at the ports through matched cascode drains (35 pA moves
       VREF by under 5 uV). The shunt stays, because the transient operating
       points need it, and it shifts every corner alike.
     - design notes, section 7; ``tc`` at fast_hot in ``signoff run``
       still runs with the shunt
   * - The schematics are typed out as devices joined only by net labels.
     - minor
     - Each cell is drawn in xschem with its signal path wired, supply on
       top and ground below, repeated units as instance arrays with bus
       nets, and the reason for each size beside its device. No
       generator remains. Instance and net names are unchanged, so the
       netlists of the core, start-up and buffer are equal line for line
       and the trim tree's differs only in line order.
     - LVS of the drawn core; netgen of each old netlist against its new
       one; ``trim``, ``startup`` and ``loop`` at typical before and after
   * - A load above 10 pF costs buffer phase margin. With 47 pF it is
       47.9 degrees at fast_hot, under the 50 degrees that ``phase_margin``
       asks for at 10 pF, and 100 pF gives 34.9 degrees.
     - minor
     - The datasheet limits the load to 10 pF and says that VREF must carry
       no decoupling capacitor. With 100 pF the 16-code sweep also reads
       code 0 0.2 mV high after 5 us, so the trimming procedure asks a
       tester with a heavier load to wait longer per code.
     - ``make loads`` (22, 47 and 100 pF at typical and fast_hot)
   * - The whole CI run took 1856 to 1901 s against its 30 minutes, and
       later 1987 and 2234 s.
     - minor
     - The search's sweep stands for the corner's at 27 C and 3.3 V, the
       code sweep runs with a loose truncation error, and the transient
       operating points end at 40 us (design notes, failure 28). The
       mismatch samples of the process corners run the search alone
       (``trim_search``), and the two configurations run at once (failure
       33): 1712 s, then 1554 s.
     - the CI run of design notes, section 10

4. Review of the drawn core, the model and the datasheet
========================================================

The landing that drew the core, built the model and wrote the datasheet was
reviewed by running ``.ci/run`` on a clean clone, by starting it as a new
user would and by running benches at crossings and loads. The findings and
their fixes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``make`` on a fresh clone stopped with "there is no file
       build/layout/pawref_core.pex.spice", because ``typical`` simulates
       the core's extraction and only ``make pex`` wrote it.
     - serious
     - ``typical`` depends on ``netlist`` and ``pex``.
     - ``make`` in a fresh clone with an empty HOME, which prints the
       trimmed output, the code and the noise (README)
   * - The model read its core terms back from the closed loop it is
       compared with (the residual of the running core and the running
       mirror ratio), so ``model_agreement`` could not fail, and the planted
       buffer fault moved both sides alike.
     - serious
     - Every term comes from a block run alone at the corner and over
       temperature (diode groups, the equal-VGS pair with forced currents,
       the mirror with its copies' drains held at the predicted levels, the
       R, kR and Rb strings, the trim tree, the buffer), and the model
       solves the loop itself (design notes, section 11). It agrees within
       0.019 to 0.024 mV at the four corners.
     - ``model_agreement`` at every corner in ``signoff run``, and the
       planted fault ``model_q3_density`` on its copy at typical,
       ``model_agreement_typical`` (section 5)
   * - The second stage is class A and sources only what MLOAD gives less
       the divider's 2 uA: 5 uA drawn from VREF moved it by -4.8 mV at
       typical and to 0.71 V at slow_cold, and the loop keeps 47.9 degrees
       only up to 47 pF.
     - serious
     - Class-AB second stage with a floating control that sources 1 mA and
       sinks 100 uA, a split Miller capacitor, and a supply-edge pull-up on
       the PMOS output's gate (design notes, section 12.4). Its supply
       rejection at 10 kHz fell to about 42.5 dB (failure 43).
     - own rows ``load_regulation``, ``load_range_pm_47p``,
       ``load_range_pm_100p`` and ``converter_error`` at every corner, and
       the planted fault
       ``buffer_output_pmos_fixed_bias`` (section 5)
   * - With every TRIM pin at VDD/2 through 10 kOhm, VREF was 3.12 V and
       the supply current 292 uA at typical, because the tree's stages are
       half on and the buffer's input floats.
     - serious
     - An input stage with hysteresis on each of TRIM[3:0] and CEXT drives
       true and complement lines rail to rail, and weak defaults select
       code 8 and a bare output when the pins are open (design notes,
       section 12.5). A pin swept between the rails still lets the output
       dip 0.04 to 0.2 mV below code 0's output, so ``trim_midlevel``
       stays in ``signoff/pending``.
     - own rows ``trim_open``, ``trim_midlevel`` and
       ``trim_midlevel_current`` at every corner, and the planted fault
       ``pins_trim3_no_pullup`` (section 5)
   * - At ss MOS with bcs passives, 3.6 V and 125 C, a crossing never run
       before, the supply rejection at 10 kHz was 44.4 dB, the lowest in
       range. CN was suspected, but the rejection at DC was already
       45.1 dB, because MN1 and MN2 sat 9 to 21 mV below their saturation
       voltage there.
     - serious
     - The cascodes MN1C and MN2C went from 1920u to 3840u, which gives the
       pair its headroom, and CN became two cmim units of 1.79 pF, sized on
       the extracted core. A capacitor that tracks the MOS was tried on
       paper and left out, because the best CN on the extracted core does
       not follow the MOS corner (design notes, section 6 and failures 36
       to 38). The core was redrawn (320.0 by 282.9 um).
     - ``psrr`` at every corner in ``signoff run``, and ``make crossings``
       at that crossing and the others (design notes, section 6). With the
       class-AB output stage that came after, the rejection at 10 kHz is
       about 42.5 dB at the corners, and the crossings were not rerun.
   * - The datasheet gave "at most 11.6 ppm/C" from the corners without
       mismatch, while the model's 10,000 samples gave a 95th percentile of
       22.6 ppm/C and a largest value of 43.4.
     - serious
     - ``tc`` on transistors over 30 fixed-seed samples at typical gives a
       mean of 10.5 ppm/C, a sigma of 3.2, a 95th percentile of 16.1 and a
       largest value of 19.7. The datasheet's largest coefficient now comes
       from the spread, beside the model's own (design notes, section 5).
     - ``make tc-mismatch`` (extracted core), named in the datasheet
   * - No bench showed a restart after a brown-out.
     - serious
     - The ``brownout`` bench dips the supply with 1 us edges to 1.0 V for
       20 us, where the core stops (about 0.5 uA of supply current), and
       measures the settling after the supply returns and the highest
       output.
     - own rows ``brownout_settle`` (50 us or less) and ``brownout_peak``
       (1.26 V or less) in ``signoff run``
   * - Sample 22 of 30 at fs MOS with typical passives, and samples 93,
       220 and 296 of 300 at typical, stopped in the transient operating
       point with 'timestep too small', so ``trim_search`` gave them no
       figures.
     - serious
     - Partly fixed. The power-up stopped at its first time point in a Q2
       unit. Steps of 0.07 us let every one of them finish, but stop
       ``tc`` at -40 C at fs MOS without mismatch, and 0.05 us, which
       passes there, stopped 4 of 60 slow_cold samples of CI (design
       notes, failure 34). The steps stay at 0.07 us, and the fs crossing
       is open.
     - ``make trim-records``: all 30 samples at sf MOS, 30 at fs MOS and
       300 at typical give figures, trimmed within 1.1979 to 1.2021 V;
       ``make crossings`` (fs open)
   * - The buffer clamp MCL conducted in normal operation, and the
       documents disagreed with the files (the operating point's power-up,
       the runs named in this review, the core's area).
     - minor
     - MCL carried 63 to 90 nA (``make notes``), so its bias is halved and
       it now carries about 13 nA (design notes, failure 35). The
       documents give the 40 us power-up, the extracted core and 320.0 by
       262.9 um (84,155 um2). The crossing runs are repeated on the
       netlist that CI simulates.
     - ``make notes`` (MCL current at four corners), ``power_up_peak`` in
       ``signoff run``, ``make crossings``
   * - With CEXT high and 0.47 uF on VREF the loop had 35 to 37 degrees and
       oscillated under load, because ``loop`` read an unsettled state.
     - serious
     - Decoupled mode withdrawn, CEXT held low (design notes, failure 56).
     - none

5. Planted faults
=================

Each planted fault is a patch that ``signoff run`` applies to a copy of the
project, and each must fail its check there.

The fault ``startup_gate_before_inverter`` gates the start-up pull-down from
``sense``, the inverter's input, instead of ``kick``, its output. It is a patch
applied by ``signoff run`` to a copy of the project and must fail the
``startup`` row, which it does in ``signoff run``. The ``ramp`` bench was run
once by hand on the same patched copy at slow_cold with the first circuit's
benches. No operating point reached the running state there, so
``settle_10us`` gave no value and failed too.

The fault ``core_q1_unit_on_q2`` draws the Q1 unit at the centre of the top
right tile of the Q1/Q2 array as a Q2 unit, so Q1 has 17 devices and Q2 145.
It is a patch to ``layout/pawref_core.tcl`` and must fail ``lvs`` of
``signoff/pawref_core.toml``, which it does ("XQ1_1 is npn13g2 emitters=18
in the schematic and emitters=17 in the layout"). A resistor unit left out
of R was also tried by hand on a copy and is caught by ``lvs`` too.

The fault ``buffer_tap_one_unit_low`` takes the buffer's feedback tap four
units below the output instead of three, so the gain is 23/19 instead of
23/20. It is a patch to ``xschem/pawref_buffer.sch`` and must fail
``vref_typical``: the trim reaches no code below 1.2276 V. The buffer gain is
a block term of the model, so the slip moves the model's figures with the
transistors'. The ``model`` bench run by hand on the patched copy at typical
(``signoff sim signoff/pawref.toml model --corner typical``), with the model
of section 3 before it was rebuilt from its blocks, gave
``model_vref_v`` 1.2276 V against 1.1990 V, ``model_code`` 0 against 8 and
``tc_p95_ppm`` 121.3 ppm/C against 21.7 ppm/C, with ``vref_error_mv``
0.028 mV, so the model still follows the transistors.

The fault ``model_q3_density`` is a slip in the model alone: VBE3 is taken
at the whole output current in one device, without the Q3 group's count of
9. It is a patch to ``model/equations.py`` and must fail
``model_agreement``, and in CI it fails that row's copy at typical,
``model_agreement_typical``, with the same figure and limit. The transistors do not move, so the model's output
parts from theirs by about 1.15 VT ln 9. One run of the ``model`` bench on
the patched copy at typical (``signoff sim signoff/pawref.toml model
--corner typical --samples 0 -j 1``, on the extracted core) gave
``vref_error_mv`` 90.6 mV against the limit of 2 mV, ``model_code`` 0
against 8 and ``tc_p95_ppm`` 127.4 ppm/C. The clean model gives 0.024 mV
at typical (design notes, section 11.2). The fault reruns the ``model``
bench at typical alone: in the CI run of the design notes (section 10) it
took 132 s and read 90.6 mV. Run at the four corners one after another, as
a fault of ``model_agreement`` itself, it took 30 minutes of CI's wall
time.

The fault ``buffer_output_pmos_fixed_bias`` labels the gate of the output
PMOS MPO ``vp1``, the gate of its replica, instead of ``xp``, which the
class-AB control drives. MPO then idles as a fixed mirror of about 5 uA, so
the no-load rows hold at typical and only a sourced load shows the slip. It
is a patch to ``xschem/pawref_buffer.sch`` and must fail ``load_regulation``
on the short ``load`` bench. At slow_cold the faulted output sits at 1.0 V
even without load; ``load`` then reports a regulation of at least the
output's distance from 1.200 V (1852 mV there), where it first refused to
measure and so gave no value.

The fault ``pins_trim3_no_pullup`` leaves out the default pull-up MU on
TRIM[3], so an open TRIM[3] selects code 0 instead of code 8, about 33 mV
low. It is a patch to ``xschem/pawref_pins.sch`` and must fail
``trim_open``.
