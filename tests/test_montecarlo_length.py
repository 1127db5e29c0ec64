# -----------------------------------------------------------------------------
# test_montecarlo_length.py   Monte Carlo transient length and LA/LB sense
# -----------------------------------------------------------------------------

import re

import pytest

from fouvo import benches, ngspice

DECK = benches.BENCHES / "montecarlo.sp"

# reference run and its agreement, in asym_pct's own % units
REFERENCE_CYCLES   = 200
REFERENCE_MEASURED = 20
AGREEMENT_PCT      = 0.05

# signoff's sample 3 at tt, whose LA swing is the larger
SEED = 3


def _sample(cells, folder, replace=()):
    """Figures of one mismatch sample of the deck at tt, drawn as signoff
    draws it: the kit's mismatch sections and a fixed seed."""
    text = benches.deck(DECK, benches.corner("tt"), cells, replace)
    text, count = re.subn(r"^(\.lib \S+ (?:mos|res|cap)_\w+)$", r"\1_mismatch", text, flags=re.M)
    assert count == 3
    text = text.replace("\n.temp ", f"\n.option seed={SEED}\n.temp ", 1)

    env = ngspice.kit_folder(folder)
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    return benches.montecarlo_figures(ngspice.run(text, folder, "montecarlo", env=env))


def _setting(name):
    found = re.findall(rf"^let {name} = (\d+)$", DECK.read_text(), re.M)
    assert len(found) == 1, name
    return int(found[0])


@pytest.fixture(scope="module")
def runs(built_core, tmp_path_factory):
    """The deck as it stands and its 200-cycle copy, on the same sample."""
    cells = built_core[1:]
    cycles, measured = _setting("cycles"), _setting("measured")
    reference = ((f"let cycles = {cycles}", f"let cycles = {REFERENCE_CYCLES}"),
                 (f"let measured = {measured}", f"let measured = {REFERENCE_MEASURED}"))
    return (_sample(cells, tmp_path_factory.mktemp("montecarlo_deck")),
            _sample(cells, tmp_path_factory.mktemp("montecarlo_reference"), reference))


# -----------------------------------------------------------------------------
# Length against the 200-cycle run
# -----------------------------------------------------------------------------

def test_deck_transient_holds_the_200_cycle_asymmetry(runs):
    deck, reference = runs
    print(f"asym_pct: deck {deck['asym_pct']:.4f}, {REFERENCE_CYCLES} cycles {reference['asym_pct']:.4f}")
    assert deck["code"] == reference["code"]
    assert deck["asym_pct"] == pytest.approx(reference["asym_pct"], abs=AGREEMENT_PCT)


def test_read_window_is_the_later_half_or_less():
    """The swings are read after the kick has died away, so the window must
    not reach into the first half of the transient."""
    assert 2 * _setting("measured") <= _setting("cycles")


# -----------------------------------------------------------------------------
# LA and LB the right way round
# -----------------------------------------------------------------------------

def test_larger_la_swing_gives_positive_asymmetry(runs):
    """On a sample whose LA swing exceeds LB's, asym_pct is positive in the
    deck and in the reference."""
    for found in runs:
        assert found["swing_la_mvpp"] > found["swing_lb_mvpp"]
        assert found["asym_pct"] > 0


@pytest.mark.parametrize("larger", ["la", "lb"])
def test_reader_keeps_la_and_lb_apart(larger):
    """A reader that swapped the names would return the other swing under
    swing_la_mvpp, or refuse the printed sign."""
    swings = {"la": 420.0, "lb": 380.0} if larger == "la" else {"la": 380.0, "lb": 420.0}
    sign = 1 if larger == "la" else -1
    text = (f"swing_la_mvpp = {swings['la']:g}\nswing_lb_mvpp = {swings['lb']:g}\ncode_measured = 7\n"
            f"asym_pct = {sign * 10}")
    found = benches.montecarlo_figures(text)
    assert (found["swing_la_mvpp"], found["swing_lb_mvpp"]) == (swings["la"], swings["lb"])
    assert found["asym_pct"] == sign * 10
