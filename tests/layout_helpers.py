"""Shared helpers of the layout tests: regions of a cell's layers, in dbu (1 nm)."""
import klayout.db as db

from thresh import tech as T


def fresh_cell(name="t"):
    ly = db.Layout()
    ly.dbu = T.DBU
    return ly, ly.create_cell(name)


def region(cell, lay):
    ly = cell.layout()
    li = ly.find_layer(*lay)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def nm(v):
    return round(v / T.DBU)
