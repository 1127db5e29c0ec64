Sign-off run budget of the VCO
==============================

1 Basis
-------

The budget of the VCO benches is counted from the codes that the sizing reports at each corner, as Section 13 (Budgets) of the Fouvo architecture asks. A code is used when its band over VTUNE 0.3 V to 0.9 V reaches 424 MHz to 442 MHz. The sizing reports two lists at each corner, the codes whose oscillation reaches the window and the codes whose small-signal resonance reaches it. The sizing holds each list to at most four codes at every corner (design review, finding 16), and its start-up ratio is held over both lists together.

The codes below come from build/vco/sizes.json of `make` at commit 71c7242 (the core of mirror ratio 22, bank unit cap_cmim of a 3.0 % code step, varactor band of 1.6 code steps). A code counts as used when its predicted oscillation band reaches the window divided by 1 plus the prediction's rise of 0 % to 0.55 %.

2 Codes used
------------

The codes used at each sign-off corner are listed below, with the codes that the benches measure. The benches pick codes by their AC resonance, which lies up to 3 % under the oscillation, so they take every code whose small-signal band reaches 424 MHz / 1.03 to 442 MHz. That pick holds every code used.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - By oscillation
     - By small-signal resonance
     - Measured by the benches
   * - tt
     - 6, 7, 8 (3)
     - 5, 6, 7 (3)
     - 5, 6, 7, 8 (4)
   * - ss
     - 5, 6, 7 (3)
     - 5, 6 (2)
     - 5, 6, 7 (3)
   * - ff
     - 6, 7, 8, 9 (4)
     - 6, 7, 8 (3)
     - 6, 7, 8, 9 (4)

Over the three corners, 10 codes are used and the benches measure 11. The tuning bench runs 7 points a code, so it makes 77 transients, within the 84 that Section 13 allows for four codes a corner.

3 Runs and CPU time
-------------------

The runs of each bench over tt, ss and ff are given below with the CPU time of one deck at each corner. The times were measured on the schematic core of commit 71c7242, one ngspice process and thread a deck, each corner pinned to a core of its own (fouvo.benches.run, user and system time of the ngspice child). The Monte Carlo figure is one sample without the mismatch models, which signoff adds.

.. list-table::
   :header-rows: 1
   :widths: 18 30 10 14 14 14

   * - Bench
     - Runs over three corners
     - Cycles
     - tt (s)
     - ss (s)
     - ff (s)
   * - startup
     - 3 decks, 16 codes at 2 VTUNE ends each
     - AC
     - 1.5
     - 2.0
     - 1.5
   * - amplitude
     - 3 decks, 3 transients each
     - 50
     - 6.3
     - 7.0
     - 6.3
   * - tuning
     - 3 decks, 7 transients a code measured
     - 50
     - 58.1
     - 42.7
     - 56.3
   * - montecarlo
     - 120 decks, one sample each
     - 50
     - 3.2
     - 3.3
     - 3.2
   * - enable
     - 3 decks
     - 600
     - 25.6
     - 25.0
     - 26.3
   * - noise
     - 3 decks, .noise and one transient each
     - 1,080
     - 67.6
     - 70.3
     - 67.9

The benches take about 14 CPU minutes over the three corners, 6.5 of them in the Monte Carlo samples, against about 43 that Section 13 gives the extracted core. The whole `signoff run signoff/vco.toml`, with DRC, LVS and extraction of the spiral and the fault pair_half_width, took 7 min 2 s of wall time and 13 min 10 s of CPU pinned to two cores (taskset -c 0,1) on the same build. The extracted core's time a step is not measured yet, because the core is not laid out. It is measured when the core is drawn, and the tuning, Monte Carlo and noise rows are then counted again from it. At 1 ms a step, the noise transient of about 173,000 steps would take about 3 minutes a run, above the 2 minutes of Section 13, which then shortens the noise record to 600 cycles.

4 Large-signal runs of the sizing
---------------------------------

The sizing runs its own ngspice decks for the oscillation it predicts: one drive run of the pairs at nine amplitudes and one AC run of the varactor's gate at each of the five corners and crossings, and a second drive run where a later round changes the mirror ratio. They are part of the 25 s of CPU that `fouvo size-vco` takes, and are not sign-off runs.
