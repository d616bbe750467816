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
     - 427
   * - dc_slow
     - 3 corners and 4 mismatch samples
     - 427, and 32 at fast-scan bias in the nominal tt run
   * - toggle
     - 3 corners
     - 675
   * - startup
     - 3 corners
     - 4 cases of 66 clocks in each mode, 528
   * - loop, timing, ic_op
     - 1 each
     - 48 to 64
   * - clkgen
     - 3 corners
     - 20, clock generator alone
   * - ota1, ota2, noise
     - 3 corners, and ota1 again for the planted fault
     - 32-clock settling transients of one integrator network per held phase

The whole-modulator benches add up to about 9,800 clocks.
At the 4.9 to 5.9 CPU seconds a clock that the runs of commit 8b396c3 took in its CI run on the machine used since (below), that is about 48,000 to 58,000 CPU seconds, 100 to 120 minutes of 8 cores before the short benches and the planted faults.
The dc benches first judged every window from 16 clocks after each input step, since in the dc_fast run at tt with the first clock generator the windows that begin right at the step already lay within the pattern error (0.049% FS) of the later ones, which cut them from 547 to 451 clocks; they now judge from 8 clocks after the step and 32 after the clock starts, 427 clocks a run (*What sets a clock's cost*, below).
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


Sign-off cost on a slower machine, commit 8b396c3
-------------------------------------------------

The CI run of commit 116b1fe was stopped at CI's limit of 7,200 s (*Design failures*, Sign-off past CI's time limit).
On the machine used since, the timing bench at tt (``signoff sim``, commit 116b1fe, its fast-scan part alone and its slow-scan part beside three other runs) took 141 s for its 32 fast-scan clocks and 144 s for its 32 slow-scan clocks, 4.4 and 4.5 CPU seconds a clock at the same 455 and 572 time points a clock as before, so the per-point cost is about 1.5 times that of the rows above.
Of a fast-scan clock's 438 time points, about 100 fall in the clock source's two 2 ns edges, 280 in the phase, comparator and DAC events of the 20 ns after each edge, and 60 between them (an 8-clock copy of the deck with the phases, D and the select lines saved).

Copies of the timing bench's 32-clock runs, six run side by side (commit 116b1fe's netlists):

.. list-table::
   :header-rows: 1

   * - run
     - Newton iterations
     - accepted points
     - CPU seconds, Sparse / KLU
   * - fast-scan, step limit 12.2 ns
     - 62,597 / 62,569
     - 14,573 / 14,570
     - 134.0 / 122.5
   * - slow-scan, step limit 100 ns (a fortieth)
     - 63,287 / 63,286
     - 14,679 / 14,679
     - 134.9 / 122.8
   * - slow-scan, step limit 25 ns (a 160th)
     - 71,181 / 71,176
     - 18,305 / 18,305
     - 148.2 / 145.2

With KLU the factor and solve times fell by about a fifth and a quarter, and the load time, which holds the device evaluations, fell by 9% in two of the three pairs and 1.5% in the third, so part of that saving may be the machine's drift; a second fast-scan pair, four runs together, gave 136.1 and 120.3 s.
The same fast-scan copy with KLU took 123 s alone, 190 to 199 s with four copies side by side, 201 to 223 s with six and 133 to 155 s with eight, run one after another within ten minutes, and 177 to 203 s with eight a little earlier; the machine's speed moves with other load on it, by more than any setting above.

``signoff sim`` runs of commit cbc789a, eight or nine at a time: dc_slow at tt with its four mismatch samples and at ss_cold and ff_hot took about 41 minutes for the transistor deck, start-up at ss_cold 51 minutes (23 for its fast-scan pass) and toggle at ss_cold 60 minutes.

