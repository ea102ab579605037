"""Layout file reading"""

from pathlib import Path

import klayout.db as db


class CheckFailure(Exception):
    """A reason a layout check fails or cannot run"""


def read_top_cell(path):
    """Return the layout and the top cell of a GDS file"""
    path = Path(path)
    if not path.is_file():
        raise CheckFailure(f"no such file {path}")

    # Read the file
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckFailure(f"cannot read {path}: {error}") from error

    # Pick the top cell
    tops = layout.top_cells()
    if not tops:
        raise CheckFailure(f"{path} holds no top cell")
    if len(tops) == 1:
        return layout, tops[0]
    named = [cell for cell in tops if cell.name == path.stem]
    if len(named) == 1:
        return layout, named[0]
    names = ", ".join(cell.name for cell in tops)
    raise CheckFailure(f"{path} holds several top cells ({names}) and none is named {path.stem}")


def flat_region(layout, cell, layer):
    """Return the merged shapes of one layer, flattened"""
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == layer:
            region += db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region
