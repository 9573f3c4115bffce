# Block picture tests
import klayout.db as db

from thresh.block import picture


def small_block(path, cell_name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("capture16")
    child = layout.create_cell(cell_name)
    child.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 3840, 7560))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(20160, 22680))))
    layout.write(str(path))


def test_writes_a_png_with_the_cells_marked(tmp_path):
    print("drawing a block with one tc_ instance")
    small_block(tmp_path / "block.gds", "tc_schinv_1")
    png = tmp_path / "block.png"
    assert picture.main([str(tmp_path / "block.gds"), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_block_without_tc_cells_fails(tmp_path, capsys):
    small_block(tmp_path / "block.gds", "sg13g2_inv_1")
    assert picture.main([str(tmp_path / "block.gds"), str(tmp_path / "block.png")]) == 1
    assert "no tc_ instance" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "block.png")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    assert picture.main([str(tmp_path / "garbled.gds"), str(tmp_path / "block.png")]) == 1
