# ============================================================================
# gds.py   GDS cells read flat for the layout checks
# ============================================================================

import os

import klayout.db as db


class GdsError(Exception):
    pass


def load(gds_path, cell):
    """(layout, cell) of a GDS file; a missing file or cell or an unreadable file fails."""
    if not os.path.isfile(gds_path):
        raise GdsError(f"GDS file not found: {gds_path}")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise GdsError(f"cannot read {gds_path}: {error}") from error

    top = layout.cell(cell)
    if top is None:
        raise GdsError(f"cell {cell} not found in {gds_path}")
    return layout, top


# Placed cells are read flat, so a top cell answers for every shape below it
def region(layout, top, layer):
    """Merged shapes of one (layer, datatype) in the cell and every cell it places."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()
