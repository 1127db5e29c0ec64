# Listed misses

Own test cases that fail are kept and listed here. Each is marked as an expected failure in its test file (pytest xfail, strict), so CI prints this list and stays green, and a case that starts to pass fails CI until it leaves the list.

| Test | Case | Figures | Reason |
|---|---|---|---|
| tests/test_field.py::test_magic_against_model_cox | Magic's capacitance of the drawn spiral alone against the model's Cox, within 25 % (design review, finding 11) | octagon d 200 um, w 4 um, s 2 um, 4 turns: Magic 145.0 fF, model 101.8 fF (-30 %) | Magic adds the edge fringe of every turn and of every shield stripe edge under the turns. The two-dimensional field solve of tests/test_field.py gives 147.2 aF/um for this band, against the model's 172.7 aF/um, so the model lies 17 % above the field solve and Magic about 65 % above it. The field solve stands in as the second calculation of Cox. |
