Timing record
=============

The timing bench (``benches/timing.sp``) runs 32 clocks of the whole modulator in each mode at the typical corner, after a 5 us supply ramp, and prints the CPU seconds and the time points per clock.
``make timing`` runs it through the sign-off tool.
The figures below come from schematic runs of the bench outside the sign-off tool on this machine (ngspice 45, one thread, 8 cores shared with other runs), with the clock generator as committed.

.. list-table::
   :header-rows: 1

   * - solver options
     - mode
     - time points per clock
     - CPU seconds per clock
   * - ``reltol=1e-4 trtol=30 abstol=1e-14``
     - fast-scan
     - 405
     - 2.9 (92 s for 32 clocks and the ramp)
   * - ``reltol=1e-4 trtol=30 abstol=1e-14``
     - slow-scan
     - 405
     - not recorded (the run was stopped)

With the earlier clock generator (an rppd delay) and ``reltol=1e-4`` at the default ``trtol`` the modulator took 700 points and 4.3 s per clock.
About 300 of the points of each clock fall in the 25 ns after each clock edge, where the phases, the switches and the comparator move one after the other.
Between the edges the step limit (a fortieth of the clock period) sets the count.

CI budget
---------

One sign-off run simulates 14 dc runs of 547 clocks (three corners and four mismatch samples, both modes), three toggle runs of 771 clocks, three start-up benches of about 560 clocks, up to ten settling transients of 37 clocks in each AC and noise bench at each corner, and 64 clocks each for the timing and IC benches: about 12,900 clocks.
At 2.9 s per clock that is 37,000 CPU seconds, or 78 minutes on 8 cores, against a 30-minute aim and the 120-minute limit.

The last two CI runs (``.ci/run`` in a fresh clone on 8 cores) took 1077 s and 1183 s, far below that estimate only because every modulator transient stops early with "timestep too small" (see *Design failures*).
