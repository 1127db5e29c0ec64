Crossing runs of the VCO
========================

1 Crossings
-----------

The sign-off corners pair each MOS process with its own supply, temperature and passive extremes (tt at 1.20 V and 27 C, ss at 1.14 V and 85 C with the MIM and resistor corners at wcs, ff at 1.26 V and 0 C with them at bcs). The crossings below combine the same ranges the other way, and each block's shortest benches run once at each of them, outside CI. They are set in targets/vco.toml ([[crossing_run]]) and run by `make crossings`, one ngspice thread a run.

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

The spiral runs the tank bench on its sign-off view, and the core runs the start-up, amplitude and tuning benches with spiral_pi as its tank and 50 fF on each output, as in sign-off. The table below gives the worst figure of each row at each crossing, from `make crossings` on the build of commit 7ebab49 (build/crossings/crossings.json). Every row is met at every crossing, so no case was added to the project's own configuration and none is listed.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Row and figure
     - ss_cold
     - ff_hot
     - ss_passives_bcs
     - ff_passives_wcs
     - sf
     - fs
   * - spiral_srf (tank.srf_mhz, at least 866 MHz)
     - 867.5
     - 866.0
     - 866.0
     - 867.5
     - 867.1
     - 867.1
   * - startup_margin (startup.gm_ratio, at least 2)
     - 3.307
     - 2.191
     - 2.146
     - 3.609
     - 2.886
     - 2.917
   * - core_current (amplitude.core_ma, at most 1.5 mA)
     - 0.213
     - 0.231
     - 0.215
     - 0.236
     - 0.223
     - 0.228
   * - swing (amplitude.swing_mvpp, at least 200 mVpp)
     - 890
     - 664
     - 646
     - 935
     - 811
     - 851
   * - tuning_cover (tuning.cover_pct, at least 2 %)
     - 5.11
     - 5.57
     - 5.76
     - 4.76
     - 5.74
     - 5.86
   * - monotonic (tuning.monotonic, 1 in every code)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The start-up ratio is lowest at ss_passives_bcs (2.15) and ff_hot (2.19). At both the spiral is hot, so its loss is highest, and the bank's MIM capacitors sit at bcs, so the codes used are codes with more bank units switched on and more bank loss. Both stay above the specification's factor of 2. The amplitude asymmetry, enable and phase noise rows need the Monte Carlo, enable and noise benches, which were not run at the crossings.
