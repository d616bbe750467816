Timing record
=============

The timing bench (``benches/timing.sp``) runs 32 clocks of the whole modulator in each mode at the typical corner, after a 5 us supply ramp, and prints the CPU seconds and the time points per clock.
``make timing`` runs it through the sign-off tool.
Every run below used ngspice 45 on one thread, with ``method=gear chgtol=1e-15 rshunt=1e11 vntol=1e-5 abstol=1e-12 reltol=1e-3`` and a step limit of a fortieth of the period in fast-scan mode and a 160th in slow-scan mode.

Cost of a clock
---------------

.. list-table::
   :header-rows: 1

   * - design
     - time points per clock, fast / slow
     - CPU seconds per clock, fast / slow
     - run
   * - first clock generator, schematic OTA
     - 513 / 508
     - 3.57 / 3.88
     - timing bench, tt, slow-scan step limit of a fortieth of the period
   * - present clock generator, schematic OTA
     - 410 / 407
     - 2.82 / 2.68
     - same
   * - present clock generator, extracted OTA with one device per finger
     - not recorded
     - about 4.4 (fast)
     - dc_fast at tt, 451 clocks in 33 CPU minutes
   * - present clock generator, extracted OTA with its fingers merged
     - 409 / 522
     - 2.71 / 2.87
     - timing bench, tt, slow-scan step limit of a 160th of the period

Most of a clock's time points still fall in the tens of nanoseconds after each clock edge, where the phases, the switches, the comparator and the integrators' kick follow one another.
The clock generator now costs about 0.4 s per clock above ideal phase sources (2.32 s per fast-scan clock in a diagnostic run), so the remaining cost is set by the number of transistors.
Magic extracts one device per finger, which raised the OTA from 30 to 104 transistors and each modulator run by about 60%.
The simulated OTA is therefore Magic's extraction with its parallel fingers merged back into one device each (``scripts/fingers.tcl``), which keeps every extracted capacitance.

Clocks in a sign-off run
------------------------

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - clocks per run
   * - dc_fast
     - 3 corners and 4 mismatch samples
     - 451
   * - dc_slow
     - 3 corners and 4 mismatch samples
     - 451, and 32 at fast-scan bias
   * - toggle
     - 3 corners
     - 771
   * - startup
     - 3 corners
     - 4 cases of 66 clocks in each mode, about 540
   * - loop, timing, ic_op
     - 1 each
     - 48 to 64
   * - clkgen
     - 3 corners
     - 20, clock generator alone
   * - ota1, ota2, noise
     - 3 corners, and ota1 again for the planted fault
     - 32-clock settling transients of one integrator network per held phase

The whole-modulator benches add up to about 10,600 clocks, or about 30,000 CPU seconds at 2.8 s per clock.
That is about 63 minutes on 8 cores and over four hours on 2 cores, where CI's 120-minute limit would stop it.
The dc benches judge every window from 16 clocks after each input step, since in the dc_fast run at tt with the first clock generator the windows that begin right at the step already lay within the pattern error (0.049% FS) of the later ones, which cut them from 547 to 451 clocks.
The whole CI (``.ci/run`` in a fresh clone with an empty HOME, 8 cores) took 92 minutes of wall time, of which the modulator sign-off took 90 minutes (its spec check 5372 s).
Two or three debugging runs of ngspice shared the machine during its first hour, so the figure is a little high.
The toggle bench is the longest single run (771 clocks), and the 14 dc runs carry most of the CPU time, so those two benches hold CI far above the 30-minute aim of the specification. On a 2-core machine the same CI would exceed the 120-minute limit.
