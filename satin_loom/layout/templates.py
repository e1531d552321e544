"""Templates drawn in klayout.db from the rule table of one kit."""

import math
from dataclasses import dataclass, replace

from .draw import cut_positions


def _up(kit, value):
    return kit.snap_up(value)


# CONTACT AND VIA STACKS

def metal_pad(kit, metal, cut):
    """Half sizes (x, y) of a metal pad that encloses one cut, the end enclosure along y."""
    size = kit.rule(f"{cut}_size")
    side = kit.rule(f"{metal}_{cut}_enclosure")
    end = kit.rule(f"{metal}_{cut}_enclosure_end")
    return _up(kit, size / 2 + side), _up(kit, size / 2 + end)


# metal -> (cut up from it, metal above)
ABOVE = {"met1": ("via1", "met2"), "met2": ("via2", "met3"), "met3": ("via3", "met4"), "met4": ("via4", "met5"),
         "met5": ("topvia1", "topmet1")}


def via_pads(kit, lower, upper):
    """Half sizes of the pads on both metals of one via, grown to meet the minimum area."""
    cut = ABOVE[lower][0]
    pads = []
    for metal in (lower, upper):
        half_x, half_y = metal_pad(kit, metal, cut)
        half_x = max(half_x, kit.rule(f"{metal}_width") / 2)
        area = kit.rules[f"{metal}_area"].value if f"{metal}_area" in kit.rules else 0.0
        if 4 * half_x * half_y < area:
            half_y = _up(kit, area / (4 * half_x))
        pads.append((half_x, half_y))
    return cut, pads


def draw_via(canvas, lower, x, y):
    """One via cut from lower to the metal above, centred at (x, y), with its pads."""
    kit = canvas.kit
    upper = ABOVE[lower][1]
    cut, ((lx, ly), (ux, uy)) = via_pads(kit, lower, upper)
    half = kit.rule(f"{cut}_size") / 2
    canvas.box(cut, x - half, y - half, x + half, y + half)
    canvas.box(lower, x - lx, y - ly, x + lx, y + ly)
    canvas.box(upper, x - ux, y - uy, x + ux, y + uy)


def draw_via_stack(canvas, x, y, top="met3", bottom="met1"):
    """Vias from bottom up to top, stacked at one point."""
    metal = bottom
    while metal != top:
        draw_via(canvas, metal, x, y)
        metal = ABOVE[metal][1]


@dataclass(frozen=True)
class ColumnStack:
    """Extents of a contact column from diffusion or poly up to met1."""

    contact_y: tuple
    local: tuple  # (y0, y1) of li1, or None
    met1: tuple  # (y0, y1)
    met1_half_width: float


def column_stack(kit, y0, y1, enclosure):
    """Where the cuts and metals of a vertical contact column between y0 and y1 go."""
    size = kit.rule("contact_size")
    contacts = cut_positions(y0, y1, size, kit.rule("contact_space"), enclosure, kit.grid)
    if not contacts:
        raise ValueError(f"no contact fits in {y1 - y0:.3f} um")
    low, high = contacts[0], contacts[-1] + size
    if kit.local_interconnect:
        end = kit.rule("local_contact_enclosure_end")
        local = (low - end, high + end)
        mcons = cut_positions(local[0], local[1], kit.rule("mcon_size"), kit.rule("mcon_space"),
                              kit.rule("local_mcon_enclosure"), kit.grid)
        mcon_end = kit.rule("met1_mcon_enclosure_end")
        met1 = (mcons[0] - mcon_end, mcons[-1] + kit.rule("mcon_size") + mcon_end)
        half = _up(kit, kit.rule("mcon_size") / 2 + kit.rule("met1_mcon_enclosure"))
    else:
        local = None
        end = kit.rule("met1_contact_enclosure_end")
        met1 = (low - end, high + end)
        half = _up(kit, size / 2 + kit.rule("met1_contact_enclosure"))
    half = max(half, kit.rule("met1_width") / 2)
    return ColumnStack(tuple(contacts), local, met1, half)


