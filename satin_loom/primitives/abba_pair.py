"""ABBA common-centroid differential pair with end dummies inside its own guard ring."""

import math
from dataclasses import dataclass

from ..kits import get_kit
from ..layout.builder import Builder
from ..layout.draw import to_dbu
from ..layout.grids import placement_grid, routing_grid
from ..layout.templates import draw_mos_unit, draw_via, draw_via_stack, mos_geometry, tap_width, via_pads
from .guard_ring import draw_ring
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


def check(params):
    """Refuse bad parameters before anything is drawn; returns the kit and model."""
    kit = get_kit(params.kit)
    check_kind("polarity", params.polarity, POLARITIES)
    flavours = sorted({f for p, f in kit.devices if p == params.polarity})
    check_kind("flavour", params.flavour, flavours)
    model = kit.device(params.polarity, params.flavour)
    check_range("width", params.width, least_width(kit, model), MAX_WIDTH, "um")
    check_range("length", params.length, kit.min_length(model), MAX_LENGTH, "um")
    check_grid("width", params.width, kit.grid)
    check_grid("length", params.length, 2 * kit.grid)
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
    """Unit letters of each row, left to right: ABBA repeated.

    The second row is the first one's mirror image across the shared buses. ABBA reads the
    same both ways, so every drain column meets its own drain over the buses.
    """
    groups = params.fingers // (4 * params.rows)
    first = "ABBA" * groups
    dummies = "D" * params.dummies
    rows = [dummies + first + dummies]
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
    bus_pitch = 2 * bus_half + kit.rule("met2_space")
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

    # IMPLANT, THRESHOLD AND WELL BOXES
    y_low = mirror(g.width, 1) if params.rows == 2 else 0.0
    diff_box = (-extension, y_low, row_width + extension, g.width)
    enclosure = kit.rule("implant_diff_enclosure")
    if "implant_gate_enclosure" in kit.rules:
        enclosure = max(enclosure, kit.rule("implant_gate_enclosure"))
    implant_box = _grown(diff_box, enclosure)

    # RING AROUND IT ALL
    x_low = (straps["A"] * g.pitch - via_x) if straps else -extension
    x_high = (straps["B"] * g.pitch + via_x) if straps else row_width + extension
    y_top = far + bus_half
    y_bottom = mirror(y_top, 1) if params.rows == 2 else bus["DB"] - bus_half
    clearance = kit.rule("implant_space") + kit.rule("implant_diff_enclosure")
    clearance = max(clearance, kit.rule("nwell_ndiff_space") + kit.rule("implant_diff_enclosure"))
    inner = (kit.snap(min(implant_box[0], x_low) - clearance), kit.snap(min(implant_box[1], y_bottom) - clearance),
             kit.snap(max(implant_box[2], x_high) + clearance), kit.snap(max(implant_box[3], y_top) + clearance))
    t = tap_width(kit)
    ring_y = [inner[3] + t / 2, inner[1] - t / 2]
    _check_tap_distance(kit, params, diff_box, inner)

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
            if row == 0:
                x = g.pitch
                builder.pin(f"G{letter}", "met2", x - bus_x, y - bus_half, x + bus_x, y + bus_half)
    for letter, column in straps.items():
        builder.route(routing, [(column, n(gate_bus(letter, 0))), (column, n(gate_bus(letter, 1)))],
                      via_tag=[True, True])

    # LAYERS OVER THE ROWS
    implant = "nimplant" if params.polarity == "nmos" else "pimplant"
    if implant in kit.layers:
        builder.rect(implant, *implant_box)
    if params.flavour == "lvt":
        builder.rect("lvt", *_grown(diff_box, kit.rule("lvt_gate_enclosure")))

    # RING, ITS NET UP TO MET3, AND THE WELL
    kind = "substrate" if params.polarity == "nmos" else "nwell"
    outer = draw_ring(builder, kind, inner)
    stack = builder.template("via_stack_met3", lambda canvas: draw_via_stack(canvas, 0.0, 0.0, "met3"),
                             box=(0.0, 0.0, 0.0, 0.0))
    x, y = kit.snap((outer[0] + outer[2]) / 2), kit.snap(outer[3] - t / 2)
    builder.place_at(stack, x, y)
    half = kit.rule("met3_width") / 2
    builder.pin("B", "met3", x - half, y - half, x + half, y + half)
    if params.polarity == "pmos":
        enclosure = kit.rule("nwell_ntap_enclosure")
        builder.rect("nwell", *_grown(outer, enclosure))
    return builder


def _check_tap_distance(kit, params, diff, inner):
    """Refuse a pair whose diffusion lies farther from its ring than the latch-up rule allows.

    Magic measures the rule from the centre line of the tap contacts, so that is where the
    distance is taken to.
    """
    ring = _grown(inner, tap_width(kit) / 2)
    rows = [diff] if params.rows == 1 else [(diff[0], diff[1], diff[2], diff[1] + params.width),
                                            (diff[0], diff[3] - params.width, diff[2], diff[3])]
    farthest = 0.0
    for x0, y0, x1, y1 in rows:
        across = _reach(x0, x1, ring[0], ring[2])
        up = _reach(y0, y1, ring[1], ring[3])
        farthest = max(farthest, min(across, up))
    rule = kit.rules["ptap_distance" if params.polarity == "nmos" else "ntap_distance"]
    if farthest >= rule.value:
        raise ParameterError(
            f"width: {params.width} um fingers in {params.rows} row(s) put diffusion {farthest:.2f} um from "
            f"the ring's contacts; {rule.name} allows under {rule.value} um, so use narrower fingers or one row")


def _reach(low, high, edge_low, edge_high):
    """Largest distance from a point in [low, high] to the nearer of two edges."""
    middle = min(max((edge_low + edge_high) / 2, low), high)
    return min(middle - edge_low, edge_high - middle)


def _grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
