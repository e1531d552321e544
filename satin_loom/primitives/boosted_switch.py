"""Clock-boosted NMOS switch: a boost capacitor holds the switch's gate about VDD above its A side while CK is high."""

import math
from dataclasses import dataclass, replace
from types import SimpleNamespace

from ..kits import get_kit
from ..layout.builder import Builder
from ..layout.draw import to_dbu
from ..layout.grids import routing_grid
from ..layout.templates import draw_mos_unit, draw_via, draw_via_stack, mos_geometry, tap_width, via_pads
from .abba_pair import check_device
from .capacitor_array import SIDE_GRID, _draw_top_stack, _draw_track_via, _draw_unit, geometry
from .guard_ring import check_tap_distance, draw_body, implant_box, ring_inner
from .params import ParameterError, check_grid, check_range

PORTS = ("A", "Z", "CK", "VDD", "VSS")

# DEVICES
# name: (body group, drain, gate, source). Group n sits in the substrate ring (body VSS), pv in
# an n-well on VDD, pp in an n-well on the capacitor's top plate P, which rises above VDD.
# P and N are the boost capacitor's top and bottom plates, G the switch gate, H the gate of PG,
# X the middle of the gate's discharge path, CKB the inverted clock.
DEVICES = {
    "MS": ("n", "Z", "G", "A"),  # the switch
    "MA": ("n", "N", "G", "A"),  # bottom plate to A while on
    "ME": ("n", "N", "CK", "A"),  # bottom plate to A as CK rises, before G is up
    "MB": ("n", "N", "CKB", "VSS"),  # bottom plate to ground while off
    "MK": ("n", "H", "CK", "N"),  # pulls H down as CK rises
    "MH": ("n", "H", "G", "N"),  # holds H at A while on
    "MC": ("n", "G", "VDD", "X"),  # keeps G - X under VDD
    "MD": ("n", "X", "CKB", "VSS"),  # discharges G while off
    "MI": ("n", "CKB", "CK", "VSS"),
    "PI": ("pv", "CKB", "CK", "VDD"),
    "PH": ("pv", "H", "CK", "VDD"),  # H high while off
    "PX": ("pv", "X", "CKB", "VDD"),  # X at VDD while on
    "PC": ("pp", "P", "G", "VDD"),  # charges the top plate to VDD while off
    "PG": ("pp", "G", "H", "P"),  # top plate to G while on
}
BODY = {"n": "VSS", "pv": "VDD", "pp": "P"}
MAX_FINGERS = 32
BOOST_LOSS = 0.2  # of VDD, the most the generator takes from its estimate


@dataclass(frozen=True)
class BoostedParams:
    kit: str
    devices: tuple  # (name, finger width um, length um, fingers), one for every name of DEVICES
    boost_side: float  # um, side of the square MIM unit that forms the boost capacitor
    name: str = ""

    def sizes(self):
        return {name: (width, length, fingers) for name, width, length, fingers in self.devices}

    def cell_name(self):
        if self.name:
            return self.name
        width, length, fingers = self.sizes()["MS"]
        return (f"boosted_w{round(width * 1000)}_l{round(length * 1000)}_f{fingers}"
                f"_c{round(self.boost_side * 1000)}")


# CHECKS

