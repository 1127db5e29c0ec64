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
