# No Metal2 or Via1 in any cell
import pytest

from thresh import library
from thresh.cells import GENERATORS


# Metal2 across the VDD rail would short to the power grid's via stack (design review, R1).
@pytest.mark.parametrize("name", library.CELLS)
def test_no_metal2_or_via1(name):
    layout, cell = GENERATORS[name]()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in (10, 19) and not cell.begin_shapes_rec(index).at_end():
            found.append(f"{info.layer}/{info.datatype}")
    print(f"{name}: layers {sorted(str(layout.get_info(index)) for index in layout.layer_indexes())}")
    assert not found, f"{name} has shapes on {found}"


def test_every_listed_cell_has_a_generator():
    assert set(library.CELLS) <= set(GENERATORS)
