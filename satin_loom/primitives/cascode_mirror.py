"""Cascode current mirror, 1:1 or 1:N, mirror and cascode devices in interdigitated rows."""

from dataclasses import dataclass, replace

from ..layout.builder import Builder
from ..layout.draw import to_dbu
from ..layout.grids import placement_grid, routing_grid
from ..layout.templates import draw_mos_unit, draw_via, mos_geometry, tap_width, via_pads
from .abba_pair import check_device
from .guard_ring import check_tap_distance, draw_body, implant_box, ring_inner
from .params import ParameterError, check_count

PORTS = ("G", "C", "XA", "XB", "DA", "DB", "S", "B")
MAX_UNITS = 64  # two-finger units in one row, dummies left out


@dataclass(frozen=True)
class MirrorParams:
    kit: str
    polarity: str
    width: float  # um, one finger of every device
    length: float  # um, mirror devices
    fingers: int  # of device A; device B has ratio times as many
    ratio: int = 1
    dummies: int = 1  # dummy units (two fingers each) at each row end
    rows: int = 1
    flavour: str = "standard"
    cascode_length: float = 0.0  # um; 0 takes the mirror's length
    name: str = ""

    def cascode(self):
        return self.cascode_length or self.length

    def cell_name(self):
        if self.name:
            return self.name
        width = int(round(self.width * 1000))
        length = int(round(self.length * 1000))
        cascode = int(round(self.cascode() * 1000))
        return (f"mirror_{self.polarity}_{self.flavour}_w{width}_l{length}_c{cascode}"
                f"_f{self.fingers}_n{self.ratio}")


