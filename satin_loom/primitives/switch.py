"""NMOS switch, PMOS switch and transmission gate, each in its own guard ring with end dummies."""

import math
from dataclasses import dataclass, replace
from types import SimpleNamespace

from ..layout.builder import Builder
from ..layout.draw import to_dbu
from ..layout.grids import routing_grid
from ..layout.templates import draw_mos_unit, draw_via, mos_geometry, tap_width, via_pads
from .abba_pair import check_device
from .guard_ring import check_tap_distance, draw_body, implant_box, ring_inner
from .params import ParameterError, check_count, check_kind, check_range

KINDS = ("n", "p", "tgate")
POLARITY = {"n": "nmos", "p": "pmos"}
PORTS = {"n": ("A", "Z", "G", "B"), "p": ("A", "Z", "G", "B"), "tgate": ("A", "Z", "G", "GN", "VSS", "VDD")}
MAX_FINGERS = 64


@dataclass(frozen=True)
class SwitchParams:
    kit: str
    kind: str  # n, p or tgate
    width: float  # um, one finger; the NMOS of a transmission gate
    length: float  # um
    fingers: int  # of the switch device; each device of a transmission gate has as many
    flavour: str = "standard"
    dummies: int = 1  # dummy units (two fingers each) at each row end
    p_width: float = 0.0  # um, one PMOS finger of a transmission gate; 0 takes width
    name: str = ""

    def pmos_width(self):
        return self.p_width or self.width

    def ports(self):
        return PORTS[self.kind]

    def cell_name(self):
        if self.name:
            return self.name
        width = round(self.width * 1000)
        length = round(self.length * 1000)
        if self.kind == "tgate":
            return f"tgate_{self.flavour}_w{width}_p{round(self.pmos_width() * 1000)}_l{length}_f{self.fingers}"
        return f"switch_{self.kind}_{self.flavour}_w{width}_l{length}_f{self.fingers}"


@dataclass(frozen=True)
class _Device:
    polarity: str
    flavour: str
    width: float
    length: float
    fingers: int
    dummies: int


def check(params):
    """Refuse bad parameters before anything is drawn; returns the kit and one (device, model) per row."""
    check_kind("kind", params.kind, KINDS)
    polarities = ["nmos", "pmos"] if params.kind == "tgate" else [POLARITY[params.kind]]
    check_count("dummies", params.dummies, 0, 8)
    if isinstance(params.fingers, bool) or not isinstance(params.fingers, int) or params.fingers < 2 \
            or params.fingers % 2:
        raise ParameterError(f"fingers: {params.fingers!r} is not a positive even number; "
                             "allowed: whole two-finger units")
    if params.fingers > MAX_FINGERS:
        raise ParameterError(f"fingers: {params.fingers} is out of range; allowed: 2 to {MAX_FINGERS}")
    if params.kind != "tgate" and params.p_width:
        raise ParameterError(f"p_width: {params.p_width} um is for a transmission gate; a {params.kind} "
                             "switch takes width alone")
    if params.p_width:
        check_range("p_width", params.p_width, 0.0, 20.0, "um")

    rows = []
    for polarity in polarities:
        width = params.pmos_width() if polarity == "pmos" else params.width
        device = _Device(polarity, params.flavour, width, params.length, params.fingers, params.dummies)
        named = SimpleNamespace(kit=params.kit, polarity=polarity, flavour=params.flavour, width=width)
        try:
            kit, model = check_device(named, [("length", params.length)])
        except ParameterError as error:
            if polarity == "pmos" and params.p_width and str(error).startswith("width:"):
                raise ParameterError(f"p_width:{str(error)[6:]}") from None
            raise
        rows.append((device, model))
    return kit, rows