def check(params):
    """Refuse bad parameters before anything is drawn; returns the kit and the model of every device."""
    kit = get_kit(params.kit)
    if isinstance(params.devices, (str, bytes)) or not hasattr(params.devices, "__iter__"):
        raise ParameterError(f"devices: {params.devices!r} is not a list of (name, width, length, fingers)")
    sizes = {}
    for entry in params.devices:
        if not isinstance(entry, tuple) or len(entry) != 4:
            raise ParameterError(f"devices: {entry!r} is not (name, width, length, fingers)")
        if entry[0] in sizes:
            raise ParameterError(f"devices: {entry[0]} is given twice")
        sizes[entry[0]] = entry[1:]
    missing, unknown = sorted(set(DEVICES) - set(sizes)), sorted(set(sizes) - set(DEVICES))
    if missing or unknown:
        raise ParameterError(f"devices: missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}; "
                             f"allowed: exactly {', '.join(DEVICES)}")

    models = {}
    for name, (group, *_) in DEVICES.items():
        width, length, fingers = sizes[name]
        polarity = "nmos" if group == "n" else "pmos"
        device = SimpleNamespace(kit=kit.name, polarity=polarity, flavour="standard", width=width)
        try:
            _, models[name] = check_device(device, [("length", length)])
        except ParameterError as error:
            raise ParameterError(f"{name} {error}") from None
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2 \
                or fingers > MAX_FINGERS:
            raise ParameterError(f"{name} fingers: {fingers!r} is not an even number from 2 to {MAX_FINGERS}")

    stack = kit.mim_stack()
    low, high = stack["side"]
    check_range("boost_side", params.boost_side, low, high, "um")
    check_grid("boost_side", params.boost_side, SIDE_GRID)
    ratio = boost_ratio(kit, params)
    if ratio < 1 - BOOST_LOSS:
        raise ParameterError(
            f"boost_side: {params.boost_side} um gives Cb / (Cb + Cp) = {ratio:.4f} by estimate, so the switch's gate-source "
            f"voltage would fall more than {BOOST_LOSS:.0%} under VDD; allowed: a side that keeps it at "
            f"{1 - BOOST_LOSS:.2f} or more")
    return kit, models


def boost_ratio(kit, params):
    """Cb / (Cb + Cp) from drawn areas: Cb from the MIM unit, Cp from the gates and diffusions on G and P.

    An estimate for refusing a boost capacitor that is far too small; the bench measures the real loss.
    """
    coefficients = kit.capacitance()
    area, edge = coefficients["mim"]
    boost = area * params.boost_side ** 2 + edge * 4 * params.boost_side
    gate_area, offset = coefficients["gate"]
    sizes = params.sizes()
    parasitic = coefficients["wiring"]
    for name, (_, drain, gate, source) in DEVICES.items():
        width, length, fingers = sizes[name]
        if gate in ("G", "P"):
            parasitic += fingers * width * (length - offset) * gate_area
        parasitic += fingers * width * coefficients["junction"] * sum(node in ("G", "P") for node in (drain, source))
    return boost / (boost + parasitic)


# LAYOUT
# Three groups in their own rings: the NMOS devices in one row with the boost capacitor beside
# them inside one substrate ring, and above them the two PMOS devices on P and then the ones on
# VDD, each row in its own n-well ring, so that the boosted nets G and P stay short. Every row has its source and drain tracks below it and its gate
# tracks above it, one met2 track a net. Nets that join groups meet on met3 spines left of
# every ring.
ROWS = {
    "n": (["Z", "A", "VSS", "N", "H", "G", "X", "CKB"], ["G", "CKB", "CK", "VDD"]),
    "pv": (["CKB", "H", "X", "VDD"], ["CK", "CKB"]),
    "pp": (["P", "G", "VDD"], ["G", "H"]),
}
SPINES = ("G", "P", "N", "H", "CKB", "X", "CK", "VDD")  # right to left, the boosted nets nearest the rows
LABELS = ("P", "N", "G", "H", "X", "CKB")  # internal nets, named but not ports
ORDER = ("n", "pp", "pv")  # bottom up
ROW_ORDER = ("MS", "MA", "MH", "MC", "ME", "MK", "MB", "MD", "MI", "PC", "PG", "PI", "PH", "PX")  # G devices nearest the spines
BODY_COLUMN = -2  # where a row's body track drops to its ring
SPINE_PITCH = 3  # columns
CAPACITOR_GAP = 2.0  # um, from the NMOS row's last column to the boost capacitor's bottom plate