def check(params):
    """Refuse bad parameters before anything is drawn; returns the kit, the model and the unit order of each tier."""
    kit, model = check_device(params, [("length", params.length), ("cascode_length", params.cascode())])
    if isinstance(params.ratio, bool) or not isinstance(params.ratio, int) or params.ratio < 1:
        raise ParameterError(f"ratio: {params.ratio!r} is not a positive whole number; allowed: 1 to 16")
    check_count("ratio", params.ratio, 1, 16)
    check_count("rows", params.rows, 1, 2)
    check_count("dummies", params.dummies, 0, 8)
    if isinstance(params.fingers, bool) or not isinstance(params.fingers, int) or params.fingers < 2 \
            or params.fingers % 2:
        raise ParameterError(f"fingers: {params.fingers!r} is not a positive even number; "
                             "allowed: whole two-finger units of device A")
    units = params.fingers // 2
    if units * (1 + params.ratio) > MAX_UNITS * params.rows:
        raise ParameterError(f"fingers: {params.fingers} at ratio {params.ratio} make "
                             f"{units * (1 + params.ratio)} units; allowed: up to {MAX_UNITS} a row")
    if units % params.rows:
        raise ParameterError(f"rows: {units} A units cannot be shared equally by {params.rows} rows; "
                             "allowed: a whole number of A units in each row")
    order = unit_order(units // params.rows, units * params.ratio // params.rows, params.rows, params.dummies)
    orders = [order]
    if params.rows == 2:
        # With equal counts the second tier takes the other letters, so that A and B each
        # hold the row ends once and face the dummies alike.
        orders.append(order.translate(str.maketrans("AB", "BA")) if params.ratio == 1 else order)
    return kit, model, orders


def unit_order(units_a, units_b, rows=1, dummies=0):
    """Letters of one row, left to right: a palindrome, so that A and B share one centroid.

    Equal counts take ABBA repeated. Otherwise the A units are spread evenly over each
    half. A palindrome needs at most one odd count, the odd letter standing at the middle.
    """
    if units_a % 2 and units_b % 2:
        raise ParameterError(
            f"rows: {units_a} A and {units_b} B units in each of {rows} row(s) cannot share one centroid; "
            "the count of A or of B units in a row must be even")
    middle = "A" if units_a % 2 else "B" if units_b % 2 else ""
    half_a, half_b = units_a // 2, units_b // 2
    if half_a == half_b:
        half = "".join("AB" if index % 2 == 0 else "BA" for index in range(half_a))
    else:
        size = half_a + half_b
        places = {int((index + 0.5) * size / half_a) for index in range(half_a)}
        half = "".join("A" if index in places else "B" for index in range(size))
    return "D" * dummies + half + middle + half[::-1] + "D" * dummies


def generate(params):
    """Draw the mirror; returns the Builder (write it with .write(path))."""
    kit, _, orders = check(params)

    # UNIT GEOMETRY
    # Both rows take the larger finger pitch, so that their columns share one routing grid.
    mirror_unit = mos_geometry(kit, params.width, params.length)
    cascode_unit = mos_geometry(kit, params.width, params.cascode())
    pitch = max(mirror_unit.pitch, cascode_unit.pitch)
    mirror_unit = replace(mirror_unit, pitch=pitch)
    cascode_unit = replace(cascode_unit, pitch=pitch)
    extension = kit.rule("contact_size") / 2 + kit.rule("diff_contact_enclosure")

    # Every unit is its own diffusion island: a cascode's source is XA or XB, so neighbouring
    # units of the two devices cannot share a column. A slot is a whole number of pitches.
    slot = 2
    while (slot - 2) * pitch < kit.rule("diff_space") + 2 * extension - 1e-9:
        slot += 1
    last = slot * (len(orders[0]) - 1) + 2  # the right column of the last unit

    builder = Builder(kit, params.cell_name())
    templates = {}
    for role, geometry in (("mirror", mirror_unit), ("cascode", cascode_unit)):
        key = f"unit_w{round(params.width * 1000)}_l{round(geometry.length * 1000)}_p{round(pitch * 1000)}"
        templates[role] = builder.template(key, lambda canvas, geometry=geometry: draw_mos_unit(canvas, geometry),
                                           box=(0.0, 0.0, geometry.unit_width, params.width))
    via = builder.template("via1", lambda canvas: draw_via(canvas, "met1", 0.0, 0.0), box=(0.0, 0.0, 0.0, 0.0))
    _, ((via_x, _), (bus_x, bus_y)) = via_pads(kit, "met1", "met2")
    bus_half = max(bus_y, kit.rule("met2_width") / 2)
    bus_pitch = 2 * bus_half + kit.space("met2", 2 * bus_half)
    column = mirror_unit.column

    # TRACKS OF THE FIRST TIER
    # The mirror row's diffusion starts at y = 0. Its gates and sources go up to the G and S
    # buses, its drains down into the channel. The cascode row below is its mirror image
    # about the middle of the channel, so its gates go down to the C bus.
    channel_top = min(column.met1[0], mirror_unit.poly_bottom) - kit.rule("met1_space") - bus_half
    channel = {"XA": channel_top, "DA": channel_top - bus_pitch, "DB": channel_top - 2 * bus_pitch,
               "XB": channel_top - 3 * bus_pitch}
    axis = (channel["XA"] + channel["XB"]) / 2

    def mirror(y):
        return round(2 * axis - y, 6)

    gate_bus = mirror_unit.gate_pad[1][1] + kit.rule("met2_space") + bus_half
    buses = dict(channel, G=gate_bus, S=gate_bus + bus_pitch)
    swapped = {"XA": "XB", "XB": "XA", "DA": "DB", "DB": "DA"}
    shared = mirror(gate_bus)  # the C bus, which a second tier shares
    ends = {
        "mirror": column.met1[0],
        "mirror_gate": mirror_unit.gate_pad[1][0],
        "cascode": mirror(column.met1[0]),
        "cascode_gate": mirror(cascode_unit.gate_pad[1][0]),
    }

    # The second tier is the first one's mirror image about the C bus, cascode rows inside.
    def tier_y(tier, y):
        return y if tier == 0 else round(2 * shared - y, 6)

    tiers = range(params.rows)
    diffusions = []
    for tier in tiers:
        for low, high in ((0.0, params.width), (mirror(params.width), mirror(0.0))):
            y0, y1 = sorted((tier_y(tier, low), tier_y(tier, high)))
            diffusions.append((-extension, y0, last * pitch + extension, y1))

    # STRAPS BETWEEN THE TIERS
    # The second tier's channel takes the A and B buses in the other order, so that each
    # drain crosses the other side's X bus in one tier. Every net of a tier's own buses is
    # joined to its twin on a column beside the rows, A nets on the left and B nets on the
    # right, with G and S on both sides so that DA and DB have the same neighbours.
    tier_buses = [buses, {swapped.get(net, net): y for net, y in buses.items()}][:params.rows]
    straps = {}
    if params.rows == 2:
        straps = {"XA": [-1], "DA": [-2], "XB": [last + 1], "DB": [last + 2],
                  "G": [-3, last + 3], "S": [-4, last + 4]}
    left = min([0] + [strap for columns in straps.values() for strap in columns])
    right = max([last] + [strap for columns in straps.values() for strap in columns])

    # DIFFUSION AND IMPLANT BOXES
    diff_box = (min(box[0] for box in diffusions), min(box[1] for box in diffusions),
                max(box[2] for box in diffusions), max(box[3] for box in diffusions))
    implant = implant_box(kit, diff_box)

    # RING AROUND IT ALL
    outermost = [tier_y(tier, buses["S"]) for tier in tiers] + [shared]
    wiring = (left * pitch - via_x, min(outermost) - bus_half, right * pitch + via_x, max(outermost) + bus_half)
    inner = ring_inner(kit, implant, wiring)
    tap = tap_width(kit)
    rings = {0: inner[3] + tap / 2, 1: inner[1] - tap / 2}  # the ring row beside each tier's mirror row
    check_tap_distance(kit, params.polarity, diffusions, inner,
                       f"width: {params.width} um fingers in {params.rows} tier(s)", "narrower fingers or one tier")

    # GRIDS
    placement = placement_grid("units", x_pitch=slot * pitch,
                               y_tracks=[tier_y(tier, y) for tier in tiers for y in (0.0, 2 * axis)])
    tracks = [shared] + list(rings.values())
    tracks += [tier_y(tier, y) for tier in tiers for y in list(tier_buses[tier].values()) + list(ends.values())]
    routing = routing_grid(kit, "wires", via, column.met1_half_width, bus_half, x_pitch=pitch, y_tracks=tracks)

    def track(tier, y):
        return int(routing.hgrid.phy2abs(to_dbu(tier_y(tier, y))))

    # UNITS AND THEIR WIRES
    # D A B B A ... D in every row; the middle column of a unit is XA or XB, continuous from
    # the mirror row through the channel to the cascode row

    # units
    for tier, order in zip(tiers, orders):
        for index in range(len(order)):
            origin = placement.mn([to_dbu(index * slot * pitch), to_dbu(tier_y(tier, 0.0))])
            builder.place(templates["mirror"], placement, origin, "R0" if tier == 0 else "MX")
            origin = placement.mn([to_dbu(index * slot * pitch), to_dbu(tier_y(tier, 2 * axis))])
            builder.place(templates["cascode"], placement, origin, "MX" if tier == 0 else "R0")

    for tier, order in zip(tiers, orders):
        for index, letter in enumerate(order):
            _wire_unit(builder, routing, column, slot * index, letter, ends, tier_buses[tier], shared, rings[tier],
                       lambda y, tier=tier: track(tier, y), lambda y, tier=tier: tier_y(tier, y), pitch)

    # BUSES AND STRAPS
    builder.route(routing, [(0, track(0, shared)), (last, track(0, shared))])
    builder.pin("C", "met2", -bus_x, shared - bus_half, bus_x, shared + bus_half)
    for net, y in buses.items():
        strap_columns = straps.get(net, [])
        reach = [min([0] + strap_columns), max([last] + strap_columns)]
        for tier in tiers:
            builder.route(routing, [(reach[0], track(tier, tier_buses[tier][net])),
                                    (reach[1], track(tier, tier_buses[tier][net]))])
        for strap in strap_columns:
            builder.route(routing, [(strap, track(0, tier_buses[0][net])), (strap, track(1, tier_buses[1][net]))],
                          via_tag=[True, True])
        builder.pin(net, "met2", -bus_x, y - bus_half, bus_x, y + bus_half)

    # IMPLANT, RING AND WELL
    draw_body(builder, params.polarity, params.flavour, diff_box, implant, inner)
    return builder


def _wire_unit(builder, routing, column, left, letter, ends, buses, shared, ring, track, tier_y, pitch):
    """Wires of the unit whose left column is left, given in the first tier's coordinates.

    track and tier_y map a first-tier y to the unit's own tier; ring is already absolute.
    """
    middle, right = left + 1, left + 2

    # dummies: mirror rows to the ring, cascode rows to C, a bar joining each middle column
    # to the outer ones on the channel side, away from the gate
    if letter == "D":
        bar = column.met1_half_width
        ring_track = int(routing.hgrid.phy2abs(to_dbu(ring)))
        for row_end, gate, target, via, into_channel in (
                (ends["mirror"], ends["mirror_gate"], ring_track, False, -1),
                (ends["cascode"], ends["cascode_gate"], track(shared), True, 1)):
            for x in (left, right):
                builder.route(routing, [(x, track(row_end)), (x, target)], via_tag=[False, via])
            builder.route(routing, [(middle, track(gate)), (middle, target)], via_tag=[False, via])
            low, high = sorted((tier_y(row_end), tier_y(row_end + into_channel * 2 * bar)))
            builder.rect("met1", left * pitch - bar, low, right * pitch + bar, high)
        return

    # sources up to S, mirror drains and cascode sources through the channel to X
    for x in (left, right):
        builder.route(routing, [(x, track(ends["mirror"])), (x, track(buses["S"]))], via_tag=[False, True])
    builder.route(routing, [(middle, track(ends["mirror"])), (middle, track(buses[f"X{letter}"])),
                            (middle, track(ends["cascode"]))], via_tag=[False, True, False])

    # cascode drains up to D; every stripe goes on to the farther D bus, so that both drains
    # cross the same buses with stripes of the same length
    near, far = sorted(("DA", "DB"), key=lambda net: buses[net])
    for x in (left, right):
        points = [(x, track(ends["cascode"])), (x, track(buses[near])), (x, track(buses[far]))]
        builder.route(routing, points, via_tag=[False, near == f"D{letter}", far == f"D{letter}"])

    # gates to G and C
    builder.route(routing, [(middle, track(ends["mirror_gate"])), (middle, track(buses["G"]))],
                  via_tag=[False, True])
    builder.route(routing, [(middle, track(ends["cascode_gate"])), (middle, track(shared))], via_tag=[False, True])

