# -----------------------------------------------------------------------------
# test_benchmark.py   Scoring benchmark runs and its scorers agree
# -----------------------------------------------------------------------------

import pytest

from fouvo import FouvoError
from fouvo.spiral import benchmark


@pytest.mark.parametrize("shape", ["octagon", "square"])
def test_both_scorers_see_the_same_children(stack, targets, shape):
    """Counts only; the rates are printed by make benchmark and never held."""
    found = benchmark.run(shape, stack, targets, generations=2, loop_generations=1, repeats=1, search_generations=8)
    assert found["children"] == 2 * 1800
    assert found["loop_children"] == 1800
    assert found["ratio"] == found["compiled_per_s"] / found["loop_per_s"]
    assert found["search_generations"] == 8 and found["search_s"] > 0


def test_loop_cannot_outrun_the_draws(stack, targets):
    with pytest.raises(FouvoError, match="more generations than were drawn"):
        benchmark.run("octagon", stack, targets, generations=1, loop_generations=2)
