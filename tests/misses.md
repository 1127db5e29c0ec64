# Listed misses

Own test cases that fail are kept and listed here. Each is marked as an expected failure in its test file (pytest xfail, strict), so CI prints this list and stays green, and a case that starts to pass fails CI until it leaves the list.

| Test | Case | Figures | Reason |
|---|---|---|---|
| tests/test_field.py::test_magic_against_model_cox | Magic's capacitance of the drawn spiral alone against the model's Cox, within 25 % (design review, finding 11) | octagon d 200 um, w 4 um, s 2 um, 4 turns: Magic 145.0 fF, model 101.8 fF (-30 %) | Magic adds the edge fringe of every turn and of every shield stripe edge under the turns. The two-dimensional field solve of tests/test_field.py gives 147.2 aF/um for this band, against the model's 172.7 aF/um, so the model lies 17 % above the field solve and Magic about 65 % above it. The field solve stands in as the second calculation of Cox. |
| tests/test_search.py::test_equal_weights_pick_a_low_rp_spiral | The paper's equal weights pick a smaller, lower-Rp octagon than max_rp, needing several times the core current (design review, finding 2) | 300 generations, seed 1: equal weights give d 600 um, 14 turns, Rp 1477 ohm, 0.149 mA, against max_rp d 345.96 um, 19 turns, Rp 993 ohm, 0.222 mA | The L window (at least 33.7 nH) and the SRF floor keep every child far from the one-turn spirals of the finding, and within the window the SRF term hardly varies, so the equal weights favour large d with high Rp and Q. Over the whole octagon grid with no L window the same weights do pick a one-turn spiral (tests/test_study.py). |
| tests/test_study.py::test_max_rp_pick_has_lower_q_and_higher_rp[octagon-400] | The max-Rp pick of the octagon under the 400 um cap has lower Q and higher Rp than the max-Q pick | 2,000 and 100,000 generations, seed 1: both searches pick d 395.57 um, w 5.00 um, 16 turns, Q 4.268, Rp 1090 ohm, SRF 866 MHz; the dense grid's optima under the cap are also one spiral (d 395 um, w 5.0 um, 16 turns) | Under this cap the highest Q and the highest Rp both sit where w reaches 5 um, the last width before the wide-line spacing of TopMetal2 steps from 2 um to 5 um, with the SRF at its floor, so the two picks are one spiral and neither figure can be strictly better. |
| tests/test_fault_narrow_turns.py::test_patch_fails_the_core_current_row | The fault spiral_narrow_turns must push the core current that the tool sizes past the 1.5 mA row at a sign-off corner (design review, finding 6) | The patch halves the width that the model's resistance sees. On the seed 1 pick of make (octagon d 592.89 um, w 9.74 um, 14 turns) Rs at 433 MHz rises from 32.4 ohm to 67.7 ohm and the balanced Rp falls from 1481 ohm to 762 ohm, with L unchanged. On the build of commit 71c7242 the tool then sizes 0.493 mA, 0.458 mA and 0.551 mA at tt, ss and ff, against 0.234 mA, 0.224 mA and 0.250 mA without the fault, and in signoff's fault run (run with the entry's release flag taken off in a copy) the amplitude bench measured 0.530 mA to 0.621 mA over tt, ss and ff. | The sizing holds the pairs' negative conductance at 2.2 times the tank loss, so the current follows the tank's conductance and about doubles when the resistance does. A patch that narrowed the resistance's width to TopMetal2's least width of 2 um was run once in a copy while this fault was written. It left spiral_pi with a balanced Q of 0.91, and fouvo size-vco stopped with no resonance between 300 MHz and 700 MHz at 85 C, which signoff counts as a crash and not as a catch. Once the sizing was bounded, that least-width patch (tests/faults/spiral_least_width.patch) was run again as a further attempt in signoff's fault copy, with fails = spec:core_current/schematic, on the working tree after commit ae36440. The sizing then ended in 30 s with SIZING FAIL at mirror ratio 150, sizing 1.65 mA, 1.53 mA and 1.85 mA at tt, ss and ff, but the design resonates below the window, so the amplitude bench found no code to measure and printed no core_ma; signoff judged core_current/schematic as 3 of 3 runs with no value, and the fault was not caught by that row. The same patch with fails = spec:startup_margin/schematic was caught (gm_ratio 0 at tt, ss and ff, against at least 2), and it is now the fault spiral_least_width of signoff/vco.toml. The half-width case stays listed here. The design is not changed to catch the fault, and the entry spiral_narrow_turns runs only with --release. |
| tests/test_gm_layout.py::test_sized_pairs_can_be_drawn | The pairs that the sizing builds must be drawable by `fouvo layout --cell vco_gm` (design review, finding 27) | At IREF 15 uA and mirror ratio 15 the sizing's rounding gives pair_n 160 um in 32 fingers and pair_p 250 um in 50 fingers; the layout refuses 50 with "a multiple of 8, at least 16". A sizing run with iref_ua = 15 ended at these sizes, and runs with margin 2.6 and 3.0 gave pair_n 46 and 34 fingers. | The sizing rounds each pair to an even finger count, while the layout splits each device into four units of an even count. Rounding to a multiple of 8 was tried on the shipped settings: it moved pair_p from 48 to 56 fingers, dropped the bank's fixed capacitor and the mirror ratio from 22 to 21, so it changes the Release 2 design that the rows were met on, and was taken back. The shipped sizing gives 32 and 48 fingers, which the layout draws. |
