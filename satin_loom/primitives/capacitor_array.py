"""Common-centroid array of MIM unit capacitors in a ring of dummy units."""

import math
import re
from dataclasses import dataclass

from ..kits import KitError, get_kit
from ..layout.builder import Builder
from ..layout.templates import ABOVE, draw_via_stack, tap_width
from .guard_ring import draw_ring
from .params import ParameterError, check_count, check_grid, check_range

SHIELD = "B"  # dummy plates, shield tracks and the plate under the top-plate wiring
SUBSTRATE = "SUB"  # the substrate ring
RING_GAP = 3.0  # um, from the outermost wires to the ring
SHIELD_MARGIN = 2.0  # um, shield plate beyond the wires it covers, where there is room
GROUP_NAME = re.compile(r"[A-Z][A-Z0-9]*")
MAX_GROUPS = 8
MAX_SITES = 64  # active units
SIDE_GRID = 0.01  # um, so that a unit's centre stays on the 5 nm grid

# Neighbouring top-plate wires are held this far apart: at the least spacing, 0.3 um wide
# met2 tracks couple about 0.1 fF per um, some 30 fF over an integrator array, all of it on
# the summing nodes.
WIDE_GAP = 1.2  # um


@dataclass(frozen=True)
class ArrayParams:
    kit: str
    groups: tuple  # ((name, units), ...); each group's plates are ports NAME_TOP and NAME_BOT
    columns: int  # active units in a row, dummies left out
    rows: int
    side: float  # um, of one square MIM unit
    name: str = ""

    def cell_name(self):
        if self.name:
            return self.name
        counts = "_".join(f"{name.lower()}{units}" for name, units in self.groups)
        return f"cap_array_{counts}_{self.columns}x{self.rows}_s{int(round(self.side * 1000))}"

    def ports(self):
        return [f"{name}_{plate}" for name, _ in self.groups for plate in ("TOP", "BOT")] + [SHIELD, SUBSTRATE]


def check(params):
    """Refuse bad parameters before anything is drawn; returns the kit and the core pattern, row 0 at the bottom."""
    kit = get_kit(params.kit)
    stack = kit.mim_stack()
    if not stack:
        raise KitError(f"kit: {kit.name} has no MIM capacitor in its table")
    low, high = stack["side"]
    check_range("side", params.side, low, high, "um")
    check_grid("side", params.side, SIDE_GRID)
    check_count("columns", params.columns, 1, 16)
    check_count("rows", params.rows, 1, 16)
    if not isinstance(params.groups, (tuple, list)) or not params.groups:
        raise ParameterError(f"groups: {params.groups!r} is not a list of (name, units); allowed: 2 to {MAX_GROUPS}")
    if not 2 <= len(params.groups) <= MAX_GROUPS:
        raise ParameterError(f"groups: {len(params.groups)} given; allowed: 2 to {MAX_GROUPS}")
    names = []
    for group in params.groups:
        if not isinstance(group, (tuple, list)) or len(group) != 2:
            raise ParameterError(f"groups: {group!r} is not a (name, units) pair")
        name, units = group
        if not isinstance(name, str) or not GROUP_NAME.fullmatch(name) or name == SHIELD:
            raise ParameterError(f"groups: name {name!r} is not allowed; allowed: capitals and digits, "
                                 f"starting with a capital, not {SHIELD}")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ParameterError(f"groups: {name} has {units!r} units, which is not a positive whole number")
        names.append(name)
    if len(set(names)) != len(names):
        raise ParameterError(f"groups: names repeat ({', '.join(names)})")
    return kit, pattern(params.groups, params.columns, params.rows)


