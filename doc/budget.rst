Sign-off run budget of the VCO
==============================

1 Basis
-------

The budget of the VCO benches is counted from the codes that the sizing reports at each corner, as Section 13 (Budgets) of the Fouvo architecture asks. A code is used when its band over VTUNE 0.3 V to 0.9 V reaches 424 MHz to 442 MHz. The sizing reports two lists at each corner: the codes whose oscillation reaches the window, which the tuning bench measures, and the codes whose small-signal resonance reaches it, which the start-up and amplitude benches pick by their AC runs. The sizing holds each list to at most four codes at every corner (design review, finding 16), and its start-up ratio is held over both lists together.

All figures below come from one run of `make` on the sizing of issue 9 (the core of mirror ratio 20, bank unit cap_cmim 10.01 um square, varactor 77.995/0.5 um) and are read from build/vco/sizes.json of that run. CPU times are user and system time of the ngspice process or processes, one thread each, on the development machine.

2 Codes used
------------

The codes used at each sign-off corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - By oscillation
     - By small-signal resonance
     - Both lists together
   * - tt
     - 5, 6, 7, 8 (4)
     - 5, 6, 7 (3)
     - 5, 6, 7, 8 (4)
   * - ss
     - 5, 6, 7 (3)
     - 4, 5, 6 (3)
     - 4, 5, 6, 7 (4)
   * - ff
     - 5, 6, 7, 8 (4)
     - 5, 6, 7, 8 (4)
     - 5, 6, 7, 8 (4)

Over the three corners, 11 codes oscillate in the window and 10 resonate in it, and the two lists together hold 12. The tuning bench runs 7 points a code, so it makes 77 runs when it measures the codes that oscillate in the window, 70 when it picks codes by their AC resonance, and 84 when it measures both lists, which is the 84 that Section 13 allows.

3 Runs and CPU time
-------------------

The runs of each bench over tt, ss and ff, with the CPU time of one run where it has been measured, are given below. A figure of 'not measured yet' belongs to a bench that does not exist in this landing; the helper that writes the tuning, Monte Carlo and enable benches adds their measured times.

.. list-table::
   :header-rows: 1
   :widths: 20 18 12 18 32

   * - Bench
     - Runs over three corners
     - Cycles each
     - CPU a run, schematic
     - Run the figure comes from
   * - startup
     - 3 (one deck a corner, 16 codes at 2 VTUNE ends each)
     - AC
     - 1.85 s
     - benches/startup.sp at tt on the built core, one ngspice process
   * - amplitude
     - 3 (one deck a corner, 3 transients each)
     - 50
     - 6.32 s
     - benches/amplitude.sp at tt on the built core, one ngspice process
   * - tuning
     - 77 to 84 (7 points a code, section 2)
     - 50
     - not measured yet; a 50-cycle kick transient of the same core took 1.86 s
     - the kick transient: fouvo.startup_check.oscillation at tt, code 6, VTUNE 0.6 V
   * - montecarlo
     - 120 (40 samples a corner)
     - 50
     - not measured yet
     -
   * - enable
     - 3
     - 150
     - not measured yet
     -
   * - noise
     - 6 (2 a corner)
     - 1,000
     - not measured yet
     -
   * - fouvo size-vco
     - 1 a build
     -
     - 24.8 s (18.4 s wall on 2 workers)
     - the command of `make size-vco`, timed with its ngspice children

With 84 tuning runs at the 1.86 s of the kick transient, the tuning bench would take about 2.6 CPU minutes on the schematic, against the 9 minutes that Section 13 gives it on the extracted core. The extracted core's time a step is not measured yet, because the core is not laid out; it is measured when the core is drawn, and the tuning and Monte Carlo rows are then counted again from it.

4 Large-signal runs of the sizing
---------------------------------

The sizing runs its own ngspice decks for the oscillation it predicts: one drive run of the pairs at nine amplitudes and one AC run of the varactor's gate at each of the five corners and crossings, and a second drive run where a later round changes the mirror ratio. They are part of the 24.8 s of `fouvo size-vco` above and are not sign-off runs.
