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
   * - same, clock source with a breakpoint every 0.25 ns of its edges
     - 463 / 581
     - 3.89 / 3.90
     - timing bench, tt (``make timing``), with six runs of a sign-off beside it on 8 cores
   * - same, comparator output latch without stacked nodes (commit ff476c7)
     - 455 / 572
     - 2.85 / 3.25
     - timing bench, tt (``signoff sim ... timing``), with two short profiling runs beside it for part of its 3.3 minutes

The clock source of eight 0.25 ns steps (*Design failures*, Newton restarted from a rejected step) adds about 54 and 59 points a clock, 13% and 11%; the CPU seconds of that row were taken on a loaded machine and are higher per point than those above it (8.4 against 6.6 ms per fast-scan point), so they overstate the cost.
Most of a clock's time points still fall in the tens of nanoseconds after each clock edge, where the phases, the switches, the comparator and the integrators' kick follow one another.
The clock generator now costs about 0.4 s per clock above ideal phase sources (2.32 s per fast-scan clock in a diagnostic run), so the remaining cost is set by the number of transistors.
A profile of a four-clock fast-scan copy of the timing deck (``perf record``, commit ff476c7) put 46% of the samples in the PSP model's evaluation and about 13% more in the maths library calls it makes, so a clock's cost is its Newton iterations times the transistor count.
ngspice 45 solves with Sparse 1.3 unless told otherwise; the same copy with ``klu`` took 11.9 instead of 13.5 CPU seconds, a difference that was not pursued, since the sign-off options stay as the design review set them.
A copy of the slow-scan part of the timing deck (8 clocks) with a step limit of a fortieth of the period instead of a 160th took 3874 instead of 4881 accepted points and 16,803 instead of 19,136 Newton iterations (12% fewer); about a fifth of the time points were rejected in both.
The limit was kept, since the 100 ns limit has a stop on record (Design failures, Slow-scan supply ramp) and 12% of the slow-scan runs is about 4% of CI.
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

The table gives the wall seconds of each ngspice run in the whole sign-off run of commit 4adbd9b (``.ci/run`` in a fresh clone with an empty HOME, 8 cores), read from the times of each run's command and log files while the run was going.
Eight runs shared the 8 cores throughout, and one or two diagnostic simulations ran beside them for part of the time, so a run's wall seconds are close to, and somewhat above, its CPU seconds.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds per run
   * - dc_fast
     - 7
     - up to 1239, ss_cold stopped after 227
   * - dc_slow
     - 7
     - 1446 to 1517, fast-bias run included
   * - toggle
     - 3
     - tt stopped after 525; ss_cold and ff_hot started 40 minutes before the spec check ended, and their exact times were not read
   * - startup
     - 3
     - 1512 to 1581
   * - ota1
     - 3
     - 127 to 256
   * - ota2
     - 3
     - 68 to 71
   * - noise
     - 3
     - 39 to 49

The dc runs took 15 to 18% and the start-up runs 7 to 15% less time than in the run of commit 11c266a. The start-up bench did not change, so part of that comes from the lighter load beside them, and the rest of the dc runs' gain was not separated from their new start at full supply.
The whole CI took 89 minutes of wall time, of which the modulator's spec check took 4893 s.
The sign-off starts the three toggle runs, the longest single runs, only after the dc runs, so the last 40 minutes of the spec check carry little more than them and the planted fault's ota1 run.
The 14 dc runs carry most of the CPU time and the toggle runs set the tail, so those two benches hold CI far above the 30-minute aim of the specification, and on a 2-core machine the same CI would exceed the 120-minute limit.

Time of each bench in the sign-off run of commit 0f879c4
--------------------------------------------------------

The same reading for the whole sign-off run of commit 0f879c4, the first with the clock source of 0.25 ns steps (``.ci/run`` in a fresh clone with an empty HOME, 8 cores).
For about 45 of its 113 minutes one diagnostic simulation ran beside the eight runs of the sign-off, and for seven more minutes the timing bench did, so the figures are above those of a machine that runs CI alone; by how much was not measured.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds per run
   * - dc_fast
     - 7
     - 1638 to 1936
   * - dc_slow
     - 7
     - 1026 (tt, stopped at 862 us) to 2315, fast-bias run included
   * - toggle
     - 3
     - 2354 to 2414
   * - startup
     - 3
     - 1786 to 1859
   * - ota1
     - 3
     - 151 to 319
   * - ota2
     - 3
     - 88 to 98
   * - noise
     - 3
     - 52 to 61

The runs add up to 39,851 seconds, against about 30,000 in the run of commit 4adbd9b: the clock source's 12% more time points account for about 3,600 seconds of that, and the rest was not separated from the load beside the runs.
The spec check took 6188 s and the planted fault 300 s, and the whole CI 6796 s (113 minutes), which is within the 120-minute limit by a margin that another machine's speed could take away.
The three toggle runs started 64 minutes in, once every earlier run had a core, and ran 40 minutes, the last 20 of them with five cores idle beside them, so the order of the rows, which puts the toggle last, costs about 20 minutes.
That, and the 14 dc runs, hold CI far above the 30-minute aim; a 2-core machine would need about five and a half hours.


