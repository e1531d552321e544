"""Pair, mirror and capacitor-array layouts for the centroid check, drawn on the layers of one kit."""

from unittest import mock

import klayout.db as kdb

from satin_loom.kits import get_kit
from satin_loom.layout.draw import Canvas, new_layout, to_dbu
from satin_loom.layout.templates import draw_mos_unit, mos_geometry
from satin_loom.primitives import abba_pair

# MOS ROWS
UNIT_WIDTH = 1.0  # um, one finger
UNIT_LENGTH = 0.5
ROW_HEIGHT = 16.0  # between the diffusion rows of a drawn cell
BUS_PITCH = 0.8
BUS_HALF = 0.2

# CAPACITOR ARRAYS
SITE_PITCH = 8.0
MIM_HALF = 2.0
BOTTOM_HALF = 2.5
TOP_HALF = 1.5
CUT_HALF = 0.5
STUB_HALF = 0.15
GROUP_NETS = {"1": "CSP", "2": "CIP", "3": "CSN", "4": "CIN"}
TOP_NET = "T"  # common top plate of the active units
SHIELD_NET = "B"

# Bottom plate, the cut onto the MIM, the top plate, then the stub metal and the bus metal
# below the bottom plate with the via over each of them.
STACKS = {
    "sky130": ("met3", "via3", "met4", "met2", "via2", "met1", "via1"),
    "sg13g2": ("met5", "mim_via", "topmet1", "met4", "via4", "met3", "via3"),
}

# Two groups, four groups and the defects, rows listed top to bottom; D is a dummy, "." an empty site.
TWO_GROUPS = ["DDDDDD", "D1221D", "D2112D", "D2112D", "D1221D", "DDDDDD"]
FOUR_GROUPS = ["DDDDDD", "D1234D", "D3412D", "D2143D", "D4321D", "DDDDDD"]
CORNER_DROPPED = [".DDDDD"] + TWO_GROUPS[1:]
EDGE_DROPPED = TWO_GROUPS[:2] + [".2112D"] + TWO_GROUPS[3:]
LEFT_HEAVY = ["DDDDDD", "D1122D", "D1122D", "D1122D", "D1122D", "DDDDDD"]
RIGHT_HEAVY = ["DDDDDD", "D2211D", "D2211D", "D2211D", "D2211D", "DDDDDD"]
# CSP and CIP traded places in two rows: one step apart, every other pair half a step.
FIRST_PAIRS_APART = ["DDDDDD", "D2134D", "D3421D", "D2143D", "D4321D", "DDDDDD"]
# CSN and CIN traded the same way.
LAST_PAIRS_APART = ["DDDDDD", "D1243D", "D4312D", "D2143D", "D4321D", "DDDDDD"]


def widened(pattern, columns):
    """Extra dummy columns on the right: every site is full and the groups still agree."""
    return [row + "D" * columns for row in pattern]


# PAIRS WITH A GIVEN UNIT ORDER

def pair(params, path, rows=None):
    """The real pair generator; rows replaces its unit order (letters A, B and D, one string a row)."""
    if rows is None:
        abba_pair.generate(params).write(path)
    else:
        with mock.patch.object(abba_pair, "unit_order", lambda _: rows):
            abba_pair.generate(params).write(path)
    return path


# MOS ROWS FROM NET NAMES

def mirror_units(mirror, cascode, dummies=1):
    """Rows of a cascode mirror, mirror row first: units as (gate, source, drain)."""
    dummy = [("B", "S", "S")] * dummies
    lower = [("G", "S", f"X{letter}") for letter in mirror]
    upper = [("C", f"X{letter}", f"D{letter}") for letter in cascode]
    return [dummy + lower + dummy, dummy + upper + dummy]


def draw_rows(kit_name, rows, path, name="mirror_case"):
    """Two-finger units in rows, each terminal wired to a labelled met2 bus; a None net stays open.

    Units stand three finger pitches apart, so that no source column is shared between them.
    """
    kit = get_kit(kit_name)
    geometry = mos_geometry(kit, UNIT_WIDTH, UNIT_LENGTH)
    pitch = geometry.pitch
    slot = 3 * pitch
    layout = new_layout()
    top = layout.create_cell(name)
    unit = layout.create_cell("unit")
    draw_mos_unit(Canvas(layout, unit, kit), geometry)
    canvas = Canvas(layout, top, kit)
    half = geometry.column.met1_half_width
    via = kit.rule("via1_size") / 2

    for row_index, units in enumerate(rows):
        base = row_index * ROW_HEIGHT
        diffusion_nets = list(dict.fromkeys(net for _, source, drain in units for net in (source, drain) if net))
        gate_nets = list(dict.fromkeys(gate for gate, _, _ in units if gate))
        below = {net: base - 1.0 - index * BUS_PITCH for index, net in enumerate(diffusion_nets)}
        above = {net: base + geometry.poly_top + 1.0 + index * BUS_PITCH for index, net in enumerate(gate_nets)}
        right = (len(units) - 1) * slot + 2 * pitch

        # units
        for index, (gate, source, drain) in enumerate(units):
            x = index * slot
            top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(to_dbu(x), to_dbu(base))))
            columns = ((x, source), (x + pitch, drain), (x + 2 * pitch, source))

            # columns down to their buses
            for column, net in columns:
                if net:
                    y = below[net]
                    canvas.box("met1", column - half, y - via - 0.1, column + half, base + geometry.column.met1[1])
                    canvas.box("via1", column - via, y - via, column + via, y + via)

            # gate pad up to its bus
            if gate:
                y = above[gate]
                column = x + pitch
                canvas.box("met1", column - half, base + geometry.gate_pad[1][0], column + half, y + via + 0.1)
                canvas.box("via1", column - via, y - via, column + via, y + via)

        # labelled buses
        for net, y in list(below.items()) + list(above.items()):
            canvas.box("met2", -1.0, y - BUS_HALF, right + 1.0, y + BUS_HALF)
            label(canvas, "met2", net, -0.8, y)
    layout.write(str(path))
    return path


