# -----------------------------------------------------------------------------
# technology.py   The project's laygo2 technology, loaded from tech/
# -----------------------------------------------------------------------------

import importlib.util
import sys
from functools import lru_cache
from pathlib import Path

from fouvo import FouvoError

TECH = Path(__file__).resolve().parents[2] / "tech"
PACKAGE = "fouvo_tech_sg13g2"


@lru_cache(maxsize=None)
def module(folder=TECH / "sg13g2"):
    """tech/sg13g2 as a package, so that its loaders import each other."""
    folder = Path(folder)
    if not (folder / "__init__.py").is_file():
        raise FouvoError(f"no laygo2 technology in {folder}")
    spec = importlib.util.spec_from_file_location(PACKAGE, folder / "__init__.py",
                                                  submodule_search_locations=[str(folder)])
    package = importlib.util.module_from_spec(spec)
    sys.modules[PACKAGE] = package
    spec.loader.exec_module(package)
    return package


@lru_cache(maxsize=None)
def load():
    """(technology values, rules in nm, template library, grid library)."""
    tech = module()
    values = tech.load_technology()
    templates = tech.load_templates(values)
    return values, tech.Rules(values), templates, tech.load_grids(templates, values)


def layermap():
    return TECH / "sg13g2" / "sg13g2.layermap"
