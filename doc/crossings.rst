Crossing runs
=============

Each block's shortest bench was run once at the crossings of the specification's ranges by ``make crossings`` (``signoff sim`` on crossings/crossings.toml, schematic netlists with the drawn OTA, CMFB and transmission gates from their extractions).
These runs are outside CI. The table gives the OTA and noise rows of the run made after the OTA got a separate reference branch for its CMFB (Design failures, Common-mode latch after the low kick), on the extracted OTA in its fixed line order, with Magic run with address randomisation off, which took 5.8 minutes of wall time on 8 cores. The clock-generator and loop rows come from a later run of those two benches alone (``signoff sim crossings/crossings.toml clkgen loop`` at the five crossings, commit 0906263, 9 minutes on two cores beside a sign-off run), with the clock source of 0.25 ns steps (Design failures, Newton restarted from a rejected step) and the comparator's output latch without stacked nodes; the OTA and noise benches hold neither, and were not rerun.

.. list-table::
   :header-rows: 1

   * - crossing
     - clkgen non-overlap, excursion
     - ota1 pm / cmpm, fast and slow (deg)
     - ota2 pm / cmpm, fast and slow (deg)
     - noise fast / slow (uVrms)
     - loop a1, a2, b2 slow-scan
   * - ff, 85 C, 3.0 V, bcs
     - 7.42 to 7.52 ns, 42 mV
     - 59.5 / 61.4, 55.6 / 53.2
     - 73.2 / 64.2, 64.5 / 58.7
     - 33.4 / 30.6
     - 0.2002, 0.2015, 0.0803
   * - ss, 85 C, 3.0 V, wcs
     - 9.09 to 9.15 ns, 56 mV
     - 54.3 / 71.7, 59.7 / 58.0
     - 81.7 / 72.8, 68.2 / 62.9
     - 33.1 / 29.9
     - 0.2001, 0.2011, 0.0802
   * - ss, 0 C, 3.0 V, wcs
     - 7.63 to 7.72 ns, 54 mV
     - 53.8 / 70.7, 57.6 / 56.9
     - 79.6 / 72.0, 66.3 / 61.8
     - 26.9 / 24.4
     - 0.2001, 0.2019, 0.0803
   * - ss, 27 C, 3.3 V, bcs passives
     - 7.42 to 7.45 ns, 58 mV
     - 58.1 / 62.8, 55.4 / 53.7
     - 73.6 / 65.4, 64.2 / 59.0
     - 29.6 / 26.7
     - 0.2002, 0.2015, 0.0803
   * - ff, 27 C, 3.3 V, wcs passives
     - 6.18 to 6.27 ns, 44 mV
     - 66.3 / 62.4, 56.1 / 55.2
     - 73.2 / 65.7, 65.6 / 60.7
     - 26.9 / 24.6
     - 0.2001, 0.2013, 0.0802

Every AC and noise mode prints a figure at every crossing, and every figure meets its limit.
The OTA gains lie between 99.2 and 106.5 dB.
The loop bench reaches its end at every crossing, with every coefficient within 1% of its design value and x2 held within 1.39 mV in phase 1 (fast-scan a1, a2, b2 lie within the same range); the clock generator's non-overlap stays within 6.18 to 9.15 ns and no net goes more than 58 mV beyond the rails.
At ff, 85 C and 3.0 V it had stopped with "timestep too small" 0.99 us into its 5 us supply ramp with the OTA before that change; the stop was not studied, so whether the common-mode latch played a part in it is not known.
The ss, 85 C, wcs crossing is where slow-scan GBW is lowest, and its slow-scan margins (59.7 and 58.0 degrees for OTA1) and noise hold.
