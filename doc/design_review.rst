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
     - Release 2 (tuning bench, monotonic for every code), not built yet
   * - 6
     - Narrowing the turns at fixed d and n moves Rp from 1305 ohm to 1174 ohm and the current from 0.27 mA to 0.30 mA, far from 1.5 mA.
     - medium
     - The patch keeps both diameters and narrows only what the resistance sees. Its test records the current, and the fault is a listed miss if the current stays under 1.5 mA.
     - Release 2 (fault spiral_narrow_turns), not built yet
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
     - Release 2 (sizing test at 1.14 V and 0 C, crossing run), not built yet
   * - 11
     - The 4.8 um oxide above TopMetal1 holds TopMetal1, so taking 4.8 um as the crossover gap halves the crossover capacitance.
     - medium
     - Heights are summed with the embedded conductors taken out.
     - tests/test_kit.py (hand sums of 9.73 um and 2.8 um), tests/test_field.py (Cox against a field solve; Magic's figure is a listed miss in tests/misses.md)

2 Second review
---------------

A second reading of the plan and the specification gave the cases below. Each was run as the shortest simulation that shows it, or is recorded for the part that will hold it. The table gives the outcome of each case that held for the plan.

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
     - Every resistor of spiral_pi and inductor2 carries the TC1 of the kit's aluminium wiring model, and the model gives Rs at any temperature. Sizing the core with Rs at each corner's temperature comes with the VCO sizing.
     - tests/test_model.py (Rs at 85 C), tests/test_tank.py (tc1 on every resistor), and the tank bench at ss in the sign-off run
   * - 3
     - The charge pump holds its match only from 0.3 V to 0.9 V, but tuning cover and band overlap were to count frequencies reached up to VDD.
     - Band overlap and cover_pct are to be computed over VTUNE from 0.3 V to 0.9 V, with the monotonic check kept over 0 V to VDD.
     - Release 2 (tuning bench), not built yet; the rule stands in the open item of tuning_cover
   * - 4
     - The start-up bench subtracted bank and varactor loss from the negative conductance and ran at one code, giving 2.0 where the true ratio is 1.83.
     - Spiral, bank and varactor loss count as tank loss in the sizing and the bench, and the lowest ratio over the codes used and both VTUNE ends is reported.
     - Release 2 (startup bench), not built yet; the rule stands in the open item of startup_margin
   * - 5
     - The benches left out the 50 fF loads that the sizing assumes, which moves the top band edge by 1.4 %.
     - Every vco_core bench places 50 fF from LA to VSS and from LB to VSS, on the schematic and on the extracted runs.
     - Release 2 (every core bench), not built yet; the rule stands in the open items of the core's rows
