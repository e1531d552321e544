"""ABBA common-centroid differential pair with end dummies inside its own guard ring."""

from dataclasses import asdict, dataclass

from ..kits import get_kit
from ..layout.builder import Builder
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


def check(params):
    """Refuse bad parameters before anything is drawn; returns the kit and model."""
    kit = get_kit(params.kit)
    check_kind("polarity", params.polarity, POLARITIES)
    flavours = sorted({f for p, f in kit.devices if p == params.polarity})
    check_kind("flavour", params.flavour, flavours)
    model = kit.device(params.polarity, params.flavour)
    check_range("width", params.width, kit.min_width(model), MAX_WIDTH, "um")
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
    kit, model = check(params)
    g = mos_geometry(kit, params.width, params.length)
    builder = Builder(kit, params.cell_name())
    unit = builder.template(f"unit_w{int(params.width * 1000)}_l{int(params.length * 1000)}",
                            lambda canvas: draw_mos_unit(canvas, g), box=(0.0, 0.0, g.unit_width, params.width))
    rows = unit_order(params)
    units = len(rows[0])
    p = g.pitch
    row_width = units * g.unit_width

    # BUSES UNDER THE FIRST ROW
    cut, ((l1x, l1y), (u1x, u1y)) = via_pads(kit, "met1", "met2")
    bus_half = max(u1y, kit.rule("met2_width") / 2)
    bus_pitch = 2 * bus_half + kit.rule("met2_space")
    top = min(g.column.met1[0], g.poly_bottom) - kit.rule("met1_space")
    # The source bus runs between the drain buses, so that both drains couple to it alike.
    source_drain = {"DA": top - bus_half, "S": top - bus_half - bus_pitch, "DB": top - bus_half - 2 * bus_pitch}
    axis = (top + source_drain["DB"] - bus_half) / 2

    # GATE BUSES OVER EACH ROW
    near = g.gate_pad[1][1] + kit.rule("met2_space") + bus_half
    far = near + bus_pitch

    # The second row takes the gate buses in the other order, so that A and B each have
    # one near and one far bus and their gate wiring matches.
    def gate_bus(letter, row):
        return near if (letter == "A") == (row == 0) else far

    def mirror(y, row):
        return y if row == 0 else 2 * axis - y

    extension = kit.rule("contact_size") / 2 + kit.rule("diff_contact_enclosure")
    connector = {"A": -extension - kit.rule("met1_space") - l1x - 0.2,
                 "B": row_width + extension + kit.rule("met1_space") + l1x + 0.2}
    gate_x0 = connector["A"] - l1x if params.rows == 2 else -extension
    gate_x1 = connector["B"] + l1x if params.rows == 2 else row_width + extension

    # UNITS, STRIPES AND VIAS
    grid = builder.grid("units", g.unit_width, 1.0)
    dummy_gates = []
    drawn = set()
    for row, order in enumerate(rows):
        transform = "R0" if row == 0 else "MX"
        for index, letter in enumerate(order):
            if row == 0:
                builder.place(unit, grid, (index, 0), transform)
            else:
                builder.place_at(unit, index * g.unit_width, 2 * axis, transform)
            x = index * g.unit_width
            columns = [(x, "S"), (x + p, "S" if letter == "D" else f"D{letter}"), (x + 2 * p, "S")]
            for cx, net in columns:
                if (round(cx, 6), row) in drawn:
                    continue
                drawn.add((round(cx, 6), row))
                bus = source_drain[net]
                half = g.column.met1_half_width
                end = bus - l1y if row == 0 else bus + l1y
                builder.rect("met1", cx - half, mirror(g.column.met1[0], row), cx + half, end)
                _via(builder, cx, bus)
            gate_x = x + p
            if letter == "D":
                dummy_gates.append((gate_x, row))
                continue
            half = g.gate_pad[0]
            y0 = mirror(g.gate_pad[1][0], row)
            y1 = mirror(gate_bus(letter, row) + l1y, row)
            builder.rect("met1", gate_x - half, y0, gate_x + half, y1)
            _via(builder, gate_x, mirror(gate_bus(letter, row), row))

    # BUS BARS
    column_x0, column_x1 = 0.0, row_width
    for net, y in source_drain.items():
        builder.rect("met2", column_x0 - u1x, y - bus_half, column_x1 + u1x, y + bus_half)
        builder.pin(net, "met2", column_x0 - u1x, y - bus_half, column_x0 + u1x, y + bus_half)
    for row in range(params.rows):
        for letter in "AB":
            y = mirror(gate_bus(letter, row), row)
            x0 = gate_x0 if letter == "A" else -extension
            x1 = gate_x1 if letter == "B" else row_width + extension
            builder.rect("met2", x0, y - bus_half, x1, y + bus_half)
            if row == 0:
                builder.pin(f"G{letter}", "met2", -extension, y - bus_half, -extension + 2 * u1x, y + bus_half)
    if params.rows == 2:
        for letter in "AB":
            x = connector[letter]
            y_top, y_bottom = gate_bus(letter, 0), mirror(gate_bus(letter, 1), 1)
            _via(builder, x, y_top)
            _via(builder, x, y_bottom)
            half = kit.rule("met1_width") / 2 if l1x < kit.rule("met1_width") / 2 else l1x
            builder.rect("met1", x - half, y_bottom, x + half, y_top)

    # IMPLANT, THRESHOLD AND WELL OVER THE ROWS
    y_high = g.width
    y_low = mirror(g.width, 1) if params.rows == 2 else 0.0
    diff_x0, diff_x1 = -extension, row_width + extension
    diff_box = (diff_x0, y_low, diff_x1, y_high)
    enclosure = kit.rule("implant_diff_enclosure")
    if "implant_gate_enclosure" in kit.rules:
        enclosure = max(enclosure, kit.rule("implant_gate_enclosure"))
    implant = "nimplant" if params.polarity == "nmos" else "pimplant"
    implant_box = _grown(diff_box, enclosure)
    if implant in kit.layers:
        builder.rect(implant, *implant_box)
    if params.flavour == "lvt":
        builder.rect("lvt", *_grown(diff_box, kit.rule("lvt_gate_enclosure")))

    # RING
    top_y = far + bus_half
    bottom_y = mirror(top_y, 1) if params.rows == 2 else source_drain["DB"] - bus_half
    inner = [min(implant_box[0], gate_x0 - l1x), min(implant_box[1], bottom_y),
             max(implant_box[2], gate_x1 + l1x), max(implant_box[3], top_y)]
    clearance = kit.rule("implant_space") + kit.rule("implant_diff_enclosure")
    clearance = max(clearance, kit.rule("nwell_ndiff_space") + kit.rule("implant_diff_enclosure"))
    inner = [kit.snap(inner[0] - clearance), kit.snap(inner[1] - clearance),
             kit.snap(inner[2] + clearance), kit.snap(inner[3] + clearance)]
    kind = "substrate" if params.polarity == "nmos" else "nwell"
    outer = draw_ring(builder, kind, tuple(inner))
    t = tap_width(kit)
    stack = builder.template("via_stack_met3", lambda canvas: draw_via_stack(canvas, 0.0, 0.0, "met3"))
    (sx0, sy0), (sx1, sy1) = stack.bbox()
    x, y = kit.snap((outer[0] + outer[2]) / 2), kit.snap(outer[3] - t / 2)
    builder.place_at(stack, x - (sx1 - sx0) / 2000, y - (sy1 - sy0) / 2000)
    half = kit.rule("met3_width") / 2
    builder.pin("B", "met3", x - half, y - half, x + half, y + half)

    # DUMMY GATES TO THE RING
    for x, row in dummy_gates:
        half = g.gate_pad[0]
        y0 = mirror(g.gate_pad[1][0], row)
        y1 = inner[3] + t / 2 if row == 0 else inner[1] - t / 2
        builder.rect("met1", x - half, y0, x + half, y1)

    if params.polarity == "pmos":
        enclosure = kit.rule("nwell_ntap_enclosure")
        builder.rect("nwell", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, outer[3] + enclosure)
    builder.model = model
    builder.params = params
    return builder


def _grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _via(builder, x, y):
    template = builder.template("via1", lambda canvas: draw_via(canvas, "met1", 0.0, 0.0))
    width = template.bbox()[1][0] - template.bbox()[0][0]
    height = template.bbox()[1][1] - template.bbox()[0][1]
    builder.place_at(template, x - width / 2000, y - height / 2000)


def describe(params):
    kit, model = check(params)
    values = asdict(params)
    values.update(model=model, cell=params.cell_name())
    return values
