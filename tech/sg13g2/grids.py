# -----------------------------------------------------------------------------
# grids.py   Placement and routing grids of SG13G2
# -----------------------------------------------------------------------------

import laygo2.object.database as database
import laygo2.object.grid as grid

from .templates import load_technology


def _axis(name, pitch):
    return grid.OneDimGrid(name=name, scope=[0, pitch], elements=[0])


def _mapping(value, dtype=int):
    return grid.CircularMapping(elements=[value], dtype=dtype)


def load_grids(templates, technology=None):
    technology = technology or load_technology()
    library = database.GridLibrary(name=technology["libname"])
    for name, spec in technology["grids"].items():
        pitch = int(spec["pitch"])
        vertical, horizontal = _axis(f"{name}_v", pitch), _axis(f"{name}_h", pitch)
        if spec["type"] == "placement":
            library.append(grid.PlacementGrid(name=name, vgrid=vertical, hgrid=horizontal))
            continue

        # wires end half a width past their last grid point, so that vias sit inside them
        across, along = spec["vertical"], spec["horizontal"]
        library.append(grid.RoutingGrid(
            name=name, vgrid=vertical, hgrid=horizontal,
            vwidth=_mapping(across["width"]), hwidth=_mapping(along["width"]),
            vextension=_mapping(across["width"] // 2), hextension=_mapping(along["width"] // 2),
            vextension0=_mapping(across["width"] // 2), hextension0=_mapping(along["width"] // 2),
            vlayer=_mapping([across["layer"], "drawing"], object), hlayer=_mapping([along["layer"], "drawing"], object),
            pin_vlayer=_mapping([across["layer"], "pin"], object), pin_hlayer=_mapping([along["layer"], "pin"], object),
            viamap=grid.CircularMappingArray(elements=[[templates[spec["via"]]]], dtype=object),
            primary_grid="horizontal", xcolor=_mapping("not MPT", object), ycolor=_mapping("not MPT", object)))
    return library