def generate(params):
    """Draw the switch; returns the Builder (write it with .write(path))."""
    kit, rows = check(params)
    builder = Builder(kit, params.cell_name())
    devices = [device for device, _ in rows]

    # UNIT GEOMETRY
    # Both rows of a transmission gate take the larger pitch, so that their columns line up.
    units = {device.polarity: mos_geometry(kit, device.width, device.length) for device in devices}
    pitch = max(unit.pitch for unit in units.values())
    units = {polarity: replace(unit, pitch=pitch) for polarity, unit in units.items()}
    columns = 2 * (params.fingers // 2 + 2 * params.dummies)
    extension = kit.rule("contact_size") / 2 + kit.rule("diff_contact_enclosure")
    _, ((via_x, _), (bus_x, bus_y)) = via_pads(kit, "met1", "met2")
    bus_half = max(bus_y, kit.rule("met2_width") / 2)
    bus_pitch = 2 * bus_half + kit.space("met2", 2 * bus_half)
    t = tap_width(kit)

    # The A and Z buses of a transmission gate meet on met3 straps beside the rows, A left and Z right.
    strap = math.ceil((extension + kit.rule("met1_space") + via_x + 0.2) / pitch - 1e-9) if len(rows) == 2 else 0
    x_low = -strap * pitch - via_x if strap else -extension
    x_high = (columns + strap) * pitch + via_x if strap else columns * pitch + extension

    # ROWS, BOTTOM UP
    # Each row's buses run below it, Z nearest, and its gate bus above it. A transmission gate
    # stacks the PMOS ring above the NMOS ring, a well clearance apart.
    groups = []
    base = 0.0
    for device in devices:
        unit = units[device.polarity]
        z_bus = min(unit.column.met1[0], unit.poly_bottom) - kit.rule("met1_space") - bus_half
        a_bus = z_bus - bus_pitch
        gate_bus = unit.gate_pad[1][1] + kit.rule("met2_space") + bus_half
        diff_box = (-extension, 0.0, columns * pitch + extension, device.width)
        implant = implant_box(kit, diff_box)
        inner = ring_inner(kit, implant, (x_low, a_bus - bus_half, x_high, gate_bus + bus_half))
        if groups:
            gap = kit.snap_up(kit.rule("nwell_ntap_enclosure") + kit.rule("nwell_ptap_space")
                              + kit.rule("met1_space"))
            base = kit.snap(groups[-1]["outer_top"] + gap - (inner[1] - t))
        inner = tuple(value + (base if index % 2 else 0.0) for index, value in enumerate(inner))
        groups.append({
            "device": device, "unit": unit, "base": base,
            "buses": {"Z": base + z_bus, "A": base + a_bus, "G": base + gate_bus},
            "diff": (diff_box[0], base, diff_box[2], base + device.width),
            "implant": (implant[0], base + implant[1], implant[2], base + implant[3]),
            "inner": inner, "ring": inner[3] + t / 2, "outer_top": inner[3] + t,
        })
        check_tap_distance(kit, device.polarity, [groups[-1]["diff"]], inner,
                           f"width: {device.width} um fingers", "narrower fingers")

    # GRIDS
    via = builder.template("via1", lambda canvas: draw_via(canvas, "met1", 0.0, 0.0), box=(0.0, 0.0, 0.0, 0.0))
    tracks = []
    for group in groups:
        unit = group["unit"]
        tracks += list(group["buses"].values()) + [group["ring"], group["base"] + unit.column.met1[0],
                                                   group["base"] + unit.gate_pad[1][0]]
    routing = routing_grid(kit, "wires", via, units[devices[0].polarity].column.met1_half_width, bus_half,
                           x_pitch=pitch, y_tracks=tracks)

    def track(y):
        return int(routing.hgrid.phy2abs(to_dbu(y)))

    # UNITS AND THEIR WIRES
    # Every unit is A, Z, A; the dummies' columns are A too and their gates go to the ring, so
    # a dummy adds only junction to A and no leakage path from A.
    for group in groups:
        device, unit = group["device"], group["unit"]
        key = f"unit_{device.polarity}_w{round(device.width * 1000)}_l{round(device.length * 1000)}"
        template = builder.template(key, lambda canvas, unit=unit: draw_mos_unit(canvas, unit),
                                    box=(0.0, 0.0, unit.unit_width, device.width))
        buses = group["buses"]
        end, pad = group["base"] + unit.column.met1[0], group["base"] + unit.gate_pad[1][0]
        for index in range(columns // 2):
            builder.place_at(template, 2 * index * pitch, group["base"])
            dummy = index < params.dummies or index >= columns // 2 - params.dummies
            gate = group["ring"] if dummy else buses["G"]
            builder.route(routing, [(2 * index + 1, track(pad)), (2 * index + 1, track(gate))],
                          via_tag=[False, not dummy])
        for column in range(columns + 1):
            dummy_column = column < 2 * params.dummies or column > columns - 2 * params.dummies
            net = "A" if column % 2 == 0 or dummy_column else "Z"
            builder.route(routing, [(column, track(end)), (column, track(buses[net]))], via_tag=[False, True])

        # buses, reaching the straps of a transmission gate
        reach = {"A": (-strap, columns), "Z": (0, columns + strap), "G": (0, columns)}
        for net, (first, last) in reach.items():
            builder.route(routing, [(first, track(buses[net])), (last, track(buses[net]))])

    # STRAPS AND PORTS
    half = kit.rule("met3_width") / 2
    if strap:
        via2 = builder.template("via2", lambda canvas: draw_via(canvas, "met2", 0.0, 0.0), box=(0.0, 0.0, 0.0, 0.0))
        for net, column in (("A", -strap), ("Z", columns + strap)):
            x = column * pitch
            ends = [group["buses"][net] for group in groups]
            for y in ends:
                builder.place_at(via2, x, y)
            builder.rect("met3", x - half, min(ends) - half, x + half, max(ends) + half)
    first = groups[0]["buses"]
    for net in ("A", "Z"):
        builder.pin(net, "met2", -bus_x, first[net] - bus_half, bus_x, first[net] + bus_half)
    gate_names = ["G", "GN"] if len(groups) == 2 else ["G"]
    for name, group in zip(gate_names, groups):
        x, y = pitch, group["buses"]["G"]
        builder.pin(name, "met2", x - bus_x, y - bus_half, x + bus_x, y + bus_half)

    # IMPLANT, RINGS AND WELLS
    bodies = ["VSS", "VDD"] if len(groups) == 2 else ["B"]
    for body, group in zip(bodies, groups):
        draw_body(builder, group["device"].polarity, group["device"].flavour, group["diff"], group["implant"],
                  group["inner"], net=body)
    return builder