Sign-off runs of commits 5e3717b and 0906263
--------------------------------------------

``.ci/run`` in a fresh clone with an empty HOME on 8 cores, with the comparator's output latch without stacked nodes and the goals' benches beside the sign-off: 78.5 minutes for commit 5e3717b (spec check 4449 s, faults 246 s, nothing else running except about two CPU minutes of profiling), whose start-up run at ss_cold stopped early, and 86 minutes for commit 0906263, every run to its end, with three start-up runs beside it for 41 minutes and crossing runs and ``make ic`` on two cores for 17 more.
Seconds per run in the run of 5e3717b: dc_fast 1058 to 1209, dc_slow 1300 to 1432, toggle 1938 to 2021, start-up 1432 and 1470 (ss_cold stopped after 651), ota1 103 to 244, ota2 60 to 62, noise 37 to 39, loop 197.
The dc runs are about 40% shorter than in the run of commit 0f879c4, which had a diagnostic run beside it; the latch did not add time points a clock (timing bench above), so most of that difference is likely the load, whose effect was not measured apart.
The toggle runs, started about 40 minutes in by the rows' order, set the end, and the 14 dc runs carry 61% of the CPU time; those two benches hold CI above the 30-minute aim, and on a 2-core machine it would take about four hours.


Sign-off run with the model, commit 1b8f0bf
-------------------------------------------

``.ci/run`` in a fresh clone of commit 1b8f0bf with an empty HOME and CI=true, 8 cores, the first with the model, its block benches, the agreement inside the dc runs, the int1 clock bench and the locked rows in their new order.
It took 5866 s (97.8 minutes) of wall time: the unit tests 35 s, the int1 configuration 6 minutes beside the models configuration (its spec check 294 s with ``-j 2``, its two planted faults 363 s), and the models configuration's spec check 5533 s and its fault stage 294 s.
It did not run alone: for about its first 55 minutes simulations of the int1 layout (one or two ngspice runs of the int1_clock bench and one int1 sign-off with ``-j 2``) ran beside it in another folder, and the int1 configuration's own runs shared the cores for its first 6 minutes, so ten or more simulations shared the 8 cores for most of the first hour.
A run of CI with nothing else on the machine was not made; the timing bench was not rerun either.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds per run
     - seconds in all
   * - toggle
     - 3
     - 2786 to 3038
     - 8811
   * - dc_slow
     - 7
     - 1863 to 2173, its model part (block benches, model, replay) included at the three nominal runs
     - 14362
   * - startup
     - 3
     - 2059 to 2112
     - 6267
   * - dc_fast
     - 7
     - 1297 to 1541, model part included
     - 9719
   * - model
     - 3
     - 134 to 141
     - 410
   * - ota1
     - 3
     - 132 to 311
     - 575
   * - ota2
     - 3
     - 76 to 79
     - 231
   * - noise
     - 3
     - 44 to 48
     - 138
   * - loop
     - 1
     - 222
     - 222
   * - clkgen
     - 3
     - 12 to 15
     - 40
   * - int1_clock (int1 configuration)
     - 3
     - 124 to 168
     - 460

The seconds of a run are read from the times of the first and the last file written in its folder.
The runs add up to about 41,200 seconds, against about 31,000 measured for the landed configuration.
The dc, toggle and start-up runs took 30 to 50% longer than in the run of commit 5e3717b, which had almost nothing beside it; the model part adds only about 90 s to a nominal dc run (89 s at dc_fast tt: block benches about 60 s, the model on the dc inputs and the replay about 30 s), so most of the difference is the load beside the run, which was not measured apart.
With the toggle rows first, the toggle runs no longer set the end: the last runs were the four dc_fast mismatch samples, which the rows' order starts after every nominal dc run, about 70 minutes in, and for their last 22 minutes four cores stood idle beside them.

The block benches take about 60 CPU seconds a corner for both modes, and the model bench 134 to 141 s: block benches about 55 s, 2^20 fast-scan clocks of the model in Icarus 20 to 30 s and their FFT about 30 s (about 600 MB), and 2^18 slow-scan clocks and their FFT about 15 s (runs of the model bench through ``signoff sim`` at each corner, one idle core).

CI needs 8 cores: the measured runs hold about 41,000 CPU seconds, 86 minutes of 8 cores before any fault, so on 6 cores CI would come to about 120 minutes, and on 2 cores it would take about six hours.
``.ci/run`` therefore stops at once with a plain message on a machine with fewer than 8 cores.
The 30-minute aim of the specification is not met: the 14 dc runs hold 58% of the CPU time and the toggle runs 21%.

The decimator's benches add little to that.
In the sign-off run of commit 74eccbd (``.ci/run`` in a fresh clone, 8 cores, 81 minutes of wall time, 33,500 CPU seconds in all) the logic bench took 95 s, of which the block benches are about 60 s and the two Icarus testbenches a few seconds, the flow bench 432 s on one core (the stock flow about 180 s, most of it detailed routing, and the kit's KLayout deck about 200 s), and the planted comb fault's rerun of the logic bench 74 s.
