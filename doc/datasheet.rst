==========================================
Pawref 1.2 V low-noise bandgap reference
==========================================

1. Description
==============

Pawref is a trimmed 1.2 V bandgap reference on IHP SG13G2 for the data
converters and amplifiers of a mixed-signal ASIC. It runs from a single 3.0 to
3.6 V supply shared with a large digital section, uses sg13_hv MOS throughout
and drives a converter's reference input with 10 to 100 pF on VREF, sourcing
1 mA and sinking 100 uA. Its output
noise from 10 Hz to 100 kHz is 67.7 uVrms at typical and at most
74.9 uVrms over the corners. Its box temperature coefficient from -40 to
125 C after a one-point trim at 27 C is 10.9 ppm/C on average over mismatch
at typical and at most 20.4 ppm/C over 30 samples on transistors, while
the model puts 95% of its 1000 samples below 18.8 ppm/C (section 3.4). Open trim pins select code 8, and a trim pin
held between the rails leaves the output within 0.2 mV of the trim range.

The core is an equal-VGS three-diode bandgap. An NMOS pair with equal
gate-source voltages forces the difference of two diode-connected npn13G2
groups, Q1 (18 devices) and Q2 (144 devices), across a resistor R, so the
branch current is NF VT ln 8 / R. A cascoded PMOS mirror copies this current
into a tapped resistor string kR above a third diode group Q3 (9 devices).
Four static trim pins select one of 16 taps of kR through a switch tree that
carries no DC current, and a two-stage Miller buffer multiplies the selected
tap voltage by 23/20.

::

    VCORE = VBE3 + m k NF ln(8) VT    (flat near 1.0435 V, m k about 6.9)
    VREF  = 23/20 VCORE

The block diagram below shows the five leaf cells and the nets between them.

::

     VDD ──┬───────────────┬────────────────────────┬─────────────────────┐
           │               │                        │                     │
     ┌─────┴─────┐   ┌─────┴───────────────┐  ┌─────┴──────┐       ┌──────┴─────┐
     │ startup   │pg │ core                │  │ trim       │ vtrim │ buffer     │
     │ 1/4 copy  ├──►│ MN1 MN2 + cascodes  ├─►│ 16:1 tree  ├──────►│ 2-stage    ├──► VREF
     │ vs. sink, │◄──┤ PMOS mirror, Rb     │  │ 5 pF hold  │       │ class AB   │
     │ pulls pg  │   │ Q1 Q2 R, Q3 kR      │  └─────▲──────┘       │ gain 23/20 │
     └───────────┘   └──┬──────────┬───────┘        │ trim_sel     └──▲───▲─────┘
                        │ pg pc    └── tap[15:0] ───┘                 │   │ cext_sel
                        │                     ┌────────────┐          │   │
                        │                     │ pins       ├──────────┼───┘
                        │                     │ hysteresis,│◄── TRIM[3:0], CEXT
                        │                     │ defaults   │          │
                        │                     └─────▲──────┘          │
                        └─────────── pg ────────────┴─────────────────┘

The leaf cells are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - ``pawref_core``
     - MN1 and MN2 with NMOS cascodes, cascoded PMOS mirror with a
       self-biased wide-swing cascode (Rb), Q1, Q2, R, Q3 and the 16-tap kR
       string, drawn in Magic
   * - ``pawref_startup``
     - PMOS copy of a quarter of a core unit against an always-on sink, an
       inverter and an NMOS that pulls ``pg`` down until the core runs
   * - ``pawref_pins``
     - one input stage with hysteresis for each of TRIM[3:0] and CEXT,
       driving a true and a complement line rail to rail, and weak defaults
       copied from the core current
   * - ``pawref_trim``
     - binary tree of NMOS pass devices, and a 5 pF capacitor that holds
       its output while a stage changes over
   * - ``pawref_buffer``
     - PMOS input pair, NMOS mirror load, class-AB second stage (NMOS and
       PMOS outputs with a floating control), split Miller capacitor with
       nulling resistors that CEXT switches out, power-up clamp and
       supply-edge pull-up, and a divider of 20 and 3 matched rppd units

