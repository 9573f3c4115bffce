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


def labels(cell):
    """Metal1 text labels of a cell, by name."""
    index = cell.layout().find_layer(*tech.METAL1_TEXT)
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    return found


def check_pins_and_labels(cell, pin_names):
    """Every pin is labelled on its own Metal1 pin shape, and n3 on Metal1 with no pin shape."""
    found = labels(cell)
    print("labels", {name: len(points) for name, points in found.items()})
    assert set(found) == {*pin_names, "n3"}
    pins, metal1 = region(cell, tech.METAL1_PIN), region(cell, tech.METAL1)
    assert (pins - metal1).is_empty()
    for name in pin_names:
        for point in found[name]:
            assert pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, name

    (n3_point,) = found["n3"]
    probe = db.Region(db.Box(n3_point, n3_point).enlarged(1))
    assert not metal1.interacting(probe).is_empty()
    assert pins.interacting(probe).is_empty()
