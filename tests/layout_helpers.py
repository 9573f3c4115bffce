# Layout test helpers
import klayout.db as db

from thresh import tech


def fresh_cell(name="t"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell(name)


def region(cell, layer):
    """Merge a cell's shapes on one layer, in dbu."""
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nm(value_um):
    return round(value_um / tech.DBU)
