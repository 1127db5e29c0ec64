# -----------------------------------------------------------------------------
# __init__.py   Fouvo spiral search and VCO sizing
# -----------------------------------------------------------------------------

__version__ = "0.1.0"


class FouvoError(Exception):
    """An input or a result that the flow cannot go on with."""
