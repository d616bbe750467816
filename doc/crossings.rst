Crossing runs
=============

Each block's shortest bench was run once at the crossings of the specification's ranges by ``make crossings`` (``signoff sim`` on crossings/crossings.toml, schematic netlists with the drawn OTA, CMFB and transmission gates from their extractions).
These runs are outside CI. The table gives the run made after the held operating points of the AC and noise benches were allowed 3000 Newton iterations (Design failures, Stops at regenerative events), on the extracted OTA in its fixed line order. It took 5.7 minutes of wall time on 8 cores.

.. list-table::
   :header-rows: 1

   * - crossing
     - clkgen non-overlap, excursion
     - ota1 pm / cmpm, fast and slow (deg)
     - ota2 pm / cmpm, fast and slow (deg)
     - noise fast / slow (uVrms)
     - loop a1, a2, b2 slow-scan
   * - ff, 85 C, 3.0 V, bcs
     - 7.42 to 7.52 ns, 40 mV
     - 59.5 / 58.9, 55.7 / 52.2
     - 73.4 / 61.6, 64.6 / 56.9
     - 33.4 / 30.6
     - stops in the supply ramp at 0.99 us
   * - ss, 85 C, 3.0 V, wcs
     - 9.08 to 9.13 ns, 60 mV
     - 54.3 / 68.5, 59.9 / 56.3
     - 81.9 / 69.3, 68.3 / 60.6
     - 33.0 / 29.9
     - 0.2002, 0.2009, 0.0802
   * - ss, 0 C, 3.0 V, wcs
     - 7.62 to 7.72 ns, 63 mV
     - 53.8 / 67.6, 57.7 / 55.7
     - 79.8 / 68.9, 66.4 / 60.1
     - 26.9 / 24.4
     - 0.2001, 0.2013, 0.0803
   * - ss, 27 C, 3.3 V, bcs passives
     - 7.42 to 7.45 ns, 58 mV
     - 58.1 / 60.2, 55.4 / 52.7
     - 73.7 / 62.6, 64.3 / 57.3
     - 29.6 / 26.7
     - 0.2002, 0.2012, 0.0803
   * - ff, 27 C, 3.3 V, wcs passives
     - 6.17 to 6.27 ns, 43 mV
     - 66.4 / 60.3, 56.2 / 54.3
     - 73.3 / 63.5, 65.7 / 59.2
     - 26.9 / 24.6
     - 0.2001, 0.2010, 0.0802

Every AC and noise mode now prints a figure at every crossing, and every figure meets its limit.
The OTA gains lie between 99.3 and 106.5 dB.
The loop bench at ff, 85 C and 3.0 V stopped with "timestep too small" 0.99 us into its 5 us supply ramp, near the supply where the latches first gain, so that crossing has no loop figure and stays listed.
The ss, 85 C, wcs crossing is where slow-scan GBW is lowest, and its slow-scan margins (59.9 and 56.3 degrees for OTA1) and noise hold.
