"""Closed substrate (p-tap) and n-well (n-tap) guard rings."""

from dataclasses import dataclass

from ..kits import get_kit
from ..layout.builder import Builder
from ..layout.templates import draw_tap_row, draw_via_stack, tap_width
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
    """A ring alone around an empty box, its net brought up a via stack to met3 and labelled there."""
    kit = get_kit(kit_name)
    check_kind("kind", kind, KINDS)
    check_range("inner_width", inner_width, 1.0, 500.0, "um")
    check_range("inner_height", inner_height, 1.0, 500.0, "um")
    name = name or RingParams(kit_name, kind, inner_width, inner_height).cell_name()
    builder = Builder(kit, name)
    x0, y0, x1, y1 = draw_ring(builder, kind, (0.0, 0.0, kit.snap(inner_width), kit.snap(inner_height)))
    t = tap_width(kit)
    stack = builder.template("via_stack_met3", lambda canvas: draw_via_stack(canvas, 0.0, 0.0, "met3"))
    (sx0, sy0), (sx1, sy1) = stack.bbox()
    x, y = kit.snap((x0 + x1) / 2), kit.snap(y1 - t / 2)
    builder.place_at(stack, x - (sx1 - sx0) / 2000, y - (sy1 - sy0) / 2000)
    half = kit.rule("met3_width") / 2
    builder.pin(RING_NET[kind], "met3", x - half, y - half, x + half, y + half)
    return builder


RING_NET = {"substrate": "VSS", "nwell": "VDD"}


@dataclass(frozen=True)
class RingParams:
    kit: str
    kind: str
    inner_width: float  # um
    inner_height: float  # um
    name: str = ""

    def cell_name(self):
        return self.name or f"ring_{self.kind}_{_code(self.inner_width)}x{_code(self.inner_height)}"


def generate(params):
    return guard_ring(params.kit, params.kind, params.inner_width, params.inner_height, params.cell_name())
