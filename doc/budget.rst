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

Over the three corners, 10 codes are used and the benches measure 11. At that commit the tuning bench ran 7 points a code, so it made 77 transients, within the 84 that Section 13 allowed for four codes a corner. It now runs the two VTUNE ends only, 22 transients (Section 7).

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

The benches take about 14 CPU minutes over the three corners, 6.5 of them in the Monte Carlo samples, against about 43 that Section 13 gives the extracted core. The whole `signoff run signoff/vco.toml`, with DRC, LVS and extraction of the spiral and the fault pair_half_width, took 7 min 2 s of wall time and 13 min 10 s of CPU pinned to two cores (taskset -c 0,1) on the same build. The extracted core's time a step was not measured at that commit. It is now measured on a stand-in (Section 5), and the rows are counted again from it (Section 6). At 1 ms a step, the noise transient of about 173,000 steps would take about 3 minutes a run, above the 2 minutes of Section 13, which then shortens the noise record to 600 cycles.

4 Large-signal runs of the sizing
---------------------------------

The sizing runs its own ngspice decks for the oscillation it predicts: one drive run of the pairs at nine amplitudes and one AC run of the varactor's gate at each of the five corners and crossings, and a second drive run where a later round changes the mirror ratio. They are part of the 25 s of CPU that `fouvo size-vco` takes, and are not sign-off runs.

5 Stand-in step time
--------------------

The extracted core is not drawn yet, so its time a step is measured on a stand-in. The stand-in is the schematic vco_core of commit a6a5e78 with its vco_gm replaced by signoff's extraction of the drawn vco_gm (`signoff extract signoff/vco.toml vco_gm`), and with the schematic vco_bank and vco_varactor kept. The extraction writes every finger as its own device and adds coupling capacitance only, because Magic runs it with `extract no resistance`. Its ports come in the schematic order (VDD VSS LA LB EN IREF).

The netlists compare as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - MOS instances
     - Capacitors
     - Circuit equations
   * - schematic vco_core (20 dummy fingers included)
     - 48
     - 38 cap_cmim
     - 329
   * - stand-in vco_core
     - 225 (207 in vco_gm)
     - 38 cap_cmim, 27 extracted (235 fF)
     - 860
   * - stand-in with the bank and varactor split by finger
     - 347
     - as the stand-in
     - 1226

The decks benches/amplitude.sp and benches/montecarlo.sp of commit a6a5e78 were run at tt through fouvo.benches.run, one ngspice-45 process and thread a deck, pinned to cores 2 and 3. A copy of each deck printed `rusage all` after every transient and was otherwise unchanged, and its figures equal those of the unchanged deck. The CPU time is the user and system time of the ngspice child. The transient's share of it is the share that ngspice reports, because ngspice's own timers count wall time. The host was shared with other runs, so each figure is the least of 3 to 7 runs, and the medians lie 1 % to 26 % higher.

The time a step and a deck of each netlist is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Deck at tt
     - Netlist
     - Time points
     - Time a step (ms)
     - Deck CPU (s)
     - Step ratio
   * - amplitude
     - schematic
     - 15,077
     - 0.75
     - 13.4
     - 1
   * - amplitude
     - stand-in
     - 15,074
     - 3.23
     - 56.1
     - 4.3
   * - amplitude
     - split stand-in
     - 15,074
     - 5.91
     - 102.5
     - 7.9
   * - montecarlo
     - schematic
     - 5,026
     - 0.73
     - 5.5
     - 1
   * - montecarlo
     - stand-in
     - 5,027
     - 3.28
     - 23.8
     - 4.5
   * - montecarlo
     - split stand-in
     - 5,027
     - 6.33
     - 46.2
     - 8.6

Each transient takes 100 points a cycle on every netlist, with at most one step rejected, so the deck time follows the time a step. An AC point of the code scan costs 4.0 to 5.2 times the schematic's on the stand-in. The 20 dummy fingers of the schematic vco_gm cost no measurable time, since a copy without them took 0.73 ms and 0.70 ms a step in the two decks. The split stand-in writes each bank switch and varactor finger as its own instance, as Magic will, but has no parasitics outside vco_gm, so its ratio is the nearer estimate for the extracted core and a lower bound on it.

The stand-in oscillates as the schematic does. Its figures at tt are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Stand-in
     - Change
   * - swing_mvpp, codes 5, 6, 8
     - 1078.3, 1033.7, 939.6
     - 1076.4, 1031.9, 937.1
     - -0.2 % to -0.3 %
   * - core_ma, codes 5, 6, 8
     - 0.2528, 0.2528, 0.2521
     - 0.2528, 0.2529, 0.2521
     - under 0.1 %
   * - fosc_mhz, codes 5, 6, 8
     - 461.8, 448.0, 422.4
     - 456.0, 442.6, 417.8
     - -1.1 % to -1.3 %
   * - montecarlo swing_la_mvpp, swing_lb_mvpp (code 6)
     - 516.7, 516.8
     - 515.8, 515.9
     - -0.2 %
   * - montecarlo asym_pct, no mismatch models
     - -0.025
     - -0.011
     -

