"""Closed substrate (p-tap) and n-well (n-tap) guard rings."""

from ..kits import get_kit
from ..layout.builder import Builder
from ..layout.templates import draw_tap_row, tap_width
from .params import check_kind, check_range

KINDS = ("substrate", "nwell")
TAP = {"substrate": "p", "nwell": "n"}


def ring_outer(kit, box):
    """The outer box of a ring whose tap clears the inner box (x0, y0, x1, y1)."""
    t = tap_width(kit)
    x0, y0, x1, y1 = box
    return (x0 - t, y0 - t, x1 + t, y1 + t)


def draw_ring(builder, kind, box):
    """Four tap rows around the inner box; returns the outer box. Top and bottom rows run
    the full width, the side rows are the same template turned by R90 between them."""
    kit = builder.kit
    t = tap_width(kit)
    x0, y0, x1, y1 = ring_outer(kit, box)
    tap = TAP[kind]
    width = round(x1 - x0, 6)
    height = round(y1 - y0 - 2 * t, 6)
    across = builder.template(f"tap_{tap}_{_code(width)}", lambda c: draw_tap_row(c, tap, width),
                              box=(0.0, 0.0, width, t))
    side = builder.template(f"tap_{tap}_{_code(height)}", lambda c: draw_tap_row(c, tap, height),
                            box=(0.0, 0.0, height, t))
    builder.place_at(across, x0, y0)
    builder.place_at(across, x0, y1 - t)
    builder.place_at(side, x0 + t, y0 + t, "R90")
    builder.place_at(side, x1, y0 + t, "R90")
    if kind == "nwell":
        enclosure = kit.rule("nwell_ntap_enclosure")
        builder.rect("nwell", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    return (x0, y0, x1, y1)


def _code(value):
    return f"{int(round(value * 1000))}"


def guard_ring(kit_name, kind, inner_width, inner_height, name=None):
    """A ring alone around an empty box, labelled with its net, as a Builder ready to write."""
    kit = get_kit(kit_name)
    check_kind("kind", kind, KINDS)
    check_range("inner_width", inner_width, 1.0, 500.0, "um")
    check_range("inner_height", inner_height, 1.0, 500.0, "um")
    name = name or f"ring_{kind}_{_code(inner_width)}x{_code(inner_height)}"
    builder = Builder(kit, name)
    x0, y0, x1, y1 = draw_ring(builder, kind, (0.0, 0.0, inner_width, inner_height))
    t = tap_width(kit)
    net = "VSS" if kind == "substrate" else "VDD"
    builder.pin(net, "met1", x0 + t, y1 - t, x1 - t, y1)
    return builder
