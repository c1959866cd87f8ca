import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import kit  # noqa: E402

PORTS = {"inp", "inn", "refp", "refn", "lat", "q", "qb", "vdd", "vss"}

# the crossings of x and y, outx and outy, and q and qb lie within this distance of the axis
CROSSING_UM = 1.7


def drawn(tmp_path_factory, cell):
    path = tmp_path_factory.mktemp("layout") / f"{cell}.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", f"{cell}.py"), str(path)], check=True)
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    return drawn(tmp_path_factory, "comparator")


def test_comparator_halves_are_mirror_images(comparator):
    top = comparator.top_cells()[0]
    mirror = db.Trans(db.Trans.M90)
    for index in comparator.layer_indexes():
        region = db.Region(top.begin_shapes_rec(index))
        differ = region ^ region.transformed(mirror)
        if not differ.is_empty():
            box = differ.bbox()
            assert max(-box.left, box.right) * comparator.dbu <= CROSSING_UM, comparator.get_info(index)


def test_comparator_keeps_the_kit_nor2_cells(comparator):
    top = comparator.top_cells()[0]
    assert [c.name for c in comparator.top_cells()] == ["comparator"]
    cells = [comparator.cell(instance.cell_index).name for instance in top.each_inst()]
    assert cells == ["sg13g2_nor2_1"] * 2


def test_comparator_labels_every_port(comparator):
    top = comparator.top_cells()[0]
    names = {shape.text.string for index in comparator.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()}
    assert PORTS <= names


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    return drawn(tmp_path_factory, "array")


def array_ports():
    text = open(os.path.join(ROOT, "spice", "array.spice")).read().replace("\n+", " ")
    head = next(line for line in text.splitlines() if line.startswith(".subckt array "))
    return set(head.split()[2:])


def test_array_is_the_only_top_cell(array):
    assert [cell.name for cell in array.top_cells()] == ["array"]


def test_array_labels_every_port(array):
    top = array.top_cells()[0]
    names = {shape.text.string for index in array.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()}
    ports = array_ports()
    assert {"xp", "xn", "midb7", "vss"} <= ports
    assert ports <= names


def test_centred_ring_is_symmetric():
    layout = kit.new_layout()
    drawing = kit.Drawing(layout, "sample")
    drawing.box("Metal1", -3.0, 0.0, 7.0, 2.0)
    drawing.ring(-2.0, centred=True)
    # the ring's active lies 1 um clear of the widest side, 8 um from the axis
    box = db.Region(drawing.cell.begin_shapes_rec(drawing.index["Activ"])).bbox()
    assert box.left * layout.dbu == pytest.approx(-9.0)
    assert box.right * layout.dbu == pytest.approx(9.0)


def test_write_flattens_all_but_kept_cells(tmp_path):
    layout = kit.new_layout()
    drawing = kit.Drawing(layout, "sample")
    part = kit.Drawing(layout, "part")
    part.pcell("ptap1", 0, 0, w="1u", l="2u")
    drawing.place(part.cell, 5, 0)
    drawing.place(drawing.standard_cell("sg13g2_inv_1"), -5, 0)
    drawing.label("a", 5.5, 1.0, "Metal1")
    drawing.write(str(tmp_path / "sample.gds"), keep=["sg13g2_inv_1"])

    written = db.Layout()
    written.read(str(tmp_path / "sample.gds"))
    top = written.cell("sample")
    assert sorted(c.name for c in written.each_cell()) == ["sample", "sg13g2_inv_1"]
    texts = [shape.text.string for index in written.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()]
    assert texts == ["a"]


@pytest.mark.parametrize("text, value", [("6u", 6.0), ("0.13u", 0.13), ("740n", 0.74), ("2e-6", 2.0)])
def test_sizes_read_in_um(text, value):
    assert kit.number(text) == pytest.approx(value)
    assert kit.number(kit.um(value)) == pytest.approx(value)
