"""ABBA common-centroid differential pair with end dummies inside its own guard ring."""

import math
from dataclasses import dataclass

from ..kits import get_kit
from ..layout.builder import Builder
from ..layout.draw import to_dbu
from ..layout.grids import placement_grid, routing_grid
from ..layout.templates import draw_mos_unit, draw_via, draw_via_stack, mos_geometry, tap_width, via_pads
from .guard_ring import check_tap_distance, draw_body, implant_box, ring_inner
from .params import ParameterError, check_count, check_grid, check_kind, check_range

POLARITIES = ("nmos", "pmos")
PORTS = ("GA", "GB", "DA", "DB", "S", "B")
MAX_WIDTH = 20.0  # um per finger
MAX_LENGTH = 10.0


@dataclass(frozen=True)
class PairParams:
    kit: str
    polarity: str
    width: float  # um, one finger
    length: float  # um
    fingers: int  # per device
    dummies: int = 1  # dummy units (two fingers each) at each row end
    rows: int = 1
    flavour: str = "standard"
    name: str = ""

    def cell_name(self):
        if self.name:
            return self.name
        w = int(round(self.width * 1000))
        l = int(round(self.length * 1000))
        return f"abba_{self.polarity}_{self.flavour}_w{w}_l{l}_f{self.fingers}_r{self.rows}"


def least_width(kit, model):
    """The kit's least width, or the least that holds a contact column, whichever is wider."""
    contacted = kit.rule("contact_size") + 2 * kit.rule("diff_contact_enclosure_end")
    return round(max(kit.min_width(model), contacted), 6)


def check_device(params, lengths):
    """The kit and model of a matched group, after its polarity, flavour, finger width and
    the (name, value) lengths are checked against the kit."""
    kit = get_kit(params.kit)
    check_kind("polarity", params.polarity, POLARITIES)
    flavours = sorted({f for p, f in kit.devices if p == params.polarity})
    check_kind("flavour", params.flavour, flavours)
    model = kit.device(params.polarity, params.flavour)
    check_range("width", params.width, least_width(kit, model), MAX_WIDTH, "um")
    check_grid("width", params.width, kit.grid)
    for name, value in lengths:
        check_range(name, value, kit.min_length(model), MAX_LENGTH, "um")
        check_grid(name, value, 2 * kit.grid)
    return kit, model


def check(params):
    """Refuse bad parameters before anything is drawn; returns the kit and model."""
    kit, model = check_device(params, [("length", params.length)])
    check_count("rows", params.rows, 1, 2)
    check_count("dummies", params.dummies, 0, 8)
    step = 4 * params.rows
    if isinstance(params.fingers, bool) or not isinstance(params.fingers, int) or params.fingers < step \
            or params.fingers % step:
        raise ParameterError(
            f"fingers: {params.fingers!r} cannot form ABBA in {params.rows} row(s); "
            f"allowed: a positive multiple of {step}")
    if params.fingers > 64 * params.rows:
        raise ParameterError(f"fingers: {params.fingers} is out of range; allowed: {step} to {64 * params.rows}")
    return kit, model