``.ci/run`` in a fresh clone of commit 8b396c3 with an empty HOME and CI=true, 8 cores, with nothing else running: it had not ended when it reached CI's limit of 120 minutes, with the four dc_fast mismatch samples and the short benches still running, and every run that had ended met its rows.
Left to go on, its spec check passed 58 of 58 rows after 8,271 s, the four dc_fast mismatch samples giving 0.049 to 0.244% FS, its three planted faults were caught in 593 s, and ``.ci/run`` ended with exit 0 and SIGNOFF PASS for both configurations after 148 minutes.
The int1 configuration took 17.5 minutes beside it (DRC 216 s, spec check 357 s, planted faults 468 s), and the unit tests ran beside both.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes per run
   * - toggle
     - 3
     - 69 to 72
   * - dc_slow
     - 7
     - 46 to 47, and 49 to 52 with the model part at the three nominal runs
   * - start-up
     - 3
     - 50 to 54
   * - dc_fast
     - 7
     - 41 to 44 at the three nominal runs, model part included
   * - model
     - 3
     - 4.1 to 4.3
   * - flow
     - 1
     - 6.3
   * - logic
     - 1
     - 2.0
   * - ota1
     - 3
     - 2.4 to 3.5

The minutes are read from the times of the first and the last file written in each run's folder.
The three toggle runs and the first five dc_slow runs started together; the start-up runs started when the nominal dc_slow runs ended, about 49 minutes in, and the last two dc_fast mismatch samples when the start-up runs ended, about 101 minutes in, so dc_slow, start-up and dc_fast run one after another for about 145 minutes before the planted faults.
Each of these runs took 1.4 to 1.7 times as long as the same bench in the sign-off run of commit 1b8f0bf, although a slow-scan clock now costs 11% fewer Newton iterations and KLU solves every clock, so on that machine the sign-off would need about three quarters of its present CPU time or less to end within the limit.
The dc_fast and start-up figures with KLU are those of the run of commit 74eccbd to the printed digit at every corner, except the slow-scan start-up error, which the new step limit moved by up to 0.4 mV; the toggle figures moved by one sinc2 step (0.049% FS) with the shorter lead.


What sets a clock's cost, commit e15b187
----------------------------------------

Copies of the timing bench's fast-scan part (5 us at full supply and 12 clocks at tt, commit 116b1fe's netlists, KLU) were run with one setting changed at a time, eight to fourteen side by side.
Newton iterations count the device evaluations, so they are compared here rather than CPU seconds, which moved by up to a third between identical copies run at the same time.

.. list-table::
   :header-rows: 1

   * - setting
     - Newton iterations
     - accepted / rejected points
     - iterations against the sign-off's
   * - sign-off's (clock edges of eight 0.25 ns steps, step limit a fortieth of the period)
     - 25,030
     - 5,874 / 1,700
     - 
   * - clock edges of four 0.5 ns steps
     - 24,427
     - 5,506 / 1,795
     - -2.4%
   * - clock edges of two 1 ns steps
     - 24,127
     - 5,390 / 1,757
     - -3.6%
   * - step limit a 20th of the period
     - 24,219
     - 5,550 / 1,698
     - -3.2%
   * - step limit an eighth of the period
     - 24,061
     - 5,437 / 1,732
     - -3.9%
   * - four 0.5 ns steps and an eighth of the period
     - 23,560
     - 5,089 / 1,838
     - -5.9%
   * - ``trtol=10``
     - 21,918
     - 5,173 / 1,360
     - -12.4%
   * - ``trtol=14``
     - 19,641
     - 4,560 / 1,178
     - -21.5%
   * - ``maxord`` 3, 4 or 6, ``itl4`` 5 or 30
     - 25,030
     - 5,874 / 1,700
     - none

With ``maxord`` above 2 the copy took exactly the same points and iterations, so its Gear integration never used a higher order, and with ``itl4=5`` every point still converged, so no step is cut for Newton failure there.
An eight-clock slow-scan copy took 16,803 iterations with a step limit of a fortieth of the period and 16,486 with a tenth (-1.9%).
Of a fast-scan clock's 452 accepted points, 110 fall in the two clock edges, 286 in the 18 ns after them and 56 in the rest of the clock (472 points in a slow-scan clock, spread alike), and about a fifth of all attempted points are rejected by the truncation-error test.
The points in the clock edges converge in about two iterations each, so the stepped clock source costs only the few percent above.
The cost of a clock is therefore set by the circuit's own switching events under the truncation-error control of the design review's tolerances.

The same fast-scan copy took 63 and 68 CPU seconds with two copies on the machine, 73 to 84 s with eight, and 84 to 97 s with eight and one more run beside them when malloc was given transparent huge pages (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``), which therefore does not help.
The kit's psp103.osdi is byte for byte what the machine's OpenVAF builds from the kit's Verilog-A source for a generic x86-64 target.

