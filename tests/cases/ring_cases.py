"""Small guard-ring layouts for the ring check, drawn in klayout.db on the layers of one kit."""

import klayout.db as kdb

from satin_loom.kits import get_kit
from satin_loom.layout.draw import Canvas, new_layout

HOLE = (0.0, 0.0, 6.0, 4.0)  # um, inside edge of every drawn ring
RING_WIDTH = 0.5
WELL_MARGIN = 0.3
SPACING = 10.0  # between the rings of a two-ring case
DEVICE = (2.4, 1.6, 3.6, 2.4)  # diffusion of the device at the ring centre


# DRAWING

def new_case(kit_name, name):
    layout = new_layout()
    return Canvas(layout, layout.create_cell(name), get_kit(kit_name))


def write(canvas, path):
    canvas.layout.write(str(path))
    return path


def shifted(box, dx, dy=0.0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def frame(canvas, layer, inner, width):
    """Four boxes around inner on one layer: bottom and top full width, the sides between them."""
    x0, y0, x1, y1 = inner
    canvas.box(layer, x0 - width, y0 - width, x1 + width, y0)
    canvas.box(layer, x0 - width, y1, x1 + width, y1 + width)
    canvas.box(layer, x0 - width, y0, x0, y1)
    canvas.box(layer, x1, y0, x1 + width, y1)


def draw_ring(canvas, dx=0.0, cut=False):
    """A tap ring around HOLE moved by dx; a cut ring has a 1 um gap in its right side.

    Met1 (and li1 on sky130) always runs the full loop, so that a cut lies under
    continuous metal.
    """
    x0, y0, x1, y1 = shifted(HOLE, dx)
    w = RING_WIDTH
    canvas.box("tap", x0 - w, y0 - w, x1 + w, y0)
    canvas.box("tap", x0 - w, y1, x1 + w, y1 + w)
    canvas.box("tap", x0 - w, y0, x0, y1)
    if cut:
        middle = (y0 + y1) / 2
        canvas.box("tap", x1, y0, x1 + w, middle - 0.5)
        canvas.box("tap", x1, middle + 0.5, x1 + w, y1)
    else:
        canvas.box("tap", x1, y0, x1 + w, y1)
    metals = ["met1", "local"] if canvas.kit.local_interconnect else ["met1"]
    for metal in metals:
        frame(canvas, metal, (x0, y0, x1, y1), w)


def draw_well(canvas, dx=0.0):
    """N-well over the ring and all it holds."""
    canvas.box("nwell", *grown(shifted(HOLE, dx), RING_WIDTH + WELL_MARGIN))


def draw_device(canvas, box):
    """One gate: a poly stripe across the middle of a diffusion box, with end caps."""
    x0, y0, x1, y1 = box
    middle = (x0 + x1) / 2
    canvas.box("diff", *box)
    canvas.box("poly", middle - 0.1, y0 - 0.3, middle + 0.1, y1 + 0.3)


# CASES

def closed_ring(kit_name, path, polarity="nmos"):
    """One device in a ring of its own kind."""
    canvas = new_case(kit_name, f"closed_ring_{polarity}")
    draw_ring(canvas)
    if polarity == "pmos":
        draw_well(canvas)
    draw_device(canvas, DEVICE)
    return write(canvas, path)


def cut_ring_under_metal(kit_name, path):
    canvas = new_case(kit_name, "cut_ring_under_metal")
    draw_ring(canvas, cut=True)
    draw_device(canvas, DEVICE)
    return write(canvas, path)


def strapped_ring(kit_name, path):
    """A closed ring with a met1 strap from side to side across its interior, clear of the device."""
    canvas = new_case(kit_name, "strapped_ring")
    draw_ring(canvas)
    x0, _, x1, _ = HOLE
    canvas.box("met1", x0 - RING_WIDTH, 0.8, x1 + RING_WIDTH, 1.0)
    draw_device(canvas, DEVICE)
    return write(canvas, path)


def device_outside(kit_name, path):
    """A device in the ring and a second one to its right, outside it."""
    canvas = new_case(kit_name, "device_outside")
    draw_ring(canvas)
    draw_device(canvas, DEVICE)
    draw_device(canvas, shifted(DEVICE, SPACING))
    return write(canvas, path)


def device_at_edge(kit_name, path, overlap):
    """A device whose diffusion and gate end overlap um past the top inside edge of the ring.

    The poly stops at the top of the diffusion, so that only the gate reaches the ring.
    """
    canvas = new_case(kit_name, "device_at_edge")
    draw_ring(canvas)
    top = HOLE[3] + overlap
    canvas.box("diff", DEVICE[0], top - 0.8, DEVICE[2], top)
    middle = (DEVICE[0] + DEVICE[2]) / 2
    canvas.box("poly", middle - 0.1, top - 1.1, middle + 0.1, top)
    return write(canvas, path)


def kind_mismatch(kit_name, path, polarity):
    """An nmos device in an n-well ring only, or a pmos device in a substrate ring only.

    For nmos the well is a frame under the ring tap alone; for pmos it covers the device
    and stays clear of the ring.
    """
    canvas = new_case(kit_name, f"kind_mismatch_{polarity}")
    draw_ring(canvas)
    if polarity == "nmos":
        frame(canvas, "nwell", grown(HOLE, -WELL_MARGIN), RING_WIDTH + 2 * WELL_MARGIN)
    else:
        canvas.box("nwell", *grown(DEVICE, 0.6))
    draw_device(canvas, DEVICE)
    return write(canvas, path)


def two_rings(kit_name, path, cut=None):
    """Two substrate rings side by side with a device in each; cut is None, "first" or "last".

    The cut ring is drawn first or last in the file.
    """
    canvas = new_case(kit_name, f"two_rings_{cut or 'closed'}")
    cuts = [cut == "first", cut == "last"]
    for index, is_cut in enumerate(cuts):
        draw_ring(canvas, index * SPACING, cut=is_cut)
        draw_device(canvas, shifted(DEVICE, index * SPACING))
    return write(canvas, path)


def both_kinds(kit_name, path):
    """An nmos device in a substrate ring, and a pmos device in an n-well ring to its right."""
    canvas = new_case(kit_name, "both_kinds")
    draw_ring(canvas)
    draw_device(canvas, DEVICE)
    draw_ring(canvas, SPACING)
    draw_well(canvas, SPACING)
    draw_device(canvas, shifted(DEVICE, SPACING))
    return write(canvas, path)


def bare_device(kit_name, path):
    """A device with no ring; on sg13g2 its diffusion is on the tap layer, on sky130 no tap is drawn."""
    canvas = new_case(kit_name, "bare_device")
    draw_device(canvas, DEVICE)
    return write(canvas, path)


def no_tap(kit_name, path):
    """Poly and met1 only, so the tap layer is absent on both kits."""
    canvas = new_case(kit_name, "no_tap")
    canvas.box("poly", 0.0, 0.0, 0.2, 2.0)
    canvas.box("met1", 0.0, 0.0, 2.0, 0.2)
    return write(canvas, path)


# FAULTS ON GENERATED CELLS

def cut_side_row(kit_name, path):
    """Remove the left side row from the tap of the first closed ring in a written, flat GDS.

    The metal over the row stays, as in the planted ring_segment_cut fault.
    """
    kit = get_kit(kit_name)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = top.shapes(layout.find_layer(*kit.layers["tap"]))
    tap = kdb.Region(shapes).merged()
    ring = next(polygon for polygon in tap.each() if polygon.holes())
    outer = ring.bbox()
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    row = kdb.Box(outer.left, hole.bottom, hole.left, hole.top)
    shapes.clear()
    shapes.insert(tap - kdb.Region(row))
    layout.write(str(path))
    return path