def unit_order(params):
    """Unit letters of each row, left to right, in groups of ABBA or BAAB.

    The second row is the first one's mirror image across the shared buses, with the same
    letter in every column, so every drain column meets its own drain over the buses. In
    two rows the right half of the groups is the left half turned round with A and B
    swapped (ABBA BAAB), so that A and B each have one unit next to the dummies at every
    row end. One row, and the middle group of an odd count, keep ABBA.
    """
    groups = params.fingers // (4 * params.rows)
    blocks = ["ABBA"] * groups
    if params.rows == 2:
        for index in range(groups // 2):
            blocks[index] = "BAAB" if index % 2 else "ABBA"
            blocks[groups - 1 - index] = "ABBA" if index % 2 else "BAAB"
    dummies = "D" * params.dummies
    rows = [dummies + "".join(blocks) + dummies]
    if params.rows == 2:
        rows.append(rows[0])
    return rows


def generate(params):
    """Draw the pair; returns the Builder (write it with .write(path))."""
    kit, _ = check(params)
    g = mos_geometry(kit, params.width, params.length)
    builder = Builder(kit, params.cell_name())
    unit = builder.template(f"unit_w{round(params.width * 1000)}_l{round(params.length * 1000)}",
                            lambda canvas: draw_mos_unit(canvas, g), box=(0.0, 0.0, g.unit_width, params.width))
    via = builder.template("via1", lambda canvas: draw_via(canvas, "met1", 0.0, 0.0), box=(0.0, 0.0, 0.0, 0.0))
    rows = unit_order(params)
    columns = 2 * len(rows[0])  # source and drain columns at every finger pitch, from x = 0
    row_width = columns * g.pitch
    _, ((via_x, via_y), (bus_x, bus_y)) = via_pads(kit, "met1", "met2")
    bus_half = max(bus_y, kit.rule("met2_width") / 2)
    bus_pitch = 2 * bus_half + kit.space("met2", 2 * bus_half)
    extension = kit.rule("contact_size") / 2 + kit.rule("diff_contact_enclosure")

    # TRACKS OF THE FIRST ROW, WHOSE DIFFUSION STARTS AT y = 0
    # The source bus runs between the drain buses, so that both drains couple to it alike.
    top = min(g.column.met1[0], g.poly_bottom) - kit.rule("met1_space") - bus_half
    bus = {"DA": top, "S": top - bus_pitch, "DB": top - 2 * bus_pitch}
    axis = bus["S"]  # the second row mirrors the first about the source bus
    near = g.gate_pad[1][1] + kit.rule("met2_space") + bus_half
    far = near + bus_pitch

    def mirror(y, row):
        return y if row == 0 else round(2 * axis - y, 6)

    # The second row takes the gate buses in the other order, so that A and B each have
    # one near and one far bus and their gate wiring matches.
    def gate_bus(letter, row):
        return mirror(near if (letter == "A") == (row == 0) else far, row)

    # Side straps join the two buses of each gate; they stand on columns outside the row.
    strap = math.ceil((extension + kit.rule("met1_space") + via_x + 0.2) / g.pitch - 1e-9)
    straps = {"A": -strap, "B": columns + strap} if params.rows == 2 else {}

    # DIFFUSION AND IMPLANT BOXES
    y_low = mirror(g.width, 1) if params.rows == 2 else 0.0
    diff_box = (-extension, y_low, row_width + extension, g.width)
    implant = implant_box(kit, diff_box)

    # RING AROUND IT ALL
    x_low = (straps["A"] * g.pitch - via_x) if straps else -extension
    x_high = (straps["B"] * g.pitch + via_x) if straps else row_width + extension
    y_top = far + bus_half
    y_bottom = mirror(y_top, 1) if params.rows == 2 else bus["DB"] - bus_half
    inner = ring_inner(kit, implant, (x_low, y_bottom, x_high, y_top))
    t = tap_width(kit)
    ring_y = [inner[3] + t / 2, inner[1] - t / 2]
    rows_drawn = [diff_box] if params.rows == 1 else [
        (diff_box[0], diff_box[1], diff_box[2], diff_box[1] + params.width),
        (diff_box[0], diff_box[3] - params.width, diff_box[2], diff_box[3])]
    check_tap_distance(kit, params.polarity, rows_drawn, inner,
                       f"width: {params.width} um fingers in {params.rows} row(s)", "narrower fingers or one row")

    # GRIDS
    placement = placement_grid("units", x_pitch=g.unit_width, y_tracks=[0.0, 2 * axis])
    tracks = list(bus.values()) + ring_y
    for row in range(params.rows):
        tracks += [mirror(g.column.met1[0], row), mirror(g.gate_pad[1][0], row),
                   gate_bus("A", row), gate_bus("B", row)]
    routing = routing_grid(kit, "wires", via, g.column.met1_half_width, bus_half,
                           x_pitch=g.pitch, y_tracks=tracks)

    def n(y):
        return int(routing.hgrid.phy2abs(to_dbu(y)))

    # UNITS AND THEIR WIRES
    nets = {}
    dummy_gates = []
    for row, order in enumerate(rows):
        for index, letter in enumerate(order):
            builder.place(unit, placement, (index, 1 - row), "R0" if row == 0 else "MX")
            drain = "S" if letter == "D" else f"D{letter}"
            for column, net in ((2 * index, "S"), (2 * index + 1, drain), (2 * index + 2, "S")):
                nets[(column, row)] = net
            if letter == "D":
                dummy_gates.append((2 * index + 1, row))
            else:
                builder.route(routing, [(2 * index + 1, n(mirror(g.gate_pad[1][0], row))),
                                        (2 * index + 1, n(gate_bus(letter, row)))], via_tag=[False, True])
    for (column, row), net in sorted(nets.items()):
        builder.route(routing, [(column, n(mirror(g.column.met1[0], row))), (column, n(bus[net]))],
                      via_tag=[False, True])
    for column, row in dummy_gates:
        builder.route(routing, [(column, n(mirror(g.gate_pad[1][0], row))), (column, n(ring_y[row]))])

    # BUSES AND STRAPS
    for net, y in bus.items():
        builder.route(routing, [(0, n(y)), (columns, n(y))])
        builder.pin(net, "met2", -bus_x, y - bus_half, bus_x, y + bus_half)
    for row in range(params.rows):
        for letter in "AB":
            y = gate_bus(letter, row)
            ends = [1, columns - 1]
            if straps:
                ends = [min(ends[0], straps[letter]), max(ends[1], straps[letter])]
            builder.route(routing, [(ends[0], n(y)), (ends[1], n(y))])
            # The pins stand at column 2, inside both buses; a pin at column 1 would lengthen
            # the bus that starts there.
            if row == 0:
                x = 2 * g.pitch
                builder.pin(f"G{letter}", "met2", x - bus_x, y - bus_half, x + bus_x, y + bus_half)
    for letter, column in straps.items():
        builder.route(routing, [(column, n(gate_bus(letter, 0))), (column, n(gate_bus(letter, 1)))],
                      via_tag=[True, True])

    # IMPLANT, RING AND WELL
    outer = draw_body(builder, params.polarity, params.flavour, diff_box, implant, inner)

    # Port B's via stack on the upper ring lies beside the far bus of the first row. Where the
    # rows end in A and B, a second, unlabelled stack on the lower ring gives the far bus of the
    # second row the same neighbour. Rows of one group end in A at both ends, so the stack there
    # would only add to GA.
    units = rows[0].strip("D")
    if params.rows == 2 and units[0] != units[-1]:
        stack = builder.template("via_stack_met3", lambda canvas: draw_via_stack(canvas, 0.0, 0.0, "met3"),
                                 box=(0.0, 0.0, 0.0, 0.0))
        builder.place_at(stack, kit.snap((outer[0] + outer[2]) / 2), kit.snap(outer[1] + t / 2))
    return builder

