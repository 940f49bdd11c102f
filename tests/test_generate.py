import klayout.db as kdb
import pytest

from usableshift import generate, template
from usableshift.cells import CELLS, generator
from usableshift.draw import Canvas, LayoutError


def test_same_source_gives_equal_gds(tmp_path):
    assert generate.main(["--out", str(tmp_path / "first")]) == 0
    assert generate.main(["--out", str(tmp_path / "second")]) == 0
    for name in CELLS:
        first = (tmp_path / "first" / f"{name}.gds").read_bytes()
        second = (tmp_path / "second" / f"{name}.gds").read_bytes()
        assert first == second, name


@pytest.mark.parametrize("name", CELLS)
def test_cells_sit_on_the_double_height_grid(tmp_path, name):
    loaded = template.load()
    path = generator(name).build(loaded).write_gds(tmp_path / f"{name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    boundary = kdb.Region(cell.begin_shapes_rec(layout.layer(189, 4)))
    assert boundary.count() == 1
    box = boundary.bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, 7560)
    assert box.width() % 480 == 0
    labels = set()
    for text_layer in ((8, 25), (10, 25)):
        labels |= {shape.text.string for shape in cell.shapes(layout.layer(*text_layer)).each()}
    netlist = (template.ROOT / "cells" / f"{name}.spice").read_text()
    ports = next(line.split()[2:] for line in netlist.splitlines() if line.startswith(".subckt"))
    assert labels == set(ports)


def test_an_unknown_cell_fails(capsys):
    assert generate.main(["--out", "unused", "--cells", "us_nothing_x1"]) == 1
    assert "us_nothing_x1" in capsys.readouterr().err


def test_a_bad_template_leaves_no_gds(tmp_path, capsys):
    bad = tmp_path / "double_height.toml"
    bad.write_text(template.DEFAULT_PATH.read_text().replace("[rules]", "[rulez]"))
    out = tmp_path / "gds"
    assert generate.main(["--out", str(out), "--template", str(bad)]) == 1
    assert "[rules]" in capsys.readouterr().err
    assert not out.exists()


def test_off_grid_and_width_are_refused():
    loaded = template.load()
    with pytest.raises(LayoutError, match="sites"):
        Canvas("us_test", 500, loaded)
    canvas = Canvas("us_test", 480, loaded)
    with pytest.raises(LayoutError, match="grid"):
        canvas.box("Metal1.drawing", 0, 0, 162, 100)
