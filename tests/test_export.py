import klayout.db as db
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance

from satin_loom.kits import get_kit
from satin_loom.layout.export import ORIENTATIONS, export, native_template, write_gds

KIT = get_kit("sky130")


@pytest.fixture
def tile():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tile")

    # L shape off the origin, pin in one arm
    met1 = layout.layer(*KIT.layers["met1"])
    cell.shapes(met1).insert(db.Box(100, 50, 400, 150))
    cell.shapes(met1).insert(db.Box(100, 50, 200, 500))
    pin = db.Box(300, 50, 400, 150)
    cell.shapes(layout.layer(*KIT.layers["met2"])).insert(pin)
    return layout, native_template(cell, {"out": ("met2", pin)})


def edges(bbox):
    return (int(bbox[0][0]), int(bbox[0][1]), int(bbox[1][0]), int(bbox[1][1]))


def shapes(top, table, name):
    found = []
    shape_iter = top.begin_shapes_rec(top.layout().layer(*table[name]))
    while not shape_iter.at_end():
        shape = shape_iter.shape()
        if shape.is_text():
            text = shape.text.transformed(shape_iter.trans())
            found.append((text.string, text.x, text.y))
        else:
            box = shape.bbox().transformed(shape_iter.trans())
            found.append((box.left, box.bottom, box.right, box.top))
        shape_iter.next()
    return sorted(found)


def design_of(*objects):
    design = Design(name="top", libname="satin_loom")
    for obj in objects:
        design.append(obj)
    return design


@pytest.mark.parametrize("transform", sorted(ORIENTATIONS))
def test_transform(tile, transform):
    layout, template = tile
    inst = template.generate(name="I0", transform=transform)
    inst.xy = [1000, 2000]
    top = export(design_of(inst), layout, KIT.layers, KIT.labels, "top")

    assert shapes(top, KIT.layers, "met2") == [edges(inst.pins["out"].bbox)]
    bbox = top.bbox()
    assert (bbox.left, bbox.bottom, bbox.right, bbox.top) == edges(inst.bbox)


def test_array(tile, tmp_path):
    layout, template = tile
    inst = template.generate(name="I0", shape=[3, 2], pitch=[500, 700], transform="R90")
    inst.xy = [-300, 400]
    top = export(design_of(inst), layout, KIT.layers, KIT.labels, "top")

    expected = sorted(edges(pin.bbox) for pin in inst.pins["out"].elements.flat)
    assert len(expected) == 6
    assert shapes(top, KIT.layers, "met2") == expected

    write_gds(layout, tmp_path / "array.gds")
    assert (tmp_path / "array.gds").stat().st_size > 0


def test_rect_and_pin_label():
    layout = db.Layout()
    layout.dbu = 0.001
    rect = Rect(xy=[[0, 0], [200, 100]], layer=["met1", "drawing"], hextension=10)
    pin = Pin(xy=[[0, 0], [100, 40]], layer=["met2", "pin"], netname="vout")
    top = export(design_of(rect, pin), layout, KIT.layers, KIT.labels, "top")

    assert shapes(top, KIT.layers, "met1") == [(-10, 0, 210, 100)]
    assert shapes(top, KIT.layers, "met2") == [(0, 0, 100, 40)]
    assert shapes(top, KIT.labels, "met2") == [("vout", 50, 20)]


def test_virtual_instance_flattened():
    layout = db.Layout()
    layout.dbu = 0.001
    rect = Rect(xy=[[0, 0], [100, 50]], layer=["met1", "drawing"])
    vinst = VirtualInstance(
        xy=[500, 500], libname="satin_loom", cellname="strap", native_elements={"R0": rect},
        unit_size=[100, 50], transform="MX", name="V0",
    )
    top = export(design_of(vinst), layout, KIT.layers, KIT.labels, "top")
    assert shapes(top, KIT.layers, "met1") == [(500, 450, 600, 500)]


def test_unknown_layer():
    layout = db.Layout()
    layout.dbu = 0.001
    rect = Rect(xy=[[0, 0], [100, 100]], layer=["nolayer", "drawing"])
    with pytest.raises(ValueError, match="nolayer"):
        export(design_of(rect), layout, KIT.layers, KIT.labels, "top")
    assert not layout.has_cell("top")
