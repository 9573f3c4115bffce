"""Design review R1: no generated cell has any shape on Metal2 (10/x) or Via1 (19/x)."""
import pytest

from thresh import library
from thresh.cells import GENERATORS


@pytest.mark.parametrize("name", library.CELLS)
def test_no_metal2_or_via1(name):
    layout, cell = GENERATORS[name]()
    found = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.layer in (10, 19) and not cell.begin_shapes_rec(li).at_end():
            found.append(f"{info.layer}/{info.datatype}")
    print(f"{name}: layers {sorted(str(layout.get_info(li)) for li in layout.layer_indexes())}")
    assert not found, f"{name} has shapes on {found}"


def test_every_listed_cell_has_a_generator():
    assert set(library.CELLS) <= set(GENERATORS)
