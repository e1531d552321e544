import math

import klayout.db as kdb

DBU = 0.001  # um; one laygo2 unit is one nm


def to_dbu(value):
    return int(round(value / DBU))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


class Canvas:
    """Boxes in um on a klayout.db cell, on the layers of one kit."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit

    def layer_index(self, name):
        if name not in self.kit.layers:
            raise ValueError(f"layer {name!r} is not in the {self.kit.name} layer table")
        layer, datatype = self.kit.layers[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x0, y0, x1, y1):
        box = kdb.Box(to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} box at ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.shapes(self.layer_index(name)).insert(box)
        return box


def cut_count(length, size, space, enclosure):
    """How many cuts of one size fit in a length with an end enclosure on both ends."""
    room = length - 2 * enclosure
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-6)) + 1


def cut_positions(start, stop, size, space, enclosure, grid):
    """Lower edges of a centred column of cuts between start and stop."""
    count = cut_count(stop - start, size, space, enclosure)
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2
    first = math.floor(first / grid + 1e-6) * grid
    return [round(first + i * (size + space), 6) for i in range(count)]
