======================
Pawref design attempts
======================

Each attempt at a row that is still missed is recorded here with what was
tried, the best figure and the run that gave it. A row stays in
``signoff/pending`` until it is met, and only a binding row with three
recorded attempts and an analysis that shows it out of reach may stand at a
release.

1. Noise stretch row (60 uVrms at typical)
==========================================

The stretch row gates nothing. The core PMOS mirror carries the largest share
of the output noise (29% from MP2 alone, ``make notes``, shares bench at
typical on the schematic), and its thermal noise leads, so the attempt lowers
the mirror's transconductance.

.. list-table::
   :header-rows: 1
   :widths: 10 45 15 30

   * - Attempt
     - Change
     - Noise at typical
     - Outcome
   * - 1
     - MP1 to MP3 each as two 10 um devices in series (L of 20 um), at
       16 um and at 32 um width, on a copy of the schematic
     - 57.2 uVrms (16 um), 58.7 uVrms (32 um), against 66.2 uVrms
     - not adopted: the source-gate voltage of the mirror rose by about
       0.3 V, so the buffer's tail and load and the start-up copy, which take
       their bias from ``pg``, ran far above their currents (the whole
       reference drew 67.6 uA at slow_cold against 30.3 uA) and would need
       the same stacking

The runs were ``signoff sim signoff/pawref.toml noise --corner typical
--samples 0`` on two copies of the project with the changed core generator,
before the core's sizes were frozen. The row stays missed at 66.3 uVrms
(schematic) and is printed by every run.

2. Trim pin between the rails (own row ``trim_midlevel``)
=========================================================

The row asks that VREF stay between the outputs of codes 0 and 15 at every
instant while each trim pin in turn is swept slowly from VSS to VDD and back.
A pin without an input stage drove the output to 3.12 V at typical, so the
input stages do their work, and the figure that misses is a dip of a fraction
of a millivolt below code 0's output for about 1 us after TRIM[3] passes its
threshold and the code steps from 8 to 0 (33 mV at the output). The supply
current row beside it (``trim_midlevel_current``, 5 uA) is met.

.. list-table::
   :header-rows: 1
   :widths: 10 45 20 25

   * - Attempt
     - Change
     - Least margin
     - Outcome
   * - 1
     - Schmitt triggers of stacked 10 um devices with about 1 V of
       hysteresis, two series-device inverters for the true and complement
       lines, class-A buffer
     - -0.12 mV (slow_cold) to -0.78 mV (fast_hot)
     - missed; the cell also made ``trim_search`` 2.6 times slower
   * - 2
     - single long devices, current-limited feedback and inverter rails
       biased from ``pg`` (0.37 to 0.59 V of hysteresis), class-A buffer
     - -0.21 mV (slow_cold) to -0.98 mV (fast_hot); fast_cold stopped with
       'timestep too small'
     - missed
   * - 3
     - as 2, with a 5 pF MIM holding ``vtrim`` against the charge of the
       switches' gates, and the class-AB buffer
     - -0.036 mV (fast_cold), -0.086 mV (typical), -0.199 mV (fast_hot)
     - missed, adopted; fast_cold now finishes

The runs were ``signoff sim signoff/pawref.toml trim_midlevel --corner
CORNER`` on the schematic cells with the extracted core. In attempt 3 the
output approaches code 0's level from above and passes it by up to 0.12 mV
at fast_hot about 0.5 us after the step before it settles, so what is left is
the buffer's step response to a 33 mV code step rather than a tree stage left
half on. A slower changeover of the last tree stage, or more capacitance on
``vtrim`` in the filter that the next step places there, are the next
attempts.
