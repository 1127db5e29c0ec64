# -----------------------------------------------------------------------------
# __init__.py   laygo2 technology of IHP SG13G2
# -----------------------------------------------------------------------------

from .grids import load_grids
from .templates import Rules, load_technology, load_templates

__all__ = ["Rules", "load_grids", "load_technology", "load_templates"]
