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