``trtol=14`` stopped the start-up deck at tt (``signoff sim`` deck of commit 8b396c3, fast-scan pass) at 79.84 us with 'timestep too small' at node xdut.p2e, the stop the design review records, while the toggle deck at tt ran to 120 us with ``trtol=14`` and with ``trtol=10``, past its recorded stop at 103.6 us, and the start-up deck's fast-scan pass at tt ran to 95 us with ``trtol=10``.
``trtol`` stays at its default.

The dc benches' wait after each input step was read again from the bitstreams of the 14 dc runs of commit 8b396c3: judging the +0.25 FS windows from 32 clocks after the clock starts (48 before) and the -0.5 FS windows from 8 clocks after the step (16 before) gives every run's worst windows to the printed digit.
From 4 clocks after the step, mismatch sample 1 of dc_fast read 0.195 instead of 0.146% FS at -0.5 FS, and from 16 clocks after the clock starts, mismatch sample 2 of dc_slow read 0.098 instead of 0.049% FS at +0.25 FS.
The dc benches therefore now lead with 24 clocks and wait 8, 427 clocks a run instead of 451.
The slow-scan power at fast-scan bias is a datasheet figure of the typical corner, so its 32-clock run (``benches/dc_slow_fastbias.sp``) now runs at the nominal tt run of dc_slow alone, and the toggle bench leads with 32 fast-scan clocks instead of 64.

A list schedule of the measured run times of commit 8b396c3 on eight workers, in the locked row order, gives its spec check within 10 s of the 8,271 s measured.
The same schedule puts a floor under any setting: the runs of that commit hold about 62,000 CPU seconds, 7,800 s of eight cores, and with the fault stage (about 600 s) CI cannot end within 7,200 s unless the runs' CPU falls by a quarter or more.
With every saving above that keeps the design review's tolerances (the dc benches' lead and wait, the fast-bias run at tt alone, the toggle lead, the four-step clock source and the longer step limits) the schedule gives about 137 minutes; with ``trtol=10`` added, about 122, and with the start-up bench's two passes also run side by side, about 118.

``.ci/run`` in a fresh clone of commit e15b187 with an empty HOME and CI=true, 8 cores, with nothing else running, has these three savings and the design review's tolerances.
Its spec check passed all 58 rows after 7,672 s, against 8,271 s for commit 8b396c3, and the whole run took 8,388 s (140 minutes), its planted faults 706 s, and ended with exit 0 and SIGNOFF PASS for both configurations, so CI's limit is still not met on that machine.
The int1 configuration ended SIGNOFF PASS beside it (spec check 331 s, planted faults 473 s).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes per run
   * - toggle
     - 3
     - 65 to 67
   * - start-up
     - 3
     - 51 to 52
   * - dc_slow
     - 7
     - 39 to 41, and 42 to 45 at the three nominal runs with the model part
   * - dc_fast
     - 7
     - 33 to 37, and 39 to 43 at the three nominal runs with the model part
   * - flow
     - 1
     - 14
   * - ota1
     - 3
     - 3.7 to 8.8

The runs of the spec check add up to about 58,000 seconds against about 62,000 for commit 8b396c3 (7,250 s of eight cores, before the planted faults). The dc_slow runs took 8 to 14% less time than those of commit 8b396c3, with 427 clocks instead of 451 and the 32-clock fast-bias run left out of six of them, the dc_fast runs 2 to 9% less with the same 5% fewer clocks, and the toggle runs 6% less.
The start-up runs, whose bench did not change, began when the nominal dc_slow runs ended, 42 to 46 minutes in, and the last two dc_fast mismatch samples when the start-up runs ended, so dc_slow, start-up and dc_fast again ran one after another and set the end.

