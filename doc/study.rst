Max-Rp against max-Q spirals on SG13G2
=======================================

1 Design of the study
---------------------

The study repeats Section IV of "Power Minimization of a 433-MHz LC VCO for an Implantable Neural Recording System" with the tool's lumped model and the SG13G2 metal stack. For each shape and each diameter cap, one search keeps the spiral of highest Rp under the cap and another the spiral of highest Q under the cap. The claim under test is the paper's: at the same outer diameter, the spiral of highest Rp has the lower Q and the higher Rp, and so needs the lower VCO current.

Every search uses the settings of the spiral flow, listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Value
   * - Generations
     - 100,000 a search (`make -j2 study`), 2,000 in CI (tests/test_study.py)
   * - Restarts
     - 4 a search, which share its generations (25,000 each in the study, 500 in CI)
   * - Parents, children
     - 10 parents, 180 children each, 1,800 scored children a generation
   * - Seed
     - 1, split by one numpy SeedSequence into a Generator for each restart
   * - SRF floor
     - 866 MHz, with Rs at 85 C
   * - L window
     - 33.78 nH to 675.5 nH (4 pF bank budget, 200 fF fixed capacitance)
   * - Diameter caps
     - 300 um, 400 um and 477 um (the paper's cap)
   * - Octagon space
     - d 60 um to 600 um, w 2 um to 30 um, 1 to 20 whole turns
   * - Square space
     - d 60 um to 700 um, w 2 um to 45 um, 1 to 20 turns in quarter turns
   * - Dense grid
     - d in 1 um steps, w in 0.1 um steps, every turn step of the shape

The search at each cap scores its own figure alone (goals rp_at_cap and q_at_cap). The paper's goals carry a negative weight on d, which at a fixed cap can only pull a pick below the cap. In a 300-generation run of the octagon under the 477 um cap (seed 1) as the study document of commit 23f1a1e gives it, the best Q that the max_q_cap goal with its d weight scored was 4.24 (d 394 um, w 4.94 um, 16 turns), while q_at_cap found Q 5.40 at d 477 um, w 11.32 um and 10 turns. With the four restarts of commit 0404f9b the same max_q_cap run also reaches Q 5.40 at that spiral. Three further searches run without a cap: the VCO's own goal vco, the paper's max Rp and min d (max_rp), and the paper's equal weights. Goal vco weights Rp by 1.0 and d by -0.4, as the targets file states with its reason, so that current comes before area. The restarts of a search rank their best lists together, and the pick is the best of that joint list.

The VCO current that a pick implies is the current at which the pair's negative conductance beats the tank loss by the start-up margin of the sizing rule, I = margin / (Rp gm/Id) with margin 2.2 and gm/Id 10, so a spiral of 1 kohm implies 0.22 mA.

2 Picks at each cap
-------------------

The table below gives both picks at each cap from `make -j2 study` of branch i7-search at commit 0404f9b (100,000 generations a search, seed 1, two cores). The implied current is that of Section 1.

.. list-table::
   :header-rows: 1
   :widths: 10 8 9 9 8 8 9 8 9 9 9

   * - Shape
     - Cap (um)
     - Pick
     - d (um)
     - w (um)
     - Turns
     - L (nH)
     - Q
     - Rp (ohm)
     - SRF (MHz)
     - Current (mA)
   * - Square
     - 300
     - max Rp
     - 300.00
     - 2.00
     - 20
     - 131.3
     - 2.588
     - 1062
     - 1414
     - 0.207
   * - Square
     - 300
     - max Q
     - 300.00
     - 5.00
     - 17.5
     - 57.3
     - 3.919
     - 650
     - 1986
     - 0.338
   * - Square
     - 400
     - max Rp
     - 400.00
     - 2.74
     - 20
     - 195.2
     - 3.808
     - 2162
     - 919
     - 0.102
   * - Square
     - 400
     - max Q
     - 400.00
     - 5.00
     - 20
     - 125.4
     - 5.197
     - 1839
     - 1051
     - 0.120
   * - Square
     - 477
     - max Rp
     - 436.21
     - 4.49
     - 20
     - 167.9
     - 5.346
     - 2527
     - 866
     - 0.087
   * - Square
     - 477
     - max Q
     - 477.00
     - 13.39
     - 10.5
     - 33.8
     - 5.939
     - 561
     - 1674
     - 0.392
   * - Octagon
     - 300
     - max Rp
     - 299.82
     - 2.45
     - 20
     - 100.4
     - 2.064
     - 696
     - 866
     - 0.316
   * - Octagon
     - 300
     - max Q
     - 300.00
     - 5.00
     - 14
     - 43.7
     - 3.133
     - 410
     - 1579
     - 0.536
   * - Octagon
     - 400
     - max Rp
     - 395.57
     - 5.00
     - 16
     - 89.0
     - 4.268
     - 1090
     - 866
     - 0.202
   * - Octagon
     - 400
     - max Q
     - 395.57
     - 5.00
     - 16
     - 89.0
     - 4.268
     - 1090
     - 866
     - 0.202
   * - Octagon
     - 477
     - max Rp
     - 441.65
     - 5.00
     - 13
     - 88.8
     - 4.407
     - 1120
     - 866
     - 0.196
   * - Octagon
     - 477
     - max Q
     - 477.00
     - 11.32
     - 10
     - 33.8
     - 5.400
     - 513
     - 1684
     - 0.429

The max-Rp pick has the lower Q and the higher Rp at five of the six caps, in the 100,000-generation run and in a 2,000-generation run of the same commit alike, which gave the same table. The square's max-Rp spirals are narrow (w 2 um to 4.5 um) with all 20 turns, and their Rp is 1.18 to 4.50 times that of the max-Q spirals of the same cap, so they need 22 % to 85 % of the current. Under the 477 um cap the square's max-Q spiral is wide (w 13.39 um at the 5 um spacing, 10.5 turns) and sits on the L floor.

The miss is the octagon under the 400 um cap, where both searches pick the same spiral (d 395.57 um, w 5.00 um, 16 turns) and neither figure can be strictly better. The dense grid agrees, because its highest Rp and its highest Q under that cap are also one spiral (d 395 um, w 5.0 um, 16 turns). There the winding is as wide as it can be before the TopMetal2 spacing steps from 2 um to 5 um for lines wider than 5 um, and the SRF floor sets the turn count, so both figures peak at one corner of the rules. The case is a listed miss in tests/misses.md. Under the 300 um and 477 um caps the octagon's max-Q spiral is a different family (w 5 um with 14 turns, and w 11.32 um at the 5 um spacing with 10 turns), and the max-Rp pick has 1.7 and 2.2 times its Rp.

3 Distance from the optimum
---------------------------

The dense grid evaluates the same model at every point of the space on a coarser step than the search's 0.01 um and keeps the highest Rp and the highest Q under each cap, inside the L window and above the SRF floor. The table below gives each pick as a share of the grid's optimum, from the 100,000-generation run of Section 2. A share a little above 100 % comes from the finer step of the search.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Shape
     - Cap (um)
     - Max-Rp pick, Rp of the grid's
     - Grid optimum Rp (ohm)
     - Max-Q pick, Q of the grid's
     - Grid optimum Q
   * - Square
     - 300
     - 100.00 %
     - 1062.3
     - 100.00 %
     - 3.919
   * - Square
     - 400
     - 100.01 %
     - 2161.5
     - 100.00 %
     - 5.197
   * - Square
     - 477
     - 100.02 %
     - 2526.6
     - 100.03 %
     - 5.938
   * - Octagon
     - 300
     - 100.65 %
     - 691.8
     - 100.00 %
     - 3.133
   * - Octagon
     - 400
     - 100.43 %
     - 1085.5
     - 100.14 %
     - 4.262
   * - Octagon
     - 477
     - 100.36 %
     - 1116.1
     - 100.02 %
     - 5.399

The search reached the grid's optimum at every cap. Under the 477 um cap the square's best Q of 5.938 lies at d 477 um, w 13.3 um and 10.5 turns, past the spacing step at w 5 um, which small steps from the narrow family do not cross. A single search of commit 23f1a1e settled there at Q 5.669 (d 455.72 um, w 5.00 um, 18.5 turns, 95.47 % of the grid's), while one of the four restarts now starts in the wide family. Every search already held its final picks at 2,000 generations.

The count of scored spirals is given below. Redraws are the rejected draws of the searches, which are not scored.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Shape
     - Search, 9 searches of 100,000 generations
     - Dense grid
   * - Square
     - 1,620,000,000 children, 1,286,038,156 redraws
     - 21,272,867 points, 6,883,460 buildable above the SRF floor, 1,762,555 of them in the L window
   * - Octagon
     - 1,620,000,000 children, 2,142,248,312 redraws
     - 3,040,420 points, 722,292 buildable above the SRF floor, 174,391 of them in the L window

4 Equal weights
---------------

The paper's equal weights on Rp, Q and SRF, with the negative weight on d, were run as a search over each shape and scored over the dense grid. The table below gives where they land, with the VCO's own goal and the paper's max Rp and min d beside them.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 8 7 8 8 8 9

   * - Shape
     - Goal and set
     - d (um)
     - w (um)
     - Turns
     - Q
     - Rp (ohm)
     - SRF (MHz)
     - Current (mA)
   * - Square
     - vco, search
     - 431.36
     - 4.12
     - 20
     - 5.094
     - 2522
     - 866
     - 0.087
   * - Square
     - max Rp, min d, search
     - 428.06
     - 3.86
     - 20
     - 4.904
     - 2512
     - 866
     - 0.088
   * - Square
     - equal, search
     - 443.17
     - 5.00
     - 20
     - 5.661
     - 2520
     - 866
     - 0.087
   * - Square
     - equal, grid, no L window
     - 443.0
     - 5.0
     - 20
     - 5.659
     - 2517
     - 867
     - 0.087
   * - Octagon
     - vco, search
     - 592.89
     - 9.74
     - 14
     - 6.686
     - 1481
     - 866
     - 0.149
   * - Octagon
     - max Rp, min d, search
     - 345.96
     - 3.86
     - 19
     - 3.594
     - 993
     - 866
     - 0.222
   * - Octagon
     - equal, search
     - 600.00
     - 10.28
     - 14
     - 6.833
     - 1477
     - 866
     - 0.149
   * - Octagon
     - equal, grid, in the L window
     - 600.0
     - 10.3
     - 14
     - 6.835
     - 1475
     - 867
     - 0.149
   * - Octagon
     - equal, grid, no L window
     - 60.0
     - 3.9
     - 1
     - 0.492
     - 0.905
     - 208,587
     - 243

Normalised over every octagon of the grid with no L window, the equal weights pick a one-turn spiral of 0.13 nH and 0.9 ohm, whose SRF near 209 GHz takes the whole SRF term and which would need 243 mA (design review, finding 2, held by tests/test_study.py). The search itself does not go there. Its generations hold only neighbours of ten parents, so the SRF term hardly varies within a generation, and with the L window of at least 33.78 nH the one-turn spirals are not acceptable in any case. In the search the equal weights land on the largest octagon, d 600 um at the SRF floor, with Rp 1477 ohm, close to the 1481 ohm of the VCO goal's pick at d 592.89 um. That the search's equal-weight winner is not the finding's failing case is a listed miss in tests/misses.md. Over the square grid the equal weights pick d 443 um with or without the window, because the square's SRF term is smaller against its Q and Rp terms.

5 Figures
---------

The figures below follow the paper's Figures 2 to 5 (Rp against SRF, against L and against d, and Q against d). Grey points are an even sample of 6,000 grid spirals in the L window, dark points the winners of every generation of the capped searches, triangles the max-Rp picks and squares the max-Q picks, the triangles labelled with their cap. The diamond is the winner of goal vco, the plus that of the paper's max Rp and min d, and the star that of the equal weights. Both were written by `fouvo study` in the run of Section 2 (`make -j2 study` of commit 0404f9b, 100,000 generations a search, seed 1).

.. figure:: figures/study_square.png

   Square spirals, 100,000 generations a search.

.. figure:: figures/study_octagon.png

   Octagonal spirals, 100,000 generations a search.

6 Seed and pick
---------------

The restarts make the VCO's pick independent of the seed. The table below gives the octagon pick of goal vco at CI's 2,000 generations (500 a restart) for each seed of tests/test_search.py, which holds that they agree within one snap step (0.01 um) in d and w with the same turns.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 7 9 7 9 9 11 10

   * - Seed
     - d (um)
     - w (um)
     - Turns
     - L (nH)
     - Q
     - Rp (ohm)
     - SRF (MHz)
     - Current (mA)
     - Area (mm2)
   * - 1
     - 592.89
     - 9.74
     - 14
     - 79.65
     - 6.686
     - 1481
     - 866
     - 0.149
     - 0.291
   * - 2
     - 592.89
     - 9.74
     - 14
     - 79.65
     - 6.686
     - 1481
     - 866
     - 0.149
     - 0.291
   * - 3
     - 592.89
     - 9.74
     - 14
     - 79.65
     - 6.686
     - 1481
     - 866
     - 0.149
     - 0.291
   * - 4
     - 592.89
     - 9.74
     - 14
     - 79.65
     - 6.686
     - 1481
     - 866
     - 0.149
     - 0.291

Searches of commit 0404f9b over seeds 1 to 32 at 2,000 generations give this spiral for 31 seeds, and seed 7 gives d 592.87 um (two snap steps below, Rp 0.1 ohm lower). At 4,000 generations 31 give it and one lies one snap step below. In a trial with two restarts in place of four, one seed of the 32 ended on d 407.47 um, w 5.00 um and 15 turns, which is why a search runs four. The area is that of a regular octagon across flats, 2(sqrt 2 - 1) d^2.

The pick of seed 1 in CI moved from d 555.28 um, w 7.78 um and 15 turns (Rp 1418 ohm, 0.155 mA, 0.255 mm2) at commit 23f1a1e to the spiral above. Two changes moved it. First, that spiral was a local optimum of the single search of seed 1, and with four restarts the paper's max_rp goal (weights 1 and -1) picks d 345.96 um, w 3.86 um and 19 turns (Rp 993 ohm, 0.222 mA) for seed 1 as for the other seeds. Second, goal vco weights d by -0.4, under which the highest-Rp octagon of the space wins. Against the old pick the new one has 4.5 % more Rp and so needs 4.3 % less current, for 6.8 % more diameter and 14 % more area.

Two picks remain sensitive to the seed. Under max_rp, 28 of the 32 seeds give d 345.96 um, three lie one snap step below and one ends on d 359.29 um, w 4.14 um and 18 turns (Rp 1023 ohm). Scored together under max_rp the two differ by only 0.004, because the larger spiral's 3 % more Rp nearly pays for its 4 % more diameter. The square's vco pick lies along its SRF floor, where the d weight trades Rp against d smoothly, so it moves by about a micrometre with the seed (d 431.36 um to 432.52 um over seeds 1 to 8, Rp 2522 ohm to 2524 ohm), because the best list over which the figures are normalised differs from seed to seed.

7 Search speed
--------------

A generation is drawn, judged and ranked in one compiled step (numba, cached beside the module). The step holds its own copy of the lumped model, which tests/test_search.py holds to the numpy model over 20,000 spirals of each shape, rule by rule and figure by figure within 1e-12, with the same ranked parents. `make benchmark` scores the children of 20 generations of the VCO search three ways, the compiled step and the numpy step over every generation and a plain loop over the children of the first two generations one at a time, checks that all three reject the same children and rank the same ten parents, and then times a whole search of 100,000 generations of each shape. The table below gives `taskset -c 5 make benchmark` on one core before the change (commit 23f1a1e, whose benchmark timed 20 generations and scaled them) and after it (commit 0404f9b). The two 100,000-generation searches of commit 23f1a1e were also run whole, one core each, at the same time.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 20 20

   * - Shape
     - Compiled (children/s)
     - Numpy (children/s)
     - Per-child loop (children/s)
     - 100,000 generations, commit 23f1a1e
     - 100,000 generations, commit 0404f9b
   * - Octagon
     - 12,120,967
     - 2,637,352
     - 5,258
     - 456 s scaled, 522 s run whole
     - 43.2 s
   * - Square
     - 12,725,444
     - 3,289,136
     - 7,765
     - 350 s scaled, 477 s run whole
     - 39.8 s

The machine was shared with other runs, and the rates of the same commit varied by about a third from run to run (a run of the same compiled step just before that commit gave 19.5 million compiled children a second, and 40.5 s and 38.2 s a search). A generation now takes about 0.4 ms, against 4.6 ms to 5.2 ms before. The model, the draws and the ranking are inlined into one loop that passes no array and no Generator to a call. In a profile of the first compiled version, which did pass them, the atomic reference counts of those arguments took about a third of the time. The first search in a fresh checkout compiles the step in 8 s to 12 s and writes it to the cache, and later processes load it in 0.2 s. The study of Section 2 took 7 minutes 18 seconds of wall time for both shapes on two cores, against 66 and 89 minutes a shape before.
