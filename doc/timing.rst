Timing record
=============

The timing bench (``benches/timing.sp``) runs 32 clocks of the whole modulator in each mode at the typical corner, after 5 us at full supply, and prints the CPU seconds and the time points per clock.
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
Time of each bench in the sign-off run
--------------------------------------

The table gives the wall seconds of each ngspice run in the whole sign-off run of commit 11c266a (``.ci/run`` in a fresh clone with an empty HOME, 8 cores), read from the times of each run's command and log files.
Eight or more runs shared the 8 cores throughout, and for most of the run one to three simulations of the start-up study and the goals check ran beside them, so a run's wall seconds are close to, and somewhat above, its CPU seconds.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds per run
     - seconds per clock
   * - dc_fast
     - 7
     - 1444 to 1494
     - 3.2 to 3.3
   * - dc_slow
     - 7
     - 1762 to 1860
     - 3.7 to 3.9, fast-bias run included
   * - toggle
     - 3
     - 2240 to 2327
     - 2.9 to 3.0
   * - startup
     - 3
     - 1702 to 1863
     - 3.2 to 3.5
   * - ota1
     - 3
     - 160 to 185
     - settling transients and AC of both phases and modes
   * - ota2
     - 3
     - 81 to 92
     - same
   * - noise
     - 3
     - 46 to 58
     - settling transients and noise of both modes

The runs add up to about 36,000 seconds.
The whole CI took 96 minutes of wall time, of which the modulator's spec check took 5587 s, against 92 minutes in the sign-off run of the previous landing (with a few debugging runs beside it) and 76 minutes in CI itself.
The test command now also runs ``make goals`` (the loop bench at tt and the clock generator at three corners), about 5 minutes before the sign-off starts.
The 14 dc runs carry most of the CPU time and the toggle runs are the longest single runs (771 clocks), so those two benches hold CI far above the 30-minute aim of the specification, and on a 2-core machine the same CI would exceed the 120-minute limit.
