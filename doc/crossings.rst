Crossing runs
=============

Each block's shortest bench was run once at the crossings of the specification's ranges by ``make crossings`` (``signoff sim`` on crossings/crossings.toml, schematic netlists with the drawn OTA, CMFB and transmission gates from their extractions).
These runs are outside CI. A mode that prints no figure is one where the held operating point of the AC or noise bench did not land on the settled state, so the bench refused to judge it, or where the operating point failed.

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
     - 59.5 / 58.9, slow no figure
     - 73.3 / 61.6, 64.6 / 56.9
     - 33.4 / 30.6
     - 0.2002, 0.2011, 0.0803
   * - ss, 85 C, 3.0 V, wcs
     - 9.08 to 9.13 ns, 60 mV
     - fast no figure, 59.9 / 56.3
     - fast no figure, 68.3 / 60.6
     - 33.0 / 29.9
     - 0.2002, 0.2009, 0.0802
   * - ss, 0 C, 3.0 V, wcs
     - 7.62 to 7.72 ns, 63 mV
     - 53.8 / 67.6, 57.7 / 55.7
     - 79.7 / 68.9, 66.3 / 60.1
     - 26.9 / no figure
     - 0.2001, 0.2013, 0.0803
   * - ss, 27 C, 3.3 V, bcs passives
     - 7.42 to 7.45 ns, 58 mV
     - 58.1 / 60.2, 55.4 / 52.7
     - 73.7 / 62.6, 64.3 / 57.3
     - 29.6 / 26.8
     - 0.2002, 0.2012, 0.0803
   * - ff, 27 C, 3.3 V, wcs passives
     - 6.17 to 6.27 ns, 43 mV
     - fast no figure, 56.2 / 54.3
     - 73.3 / 63.4, 65.7 / 59.2
     - operating point failed / 24.6
     - 0.2001, 0.2010, 0.0802

Every figure that was printed meets its limit. The modes without a figure are the same weakness of the held operating point that leaves noise_slow at ss_cold without a figure in the sign-off run, and they stay listed until the benches find their held state at every crossing.
The ss, 85 C, wcs crossing is where slow-scan GBW is lowest, and its slow-scan margins (59.9 and 56.3 degrees for OTA1) and noise hold.
