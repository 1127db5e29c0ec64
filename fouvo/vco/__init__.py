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


def frequencies(sizes, corner):
    """The tool's resonance in MHz at each code and characterised VTUNE point
    of one corner, as {(code, vtune): MHz}."""
    tuning = _corner(sizes, corner)["tuning_mhz"]
    return {(code, vtune): value for code, row in enumerate(tuning["codes"])
            for vtune, value in zip(tuning["vtune_v"], row)}


def codes_used(sizes, corner):
    return list(_corner(sizes, corner)["codes_used"])
