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
   * - Parents, children
     - 10 parents, 180 children each, 1,800 scored children a generation
   * - Seed
     - 1, one numpy Generator a search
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

The search at each cap scores its own figure alone (goals rp_at_cap and q_at_cap). The paper's goals carry a negative weight on d, which at a fixed cap only pulls a pick below the cap. In a 300-generation run of the octagon under the 477 um cap (seed 1), the best Q that the max_q_cap goal with its d weight scored was 4.24 (d 394 um, w 4.94 um, 16 turns), while q_at_cap found Q 5.40 at d 477 um, w 11.32 um and 10 turns. Two further searches run without a cap, the VCO's own goal max_rp (max Rp and min d) and the paper's equal weights.

The VCO current that a pick implies is the current at which the pair's negative conductance beats the tank loss by the start-up margin of the sizing rule, I = margin / (Rp gm/Id) with margin 2.2 and gm/Id 10, so a spiral of 1 kohm implies 0.22 mA.

2 Picks at each cap
-------------------

The table below gives both picks at each cap from `make -j2 study` (100,000 generations a search, seed 1). The implied current is that of Section 1.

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
     - 455.72
     - 5.00
     - 18.5
     - 158.0
     - 5.669
     - 2513
     - 866
     - 0.088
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

The max-Rp pick has the lower Q and the higher Rp at five of the six caps, in the 100,000-generation run and in the 2,000-generation run of CI alike. The square's max-Rp spirals are narrow (w 2 um to 4.5 um) with all 20 turns, and their Rp is 1.01 to 1.63 times that of the max-Q spirals of the same cap, so they need 61 % to 99 % of the current. Under the 477 um cap the two square picks lie close together, both at the SRF floor.

The miss is the octagon under the 400 um cap, where both searches pick the same spiral (d 395.57 um, w 5.00 um, 16 turns) and neither figure can be strictly better. The dense grid agrees, because its highest Rp and its highest Q under that cap are also one spiral (d 395 um, w 5.0 um, 16 turns). There the winding is as wide as it can be before the TopMetal2 spacing steps from 2 um to 5 um for lines wider than 5 um, and the SRF floor sets the turn count, so both figures peak at one corner of the rules. The case is a listed miss in tests/misses.md. Under the 300 um and 477 um caps the octagon's max-Q spiral is a different family (w 5 um with 14 turns, and w 11.32 um at the 5 um spacing with 10 turns), and the max-Rp pick has 1.7 and 2.2 times its Rp.

3 Distance from the optimum
---------------------------

The dense grid evaluates the same model at every point of the space on a coarser step than the search's 0.01 um and keeps the highest Rp and the highest Q under each cap, inside the L window and above the SRF floor. The table below gives each pick as a share of the grid's optimum, from the 100,000-generation run. A share a little above 100 % comes from the finer step of the search.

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
     - 95.47 %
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

The search reached the grid's optimum at every cap but one. Under the 477 um cap the square's max-Q search settles at Q 5.669 (d 455.72 um, w 5.00 um, 18.5 turns), while the grid's best Q of 5.938 lies at d 477 um, w 13.3 um and 10.5 turns, past the spacing step at w 5 um, which small steps from the narrow family do not cross. Every search already held its final picks at 2,000 generations, so the 2,000-generation run of CI gives the same table.

The count of scored spirals is given below. Redraws are the rejected draws of the searches, which are not scored.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Shape
     - Search, 8 searches of 100,000 generations
     - Dense grid
   * - Square
     - 1,440,000,000 children, 977,759,703 redraws
     - 21,272,867 points, 6,883,460 buildable above the SRF floor, 1,762,555 of them in the L window
   * - Octagon
     - 1,440,000,000 children, 1,950,209,410 redraws
     - 3,040,420 points, 722,292 buildable above the SRF floor, 174,391 of them in the L window

4 Equal weights
---------------

The paper's equal weights on Rp, Q and SRF, with the negative weight on d, were run as a search over each shape and scored over the dense grid. The table below gives where they land, with the VCO's own goal (max Rp and min d) beside them.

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
     - max Rp, min d, search
     - 555.28
     - 7.78
     - 15
     - 5.829
     - 1418
     - 866
     - 0.155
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

Normalised over every octagon of the grid with no L window, the equal weights pick a one-turn spiral of 0.13 nH and 0.9 ohm, whose SRF near 209 GHz takes the whole SRF term and which would need 243 mA (design review, finding 2, held by tests/test_study.py). The search itself does not go there. Its generations hold only neighbours of ten parents, so the SRF term hardly varies within a generation, and with the L window of at least 33.78 nH the one-turn spirals are not acceptable in any case. In the search the equal weights land on the largest octagon, d 600 um at the SRF floor, with a little more Rp than the VCO goal's pick. That the search's equal-weight winner is not the finding's failing case is a listed miss in tests/misses.md. Over the square grid the equal weights pick d 443 um with or without the window, because the square's SRF term is smaller against its Q and Rp terms.

5 Figures
---------

The figures below follow the paper's Figures 2 to 5 (Rp against SRF, against L and against d, and Q against d). Grey points are an even sample of 6,000 grid spirals in the L window, dark points the winners of every generation of the capped searches, triangles the max-Rp picks and squares the max-Q picks, the triangles labelled with their cap. The diamond is the winner of the VCO's goal (max Rp and min d) and the star that of the equal weights. Both were written by `fouvo study` in the run of `make -j2 study` (100,000 generations a search, seed 1).

.. figure:: figures/study_square.png

   Square spirals, 100,000 generations a search.

.. figure:: figures/study_octagon.png

   Octagonal spirals, 100,000 generations a search.

6 Search speed
--------------

A generation is scored as one vectorised numpy step. `make benchmark` scores the children of 20 generations of the VCO search both ways in one run, the vectorised step over every generation and a plain loop over the children of the first two generations one at a time, and checks that both reject the same children and rank the same ten parents. The rates below are from one run on this machine while a study search ran on the other core.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 14 28

   * - Shape
     - Vectorised (children/s)
     - Per-child loop (children/s)
     - Ratio
     - Whole search (ms a generation)
   * - Octagon
     - 1,289,875
     - 2,866
     - 450
     - 5.86, 586 s for 100,000 generations
   * - Square
     - 1,841,970
     - 3,723
     - 495
     - 6.05, 605 s for 100,000 generations

Scoring alone takes 1.0 ms to 1.4 ms for 1,800 children, but a whole generation takes about 6 ms. The rest goes to drawing about 1,800 rejected children a generation in two to four rounds, each round a full pass of the model over the candidates, and to the bookkeeping of the best list and the cap picks. A search of 100,000 generations therefore takes about ten minutes on one core, well over the minute that the study aimed at. The square study of eight searches and the dense grid took 66 minutes of wall time, and the octagon study 89 minutes, one shape a core on the two-core machine, shared with other runs.
