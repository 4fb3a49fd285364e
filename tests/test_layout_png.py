"""Layout picture placement."""
import pytest

import klayout.db as db

from trisco import layout_png


def write_box(path, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(1.0, 2.0, 1.0 + width, 2.0 + height))
    layout.write(str(path))


def test_sizes_of_two_cells(tmp_path):
    write_box(tmp_path / "a.gds", "core", 30.0, 12.5)
    write_box(tmp_path / "b.gds", "bank", 7.0, 40.0)
    layout, sizes = layout_png.place([tmp_path / "a.gds", tmp_path / "b.gds"])
    assert [s[0] for s in sizes] == ["core", "bank"]
    assert sizes[0][1:] == pytest.approx((30.0, 12.5))
    assert sizes[1][1:] == pytest.approx((7.0, 40.0))
    assert layout.top_cell().dbbox().width() == pytest.approx(30.0 + layout_png.GAP + 7.0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_png.place([tmp_path / "none.gds"])


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("nothing")
    layout.write(str(tmp_path / "e.gds"))
    with pytest.raises(ValueError):
        layout_png.place([tmp_path / "e.gds"])
