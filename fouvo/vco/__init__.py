# -----------------------------------------------------------------------------
# __init__.py   VCO core sizing and its figures by code and VTUNE
# -----------------------------------------------------------------------------

from fouvo import FouvoError, files


def load(path):
    """sizes.json as written by fouvo size-vco, with its corners checked."""
    sizes = files.read_json(path, "'fouvo size-vco' (make size-vco)")
    if not isinstance(sizes.get("corners"), dict) or not sizes["corners"]:
        raise FouvoError(f"{path}: key corners is missing or empty")
    return sizes


def _corner(sizes, corner):
    found = sizes.get("corners", {}).get(corner)
    if not isinstance(found, dict):
        raise FouvoError(f"the sizes hold no corner {corner!r}; known: {', '.join(sizes.get('corners', {}))}")
    return found


def ratios(sizes, corner):
    """The tool's ratio of negative conductance to tank loss at each code used
    and VTUNE end of one corner, as {(code, vtune): ratio}."""
    return {(row["code"], row["vtune_v"]): row["ratio"] for row in _corner(sizes, corner)["ratios"]}


def ratios_benched(sizes, corner):
    """The tool's ratio at each code and VTUNE end that the benches pick, as
    {(code, vtune): ratio}."""
    return {(row["code"], row["vtune_v"]): row["ratio"] for row in _corner(sizes, corner)["ratios_benched"]}


def codes_benched(sizes, corner):
    """Codes whose small-signal band reaches the window shifted down by the
    benches' factor, as the benches pick them."""
    return list(_corner(sizes, corner)["codes_benched"])


def _table(sizes, corner, key):
    found = _corner(sizes, corner)
    if key not in found:
        raise FouvoError(f"the sizes hold no {key} at corner {corner!r}; rerun 'fouvo size-vco'")
    tuning = found[key]
    return {(code, vtune): value for code, row in enumerate(tuning["codes"])
            for vtune, value in zip(tuning["vtune_v"], row)}


def frequencies(sizes, corner):
    """The tool's oscillation frequency in MHz at each code and characterised
    VTUNE point of one corner, as {(code, vtune): MHz}: what a transient of
    the running core shows."""
    return _table(sizes, corner, "oscillation_mhz")


def resonances(sizes, corner):
    """The tool's small-signal resonance in MHz at each code and
    characterised VTUNE point of one corner, as {(code, vtune): MHz}: what
    an AC run of the core at its operating point shows."""
    return _table(sizes, corner, "tuning_mhz")


def swings(sizes, corner):
    """The tool's differential peak-to-peak swing in mV at each code and
    VTUNE point of one corner, as {(code, vtune): mVpp}."""
    return _table(sizes, corner, "swing_mvpp")


def codes_used(sizes, corner):
    """Codes whose oscillation reaches the window over the VTUNE range."""
    return list(_corner(sizes, corner)["codes_used"])


def codes_used_small_signal(sizes, corner):
    """Codes whose small-signal resonance reaches the window over the VTUNE
    range, as the start-up and amplitude benches pick them."""
    return list(_corner(sizes, corner)["codes_used_small_signal"])
