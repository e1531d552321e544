import klayout.db as db
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate

# laygo2 transform -> klayout quarter turns and mirror (klayout mirrors at the x axis before it rotates)
ORIENTATIONS = {
    "R0": (0, False),
    "R90": (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX": (0, True),
    "MY": (2, True),
    "MXY": (1, True),
}

_templates = {}  # (libname, cellname) -> (cell, lower-left corner)


# TEMPLATES

def native_template(cell, pins, libname="satin_loom", bbox=None):
    """A laygo2 template of a drawn cell; bbox (dbu) is the placement box, the drawn extent by default."""
    bbox = cell.bbox() if bbox is None else bbox
    if bbox.empty():
        raise ValueError(f"native_template: cell {cell.name!r} is empty")

    # laygo2 sizes an instance from the template width and height only and puts
    # the origin at the lower-left corner, so the pins are moved to that origin
    # here and the cell is moved back by the same amount on export.
    corner = db.Vector(bbox.left, bbox.bottom)
    laygo_pins = {}
    for name, (layer, box) in pins.items():
        box = box.moved(-corner)
        laygo_pins[name] = Pin(
            xy=[[box.left, box.bottom], [box.right, box.top]],
            layer=[layer, "pin"],
            netname=name,
        )

    _templates[(libname, cell.name)] = (cell, corner)
    return NativeInstanceTemplate(
        libname=libname,
        cellname=cell.name,
        bbox=[[0, 0], [bbox.width(), bbox.height()]],
        pins=laygo_pins,
    )


# EXPORT

def _trans(obj):
    if obj.transform not in ORIENTATIONS:
        raise ValueError(f"export: {obj.name}: unknown transform {obj.transform!r}")
    rotation, mirror = ORIENTATIONS[obj.transform]
    return db.Trans(rotation, mirror, int(obj.xy[0]), int(obj.xy[1]))


def _box(bbox):
    return db.Box(int(bbox[0][0]), int(bbox[0][1]), int(bbox[1][0]), int(bbox[1][1]))


def _units(obj):
    return [obj] if obj.elements is None else list(obj.elements.flat)


def export(design, layout, layer_map, label_map, top_name):
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"export: layout dbu is {layout.dbu} um, laygo2 units need 0.001 um")
    if layout.has_cell(top_name):
        raise ValueError(f"export: cell {top_name!r} already exists")
    top = layout.create_cell(top_name)

    def layer(table, name):
        if name not in table:
            raise ValueError(f"export: layer {name!r} is not in the map")
        return layout.layer(*table[name])

    def place(inst, frame):
        key = (inst.libname, inst.cellname)
        if key not in _templates:
            raise ValueError(f"export: {inst.name}: no native template {key[0]}/{key[1]}")
        cell, corner = _templates[key]
        if cell.layout() is not layout:
            raise ValueError(f"export: cell {cell.name!r} belongs to another layout")

        placement = frame * _trans(inst)
        trans = placement * db.Trans(-corner)
        if inst.shape is None:
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            return

        # Array steps are rotated and mirrored with the unit, as laygo2 does.
        columns, rows = (int(n) for n in inst.shape)
        step_x = placement * db.Vector(int(inst.pitch[0]), 0)
        step_y = placement * db.Vector(0, int(inst.pitch[1]))
        top.insert(db.CellInstArray(cell.cell_index(), trans, step_x, step_y, columns, rows))

    def draw(obj, frame):
        if isinstance(obj, VirtualInstance):
            # Pins of a virtual instance stay unlabelled, as in laygo2's own export.
            for unit in _units(obj):
                for element in obj.native_elements.values():
                    if not isinstance(element, Pin):
                        draw(element, frame * _trans(unit))
        elif isinstance(obj, Instance):
            place(obj, frame)
        elif isinstance(obj, Rect):
            box = _box(obj.bbox).enlarged(int(obj.hextension), int(obj.vextension))
            top.shapes(layer(layer_map, obj.layer[0])).insert(box.transformed(frame))
        elif isinstance(obj, Pin):
            for unit in _units(obj):
                box = _box(unit.bbox).transformed(frame)
                top.shapes(layer(layer_map, unit.layer[0])).insert(box)
                centre = box.center()
                text = db.Text(unit.netname, centre.x, centre.y)
                top.shapes(layer(label_map, unit.layer[0])).insert(text)
        else:
            raise ValueError(f"export: {obj.name}: {type(obj).__name__} is not supported")

    # A failed export leaves no partial top cell behind
    try:
        for obj in design.elements.values():
            draw(obj, db.Trans())
    except Exception:
        layout.delete_cell(top.cell_index())
        raise
    return top


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