def generate(params):
    """Draw the boosted switch; returns the Builder (write it with .write(path))."""
    kit, _ = check(params)
    sizes = params.sizes()
    stack = kit.mim_stack()
    shape = geometry(kit, params.boost_side, 1)
    builder = Builder(kit, params.cell_name())
    t = tap_width(kit)

    # UNIT GEOMETRY
    # One finger pitch for every row, so that all columns share one routing grid.
    units = {name: mos_geometry(kit, width, length) for name, (width, length, _) in sizes.items()}
    pitch = max(unit.pitch for unit in units.values())
    units = {name: replace(unit, pitch=pitch) for name, unit in units.items()}
    extension = kit.rule("contact_size") / 2 + kit.rule("diff_contact_enclosure")
    _, ((via_x, _), (bus_x, bus_y)) = via_pads(kit, "met1", "met2")
    bus_half = max(bus_y, kit.rule("met2_width") / 2)
    bus_pitch = 2 * bus_half + kit.space("met2", 2 * bus_half)
    gap = 1  # columns from one device's last column to the next one's first
    while gap * pitch < kit.rule("diff_space") + 2 * extension - 1e-9:
        gap += 1

    # ROWS, BOTTOM UP
    groups = {}
    base = 0.0
    for group in ORDER:
        names = [name for name in ROW_ORDER if DEVICES[name][0] == group]
        columns, column = {}, 0
        for name in names:
            columns[name] = column
            column += 2 * (sizes[name][2] // 2) + gap
        last = column - gap
        channel_nets, gate_nets = ROWS[group]
        bottom = min(min(units[name].column.met1[0], units[name].poly_bottom) for name in names)
        top = max(units[name].gate_pad[1][1] for name in names)
        tracks = {net: bottom - kit.rule("met1_space") - bus_half - index * bus_pitch
                  for index, net in enumerate(channel_nets)}
        gate_tracks = {net: top + kit.rule("met2_space") + bus_half + index * bus_pitch
                       for index, net in enumerate(gate_nets)}
        lowest = min(tracks.values()) - bus_half
        if group == "n":
            lowest -= 2 * bus_pitch  # the P link to the capacitor's top plate
        diffusions = [(columns[name] * pitch - extension, 0.0, (columns[name] + 2 * (sizes[name][2] // 2)) * pitch
                       + extension, sizes[name][0]) for name in names]
        diff_box = (min(box[0] for box in diffusions), 0.0, max(box[2] for box in diffusions),
                    max(box[3] for box in diffusions))
        wiring = [BODY_COLUMN * pitch - via_x, lowest, last * pitch + via_x, max(gate_tracks.values()) + bus_half]
        groups[group] = {"names": names, "columns": columns, "last": last, "tracks": tracks,
                         "gate_tracks": gate_tracks, "diffusions": diffusions, "diff_box": diff_box,
                         "wiring": wiring}

    # BOOST CAPACITOR BESIDE THE NMOS ROW
    # The top stub goes down to the P link under the NMOS tracks, the bottom stub up to the N
    # link above the capacitor, as in the capacitor arrays.
    n = groups["n"]
    half = params.boost_side / 2
    p_link = min(n["tracks"].values()) - 2 * bus_pitch
    capacitor_column = math.ceil((n["last"] * pitch + CAPACITOR_GAP + half + shape.plate) / pitch)
    capacitor = (capacitor_column * pitch, kit.snap(p_link + shape.top_clearance + half))
    n_link = kit.snap(capacitor[1] + half + shape.neck + shape.top_clearance)
    n["wiring"][2] = capacitor[0] + half + shape.plate
    n["wiring"][3] = max(n["wiring"][3], n_link + shape.track)

    # RINGS, STACKED
    # Each ring is held a well clearance above the one below, and two n-wells their spacing apart.
    outer_top = None
    for group, entry in groups.items():
        implant = implant_box(kit, entry["diff_box"])
        inner = ring_inner(kit, implant, tuple(entry["wiring"]))
        if outer_top is not None:
            clearance = kit.rule("nwell_ntap_enclosure") + kit.rule("nwell_ptap_space") + kit.rule("met1_space")
            if below != "n":
                clearance = 2 * kit.rule("nwell_ntap_enclosure") + kit.rule("nwell_space")
            base = kit.snap_up(outer_top + clearance - (inner[1] - t))
        else:
            base = 0.0
        entry["base"] = base
        entry["inner"] = (inner[0], inner[1] + base, inner[2], inner[3] + base)
        entry["implant"] = (implant[0], implant[1] + base, implant[2], implant[3] + base)
        entry["tracks"] = {net: y + base for net, y in entry["tracks"].items()}
        entry["gate_tracks"] = {net: y + base for net, y in entry["gate_tracks"].items()}
        entry["diffusions"] = [(x0, y0 + base, x1, y1 + base) for x0, y0, x1, y1 in entry["diffusions"]]
        entry["ring"] = entry["inner"][1] - t / 2
        outer_top = entry["inner"][3] + t
        below = group
        polarity = "nmos" if group == "n" else "pmos"
        check_tap_distance(kit, polarity, entry["diffusions"], entry["inner"],
                           f"{group} row widths", "narrower fingers")

    # GRIDS
    via = builder.template("via1", lambda canvas: draw_via(canvas, "met1", 0.0, 0.0), box=(0.0, 0.0, 0.0, 0.0))
    ys = [p_link, n_link]
    for group, entry in groups.items():
        ys += list(entry["tracks"].values()) + list(entry["gate_tracks"].values()) + [entry["ring"]]
        for name in entry["names"]:
            unit = units[name]
            ys += [entry["base"] + unit.column.met1[0], entry["base"] + unit.gate_pad[1][0]]
    routing = routing_grid(kit, "wires", via, max(unit.column.met1_half_width for unit in units.values()), bus_half,
                           x_pitch=pitch, y_tracks=ys)

    def track(y):
        return int(routing.hgrid.phy2abs(to_dbu(y)))

    # DEVICES AND THEIR WIRES
    # Every device is a row of two-finger units: source, drain, source, its own diffusion island.
    spans = {}  # (group, net, gate side) -> columns it must reach
    for group, entry in groups.items():
        for name in entry["names"]:
            _, drain, gate, source = DEVICES[name]
            width, length, fingers = sizes[name]
            unit = units[name]
            key = f"unit_{group}_w{round(width * 1000)}_l{round(length * 1000)}"
            template = builder.template(key, lambda canvas, unit=unit: draw_mos_unit(canvas, unit),
                                        box=(0.0, 0.0, unit.unit_width, width))
            first = entry["columns"][name]
            end = entry["base"] + unit.column.met1[0]
            pad = entry["base"] + unit.gate_pad[1][0]
            for index in range(fingers // 2):
                builder.place_at(template, (first + 2 * index) * pitch, entry["base"])
                column = first + 2 * index + 1
                builder.route(routing, [(column, track(pad)), (column, track(entry["gate_tracks"][gate]))],
                              via_tag=[False, True])
                spans.setdefault((group, gate, True), []).append(column)
            for column in range(first, first + fingers + 1):
                net = drain if (column - first) % 2 else source
                builder.route(routing, [(column, track(end)), (column, track(entry["tracks"][net]))],
                              via_tag=[False, True])
                spans.setdefault((group, net, False), []).append(column)

        # body track down to the ring
        body = BODY[group]
        builder.route(routing, [(BODY_COLUMN, track(entry["tracks"][body])), (BODY_COLUMN, track(entry["ring"]))],
                      via_tag=[True, False])
        spans.setdefault((group, body, False), []).append(BODY_COLUMN)

    # SPINES
    ring_left = min(entry["inner"][0] for entry in groups.values()) - t
    first_spine = math.floor((ring_left - 1.0) / pitch)
    spine_columns = {net: first_spine - SPINE_PITCH * index for index, net in enumerate(SPINES)}
    for (group, net, _), columns in spans.items():
        if net in spine_columns:
            columns.append(spine_columns[net])

    # tracks, each from its leftmost to its rightmost column
    via2 = builder.template("via2", lambda canvas: draw_via(canvas, "met2", 0.0, 0.0), box=(0.0, 0.0, 0.0, 0.0))
    reach = {}  # spine net -> y of every track it joins
    for (group, net, gate_side), columns in spans.items():
        y = (groups[group]["gate_tracks"] if gate_side else groups[group]["tracks"])[net]
        builder.route(routing, [(min(columns), track(y)), (max(columns), track(y))])
        if net in spine_columns:
            builder.place_at(via2, spine_columns[net] * pitch, y, "R90")
            reach.setdefault(net, []).append(y)
        if net in LABELS and not gate_side:
            x = min(columns) * pitch
            builder.label(net, "met2", x - bus_x, y - bus_half, x + bus_x, y + bus_half)

    # capacitor links on the MIM stack's track metal, joined to their spines
    link_metal = stack["track"]
    link_via = builder.template("link_via", lambda canvas: draw_via_stack(canvas, 0.0, 0.0, link_metal, "met3"),
                                box=(0.0, 0.0, 0.0, 0.0)) if link_metal != "met2" else via2
    for net, y in (("P", p_link), ("N", n_link)):
        x0 = spine_columns[net] * pitch
        builder.rect(link_metal, x0 - shape.reach, y - shape.track, capacitor[0] + shape.reach, y + shape.track)
        builder.place_at(link_via, x0, y, "R90")
        reach[net].append(y)

    half_spine = kit.rule("met3_width") / 2
    for net, levels in reach.items():
        x = spine_columns[net] * pitch
        builder.rect("met3", x - half_spine, min(levels) - half_spine, x + half_spine, max(levels) + half_spine)
    x = spine_columns["CK"] * pitch
    y = max(reach["CK"])
    builder.pin("CK", "met3", x - half_spine, y - half_spine, x + half_spine, y + half_spine)
    for net in ("A", "Z"):
        x, y = min(spans[("n", net, False)]) * pitch, n["tracks"][net]
        builder.pin(net, "met2", x - bus_x, y - bus_half, x + bus_x, y + bus_half)

    # BOOST CAPACITOR
    unit = builder.template(f"mim_unit_{round(params.boost_side * 1000)}", lambda canvas: _draw_unit(canvas, shape),
                            box=(0.0, 0.0, 0.0, 0.0))
    top_stack = builder.template("top_stack", lambda canvas: _draw_top_stack(canvas, stack), box=(0.0, 0.0, 0.0, 0.0))
    track_via = builder.template("track_via", lambda canvas: _draw_track_via(canvas, stack), box=(0.0, 0.0, 0.0, 0.0))
    x, y = capacitor
    builder.place_at(unit, x, y)
    builder.rect(stack["top"], x - shape.top_stub, p_link - shape.top_stub, x + shape.top_stub,
                 y - shape.top_plate + 0.01)
    builder.place_at(top_stack, x, p_link)
    builder.rect(stack["bottom"], x - shape.bottom_stub, y + half + shape.neck - 0.01, x + shape.bottom_stub,
                 n_link + shape.reach)
    builder.place_at(track_via, x, n_link)

    # IMPLANTS, RINGS AND WELLS
    for group, entry in groups.items():
        polarity = "nmos" if group == "n" else "pmos"
        diff_box = entry["diff_box"]
        diff_box = (diff_box[0], diff_box[1] + entry["base"], diff_box[2], diff_box[3] + entry["base"])
        draw_body(builder, polarity, "standard", diff_box, entry["implant"], entry["inner"],
                  net={"n": "VSS", "pv": "VDD", "pp": None}[group])
    return builder