def label(canvas, metal, net, x, y):
    layer, datatype = canvas.kit.labels[metal]
    index = canvas.layout.layer(layer, datatype)
    canvas.cell.shapes(index).insert(kdb.Text(net, kdb.Trans(to_dbu(x), to_dbu(y))))


# CAPACITOR ARRAYS

def draw_array(kit_name, pattern, path, name="array_case"):
    """MIM units on a square site grid; each bottom plate runs down a stub to its group's bus.

    The bottom plate carries the group (or the shield net B for a dummy). Active units share
    one top plate net, T, through a strip along each row; a dummy has no cut onto its MIM,
    so its top plate floats.
    """
    kit = get_kit(kit_name)
    bottom, cut, top_metal, stub, stub_via, bus, bus_via = STACKS[kit_name]
    layout = new_layout()
    canvas = Canvas(layout, layout.create_cell(name), kit)
    rows = list(reversed(pattern))  # row 0 at the bottom
    columns = max(len(row) for row in rows)
    nets = list(dict.fromkeys(GROUP_NETS.get(letter, SHIELD_NET) for row in rows for letter in row if letter != "."))
    bus_y = {net: -SITE_PITCH - index * 1.0 for index, net in enumerate(nets)}
    active_rows = []

    for row_index, row in enumerate(rows):
        y = row_index * SITE_PITCH
        for column, letter in enumerate(row):
            if letter == ".":
                continue
            x = column * SITE_PITCH

            # plates
            canvas.box(bottom, x - BOTTOM_HALF, y - BOTTOM_HALF, x + BOTTOM_HALF, y + BOTTOM_HALF)
            canvas.box("mim", x - MIM_HALF, y - MIM_HALF, x + MIM_HALF, y + MIM_HALF)
            if letter != "D":
                canvas.box(cut, x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF)
                canvas.box(top_metal, x - TOP_HALF, y - TOP_HALF, x + TOP_HALF, y + TOP_HALF)
                active_rows.append(row_index)

            # bottom plate down a stub of its own to the bus
            net = GROUP_NETS.get(letter, SHIELD_NET)
            stub_x = x - 2.25 + 0.5 * row_index
            canvas.box(stub, stub_x - STUB_HALF, bus_y[net] - STUB_HALF, stub_x + STUB_HALF, y + STUB_HALF)
            canvas.box(stub_via, stub_x - 0.1, y - 0.1, stub_x + 0.1, y + 0.1)
            canvas.box(bus_via, stub_x - 0.1, bus_y[net] - 0.1, stub_x + 0.1, bus_y[net] + 0.1)

    # buses
    for net, y in bus_y.items():
        canvas.box(bus, -SITE_PITCH, y - 0.3, columns * SITE_PITCH, y + 0.3)
        label(canvas, bus, net, -SITE_PITCH + 0.2, y)

    # common top plate: a strip along every row with active units and a spine on the left
    spine = -SITE_PITCH / 2
    for row_index in sorted(set(active_rows)):
        y = row_index * SITE_PITCH
        canvas.box(top_metal, spine - 0.5, y - 0.5, (columns - 1) * SITE_PITCH, y + 0.5)
    low, high = min(active_rows) * SITE_PITCH, max(active_rows) * SITE_PITCH
    canvas.box(top_metal, spine - 0.5, low - 0.5, spine + 0.5, high + 0.5)
    label(canvas, top_metal, TOP_NET, spine, low)
    layout.write(str(path))
    return path


# GARBLED INPUT

def rewritten(kit_name, source, path, drop_layer=None, drop_labels=False):
    """A copy of a GDS without one kit layer, or without its label texts."""
    kit = get_kit(kit_name)
    layout = kdb.Layout()
    layout.read(str(source))
    dropped = set(kit.labels.values()) if drop_labels else set()
    if drop_layer:
        dropped.add(kit.layers[drop_layer])
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in dropped:
            layout.clear_layer(index)
    layout.write(str(path))
    return path
