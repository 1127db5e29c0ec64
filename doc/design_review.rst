Design review
=============

1 Plan review
-------------

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it at the worst corner and reported only faults that they could show. The table below gives each finding with its failing case, its severity, the fix now in the plan or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the release that adds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A square spiral with IND marker, pins and labels is extracted by the kit's LVS deck as d=0 and nr_r=1, and without a TEXT label inductor2 no device is extracted and LA shorts to LB.
     - high
     - The drawn family is the symmetric octagon with TopMetal1 crossovers and the TEXT label. The schematic carries w, s, d and turns. The square spiral is modelled, not drawn.
     - tests/test_layout.py, tests/test_tank.py (schematic sizes), and the lvs check of cell spiral in the sign-off run of .ci/run
   * - 2
     - The paper's equal weights drive the search to one-turn spirals of about 1.6 ohm of Rp, which need 75 mA to 200 mA.
     - high
     - Named goals after the paper's Section IV. The VCO uses max Rp and min d, with SRF as a constraint and an L window from the tank capacitance.
     - tests/test_search.py (max-Rp winner under 1.5 mA), tests/test_study.py (equal weights over the whole octagon grid with no L window pick one turn, 0.9 ohm and 243 mA). With the L window and the SRF floor the search itself does not reach such spirals, which is a listed miss in tests/misses.md.
   * - 3
     - Plain mirrors cannot hold UP/DN within 3 % over 0.3 V to 0.9 V.
     - high
     - Regulated pump with a replica leg, and a feasibility study with its own review at the start of Release 4.
     - Release 4 (charge pump match bench and feasibility study), not built yet
   * - 4
     - The sign-off budget left out the tuning bench and the length of the noise record.
     - high
     - Tuning only on codes that reach 424 MHz to 442 MHz, 50-cycle transients from a kick, noise from the jitter of 1,000 cycles, and a run count table.
     - CI time of each landing; the extracted step time is measured in Release 3
   * - 5
     - A varactor with drain, source and bulk at VTUNE tunes in a U, 435 MHz to 461 MHz and back to 432 MHz over 0 V to 1.2 V.
     - high
     - N-well at VDD, drain and source at VTUNE, and the gate coupled and biased where the step falls outside 0 V to VDD. Five VTUNE points per code.
     - tests/test_vco_transient_benches.py runs benches/tuning.sp on the built core at tt, ss and ff and fails unless the frequency of every code used falls from each of the seven VTUNE points, 0 V to VDD, to the next. In the run of this landing every code fell, and the smallest fall was 0.033 MHz at ff, code 10, from 0.9 V to 1.26 V. The sign-off run prints the same flags.
   * - 6
     - Narrowing the turns at fixed d and n moves Rp from 1305 ohm to 1174 ohm and the current from 0.27 mA to 0.30 mA, far from 1.5 mA.
     - medium
     - The patch keeps both diameters and narrows only what the resistance sees. Its test records the current, and the fault is a listed miss if the current stays under 1.5 mA.
     - tests/test_fault_narrow_turns.py applies tests/faults/spiral_narrow_turns.patch to a copy and reruns the tank and the sizing there. On the build of commit 71c7242 Rs rose from 32.4 ohm to 67.7 ohm at the same L, and the sized core current from 0.250 mA to 0.551 mA at ff, the highest of tt, ss and ff, so the case that it fails the 1.5 mA row is a listed miss in tests/misses.md. The fault entry spiral_narrow_turns of signoff/vco.toml runs with signoff run --release. Run once through signoff's fault check with that flag taken off in a copy, it left core_current/schematic met, with the amplitude bench at 0.530 mA to 0.621 mA over tt, ss and ff.
   * - 7
     - With the pair's guard ring deleted the bulks stay on VSS through other taps, so neither LVS nor LU.b fails.
     - medium
     - An own check of the ring (closed, contacted p+ around the pair, on VSS) is the fault's command.
     - Release 3 (fault guard_ring_deleted), not built yet
   * - 8
     - Octagon d 500 um, w 5 um, 15 turns: lumped L 131.5 nH against 152.3 nH from Y11.
     - medium
     - The tool reports the effective Leff, Q, Rp and SRF of its own pi model, and the ngspice and scikit-rf checks compare those.
     - tests/test_effective.py (ngspice AC of spiral_pi against the effective figures, and this spiral), tests/test_twoport.py (scikit-rf Leff and Q). With the turn-to-turn capacitance of the second review the gap is larger than the finding's: lumped 131.5 nH against an effective 269.4 nH with LB grounded and 207.4 nH balanced.
   * - 9
     - The reject-and-redraw loop has no bound, so an impossible SRF floor or a garbled width rule never ends a generation.
     - medium
     - At most 200 draws a child, then an error that names the constraint that rejected most draws.
     - tests/test_search.py (impossible SRF floor, garbled rule file, and a feasible corner that must not stop the search)
   * - 10
     - At ss, 0 C and 1.14 V, Vgs,n + Vsg,p at gm/Id 15 is 1.148 V, above the supply.
     - medium
     - Headroom is checked at every corner and crossing, with the pairs moved into weak inversion and a longer tail where needed.
     - tests/test_vco.py (the sizing's headroom row at ss, 0 C and 1.14 V, and the supply 2 mV past the limit failing it), the ss_cold crossing of every run of fouvo size-vco (headroom 70.8 mV over the tail's Vdsat at commit 7ebab49), and the crossing run ss_cold of `make crossings` (doc/crossings.rst: start-up ratio 3.31, swing 890 mVpp, tuning cover 5.1 % on that build)
   * - 11
     - The 4.8 um oxide above TopMetal1 holds TopMetal1, so taking 4.8 um as the crossover gap halves the crossover capacitance.
     - medium
     - Heights are summed with the embedded conductors taken out.
     - tests/test_kit.py (hand sums of 9.73 um and 2.8 um), tests/test_field.py (Cox against a field solve; Magic's figure is a listed miss in tests/misses.md)

2 Second review
---------------

A second reading of the plan and the specification gave the five cases below, and the fix of each is now in the plan. Cases 1 and 2 concern the spiral, and the tests named in the table hold their spiral part. The figures of case 1 come from the ngspice deck of tests/test_review_cases.py. Cases 3 to 5 concern the VCO core. Their figures are those of the reading and have not been run in this project. Cases 4 and 5 are held by the start-up and amplitude benches, and case 3 by the tuning bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The spiral model had no turn-to-turn capacitance. In the symmetric octagon neighbouring rings sit near opposite ends of the winding, so octagon d 600 um, w 6 um, s 2.1 um, 14 turns resonates at 606 MHz in ngspice, against 1218 MHz without the turns' sidewalls.
     - Sidewall capacitance between neighbouring turns, each half gap weighted by the square of its share of the port voltage, is in the model, the search, spiral_pi and the inductor2 view.
     - tests/test_model.py (hand sum, 342.6 fF for this spiral), tests/test_review_cases.py (ngspice AC of spiral_pi)
   * - 2
     - A fixed resistor in spiral_pi keeps its 27 C value at 85 C, so Rp is overstated by about a fifth at the ss corner.
     - Every resistor of spiral_pi and inductor2 carries the TC1 of the kit's aluminium wiring model, and the model gives Rs at any temperature. The VCO sizing takes the spiral's admittance at each corner's temperature.
     - tests/test_model.py (Rs at 85 C), tests/test_tank.py (tc1 on every resistor), and the tank bench at ss in the sign-off run
   * - 3
     - The charge pump holds its match only from 0.3 V to 0.9 V, but tuning cover and band overlap were to count frequencies reached up to VDD.
     - Band overlap and cover_pct are to be computed over VTUNE from 0.3 V to 0.9 V, with the monotonic check kept over 0 V to VDD.
     - benches/tuning.sp (cover_pct over VTUNE 0.3 V to 0.9 V, monotonic flags over 0 V to VDD), the tuning_cover/schematic item of the sign-off run, and tests/test_vco_transient_benches.py (a stand-in whose bands overlap, one with gaps between its bands, and one that rises at VDD)
   * - 4
     - The start-up bench subtracted bank and varactor loss from the negative conductance and ran at one code, giving 2.0 where the true ratio is 1.83.
     - Spiral, bank and varactor loss count as tank loss in the sizing and the bench, and the lowest ratio over the codes used and both VTUNE ends is reported.
     - benches/startup.sp (lowest ratio over the codes used and both VTUNE ends, spiral, bank and varactor loss as tank loss), the startup_margin/schematic item of the sign-off run, and tests/test_vco_benches.py
   * - 5
     - The benches left out the 50 fF loads that the sizing assumes, which moves the top band edge by 1.4 %.
     - Every vco_core bench places 50 fF from LA to VSS and from LB to VSS, on the schematic and on the extracted runs.
     - benches/startup.sp, amplitude.sp, tuning.sp, montecarlo.sp and enable.sp place both loads; the noise bench of Release 2 is not built yet

3 Release 2 review
------------------

Before the VCO core is sized, the Release 2 plan was read against the Release 1 figures of the chosen octagon (d 555.28 um, w 7.78 um, 15 turns, lumped L 86.8 nH and Rp 1418 ohm, balanced L 102.8 nH at 433 MHz). Five findings came back, numbered on from the plan review, and each is now fixed in the plan. The failing cases give the figures of that reading. The table below gives each finding with its failing case, its severity, the fix in the plan and the test, run or issue that covers it. Findings 12, 13 and 16 concern the VCO sizing of Release 2. The sizing's own tests, the comparison with the start-up bench and the tool's own transient check are named, and the comparison with the tuning bench are named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The balanced effective L of 102.8 nH already holds 0.243 pF of the spiral's own capacitance. Adding that capacitance again puts a 433 MHz tank at 397.7 MHz, and a bank sized to it runs at 471 MHz, 8.8 % high. A fixed L also overstates the tuning gain by 12 %.
     - high
     - Resonance is solved on the admittance of spiral_pi itself at each corner's temperature, and only the core's capacitance is added to it.
     - tests/test_resonance.py (the tool's resonance of spiral_pi with a plain capacitor against an ngspice AC run within 0.3 % at the nominal capacitance and at plus and minus 20 %), tests/test_vco.py (the middle code oscillating at 433 MHz); tests/test_vco_agreement.py (the tool's small-signal resonance of every code at VTUNE 0.3 V and 0.9 V against the start-up bench's AC resonance at ss within 1 %, worst -0.18 % at code 0 on the build of commit 71c7242); tests/test_vco_oscillation.py (the tool's oscillation frequency against a 50-cycle kick transient of the built core at tt, at the lowest, middle and highest code used and VTUNE 0.3 V, 0.6 V and 0.9 V, within 1 %, worst -0.34 % at code 6 and 0.6 V on that build); tests/test_vco_transient_benches.py (the tool's frequency of every code measured at the seven VTUNE points against the tuning bench's transient at tt within 1 %; on that build the tool lay up to 0.40 % under the bench at tt, 0.44 % at ss and 0.23 % at ff in the sign-off run's tuning decks, and up to 0.07 % over it)
   * - 13
     - At ss and 85 C the hot spiral has Rp 1192 ohm at 433 MHz but 1058 ohm at 407 MHz, the low end of the lowest code, so a ratio sized to 2.2 at 433 MHz falls to 1.95 there.
     - medium
     - The tank loss is the real part of the spiral's admittance at each code's own frequency and at both VTUNE ends.
     - tests/test_vco.py (a code resonating at 407 MHz at ss and 85 C is charged the spiral's loss there, Rp 1058 ohm; on the case tests/cases/vco_low_code.json, the lowest code used runs from 424 MHz to 407 MHz at ss, is charged the spiral's loss at 407 MHz and holds the least ratio); tests/test_vco_agreement.py (the tool's ratio at each code and VTUNE end that the bench measures against the start-up bench at ss within 3 %, worst +0.21 % at code 7 and 0.9 V on the build of commit 71c7242)
   * - 14
     - The chosen spiral resonates at 866 MHz differentially on the sign-off view, at about 1,076 MHz differentially on the pi model and at 709.6 MHz single-ended with LB grounded, so the SRF row could pass or fail on a convention.
     - high, held in part
     - One measure is used everywhere (srf_mhz), the differential SRF at 85 C with the whole plate capacitance at the ports, because the spiral is only ever driven differentially. The tank bench prints the single-ended SRF beside it as srf_single_mhz, which gates nothing.
     - tests/test_srf_measure.py runs benches/tank.sp in ngspice at 85 C on the sign-off view (the inductor2 view and the own extraction) of the d 555.28 um pick and of the d 345.96 um octagon, and holds its srf_mhz to the search's judged SRF within 1 %. It holds srf_single_mhz to a hand sum of the same view, and both SRFs of the bench on spiral_pi to the tool's effective figures.
   * - 15
     - The plan put the CI time of Release 1 at 20 minutes, where the landed CI took about 4 minutes on eight cores. The budget table's 48 minutes exceeded the 40 minutes given to signoff, DRC, LVS, extraction and the fault rebuilds were missing, and 2,900 steps at 150 us is 0.44 s, not 3 s.
     - high, held in part
     - The budget is redone with the measured 116 steps a cycle and the missing rows, about 43 CPU minutes in all.
     - CI time of each landing on two cores (taskset -c 0,1 bash .ci/run) against the budget table, and the extracted step time in Release 3 when the core is drawn. The clean clone of commit 6bfa350, the last of Release 2 on the schematic, took 13 min 41 s (make 130 s, make test 256 s, signoff run 435 s), within the 60 minutes and within the 10 minutes for the build and the tests; doc/budget.rst counts the bench runs from the codes used.
   * - 16
     - The MIM corners move the frequency by about 3.7 % each way, so a bank sized only for overlap can leave six or seven codes inside 424 MHz to 442 MHz at a corner, which is 147 tuning runs in place of 84.
     - medium
     - The bank is sized so that at most four codes reach 424 MHz to 442 MHz at any corner, and the sizing reports the codes used, from which the budget is counted.
     - tests/test_vco.py (test_codes_used_above_four_fail: five codes reaching the window fail the sizing's row and four pass, with the table in either order; test_codes_rule_holds_oscillation_and_resonance_alike: five codes by oscillation or five by small-signal resonance at a corner fail the verdict, four of each pass). The codes used at each corner, by oscillation and by resonance, are in build/vco/sizes.json, and the budget counted from them is in the budget document.

The run of tests/test_srf_measure.py with ngspice-45 gave the figures below at 85 C. The single-ended SRF of the sign-off view lies below that of the pi model because, with LB grounded, the whole plate capacitance at LA stands across the spiral, where the pi model spreads it over its middle node.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Spiral
     - Search SRF (MHz)
     - Bench srf_mhz (MHz)
     - Bench srf_single_mhz (MHz)
     - Pi model, LB grounded (MHz)
   * - octagon d 555.28 um, w 7.78 um, 15 turns
     - 866.01
     - 866.01
     - 662.17
     - 708.24
   * - octagon d 345.96 um, w 3.86 um, 19 turns
     - 866.01
     - 866.01
     - 753.98
     - 787.69

4 Review of the changes to Release 2
------------------------------------

Four changes to the plan were made while Release 2 was built: the benches pick their codes against a window shifted down by the oscillation's rise over the small-signal resonance, the varactor's gate is biased from an rppd divider with its own decoupling, the tool predicts the oscillation frequency from large-signal capacitances, and the spiral search ranks four restarts together under a goal whose weights the targets file gives. One reviewer who had no part in them read the specification, the plan and the project at commit 7ebab49, and ran the benches, the sizing's cell characterisation, own decks and the search on a clone of it. The table below gives the four faults that were shown, each with the fix now in the project and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The benches' pick holds codes whose oscillation never reaches 424 MHz to 442 MHz, and rows are judged there. At ss the pick was codes 4 to 8 while only 5 to 7 oscillate in the window, so gm_ratio came from code 8 (2.117 against 2.224 at code 7), and the amplitude bench measured codes 4, 6 and 8.
     - low
     - None to the pick, because it errs on the safe side: it holds every code used and at most one more at each end. The sizing reports the same pick as codes_benched and holds its ratio there to the specification's factor (verdict row ratio_benched). After the fixes of findings 18 and 19 the pick at ss is codes 5 to 7, the codes used.
     - tests/test_vco_agreement.py (the bench's pick equals the tool's at ss and holds the codes used); doc/budget.rst counts the runs from the pick
   * - 18
     - The tool's oscillation frequency lay 0.02 % to 0.52 % under the transient at every corner and crossing, and at ff the transient put code 9 at 424.31 MHz, so five codes reached the window where the tool counted four (design review, finding 16).
     - low
     - Codes used are counted against the window divided by 1 plus the rise of 0 % to 0.55 % (prediction_rise_pct in targets/vco.toml). The bank step was raised from 2.2 % to 3.0 % and the varactor's band set to 1.6 steps, so that at most four codes are counted at every corner and crossing. The middle_frequency row holds the tool's own figure; a 50-cycle transient of code 7 at 0.6 V and tt runs 0.31 % above it (434.45 MHz against 433.09 MHz on the build of commit 71c7242).
     - tests/test_vco.py (four codes pass and five fail), tests/test_vco_transient_benches.py (the tool against the tuning bench at tt within 1 %), and the sign-off run's tuning decks at ff, where codes 6 to 8 reach the window on that build
   * - 19
     - At ss, 0 C and 1.26 V, a crossing that the plan did not list, the varactor's 90 % point sat at 0.881 V, past the project's own 0.85 V, and neighbouring bands overlapped by 0.198 of the narrower band against the project's 0.25.
     - medium
     - The crossing ss_cold_high is added to the crossings of targets/vco.toml, so that the device tables, the sizing and the crossing runs cover it. The sizing holds it to the bounds alone (step inside 0.3 V to 0.9 V, bands that overlap). Two attempts to lower the step for the project's margins there (aims of 0.67 V and 0.68 V in place of 0.69 V) let the frequency rise near VDD at ff by 1.3 kHz and 0.5 kHz, so the margins are not met at that crossing. On the build of commit 71c7242 its 90 % point lies at 0.868 V and its least overlap is 0.233.
     - the sizing's verdict rows at ss_cold_high, and the crossing run ss_cold_high (doc/crossings.rst: cover 6.91 %, ratio 3.41, monotonic in every code)
   * - 20
     - VB charges through the divider into about 30 pF with a time constant of about 9 us. After EN rises the frequency creeps up by about 0.15 % over tens of microseconds, and after a supply ramp it starts 1.2 % to 1.3 % low at 1.5 us.
     - low
     - None to the circuit. The PLL follows a drift of that size, the specification has no row for frequency settling, and the enable row is judged on the amplitude, which settles within 0.1 us. The comment in targets/vco.toml now gives the time constant.
     - the reviewer's supply-ramp and EN decks on the clone of commit 7ebab49, which are not part of the project; no bench holds the frequency's settling

Cases that were worked and hold: the oscillation rose 0.17 % to 2.52 % over the small-signal resonance at every corner and crossing, inside the benches' 3 %, so no code used was missed; cover_pct cannot pass over a gap, because every band is continuous in VTUNE and 50-cycle transients read within 0.11 % of 400-cycle runs; the Monte Carlo, enable and noise benches' middle code was the middle of the codes used at tt, ss and ff; VB, the gates' leakage, the bias path's loss (1.4 % to 2.1 % of the spiral's) and its noise (about 19 dB under the stretch row) hold at the corners; and the search's pick held across 200 seeds at 2,000 generations, within 0.03 % of Rp, with the diameter weight of -0.4 costing no current against a weight near zero.

5 Release 3 review
------------------

Before the core is drawn, the Release 3 plan was read against the project at Release 2 (every row met on the schematic), with small KLayout and ngspice runs of the reading's own. Five findings came back, numbered on from the review of the changes to Release 2, and each is now fixed in the plan. The table below gives each finding with its failing case, its severity, the fix in the plan and the test, run or step of Release 3 that covers it. Only the first step of Release 3 (the laygo2 technology and vco_gm) is built, so four rows name a later step.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - Magic writes one device a finger, so the extracted core grows from 28 MOS instances to about 330. A schematic copy split finger by finger ran 9 times slower a step and 8.5 to 15 times slower a deck, and every deck scans all 16 codes before its transients, so today's 14 CPU minutes of benches would become 120 to 210 and break the 60-minute CI.
     - high
     - Every deck scans only the judged codes and their neighbours, the tuning bench runs the two VTUNE ends, the Monte Carlo transient is the shortest that agrees with a 200-cycle run, the noise run scales its sources and the enable run is shortened. The step time is measured on a stand-in (the extracted vco_gm with the schematic leaves) as soon as vco_gm is drawn.
     - Release 3, in the step that cuts the benches for the extracted core (not built yet). vco_gm is drawn in this landing, and the drc, lvs and pex times of vco_gm in the sign-off run of .ci/run are its first measured layout figures; CI time of each landing
   * - 22
     - The kit's deck codes LU.b as N+ Activ that does not touch a tie grown by 20 um, so a 60 um N+ strip with a tap 2 um from one end gave no marker although 38 um of it lie beyond 20 um.
     - medium
     - An own LU.b check runs on every layout: N+ Activ outside NWell, less every pSD tie grown by 20 um, must leave nothing.
     - Release 3, in the step that draws vco_bank and vco_varactor (not built yet); the row fouvo:layout:rule_latchup of signoff/pending stays open until then
   * - 23
     - Extracted devices carry pre_layout=0, which drops the model's own junction estimate. That change alone moved code 7 at VTUNE 0.3 V and tt from 433.7 MHz to 458.8 MHz, and a wiring total cannot correct it, because vco_core.wiring_fF sums every wiring capacitor of the cell.
     - medium
     - The sizing is re-centred from the extracted start-up bench's resonance of each code against its own prediction, and the drawn diffusion may be modelled in the device tables.
     - Release 3, in the step that assembles vco_core (not built yet): a test holding the tool's resonance of the middle code at tt to the extracted start-up bench's within 0.5 %
   * - 24
     - pair_half_width names spec:startup_margin/schematic and rebuilds only the sizing and the netlists. Once the core has a layout no /schematic item is emitted, and the copy keeps the full-width GDS, so only LVS fails.
     - medium
     - With the core's layout the fault names spec:startup_margin and its build runs fouvo layout as well.
     - Release 3, in the step that assembles vco_core (not built yet): the fault caught on the extracted core in CI. Until then the fault is caught on the schematic in the sign-off run of .ci/run
   * - 25
     - The Verilog-A table was to come from a sign-off run, but make builds the views before signoff run, a committed table cannot be held to a fresh build, and OpenVAF has no $table_model.
     - medium
     - The model's table is the tool's own prediction at tt from sizes.json, written out as code by its generator and compiled at make. The comparison with the extracted tuning figures runs after signoff run.
     - Release 3, in its last step (the Verilog-A model and the datasheet, not built yet): the three-point comparison within 1 % in CI

6 Review of the vco_gm layout
-----------------------------

The layout scheme of vco_gm (the laygo2 technology, the pairs in two ABBA and BAAB rows inside their rings, the bias block and the ring check) was read by a reviewer who had no part in it. The reviewer drew vco_gm from copies of sizes.json with one device changed, ran the sizing with changed settings, and ran drc, lvs and pex of each case in a scratch sign-off project of the reviewer's own. Eight findings came back, numbered on from the Release 3 review. The table below gives each with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - With pair_n at 80 um in 16 fingers the middle unit of each row has three inner sources, so its one gate strap was placed on the axis, where the TAIL strap runs down on Metal3. lvs failed with TAIL joined to LB, while drc and the ring check passed.
     - high
     - The middle unit always takes two gate straps, at a quarter and three quarters of its inner sources, which are symmetric about the axis. The shipped drawing is unchanged (an XOR of every layer gave nothing). The 16-finger case and a 16-finger PMOS pair then passed drc, lvs and pex in the reviewer's scratch project.
     - tests/test_gm_layout.py::test_sixteen_finger_pair_keeps_tail_apart, which fails on the old placement
   * - 27
     - The sizing rounds each pair to an even finger count, the layout needs a multiple of 8. Sizing runs with iref_ua = 15, margin = 2.6 and margin = 3.0 gave pair_p 50, pair_n 46 and pair_n 34 fingers, and the last also a reference of 2 fingers, which the bias row does not draw. Each was refused with one clear line, but a new sizing should give a new layout without a hand edit.
     - high
     - None yet. Rounding the pairs to a multiple of 8 in the sizing was tried and changed the shipped design (pair_p 48 to 56 fingers, mirror ratio 22 to 21, no fixed bank capacitor), so it was taken back. The layout will learn other finger counts, or the sizing will take the layout's grouping, when the sizing is re-centred on the extracted core in Release 3.
     - tests/test_gm_layout.py::test_sized_pairs_can_be_drawn, a listed miss in tests/misses.md
   * - 28
     - A pair of 8 fingers passed the multiple-of-8 test and crashed the generator with an IndexError (exit 1, a traceback).
     - medium
     - A pair needs at least 16 fingers, and fewer are refused with one line.
     - tests/test_gm_layout.py::test_eight_finger_pair_is_refused (pair_n and pair_p)
   * - 29
     - Pair fingers of 2.25 um and 2.5 um put the gates' Metal2 segment 0.095 um and 0.14 um from the D_A track (12 M2.b errors each). At 2.7 um and 3.0 um drc passed, but the reviewer's own measure found 0.5 um lines 0.22 um to 0.23 um apart over more than 1 um, under the 0.24 um of Mn.e. The tail's tracks were spaced by Mn.b. On a small GDS of two such Metal2 lines the kit deck reported no M2.e marker; that was seen by the reviewer and not repeated here.
     - medium
     - The generator refuses a gate segment or the tail's gate contact row closer than Mn.e to a Metal2 track, and spaces the tail's tracks by Mn.e. The shipped 5 um pair and 3 um tail fingers hold both. The own measure of the wide-line spacing rules is still to be written (row fouvo:layout:rule_wide_spacing of signoff/pending).
     - tests/test_gm_layout.py::test_narrow_pair_fingers_are_refused; the own wide-spacing measure in Release 3, in the step that draws vco_bank and vco_varactor (not built yet)
   * - 30
     - Bias fingers under 0.30 um were drawn with contacts that do not fit their Activ (Cnt.g at 0.15 um, Cnt.c at 0.29 um).
     - medium
     - The MOS row template refuses a finger narrower than a contact with its Activ enclosure on both sides (0.30 um), and the generator reports it in one line.
     - tests/test_gm_layout.py::test_bias_finger_holds_a_contact (0.29 um refused, 0.30 um drawn)
   * - 31
     - The ring check found each contact's net through the ring's diffusion, so the NMOS ring's Metal1 cut into 18 floating islands still gave RING PASS with 162 contacts on VSS, and drc and lvs passed too.
     - medium
     - A contact counts only when the Metal1 over it reaches the ring's net through metal and vias. The islands case now fails with 90 contacts and a gap of 16.76 um, and the drawn cell still passes with 182 and 228 contacts.
     - tests/test_ring_check.py::test_floating_metal1_islands_fail (NMOS and PMOS) and test_islands_strapped_on_metal2_pass
   * - 32
     - With the guard_ring_deleted patch lvs fails too, because the NMOS dummies' gates reach VSS only through the ring's Metal1. The patch's header and signoff/vco.toml said that drc and lvs could not see a deleted ring.
     - low
     - Both now say that lvs fails as well, and that the ring check is the fault's command because an open ring or a lone tap strip passes drc and lvs.
     - tests/test_gm_layout.py::test_deleted_guard_ring_fails_the_ring_check, and the fault run of the sign-off run of .ci/run
   * - 33
     - The architecture puts both diffusions of a dummy on the source net. The layout and the schematic put the right dummy of a row of an odd finger count on the drain, as in every bias device and an odd tail.
     - low
     - The code stands, because a dummy shares the diffusion at the row's end and lvs agrees with it. The rule is written in the README's layout section.
     - tests/test_gm_layout.py::test_gates_match_the_schematic and the lvs check of vco_gm in the sign-off run of .ci/run

Cases that were worked and hold: A and B each have half their fingers in every row with their centroids on the axis (shipped, 40 fingers and L 0.13 um); pex puts the wiring of LA and LB within 0.15 % to 0.31 % of each other in every drawn case (95.6 fF and 95.4 fF shipped); odd tails of ratio 21 and 27, IREF 12 uA, a 10 um reference finger and pairs of L 0.13 um pass drc and lvs; the reviewer's own LU.b measure is clean on every drawn case; and a missing, empty, cut or wrong-cell GDS is refused by the ring check with one line.