def draw_column(canvas, x, stack):
    """Contacts, li1 and mcons (sky130) and a met1 stripe of one column centred at x."""
    kit = canvas.kit
    half = kit.rule("contact_size") / 2
    size = kit.rule("contact_size")
    for y in stack.contact_y:
        canvas.box("contact", x - half, y, x + half, y + size)
    if stack.local:
        local_half = max(half, kit.rule("local_width") / 2)
        canvas.box("local", x - local_half, stack.local[0], x + local_half, stack.local[1])
        mcon = kit.rule("mcon_size")
        for y in cut_positions(stack.local[0], stack.local[1], mcon, kit.rule("mcon_space"),
                               kit.rule("local_mcon_enclosure"), kit.grid):
            canvas.box("mcon", x - mcon / 2, y, x + mcon / 2, y + mcon)
    canvas.box("met1", x - stack.met1_half_width, stack.met1[0], x + stack.met1_half_width, stack.met1[1])


def gate_contact(canvas, x, y):
    """A poly contact whose lower edge is at y, with li1, npc and an mcon on sky130."""
    kit = canvas.kit
    size = kit.rule("contact_size")
    canvas.box("contact", x - size / 2, y, x + size / 2, y + size)
    if kit.local_interconnect:
        end = kit.rule("local_contact_enclosure_end")
        canvas.box("local", x - size / 2 - end, y, x + size / 2 + end, y + size)
        enclosure = kit.rule("npc_contact_enclosure")
        canvas.box("npc", x - size / 2 - enclosure, y - enclosure, x + size / 2 + enclosure, y + size + enclosure)
        mcon = kit.rule("mcon_size")
        canvas.box("mcon", x - mcon / 2, y, x + mcon / 2, y + mcon)


# MOS UNIT

@dataclass(frozen=True)
class MosGeometry:
    """Placement and wiring figures of a two-finger unit, shared by the template and the generators."""

    kit: object
    width: float
    length: float
    pitch: float  # finger pitch: one source/drain column to the next
    column: ColumnStack
    gate_contact_y: float  # lower edge of the poly contact above the diffusion
    poly_top: float
    gate_pad: tuple  # met1 (half width, (y0, y1))
    poly_bottom: float

    @property
    def unit_width(self):
        return 2 * self.pitch


def mos_geometry(kit, width, length):
    size = kit.rule("contact_size")
    gate_space = kit.rule("contact_gate_space")
    column = column_stack(kit, 0.0, width, kit.rule("diff_contact_enclosure_end"))

    # One met1 width serves the source and drain stripes and the gate pads, so that all
    # of them are wires of one routing track.
    track_half = max(column.met1_half_width, _pad_span(kit, 0.0)[0])
    column = replace(column, met1_half_width=track_half)
    via_half = via_pads(kit, "met1", "met2")[1][0][0]
    pitch = length + 2 * gate_space + size
    pitch = max(pitch, length + kit.rule("poly_space"))
    pitch = max(pitch, track_half + max(track_half, via_half) + kit.rule("met1_space"))
    if kit.local_interconnect:
        pitch = max(pitch, max(size, kit.rule("local_width")) + kit.rule("local_space"))
    pitch = _even(kit, pitch)

    # The poly contact sits over the drain column, clear of the diffusion and of the
    # column's own li1 and met1, whichever is furthest.
    enclosure = kit.rule("poly_contact_enclosure_end")
    y = width + kit.rule("poly_contact_diff_space")
    if "poly_contact_pdiff_space" in kit.rules:
        y = max(y, width + kit.rule("poly_contact_pdiff_space"))
    y = max(y, width + kit.rule("poly_diff_space") + enclosure)
    if kit.local_interconnect:
        y = max(y, column.local[1] + kit.rule("local_space"))
        y = max(y, column.met1[1] + kit.rule("met1_space") + kit.rule("met1_mcon_enclosure_end"))
    else:
        y = max(y, column.met1[1] + kit.rule("met1_space") + kit.rule("met1_contact_enclosure_end"))
    y = _up(kit, y)
    pad_y = _pad_span(kit, y)[1]
    poly_top = y + size + enclosure
    return MosGeometry(kit, width, length, pitch, column, y, poly_top, (track_half, pad_y),
                       -kit.rule("poly_endcap"))