2. Pins
=======

The pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - substrate ground
   * - VREF
     - output
     - 1.200 V after trim, 10 to 100 pF
   * - TRIM[3:0]
     - input
     - static trim code, binary, TRIM[3] is the most significant bit; open
       pins select code 8
   * - CEXT
     - input
     - hold low or leave open. CEXT high switches out the buffer's
       compensation, and the output is then not stable with an external
       capacitor

The TRIM and CEXT pins take VDD-domain levels from a static digital domain
on the same 3.0 to 3.6 V supply. Each pin drives an input stage with
hysteresis, which drives its tree stage (or the buffer's compensation
switches) with a true and a complement line rail to rail, so no level
between the rails leaves a stage half on. A weak default pulls TRIM[3] high
and TRIM[2:0] and CEXT low, so open pins select code 8 and the buffer's
compensation.
The inputs are characterised below (``make notes``, the ``pins`` bench with
the bias from an ideal core unit, schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Rising threshold
     - 1.51 V
     - 1.55 V
     - 1.62 V
   * - Falling threshold
     - 0.92 V
     - 1.10 V
     - 1.25 V
   * - Hysteresis
     - 0.37 V
     - 0.45 V
     - 0.59 V
   * - Default current, pin driven against it
     - 0.145 uA
     - 0.171 uA
     - 0.180 uA
   * - Supply current step while a pin passes its threshold
     - 2.0 uA
     - 2.4 uA
     - 3.8 uA
   * - Input current, pin at its default level
     -
     - under 1 nA
     -

With every trim pin driven against its default the four draw 0.63 to
0.68 uA together. The testbenches drive each pin from a full-swing source
through 10 kOhm with 1 pF to VSS, and ``trim_open`` leaves all five open
with 1 pF each.

Code 0 (TRIM[3:0] = 0000) gives the lowest output and code 15 (1111) the
highest. The output at both ends is listed below at 27 C and 3.3 V for the
process of each corner, from the 16-code sweep of the ``trim`` runs of
``make plots`` (extracted).

.. list-table::
   :header-rows: 1

   * - Code
     - slow_cold process
     - typical
     - fast_hot process
   * - 0 (0000)
     - 1.1728 V
     - 1.1662 V
     - 1.1621 V
   * - 15 (1111)
     - 1.2343 V
     - 1.2276 V
     - 1.2235 V

3. Electrical characteristics
=============================

3.1 Conditions
--------------

The characteristics hold over the operating conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Load capacitance on VREF, CEXT low or open
     -
     - 10 pF
     - 100 pF
   * - Load current from VREF (positive when sourced)
     - -100 uA
     - 0
     - 1 mA

The figures of section 3.3 are taken with 10 pF on VREF, no load current and
CEXT low, unless their conditions say otherwise. Every figure is taken at one
of the corners below. The corner fast_cold is
the project's own, because the start-up circuit draws the most there.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - Temperature
     - VDD
   * - typical
     - tt
     - typical
     - 27 C
     - 3.3 V
   * - slow_cold
     - ss
     - wcs
     - -40 C
     - 3.0 V
   * - fast_hot
     - ff
     - bcs
     - 125 C
     - 3.6 V
   * - fast_cold
     - ff
     - wcs
     - -40 C
     - 3.6 V

3.2 Runs
--------

Each figure names the run that gave it, from the table below. Figures marked
extracted simulate Magic's extraction of the drawn core with the start-up,
trim tree and buffer as schematic netlists with estimated wire loads, which
is how every bench of the whole reference runs. Figures marked schematic
simulate all five cells as schematics. Only the figures of section 3.4 come
from the model.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Run
     - Command
     - Netlists
   * - CI
     - ``signoff run signoff/pawref.toml`` in the CI run recorded in the
       design notes (section 10), every bench at the four corners, with 30
       fixed-seed mismatch samples where a row asks for them
     - extracted
   * - core CI
     - ``signoff run signoff/pawref_core.toml`` in the same CI run, the
       ``core`` bench at typical, slow_cold and fast_hot
     - extracted core, loading blocks as schematics
   * - plots
     - ``make plots``, ``signoff sim signoff/pawref.toml BENCH --samples 0``
       at typical, slow_cold and fast_hot (section 4)
     - extracted
   * - notes
     - ``make notes``, the ``blocks`` bench at typical, slow_cold and
       fast_hot
     - schematic
   * - loads
     - ``make loads``, the ``loop_load`` bench of ``benches/notes.toml``
       with 22, 47 and 100 pF at typical and fast_hot (section 8.1)
     - extracted

The plots, notes and loads runs were made on the earlier circuit, with
the class-A buffer and without the pin stages, and
have not been repeated. Their figures are marked where they appear. The
pin table of section 2 comes from ``make notes`` on the present pin cell.

3.3 Characteristics
-------------------

The characteristics are listed in the table below. Typ is the typical corner.
Min and max are taken over the four corners, or over the 30 mismatch samples
where the conditions name them. The limit is the specification's, or the
project's own where marked.

.. list-table::
   :header-rows: 1
   :widths: 22 24 9 9 9 13 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Run (bench)
   * - Output voltage after trim
     - 27 C, 3.3 V, code nearest 1.200 V
     -
     - 1.1997 V
     -
     - 1.196 to 1.204 V
     - CI (``trim``)
   * - Output voltage after trim
     - as above, 30 samples at typical
     - 1.1981 V
     -
     - 1.2020 V
     - 1.196 to 1.204 V
     - CI (``trim``)
   * - Output voltage after trim
     - as above, 30 samples at the slow_cold and fast_hot processes
     - 1.1979 V
     -
     - 1.2019 V
     - 1.196 to 1.204 V (own)
     - CI (``trim_search``)
   * - Output voltage after trim
     - as above, process of each corner
     - 1.1980 V
     - 1.1997 V
     - 1.1998 V
     - 1.196 to 1.204 V (own)
     - CI (``trim``)
   * - Output voltage at the corner
     - code chosen at 27 C and 3.3 V, after both power-up ramps, the worse
     - 1.1965 V
     - 1.1997 V
     - 1.1997 V
     - 1.184 to 1.216 V
     - CI (``ramp``)
   * - Output voltage over temperature
     - -40 to 125 C, code chosen at 27 C and 3.3 V
     - 1.1955 V
     -
     - 1.2002 V
     -
     - CI (``tc``)
   * - Temperature coefficient
     - box method, -40 to 125 C
     - 7.2 ppm/C
     - 7.3 ppm/C
     - 10.0 ppm/C
     - 60 ppm/C max
     - CI (``tc``)
   * - Temperature coefficient over mismatch
     - box method, -40 to 125 C, 30 samples at typical, each at its code
       chosen at 27 C and 3.3 V (mean and largest; 95th percentile
       18.1 ppm/C)
     -
     - 10.9 ppm/C
     - 20.4 ppm/C
     -
     - ``make tc-mismatch``, extracted
   * - Temperature coefficient over mismatch
     - as above, 1000 model samples at typical (mean and largest; 95th
       percentile 18.8 ppm/C)
     -
     - 11.0 ppm/C
     - 28.3 ppm/C
     - 80 ppm/C stretch on the 95th percentile
     - CI (``model``), model
   * - Temperature coefficient of the core tap
     - box method, -40 to 125 C, three corners
     - 7.5 ppm/C
     - 7.5 ppm/C
     - 10.7 ppm/C
     - 60 ppm/C max
     - core CI (``core``)
   * - Untrimmed output, mean
     - code 8, 27 C, 3.3 V, 30 samples at typical, slow_cold and fast_hot
     - 1.1949 V
     - 1.1989 V
     - 1.2054 V
     -
     - CI (``trim``, ``trim_search``)
   * - Untrimmed output, sigma
     - as above
     - 5.71 mV
     - 5.73 mV
     - 5.73 mV
     -
     - CI (``trim``, ``trim_search``)
   * - Trim step
     - largest change between adjacent codes, at the corner
     - 3.14 mV
     - 4.09 mV
     - 5.53 mV
     - 6 mV max
     - CI (``trim``)
   * - Trim range
     - code giving 1.200 V, mean ± 3 sigma, 30 samples at typical
     - 4.10
     -
     - 12.46
     - 0 to 15
     - CI (``trim``)
   * - Trim range
     - as above, 30 samples at slow_cold and fast_hot
     - 2.58
     -
     - 13.47
     - 0 to 15 (own)
     - CI (``trim_search``)
   * - Chosen code
     - 27 C, 3.3 V, no mismatch
     - 6
     - 8
     - 9
     -
     - CI (``trim``)
   * - Output noise
     - 10 Hz to 100 kHz, 10 pF
     - 60.0 uVrms
     - 67.7 uVrms
     - 74.9 uVrms
     - 100 uVrms max, 60 uVrms stretch (missed)
     - CI (``noise``)
   * - Output noise density
     - 1 kHz
     - 311 nV/rtHz
     - 363 nV/rtHz
     - 418 nV/rtHz
     -
     - CI (``noise``)
   * - Output noise, low frequency
     - 0.1 to 10 Hz, 10 pF
     - 24.6 uVrms
     - 30.2 uVrms
     - 36.7 uVrms
     -
     - CI (``noise``)
   * - Output noise, low frequency, peak-to-peak
     - 0.1 to 10 Hz, estimated as 6.6 times the rms from .noise
     - 162 uV
     - 199 uV
     - 242 uV
     -
     - CI (``noise``)
   * - Supply rejection
     - 10 kHz, 10 pF
     - 42.3 dB
     - 42.5 dB
     - 45.0 dB
     - 40 dB min
     - CI (``psrr``)
   * - Supply rejection
     - 1 Hz
     - 55.5 dB
     - 56.3 dB
     - 58.1 dB
     -
     - CI (``psrr``)
   * - Supply current
     - 27 C, 3.3 V
     -
     - 43.2 uA
     -
     - 90 uA max
     - CI (``supply``)
   * - Supply current
     - sum of the blocks, typical, slow_cold and fast_hot
     - 31.0 uA
     - 43.9 uA
     - 64.4 uA
     -
     - notes (``blocks``), schematic, earlier circuit
   * - Core supply current after power-up
     - 10 us and 1 ms ramps, the smaller
     - 17.2 uA
     - 24.3 uA
     - 35.8 uA
     - 12 uA min
     - CI (``startup``)
   * - Start-up circuit current after release
     - 10 us and 1 ms ramps, the larger
     - 0.208 uA
     - 0.222 uA
     - 0.395 uA
     - 0.5 uA max
     - CI (``startup``)
   * - Settling time
     - to 1% after a 10 us supply ramp ends
     - 18.2 us
     - 23.1 us
     - 29.1 us
     - 50 us max
     - CI (``ramp``)
   * - Settling time
     - to 1% after a 1 ms supply ramp ends
     - 0.0 us
     - 0.0 us
     - 0.0 us
     - 50 us max
     - CI (``ramp``)
   * - Power-up peak
     - highest output on the 10 us and 1 ms ramps
     - 1.1968 V
     - 1.2001 V
     - 1.2001 V
     - 1.26 V max (own)
     - CI (``ramp``)
   * - Brown-out settling
     - to 1% after a 20 us dip to 1.0 V with 1 us edges
     - 4.6 us
     - 8.9 us
     - 15.9 us
     - 50 us max (own)
     - CI (``brownout``)
   * - Brown-out peak
     - highest output in and after that dip
     - 1.1949 V
     - 1.2000 V
     - 1.2039 V
     - 1.26 V max (own)
     - CI (``brownout``)
   * - Buffer phase margin
     - 10 pF
     - 96.0 deg
     - 100.8 deg
     - 105.2 deg
     - 50 deg min
     - CI (``loop``)
   * - Buffer unity-gain frequency
     - 10 pF
     - 555 kHz
     - 640 kHz
     - 693 kHz
     -
     - CI (``loop``)
   * - Buffer gain margin
     - 10 pF
     - 67.1 dB
     - 69.0 dB
     - 72.0 dB
     -
     - CI (``loop``)
   * - Buffer phase margin
     - 47 pF, CEXT low
     - 65.3 deg
     - 70.3 deg
     - 76.0 deg
     - 45 deg min (own)
     - CI (``loop``)
   * - Buffer phase margin
     - 100 pF, CEXT low
     - 48.2 deg
     - 52.6 deg
     - 58.0 deg
     - 45 deg min (own)
     - CI (``loop``)
   * - Load regulation
     - no load to 1 mA sourced and to 100 uA sunk, code 8, the larger move
     - 0.23 mV
     - 0.29 mV
     - 0.76 mV
     - 1 mV max (own)
     - CI (``load``)
   * - Converter error
     - mean error at the end of the connect phase, 10 pF input at
       125 kS/s, 10 pF on VREF
     - 0.007 mV
     - 0.030 mV
     - 0.095 mV
     - 0.3 mV max (own)
     - CI (``converter``)
   * - Output with the pins open
     - TRIM[3:0] and CEXT open with 1 pF each, against code 8 driven
     - 0.000 mV
     - 0.058 mV
     - 0.066 mV
     - 0.1 mV max (own)
     - CI (``trim_open``)
   * - Output with a trim pin between the rails
     - least distance inside the outputs of codes 0 and 15, each trim pin
       swept from VSS to VDD and back in 12 us
     - -0.199 mV
     - -0.085 mV
     - -0.036 mV
     - 0 mV min (own, missed)
     - CI (``trim_midlevel``)
   * - Supply current step with a trim pin between the rails
     - as above, largest change from the static current
     - 2.05 uA
     - 2.63 uA
     - 3.26 uA
     - 5 uA max (own)
     - CI (``trim_midlevel``)
   * - Core loop phase margin
     - broken between ``ng`` and ``ngate``
     - 95.7 deg
     - 100.1 deg
     - 100.8 deg
     - 45 deg min (own)
     - CI (``core_loop``)
   * - Core loop unity-gain frequency
     - as above
     - 605 kHz
     - 748 kHz
     - 899 kHz
     -
     - CI (``core_loop``)
   * - Core loop return ratio
     - as above, at DC
     - 1552
     - 1987
     - 2671
     -
     - CI (``core_loop``)

The figures at each corner are in the README's results table. The 60 uVrms
stretch row for noise is missed at typical, and its attempt is recorded in
the design attempts.

3.4 Model
---------

The Python model in ``model/`` (numpy and scipy) is built from blocks
simulated alone at each corner and over temperature: the diode groups, the
equal-VGS pair with its cascodes at forced currents, the PMOS mirror with its
copies' drains held at the levels that the model predicts, the R, kR and Rb
strings, the trim tree and the buffer. It solves the core loop itself, so no
voltage or current of the running circuit enters it. It predicts VREF against
temperature and trim code, sums the output noise, and runs the one-point trim
at 27 C over many mismatch samples, which gives the spread of the
temperature coefficient. Its VREF against temperature is compared with the
transistors at every corner.

The table below gives the model's figures beside the transistors' at each
corner, from the ``model`` bench in the CI run (model, and extracted core for
the transistor figures) and, for the transistors' noise and sigma, from the
``noise``, ``trim`` and ``trim_search`` benches of the same run. The error is
the largest difference in VREF from -40 to 125 C at the code that the
transistors chose at 27 C and 3.3 V. The coefficients over mismatch are
taken over 1000 model samples with a fixed seed, each trimmed at 27 C. The
sigma is the untrimmed spread at code 8.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - VREF error, model against transistors (limit 2 mV)
     - 0.021 mV
     - 0.021 mV
     - 0.023 mV
     - 0.027 mV
   * - trimmed coefficient, mean and sigma over the model's samples
     - 11.0, 3.9 ppm/C
     - 11.1, 3.5 ppm/C
     - 10.6, 4.1 ppm/C
     - 10.7, 3.8 ppm/C
   * - trimmed coefficient, 95th percentile (stretch limit 80 ppm/C)
     - 18.8 ppm/C
     - 17.7 ppm/C
     - 19.5 ppm/C
     - 18.3 ppm/C
   * - trimmed coefficient, largest of the model's samples
     - 28.3 ppm/C
     - 30.5 ppm/C
     - 29.5 ppm/C
     - 31.9 ppm/C
   * - box coefficient at the chosen code, model and transistors
     - 7.26, 7.29 ppm/C
     - 10.27, 9.97 ppm/C
     - 7.23, 7.25 ppm/C
     - 8.88, 8.84 ppm/C
   * - output noise, 10 Hz to 100 kHz, model and transistors
     - 66.5, 67.7 uVrms
     - 60.1, 60.0 uVrms
     - 75.0, 74.9 uVrms
     - 60.1, 61.3 uVrms
   * - untrimmed sigma, model and transistors
     - 6.30, 5.73 mV
     - 6.29, 5.73 mV
     - 6.29, 5.61 mV
     - 6.31 mV, -
   * - chosen code, model and transistors
     - 8, 8
     - 6, 6
     - 9, 9
     - 6, 6

On transistors, the 30 samples of ``make tc-mismatch`` at typical give a
mean of 10.9 ppm/C, a sigma of 3.7 ppm/C, a 95th percentile of 18.1 ppm/C
and a largest value of 20.4 ppm/C, beside the model's 11.0, 3.9, 18.8 and
28.3 ppm/C. Over 10,000 model samples (``make model-trim``) the 95th
percentile at typical is 19.3 ppm/C and the largest value 39.3 ppm/C. The
model's noise reads within 2.3% of the transistors' at every corner, and
its untrimmed sigma about 10% high (6.30 against 5.73 mV at typical), whose cause was not found, so the transistor
figures are the ones judged. No transistor sigma is run at fast_cold. The
model's output agrees with the transistors' within 0.021 to 0.027 mV over
temperature at the four corners (``signoff sim signoff/pawref.toml model``,
extracted core, each temperature from its own power-up).

4. Typical performance curves
=============================

The curves below are generated by ``make plots`` (``doc/plots/curves.py``),
which runs each bench with ``signoff sim signoff/pawref.toml BENCH --corner
CORNER --samples 0`` on the extracted core and draws the data files that the
deck writes. Every curve is at the code chosen at 27 C and 3.3 V for the
corner's process, with 10 pF on VREF. The run took 1058 s of wall time on
8 cores shared with other simulations, two benches at a time.

The curves were drawn before the class-AB output stage, the pin input
stages and the search from the taps, and have not been drawn again since.
They show the earlier class-A buffer: the loop gain curve (section 4, loop)
and the supply rejection curve differ from the present circuit, whose
figures are those of section 3.3. The output against temperature and code
and the noise density moved by less than the figures' last digit to 1.5
uVrms (noise at typical, 66.8 against 67.7 uVrms).

The output against temperature is shown below (``tc``). The legend gives
the box temperature coefficient of each corner.

.. image:: plots/vref_temperature.png

The output against the trim code at 27 C and 3.3 V, and the step between
adjacent codes at each corner's own temperature and supply, are shown below
(``trim``).

.. image:: plots/vref_trim.png

The output noise density is shown below (``noise``). At typical it falls
from 3786 nV/rtHz at 10 Hz to 356 nV/rtHz at 1 kHz and 184 nV/rtHz at
100 kHz. Below 10 Hz the core's flicker noise rises further: ``noise``
integrates a second .noise run from 0.1 to 10 Hz to 30.2 uVrms at typical
(24.6 to 36.7 uVrms over the corners; CI run of the design notes, section
10, extracted core). Its peak-to-peak figure is an
estimate, 6.6 times the rms, and not a time-domain measurement.

.. image:: plots/noise_density.png

The supply rejection against frequency is shown below (``psrr``).

.. image:: plots/psrr.png

The buffer's loop gain with 10 pF is shown below (``loop``), from a voltage
and a current injection at the break between the divider tap and the
inverting input.

.. image:: plots/loop_gain.png

The output during the 10 us and the 1 ms supply ramps is shown below
(``ramp``). Both ramps start from a discharged circuit.

.. image:: plots/power_up.png

5. Drawn core
=============

The core cell ``pawref_core`` is drawn by a Magic Tcl script
(``layout/pawref_core.tcl``, ``make layout``). It measures 320.0 by 282.9 um,
90,556 um2 by signoff's LVS, and passes the kit's DRC and LVS in ``signoff
run signoff/pawref_core.toml``. The picture below is made by ``make
layout-plot``.

.. image:: pawref_core_layout.png

The matching style of each block is listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Matching
   * - NMOS pair and cascodes
     - MN1 and MN2 in quarters of 6 fingers, MN1C and MN2C in quarters of
       48, each pair in two rows ABBA over BAAB, so both devices share one
       centroid in x and in y, with a guard ring round every quarter
   * - PMOS mirror and cascodes
     - the mirror as one 14-finger row A B C C B A with a dummy at each end,
       each cascode in its own n-well tied to its source
   * - R, kR and Rb
     - 231 rppd units of 4 by 6.5 um in 12 rows of 22 with a dummy at each
       row end, the R row in the middle of the kR rows
   * - Q1 and Q2
     - 6 by 3 tiles of 3 by 3 devices, Q1 at the centre of each tile, in a
       ring of dummies, so Q1 and Q2 share the array's centre
   * - Q3
     - 3 by 3 devices in their own ring of dummies beside the Q1 and Q2 array

The start-up, trim tree and buffer are not drawn yet. Their figures come from
their schematic netlists with estimated wire loads.

6. Schematics
=============

The schematics of the five leaf cells are drawn in xschem (``xschem/``). The
core is shown below.

.. image:: schematics/pawref_core.png

The start-up circuit is shown below.

.. image:: schematics/pawref_startup.png

The trim tree is shown below.

.. image:: schematics/pawref_trim.png

The buffer is shown below.

.. image:: schematics/pawref_buffer.png

7. Changes from the published circuit
=====================================

The circuit follows the three-diode bandgap reference of the CMOS Integrated
Circuit Design course (section 2.1). The changes and their reasons are listed
in the table below. The first two also depart from the specification's
description of the technique, which states a unity-gain buffer and m k near 8.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - buffer gain of 23/20 from matched rppd units, with VCORE near 1.044 V
     - The npn13G2's SiGe base puts the flat point of VBE plus PTAT near
       1.044 V, so a unity-gain buffer cannot be flat at 1.200 V.
   * - m k about 6.9 instead of near 8
     - It is the flat point for the SiGe base with nine Q3 devices.
   * - Q1, Q2 and Q3 as 18, 144 and 9 separate devices
     - The kit gives each HBT instance its own 10% IS sigma, so the spread of
       the Q1/Q2 difference falls with the number of instances.
   * - NMOS cascodes on the equal-VGS pair
     - MN2's drain would otherwise follow VDD and limit the supply
       rejection.
   * - cascoded PMOS mirrors with a self-biased wide-swing cascode
     - supply rejection without a second bias branch, within 3.0 V
   * - kR as a tapped string selected by a switch tree
     - trim with no switch in the current path
   * - clamp on the gate of the buffer's second stage
     - The output overshot to 1.56 V at power-up while that stage was cut
       off.
   * - start-up copy of a quarter of the core current against an always-on
       sink
     - The kit's 10 um limit on hv MOS length rules out a 1/32 copy against
       a weak sink, and a sink gated from its own output never restarts a
       core that stops later.
   * - buffer ports ``inn`` and ``fb``, core ports ``ng`` and ``ngate``, tied
       at the top level
     - The ``loop`` and ``core_loop`` benches break the buffer loop and the
       self-biased core loop there.

8. Application notes
====================

8.1 Load
--------

The output stage is class AB: an NMOS output driven by the first stage and a
PMOS output driven through a floating control, so VREF sources 1 mA and sinks
100 uA while the buffer idles at about 18.7 uA (design notes, section 12.4).
Both moves stay within 0.76 mV of the unloaded output at every corner (CI,
``load``). Every figure of section 3 is taken with 10 pF on VREF and no
current drawn. The table below gives the phase margin with larger loads,
CEXT low or open, from the ``loop`` bench, which adds each load to the
10 pF run through the output's response (design notes, section 12.1).

.. list-table::
   :header-rows: 1

   * - Load on VREF
     - Phase margin, least over the corners
     - Limit
   * - 10 pF
     - 96.0 deg
     - 50 deg
   * - 47 pF
     - 65.3 deg
     - 45 deg (own)
   * - 100 pF
     - 48.2 deg
     - 45 deg (own)

The load covers the routing and the converter's reference input. VREF takes
at most 100 pF, and CEXT must be held low or left open, because with CEXT
high and an external capacitor of 0.47 to 2.2 uF the buffer loop is below
45 degrees and oscillates while VREF sources load current (design notes,
failure 56, loop and transient runs on a settled state that are not kept).

8.2 Supply and decoupling
-------------------------

The supply rejection at 10 kHz is 42.3 to 45.0 dB over the corners (CI,
``psrr``), against 51.1 to 57.3 dB with the earlier class-A output stage,
because the Miller capacitor on the PMOS output's gate couples supply ripple
into the output (design notes, failure 43). VDD should be decoupled on die
next to the reference, with the capacitor returned to the reference's own
VSS.

8.3 Power-up
------------

VREF settles within 1% of its final value 18.2 to 29.1 us after a 10 us
supply ramp ends, and before a 1 ms ramp ends, at every corner, with 10 pF
on VREF (section 3.3). The highest output on either ramp is 1.2001 V, because
a pull-up on the PMOS output's gate keeps that device off while the supply
rises faster than about 0.1 V/us, and a clamp on the NMOS output's gate
keeps that stage from being cut off while the bias arrives. A converter that
takes VREF as its reference must wait for the settling time after its supply
is up.

A dip of the supply to 1.0 V for 20 us starves the core, and the output falls
to 0.02 to 0.31 V (``brownout``). When the supply returns, the start-up
circuit restarts the core by itself, and VREF is back within 1% of its value
before the dip 4.6 to 15.9 us after the supply's rising edge ends, without
rising above 1.2039 V.

8.4 Trimming
------------

The code is chosen once, at test, at 27 C and a supply of 3.3 V:

1. Set each of the 16 codes in turn and measure VREF. The testbenches hold
   each code for 5 us with 10 pF on VREF, after which the output lies within
   1 uV of its DC value. A tester that loads VREF more heavily must wait
   longer.
2. Pick the code whose output is nearest 1.200 V, the lower code on a tie.
3. Store that code in the static digital domain that drives TRIM[3:0].

Over 30 fixed-seed mismatch samples this leaves the output within 1.1980 to
1.2021 V at the typical, slow_cold and fast_hot processes (CI, ``trim`` at
typical and ``trim_search`` at slow_cold and fast_hot).
The code must be applied before or with the supply, as a static domain on the
same VDD does, because the start-up and the settling figures of section 3
hold with the code present from the start of the ramp.

8.5 Converter reference input
-----------------------------

A converter's reference input draws a charge packet at each conversion. The
``converter`` bench connects a 10 pF input to VREF through a transmission
gate for 4 us and empties it to VSS for 4 us at 125 kS/s, with 2 ns edges.
The switches belong to the converter and sit at its input, next to its
sampling capacitor. With 10 pF on VREF, the mean error of VREF at the end of
the connect phase against the unloaded output is 0.007 to 0.095 mV over the
corners against the project's 0.3 mV (CI, ``converter``), which is a gain
error of the converter.
