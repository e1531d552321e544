"""GDS reading shared by the layout checks; anything that stops a check raises CheckError."""

from pathlib import Path

import klayout.db as kdb


class CheckError(Exception):
    """The check could not run on this input, which is never a pass."""


def read_top(path):
    """The layout and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells; a check reads exactly one")
    return layout, tops[0]


def layer_region(layout, cell, kit, name, required=True):
    """Merged shapes of one kit layer, flattened; an absent or empty layer raises when required."""
    if name not in kit.layers:
        raise CheckError(f"layer {name!r} is not in the {kit.name} layer table")
    index = layout.find_layer(*kit.layers[name])
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
    if required and region.is_empty():
        layer, datatype = kit.layers[name]
        raise CheckError(f"{cell.name}: layer {name} ({layer}/{datatype}) is absent")
    return region


def labels(layout, cell, kit):
    """Every text on a kit label layer, as (string, metal, kdb.Point), in dbu."""
    found = []
    for metal, (layer, datatype) in kit.labels.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                found.append((text.string, metal, text.trans.disp.to_p()))
    return found
