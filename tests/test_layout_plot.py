# Layout plot and area tests

from pathlib import Path

import klayout.db as db
import pytest

import layout_plot


def write_gds(path, boxes, cells=("top",)):
    """A GDS with one box a cell; boxes are (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, left, bottom, right, top in boxes:
            index = layout.layer(db.LayerInfo(*layer))
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def test_known_box(tmp_path):
    path = write_gds(tmp_path / "box.gds", [((8, 0), 1.0, 2.0, 11.0, 22.0)])
    layout, cell = layout_plot.read_layout(str(path))
    width, height, area = layout_plot.extent(layout, cell)
    assert width == pytest.approx(10.0)
    assert height == pytest.approx(20.0)
    assert area == pytest.approx(200.0)


def test_width_and_height_not_swapped(tmp_path):
    path = write_gds(tmp_path / "wide.gds", [((8, 0), 0.0, 0.0, 30.0, 5.0), ((10, 0), 0.0, 0.0, 2.0, 7.0)])
    layout, cell = layout_plot.read_layout(str(path))
    width, height, area = layout_plot.extent(layout, cell)
    assert (width, height) == pytest.approx((30.0, 7.0))
    assert area == pytest.approx(210.0)


def test_plot_writes_png(tmp_path):
    path = write_gds(tmp_path / "box.gds", [((31, 0), 0.0, 0.0, 10.0, 4.0), ((8, 0), 1.0, 1.0, 9.0, 3.0)])
    png = tmp_path / "box.png"
    assert layout_plot.main([str(path), "--png", str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_missing_file_fails(tmp_path):
    assert layout_plot.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    assert layout_plot.main([str(path)]) == 1


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", [((8, 0), 0.0, 0.0, 1.0, 1.0)], cells=("one", "two"))
    assert layout_plot.main([str(path)]) == 1
    assert layout_plot.main([str(path), "--cell", "two"]) == 0
    assert layout_plot.main([str(path), "--cell", "three"]) == 1


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", [])
    assert layout_plot.main([str(path)]) == 1


def test_two_files_print_each_area_and_the_sum(tmp_path, capsys):
    first = write_gds(tmp_path / "first.gds", [((8, 0), 0.0, 0.0, 10.0, 20.0)], cells=("first",))
    second = write_gds(tmp_path / "second.gds", [((8, 0), 0.0, 0.0, 30.0, 5.0)], cells=("second",))
    png = tmp_path / "both.png"
    assert layout_plot.main([str(first), str(second), "--png", str(png)]) == 0
    out = capsys.readouterr().out
    assert "first area_um2 = 200" in out
    assert "second area_um2 = 150" in out
    assert "all area_um2 = 350" in out
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_second_file_missing_fails(tmp_path):
    first = write_gds(tmp_path / "first.gds", [((8, 0), 0.0, 0.0, 10.0, 20.0)])
    assert layout_plot.main([str(first), str(tmp_path / "none.gds")]) == 1


def test_rows_wrap_and_do_not_overlap():
    sizes = [(100.0, 40.0), (80.0, 60.0), (120.0, 30.0)]
    corners = layout_plot.placements(sizes, 200.0)
    boxes = [(x, y, x + w, y + h) for (x, y), (w, h) in zip(corners, sizes)]
    assert corners[0][0] == 0.0 and corners[2][0] == 0.0
    assert corners[1][0] == pytest.approx(120.0)
    for k, a in enumerate(boxes):
        for b in boxes[k + 1:]:
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1]