def _even(kit, value):
    """Round up to an even number of grid steps, so that half a pitch stays on the grid."""
    step = 2 * kit.grid
    return round(math.ceil(value / step - 1e-6) * step, 6)


def _pad_span(kit, y):
    size = kit.rule("contact_size")
    if kit.local_interconnect:
        mcon = kit.rule("mcon_size")
        end = kit.rule("met1_mcon_enclosure_end")
        return _up(kit, mcon / 2 + kit.rule("met1_mcon_enclosure")), (y - end, y + mcon + end)
    end = kit.rule("met1_contact_enclosure_end")
    return _up(kit, size / 2 + end), (y - end, y + size + end)


def draw_mos_unit(canvas, geometry):
    """Two fingers between three columns (source, drain, source), gates joined over the drain.

    The unit spans x = 0 to two pitches; its outer columns are centred on its edges, so
    abutting units share them and draw them twice on the same place.
    """
    kit = canvas.kit
    g = geometry
    p = g.pitch
    half_length = g.length / 2
    extension = kit.rule("contact_size") / 2 + kit.rule("diff_contact_enclosure")

    canvas.box("diff", -extension, 0.0, 2 * p + extension, g.width)
    for x in (0.0, p, 2 * p):
        draw_column(canvas, x, g.column)

    enclosure = kit.rule("poly_contact_enclosure_end")
    size = kit.rule("contact_size")
    side = kit.rule("poly_contact_enclosure")
    for x in (p / 2, 3 * p / 2):
        canvas.box("poly", x - half_length, g.poly_bottom, x + half_length, g.poly_top)
    bridge_x0 = min(p / 2 - half_length, p - size / 2 - side)
    bridge_x1 = max(3 * p / 2 + half_length, p + size / 2 + side)
    canvas.box("poly", bridge_x0, g.gate_contact_y - enclosure, bridge_x1, g.poly_top)
    gate_contact(canvas, p, g.gate_contact_y)
    half_x, pad_y = g.gate_pad
    canvas.box("met1", p - half_x, pad_y[0], p + half_x, pad_y[1])


# TAP ROW

def tap_width(kit):
    return _up(kit, kit.rule("contact_size") + 2 * kit.rule("diff_contact_enclosure_end"))


def draw_tap_row(canvas, kind, length):
    """A horizontal tap from x = 0 to length, contacted up to met1, with its implant.

    Contacts and mcons keep half their spacing from the ends, so rows that abut end to
    end, or at a corner, keep their cuts apart.
    """
    kit = canvas.kit
    t = tap_width(kit)
    canvas.box("tap", 0.0, 0.0, length, t)
    size = kit.rule("contact_size")
    end = max(kit.rule("diff_contact_enclosure_end"), kit.rule("contact_space"))
    y0 = (t - size) / 2
    for x in cut_positions(0.0, length, size, kit.rule("contact_space"), _up(kit, end), kit.grid):
        canvas.box("contact", x, y0, x + size, y0 + size)
    if kit.local_interconnect:
        canvas.box("local", 0.0, 0.0, length, t)
        mcon = kit.rule("mcon_size")
        end = _up(kit, kit.rule("mcon_space"))
        for x in cut_positions(0.0, length, mcon, kit.rule("mcon_space"), end, kit.grid):
            canvas.box("mcon", x, (t - mcon) / 2, x + mcon, (t + mcon) / 2)
    met1 = max(kit.rule("met1_width"), t)
    canvas.box("met1", 0.0, (t - met1) / 2, length, (t + met1) / 2)
    enclosure = kit.rule("implant_diff_enclosure")
    implant = "pimplant" if kind == "p" else "nimplant"
    if implant in kit.layers:
        canvas.box(implant, -enclosure, -enclosure, length + enclosure, t + enclosure)
    if kind == "n":
        enclosure = kit.rule("nwell_ntap_enclosure")
        canvas.box("nwell", -enclosure, -enclosure, length + enclosure, t + enclosure)