def pattern(groups, columns, rows):
    """Group names per core site, rows from the bottom: every group in site pairs mirrored about the centre.

    A site and its mirror image about the array's centre always take one group, so every
    group's centroid is the centre exactly. A group with an odd count needs the centre site,
    which only an odd number of rows and columns has, and only one group can take it.
    """
    sites = columns * rows
    total = sum(units for _, units in groups)
    if sites > MAX_SITES:
        raise ParameterError(f"columns, rows: {columns} x {rows} sites; allowed: up to {MAX_SITES}")
    if total != sites:
        raise ParameterError(f"groups: {total} units cannot fill {columns} x {rows} sites; "
                             "the units must fill the core exactly")
    odd = [name for name, units in groups if units % 2]
    has_centre = sites % 2 == 1
    if len(odd) > (1 if has_centre else 0):
        where = "the one centre site" if has_centre else f"no centre site in {columns} x {rows}"
        raise ParameterError(f"groups: {', '.join(odd)} have odd counts and cannot share one centroid with "
                             f"the others; units go in pairs mirrored about the centre, and there is {where}")

    # pair tokens, each group spread evenly over the sequence
    pairs = {name: units // 2 for name, units in groups}
    tokens = sorted(((index + 0.5) / pairs[name], order, name)
                    for order, (name, _) in enumerate(groups) for index in range(pairs[name]))
    sequence = [name for _, _, name in tokens]

    # first half of the sites in row order, each row turned by half a row from the one below
    grid = [[None] * columns for _ in range(rows)]
    half = [(row, column) for row in range(rows) for column in range(columns)][:sites // 2]
    filled = 0
    for row in range(rows):
        members = [site for site in half if site[0] == row]
        if not members:
            continue
        names = sequence[filled:filled + len(members)]
        turn = (row * (columns // 2)) % len(names) if len(members) == columns else 0
        names = names[turn:] + names[:turn]
        for (site_row, column), name in zip(members, names):
            grid[site_row][column] = name
            grid[rows - 1 - site_row][columns - 1 - column] = name
        filled += len(members)
    if has_centre:
        grid[rows // 2][columns // 2] = odd[0]
    return grid


@dataclass(frozen=True)
class Geometry:
    """Unit, channel and strap sizes in um; unit centres sit on an x_pitch by y_pitch grid."""

    side: float
    plate: float  # bottom-plate enclosure of the MIM
    neck: float  # bottom-plate enclosure on the side its stub leaves from
    cuts: tuple  # plate-cut offsets from the unit centre
    top_plate: float  # half size of the top plate metal
    top_stub: float  # half widths
    bottom_stub: float
    track: float
    track_pitch: float  # bottom-plate tracks
    wide_pitch: float  # top-plate tracks and straps, and either side of the shield
    reach: float  # metal beyond the centre of a track cut at a wire's end
    top_clearance: float  # MIM edge to the first top track
    x_pitch: float
    y_pitch: float
    strap: float  # half width
    strap_pitch: float
    strap_clearance: float  # MIM edge to the innermost strap centre


def _up(value, step=0.01):
    return math.ceil(round(value / step, 6)) * step


def geometry(kit, side, tracks):
    """Sizes from the kit's rules; tracks is the number of group tracks of each plate in a channel."""
    stack = kit.mim_stack()
    rule = kit.rule
    bottom, top, plate_cut, top_cut = stack["bottom"], stack["top"], stack["plate_cut"], stack["top_cut"]
    track_metal, track_cut = stack["track"], stack["track_cut"]
    plate = rule("plate_mim_enclosure")
    metal_space = rule("mim_metal_space") if "mim_metal_space" in kit.rules else 0.0

    # Magic holds any bottom-plate metal that does not enclose the MIM off it (capm.11), a
    # stub included, so the plate grows on the stub's side until the stub clears the MIM.
    neck = max(plate, metal_space)

    # plate cuts on a square grid inside the MIM
    size = rule(f"{plate_cut}_size")
    space = max(rule(f"{plate_cut}_space"), 3 * size)
    margin = rule("mim_cut_enclosure")
    count = int((side - 2 * margin + space) / (size + space) + 1e-9)
    span = count * size + (count - 1) * space
    first = kit.snap(-span / 2)
    cuts = tuple(round(first + index * (size + space), 6) for index in range(count))
    top_plate = kit.snap_up(span / 2 + rule(f"{top}_{plate_cut}_enclosure"))

    # stubs, tracks and the pad of the top stub's via stack
    top_stub = kit.snap_up(max(rule(f"{top}_width") / 2,
                               rule(f"{top_cut}_size") / 2 + rule(f"{top}_{top_cut}_enclosure")))
    bottom_stub = kit.snap_up(max(rule(f"{bottom}_width") / 2,
                                  rule(f"{track_cut}_size") / 2 + rule(f"{bottom}_{track_cut}_enclosure")))
    track = kit.snap_up(max(rule(f"{track_metal}_width") / 2,
                            rule(f"{track_cut}_size") / 2 + rule(f"{track_metal}_{track_cut}_enclosure"), 0.15))
    track_pitch = 4 * track
    wide_pitch = _up(2 * track + WIDE_GAP, 0.05)
    cut = rule(f"{track_cut}_size") / 2
    reach = kit.snap_up(cut + max(rule(f"{track_metal}_{track_cut}_enclosure_end"),
                                  rule(f"{bottom}_{track_cut}_enclosure_end")))
    pad = max(rule(f"{top_cut}_size") / 2 + rule(f"{bottom}_{top_cut}_enclosure_end"),
              math.sqrt(rule(f"{bottom}_area")) / 2 if f"{bottom}_area" in kit.rules else 0.0)

    # first track, a shield: its via stack clears the MIM and the bottom plate above it
    top_clearance = _up(max(
        metal_space + pad,
        rule("mim_track_cut_space") + rule(f"{track_cut}_size") / 2,
        rule("mim_top_cut_space") + rule(f"{top_cut}_size") / 2,
        plate + rule("plate_space") + pad,
    ))

    # unit pitch: plates apart by their own rule, top plates by theirs
    gap = max(rule("plate_space"), metal_space - plate)
    overhang = max(top_plate - side / 2, 0.0)
    gap = max(gap, rule(f"{top}_space") + 2 * overhang - 2 * plate)
    if "mim_top_metal_space" in kit.rules:
        gap = max(gap, rule("mim_top_metal_space") + overhang - 2 * plate)
    x_pitch = _up(side + 2 * plate + gap, 0.05)
    channel = top_clearance + (tracks + 2) * wide_pitch + (tracks - 1) * track_pitch + track + 2 * track + neck
    y_pitch = _up(side + channel, 0.05)

    # straps beside the array, on the bottom-plate metal
    strap = bottom_stub
    strap_pitch = wide_pitch
    strap_clearance = _up(max(metal_space, plate + rule("plate_space")) + strap + track)
    return Geometry(side, plate, neck, cuts, top_plate, top_stub, bottom_stub, track, track_pitch, wide_pitch, reach,
                    top_clearance, x_pitch, y_pitch, strap, strap_pitch, strap_clearance)


def generate(params):
    """Draw the array; returns the Builder (write it with .write(path))."""
    kit, core = check(params)
    stack = kit.mim_stack()
    bottom, top, track_metal = stack["bottom"], stack["top"], stack["track"]
    names = [name for name, _ in params.groups]
    shape = geometry(kit, params.side, len(names))
    builder = Builder(kit, params.cell_name())

    # SITES
    # the core inside one ring of dummy units, row 0 at the bottom
    columns, rows = params.columns + 2, params.rows + 2
    sites = [[None] * columns for _ in range(rows)]
    for row in range(params.rows):
        for column in range(params.columns):
            sites[row + 1][column + 1] = core[row][column]

    def centre(column, row):
        return round(column * shape.x_pitch, 6), round(row * shape.y_pitch, 6)

    # TRACKS OF EACH CHANNEL
    # Channel c lies under row c. From the top: a shield, the top-plate tracks of row c, a
    # shield, and the bottom-plate tracks of row c - 1. Top stubs come down into it and bottom
    # stubs come up, so the two plates' wires never cross. A dummy's top stub ends on the
    # first shield and its bottom stub on the middle one, clear of the active stubs of its
    # column. A track runs from its strap to its group's farthest unit in the row, so every
    # group has the same length of track in all, because a unit and its mirror image stand
    # in columns that add up to the same number. The outer channels hold one shield each.
    half = params.side / 2
    count = len(names)

    def tracks(channel):
        first = channel * shape.y_pitch - half - shape.top_clearance
        middle = first - (count + 1) * shape.wide_pitch
        if channel == 0:
            return [round(first, 6)], {}
        if channel == rows:
            return [round(middle, 6)], {}
        levels = {f"{name}_TOP": first - (index + 1) * shape.wide_pitch for index, name in enumerate(names)
                  if name in sites[channel]}
        levels.update({f"{name}_BOT": middle - shape.wide_pitch - index * shape.track_pitch
                       for index, name in enumerate(names) if name in sites[channel - 1]})
        return [round(first, 6), round(middle, 6)], {net: round(y, 6) for net, y in levels.items()}

    channels = [tracks(channel) for channel in range(rows + 1)]

    # STRAPS
    # top-plate straps on the left, bottom-plate straps on the right, in the order of the
    # groups between two shield straps, so that the first and the last group have the same
    # neighbours
    left_edge, right_edge = -half, centre(columns - 1, 0)[0] + half
    inner = (left_edge - shape.strap_clearance, right_edge + shape.strap_clearance)
    left = {f"{name}_TOP": round(inner[0] - (index + 1) * shape.strap_pitch, 6) for index, name in enumerate(names)}
    right = {f"{name}_BOT": round(inner[1] + (index + 1) * shape.strap_pitch, 6) for index, name in enumerate(names)}
    shields = [round(inner[0] - (count + 1) * shape.strap_pitch, 6), round(inner[0], 6), round(inner[1], 6),
               round(inner[1] + (count + 1) * shape.strap_pitch, 6)]

    # RING
    lowest, highest = channels[0][0][0], channels[rows][0][0]
    ring = (shields[0] - shape.strap - RING_GAP, lowest - shape.track - RING_GAP,
            shields[-1] + shape.strap + RING_GAP, highest + shape.track + RING_GAP)
    outer = draw_ring(builder, "substrate", tuple(kit.snap(value) for value in ring))
    ring_top = kit.snap(outer[3] - tap_width(kit) / 2)

    # UNITS AND THEIR STUBS
    # D D D ... D around the core; every unit has one top stub down and one bottom stub up,
    # both on its centre line, each ending at its own group's track
    unit = builder.template(f"mim_unit_{int(round(params.side * 1000))}", lambda canvas: _draw_unit(canvas, shape),
                            box=(0.0, 0.0, 0.0, 0.0))
    top_stack = builder.template("top_stack", lambda canvas: _draw_top_stack(canvas, stack), box=(0.0, 0.0, 0.0, 0.0))
    track_via = builder.template("track_via", lambda canvas: _draw_track_via(canvas, stack),
                                 box=(0.0, 0.0, 0.0, 0.0))
    for row in range(rows):
        for column in range(columns):
            x, y = centre(column, row)
            builder.place_at(unit, x, y)
            group = sites[row][column]
            below, above = channels[row], channels[row + 1]
            top_y = below[1][f"{group}_TOP"] if group else below[0][0]
            bottom_y = above[1][f"{group}_BOT"] if group else above[0][-1]

            # top stub down to its track
            builder.rect(top, x - shape.top_stub, top_y - shape.top_stub, x + shape.top_stub, y - shape.top_plate + 0.01)
            builder.place_at(top_stack, x, top_y)

            # bottom stub up to its track
            builder.rect(bottom, x - shape.bottom_stub, y + half + shape.neck - 0.01, x + shape.bottom_stub,
                         bottom_y + shape.reach)
            builder.place_at(track_via, x, bottom_y)

    # TRACKS AND STRAPS
    reach = shape.top_stub + shape.track
    spans = {}  # net -> [lowest y, highest y] of its strap
    for channel, (shield_levels, levels) in enumerate(channels):
        for y in shield_levels:
            builder.rect(track_metal, shields[0] - shape.reach, y - shape.track, shields[-1] + shape.reach,
                         y + shape.track)
            for x in shields:
                builder.place_at(track_via, x, y)
        for net, y in levels.items():
            strap_x = left.get(net, right.get(net))
            row = channel if net in left else channel - 1
            columns_used = [centre(column, 0)[0] for column in range(columns) if sites[row][column] == net[:-4]]
            low, high = (strap_x - shape.reach, max(columns_used) + reach) if net in left else \
                (min(columns_used) - reach, strap_x + shape.reach)
            builder.rect(track_metal, low, y - shape.track, high, y + shape.track)
            builder.place_at(track_via, strap_x, y)
            spans.setdefault(net, [y, y])
            spans[net] = [min(spans[net][0], y), max(spans[net][1], y)]

    for net, (low, high) in spans.items():
        x = left.get(net, right.get(net))
        builder.rect(bottom, x - shape.strap, low - shape.reach, x + shape.strap, high + shape.reach)
        builder.pin(net, bottom, x - shape.strap, high - shape.strap, x + shape.strap, high + shape.strap)

    for x in shields:
        builder.rect(bottom, x - shape.strap, lowest - shape.reach, x + shape.strap, highest + shape.reach)
    x = shields[1]
    builder.pin(SHIELD, bottom, x - shape.strap, highest - shape.strap, x + shape.strap, highest + shape.strap)

    # SHIELD UNDER THE TOP-PLATE WIRING
    # A plate on the metal under the tracks, tied to the shield tracks, lies under every
    # top-plate track and strap, so the top plates see the shield and not the substrate.
    plate = stack["shield"]
    shield_cut = builder.template("shield_cut", lambda canvas: _draw_cut(canvas, stack["shield_cut"]),
                                  box=(0.0, 0.0, 0.0, 0.0))
    margin = shape.strap + SHIELD_MARGIN
    plate_left = shields[0] - margin
    plate_right = centre(columns - 2, 0)[0] + shape.top_stub + SHIELD_MARGIN
    carrying = [channel for channel in range(1, rows) if any(net in left for net in channels[channel][1])]
    for channel in carrying:
        first, middle = channels[channel][0]
        builder.rect(plate, plate_left, middle - shape.wide_pitch + 2 * shape.track, plate_right,
                     channel * shape.y_pitch - half - shape.plate)
        for y in (first, middle):
            for x in shields[:2] + [centre(column, 0)[0] + shape.x_pitch / 2 for column in range(columns - 2)]:
                builder.place_at(shield_cut, x, y)
    builder.rect(plate, plate_left, channels[carrying[0]][0][1] - shape.track, shields[1] + margin,
                 channels[carrying[-1]][0][0] + shape.track)

    # substrate ring to its own port
    ring_stack = builder.template("ring_stack", lambda canvas: draw_via_stack(canvas, 0.0, 0.0, bottom),
                                  box=(0.0, 0.0, 0.0, 0.0))
    x = kit.snap((outer[0] + outer[2]) / 2)
    builder.place_at(ring_stack, x, ring_top)
    builder.pin(SUBSTRATE, bottom, x - shape.strap, ring_top - shape.strap, x + shape.strap, ring_top + shape.strap)
    return builder


# TEMPLATES

def _draw_unit(canvas, shape):
    """One MIM unit centred at the origin: bottom plate, MIM, plate cuts and top plate."""
    stack = canvas.kit.mim_stack()
    half = shape.side / 2
    canvas.box(stack["bottom"], -half - shape.plate, -half - shape.plate, half + shape.plate, half + shape.neck)
    canvas.box("mim", -half, -half, half, half)
    size = canvas.kit.rule(f"{stack['plate_cut']}_size")
    for x in shape.cuts:
        for y in shape.cuts:
            canvas.box(stack["plate_cut"], x, y, x + size, y + size)
    canvas.box(stack["top"], -shape.top_plate, -shape.top_plate, shape.top_plate, shape.top_plate)


def _draw_top_stack(canvas, stack):
    """From the top-plate metal down to a track: the top cut, a pad on the bottom-plate metal, the track cut."""
    kit = canvas.kit
    top_cut = stack["top_cut"]
    size = kit.rule(f"{top_cut}_size") / 2
    canvas.box(top_cut, -size, -size, size, size)
    pad = max(size + kit.rule(f"{stack['bottom']}_{top_cut}_enclosure_end"),
              math.sqrt(kit.rule(f"{stack['bottom']}_area")) / 2 if f"{stack['bottom']}_area" in kit.rules else 0.0)
    pad = kit.snap_up(pad)
    canvas.box(stack["bottom"], -pad, -pad, pad, pad)
    _draw_track_via(canvas, stack)


def _draw_cut(canvas, cut):
    half = canvas.kit.rule(f"{cut}_size") / 2
    canvas.box(cut, -half, -half, half, half)


def _draw_track_via(canvas, stack):
    """One cut from a track up to the bottom-plate metal; the wires on both sides enclose it."""
    cut = stack["track_cut"]
    if ABOVE[stack["track"]] != (cut, stack["bottom"]):
        raise ValueError(f"{canvas.kit.name}: {cut} does not join {stack['track']} to {stack['bottom']}")
    half = canvas.kit.rule(f"{cut}_size") / 2
    canvas.box(cut, -half, -half, half, half)
