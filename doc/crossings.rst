Crossing runs of the VCO
========================

1 Crossings
-----------

The sign-off corners pair each MOS process with its own supply, temperature and passive extremes (tt at 1.20 V and 27 C, ss at 1.14 V and 85 C with the MIM and resistor corners at wcs, ff at 1.26 V and 0 C with them at bcs). The crossings below combine the same ranges the other way, and each block's shortest benches run once at each of them, outside CI. They are set in targets/vco.toml ([[crossing_run]]) and run by `make crossings`, one ngspice thread a run. Slow and cold at the high supply was added after the review of the changes to Release 2 (design review, finding 19), and the sizing holds it too.

The crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 14 28

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (C)
     - MIM and resistor
     - Case
   * - ss_cold
     - ss
     - 1.14
     - 0
     - wcs
     - slow and cold
   * - ff_hot
     - ff
     - 1.14
     - 85
     - bcs
     - fast and hot at the low supply
   * - ss_cold_high
     - ss
     - 1.26
     - 0
     - wcs
     - slow and cold at the high supply
   * - ss_passives_bcs
     - ss
     - 1.14
     - 85
     - bcs
     - passives against slow devices
   * - ff_passives_wcs
     - ff
     - 1.26
     - 0
     - wcs
     - passives against fast devices
   * - sf
     - sf
     - 1.20
     - 27
     - typ
     - skewed, slow NMOS
   * - fs
     - fs
     - 1.20
     - 27
     - typ
     - skewed, fast NMOS

2 Results
---------

The spiral runs the tank bench on its sign-off view, and the core runs the start-up, amplitude and tuning benches with spiral_pi as its tank and 50 fF on each output, as in sign-off. The table below gives the worst figure of each row at each crossing, from `make crossings` on the build of commit 71c7242 (build/crossings/crossings.json). Every row is met at every crossing, so no case had to be mended and none is listed.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Row and figure
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_passives_bcs
     - ff_passives_wcs
     - sf
     - fs
   * - spiral_srf (tank.srf_mhz, at least 866 MHz)
     - 867.5
     - 866.0
     - 867.5
     - 866.0
     - 867.5
     - 867.1
     - 867.1
   * - startup_margin (startup.gm_ratio, at least 2)
     - 3.213
     - 2.261
     - 3.429
     - 2.235
     - 3.679
     - 3.015
     - 3.056
   * - core_current (amplitude.core_ma, at most 1.5 mA)
     - 0.236
     - 0.261
     - 0.247
     - 0.240
     - 0.266
     - 0.250
     - 0.255
   * - swing (amplitude.swing_mvpp, at least 200 mVpp)
     - 931
     - 728
     - 998
     - 726
     - 1012
     - 905
     - 957
   * - tuning_cover (tuning.cover_pct, at least 2 %)
     - 7.11
     - 5.31
     - 6.86
     - 5.59
     - 4.44
     - 5.83
     - 5.50
   * - monotonic (tuning.monotonic, 1 in every code)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The start-up ratio is lowest at ss_passives_bcs (2.23) and ff_hot (2.26). At both the spiral is hot, so its loss is highest, and the bank's MIM capacitors sit at bcs, so the codes measured are codes with more bank units switched on and more bank loss. Both stay above the specification's factor of 2. The amplitude asymmetry, enable and phase noise rows need the Monte Carlo, enable and noise benches, which were not run at the crossings.

3 Full grid
-----------

The enable bench was also run over the full grid of the specification's ranges, outside CI: every MOS process (tt, ss, ff, sf, fs), both supply ends (1.14 V and 1.26 V), both temperature ends (0 C and 85 C) and both passive extremes (MIM and resistor together at wcs or bcs), 40 runs. The runs used commit a6a5e78 with the 250-cycle enable deck of commit f74d9e6, one ngspice thread a run, from the project's root. The deck's second run of 600 cycles for an undecided first run was added after the grid run; every grid run decided in its 250 cycles, so the final deck gives the same figures.

.. code-block:: text

   PYTHONPATH=. .venv/bin/python doc/runs/grid.py enable OUT

The script doc/runs/grid.py is committed with this document. It calls fouvo.benches.run once for each corner of the grid, with the corner written out as fouvo.benches.header takes it. The table below gives settle_ns (enable_settling, at most 1000 ns) at each corner of the grid.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - MOS
     - Supply (V)
     - 0 C, wcs (ns)
     - 0 C, bcs (ns)
     - 85 C, wcs (ns)
     - 85 C, bcs (ns)
   * - tt
     - 1.14
     - 69.0
     - 65.8
     - 91.3
     - 85.3
   * - tt
     - 1.26
     - 66.3
     - 60.9
     - 83.5
     - 82.3
   * - ss
     - 1.14
     - 73.9
     - 66.0
     - 94.6
     - 88.6
   * - ss
     - 1.26
     - 65.9
     - 66.9
     - 84.8
     - 81.3
   * - ff
     - 1.14
     - 65.6
     - 62.3
     - 87.9
     - 81.9
   * - ff
     - 1.26
     - 62.6
     - 63.9
     - 82.5
     - 78.9
   * - sf
     - 1.14
     - 71.8
     - 66.2
     - 96.5
     - 88.1
   * - sf
     - 1.26
     - 61.2
     - 62.4
     - 84.0
     - 82.8
   * - fs
     - 1.14
     - 66.4
     - 65.5
     - 88.4
     - 82.5
   * - fs
     - 1.26
     - 58.7
     - 60.0
     - 85.4
     - 77.3

Every run converged and was decided within its 250 cycles, so none was run again for 600. Settling takes 59 ns to 97 ns, at most 41 windows of one cycle, and is longest at 85 C. The final amplitude lies between 383 mV and 585 mV, and the last 20 windows spread by at most 0.05 %.

The start-up and amplitude benches, unchanged at commit a6a5e78, were run over the same grid in the same way (grid.py startup OUT and grid.py amplitude OUT). The table below gives the worst figure of each row over the 40 runs of each bench, with the corner where it falls. Every run converged, and every row is met at every corner of the grid.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Row and figure
     - Worst
     - Best
     - Worst at
   * - startup_margin (startup.gm_ratio, at least 2)
     - 2.231
     - 3.680
     - sf, 1.14 V, 85 C, bcs
   * - core_current (amplitude.core_ma, at most 1.5 mA)
     - 0.269
     - 0.236
     - ff, 1.26 V, 85 C, wcs
   * - swing (amplitude.swing_mvpp, at least 200 mVpp)
     - 723
     - 1087
     - sf, 1.14 V, 85 C, bcs
   * - enable_settling (enable.settle_ns, at most 1000 ns)
     - 96.5
     - 58.7
     - sf, 1.14 V, 85 C, wcs

The transient had been reported to stop with "Timestep too small" at IREF fast and hot at 1.26 V. On this build the deck ran through at every corner of the grid at 1.26 V and 85 C, and also at tt and ff at 1.26 V and 85 C with typical passives, so no convergence option was added. tests/test_vco_transient_benches.py holds the deck to converging and deciding at ff, 1.26 V, 85 C and bcs.