The resonance of every code falls by 1.2 % to 1.4 % on the stand-in, from the drain areas and wiring that the extraction adds. The codes used stay 5 to 8 at tt.

6 Extracted run count
---------------------

Section 13 (Budgets) of the Fouvo architecture planned about 59 CPU minutes for the extracted core, at about 10 times the schematic's time a step. The rows are recounted below with the measured step ratio, 4.5 for the stand-in and 8.6 for the split stand-in. The rows without the VCO core keep their planned time.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 14 13 13

   * - Bench
     - Runs
     - Cycles each
     - Planned (min)
     - Stand-in (min)
     - Split stand-in (min)
   * - tank, startup (4 codes, 2 VTUNE ends)
     - 6
     - AC
     - 1
     - 0.5
     - 0.9
   * - tuning (4 codes, 2 VTUNE ends)
     - 24
     - 50
     - 8
     - 3.6
     - 6.9
   * - amplitude
     - 9
     - 50
     - 3
     - 1.3
     - 2.6
   * - montecarlo
     - 120
     - 30
     - 24
     - 10.7
     - 20.7
   * - noise, scaled
     - 3
     - 200
     - 7
     - 3.1
     - 6.0
   * - enable
     - 3
     - 250
     - 5
     - 2.2
     - 4.3
   * - charge pump DC, Monte Carlo
     - 369
     - DC
     - 3
     - 3
     - 3
   * - DRC, LVS and extraction
     - 7
     -
     - 4
     - 4
     - 4
   * - faults
     - 3
     - as above
     - 4
     - 4
     - 4
   * - Total
     -
     -
     - 59
     - 32.6
     - 52.5

On the split stand-in the benches take about 53 CPU minutes, or 26 minutes on two cores, within the 40 minutes that Section 13 gives signoff. The ratio holds only against the schematic times of Section 3. On the shared host of these runs the schematic itself took 0.73 ms a step, about twice the time of Section 3, and the same rows counted from the measured milliseconds a step give 51 CPU minutes on the stand-in and 88 on the split stand-in. The CI run on two cores therefore decides, and if it exceeds the 40 minutes the Monte Carlo transient is shortened first.

7 Cuts of the benches
---------------------

The benches are being cut for the extracted core as Section 13 (Budgets) of the Fouvo architecture lists. Each cut is adopted only when every figure that a row judges at tt, ss and ff on the schematic stays within 0.5 % of the figure before it (phase noise within 0.5 dB). The state of each cut is given below. The runs were made on the working tree after commit a6a5e78 with `fouvo bench NAME --corner C` and, for the Monte Carlo samples, with signoff's own sample headers (the kit's mismatch sections and `.option seed=N`), one ngspice thread a run on a machine shared with other runs, so the CPU times carry up to 50 % of scatter.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Bench
     - Cut tried
     - Judged figures before and after
     - State
   * - tuning
     - transients at VTUNE 0.3 V and 0.9 V only, 22 over tt, ss and ff in place of 77
     - cover_pct 5.56535, 4.95411 and 5.09048 % at tt, ss and ff, and every frequency at 0.3 V and 0.9 V, identical before and after
     - adopted; CPU of the deck 3.3 to 3.5 times less (118 s to 35 s at tt). Monotonic tuning is held by tests/test_tuning_monotonic.py on benches/tuning_ac.sp, an AC scan at seven VTUNE points
   * - montecarlo
     - 40 cycles in place of 50, reading the last 20
     - each sample within 0.05 % (absolute, in asym_pct) of a 200-cycle run on ten samples at tt and ten at ss, 30 cycles missing it on tt sample 10 (0.051 %); the judged mean and 3 sigma bounds moved by at most 0.009 % absolute, which is 3.9 % of the bound at tt
     - not adopted: the bounds move by more than 0.5 % of themselves, for 12 % to 14 % less CPU a sample. The scatter comes from the time step (period / 100); with period / 400, 30 cycles lie within 0.018 % of 200 cycles
   * - noise
     - trnoise sources at 100 times their sized power and the result taken back by 20 dB, over 300 cycles in place of 1,000
     - linear up to 1e5 times the power (the jitter then about 1 % of the period); ss -115.74 to -115.71 dBc/Hz and ff -120.01 to -120.21 dBc/Hz; at tt single runs spread 1.2 dB
     - not adopted: ngspice 45 cannot seed trnoise (rndseed, setseed and .options seed were tried), and one 300-cycle record spreads about 0.4 dB (one sigma), so a test that holds the scaled run to the unscaled one within 0.5 dB cannot be made repeatable. A noise source built from sgauss, which follows rndseed, is the next step
   * - enable
     - 250 cycles in place of 600, and a second run of 600 cycles only when the first does not decide the row
     - settle_ns 69.8768, 94.5504 and 63.9451 ns at tt, ss and ff, identical before and after; the final amplitude within 0.1 %
     - adopted; CPU of the deck about half (57 s to 28 s at tt). The rule needs about the settled windows plus 101 cycles, so the shortest deciding runs were 132, 142 and 129 cycles at tt, ss and ff, and 250 cycles decide settling up to about 340 ns