Every row was met. In transistor figures of the schematic netlists against the run of commit 8b396c3, dc_fast at ss_cold read 0.049 instead of 0.098% FS and its fourth mismatch sample 0.195 instead of 0.244, dc_slow's first mismatch sample 0.195 instead of 0.244, the toggle's mode change to slow 0.098 instead of 0.049 at tt and 0.049 instead of 0.000 at ff_hot, and the agreement gaps moved by up to 0.01% FS. The dc runs' -0.5 FS step now comes 16 clocks earlier, and the toggle's first mode change 32 clocks earlier, so the bitstreams after them differ.
The power at both biases is unchanged to the printed digit (231.8, 21.4 and 194.8 uW).
Benches that did not change read slightly different figures (start-up at ss_cold 26.16 against 26.22 mV, model SNDR within 0.12 dB, noise within 0.1%); the only netlist difference found between the two clones is one capacitor of the extracted OTA, 19.99894 against 19.99895 fF, as Magic has extracted it differently between clones before.

After that CI run, copies of its decks (schematic netlists) with ``trtol=10`` were run eight to ten side by side, with no other change: the start-up deck at tt, ss_cold and ff_hot, dc_fast at ss_cold and in mismatch sample 4, and dc_slow at tt to their ends, and the toggle deck at ss_cold and ff_hot to 160 us and at tt and ss_cold to 400 us.
None stopped.

.. list-table::
   :header-rows: 1

   * - figure
     - ``trtol`` 7 (CI run of e15b187)
     - ``trtol=10``
   * - start-up, fast-scan, tt / ss_cold / ff_hot (mV)
     - 29.4 / 26.2 / 39.4
     - 29.6 / 24.6 / 39.9
   * - start-up, slow-scan, tt / ss_cold / ff_hot (mV)
     - 14.8 / 15.5 / 17.9
     - 14.9 / 15.4 / 17.9
   * - dc_fast at ss_cold (% FS)
     - 0.049
     - 0.098
   * - dc_fast, mismatch sample 4 (% FS)
     - 0.195
     - 0.195
   * - dc_slow at tt (% FS), power (uW)
     - 0.098, 21.427
     - 0.098, 21.442

dc_fast at ss_cold moved by one sinc2 step, so ``trtol=10`` does not keep every figure at its grain, the test the design review applied to KLU, and the toggle runs, the other dc corners and the other mismatch samples were not run with it to their ends.


Sign-off run of commit 5c78b21
------------------------------

Commit 5c78b21 carries the benches of commit e15b187 unchanged.
On the machine of this run the timing bench at tt (``signoff sim``, alone) took 2.83 and 2.63 CPU seconds a clock (fast, slow) at 455 and 459 time points a clock, against 4.4 and 4.5 s on the machine of the two runs above, so a clock cost about two thirds as much.

``.ci/run`` in a fresh clone of commit 5c78b21 with an empty HOME and CI=true, 8 cores, with nothing else running, ended with exit 0 and SIGNOFF PASS for both configurations after 5,330 s (89 minutes), inside CI's limit of 120 minutes.
Its spec check passed all 58 rows after 4,922 s, and its three planted faults were caught in 402 s.
The int1 configuration ended SIGNOFF PASS beside it (spec check 192 s, planted faults 309 s).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes per run
   * - toggle
     - 3
     - 42 to 44
   * - start-up
     - 3
     - 32 to 34
   * - dc_slow
     - 7
     - 25 to 28, and 30 at the nominal tt run with the fast-bias run and the model part
   * - dc_fast
     - 7
     - 20 to 22, and 25 to 26 at the three nominal runs with the model part
   * - flow
     - 1
     - 7.4
   * - ota1
     - 3
     - 2.2 to 4.5
   * - loop
     - 1
     - 3.2
   * - model
     - 3
     - 2.5 to 3.0

Each run took about 0.64 times as long as the same run of commit e15b187, about the ratio of the timing bench's cost of a clock on the two machines.
The start-up runs again began when the nominal dc_slow runs ended, 26 to 30 minutes in, and the last dc_fast mismatch samples when the start-up runs ended, so that chain still sets the end of the spec check.
The runs add up to about 37,000 CPU seconds.
On a machine where a clock costs as much as on the machine of commit e15b187 the same sign-off takes about 140 minutes, so CI's limit is met only on the faster machine (*Design review*, S3).

Every row was met. The dc errors, power, start-up and toggle errors and increment gaps are those of the run of commit e15b187 to the printed digit, and the agreement gaps too except the slow-scan one at tt, 0.023 against 0.019% FS (schematic transistor figures against the model).
