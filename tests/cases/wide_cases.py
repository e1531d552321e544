"""Metal lines for the wide-line space check, drawn in klayout.db on the layers of one kit."""

import klayout.db as kdb

from satin_loom.layout.draw import to_dbu

from .ring_cases import new_case, write


def stacked(path, widths, spaces, run, metal="met2", vertical=False, kit="sg13g2"):
    """Lines of the given widths, one above the next with the given spaces, each run um long.

    A vertical case turns every line by 90 degrees, so the same spaces lie along x.
    """
    assert len(spaces) == len(widths) - 1
    canvas = new_case(kit, "stacked")
    low = 0.0
    for index, width in enumerate(widths):
        box = (0.0, low, run, low + width)
        canvas.box(metal, *((box[1], box[0], box[3], box[2]) if vertical else box))
        if index < len(spaces):
            low += width + spaces[index]
    return write(canvas, path)


def bump_beside_line(path, bump_length, space=0.22):
    """A 0.2 um met2 line with a bump that makes it 0.5 um wide over bump_length, a
    0.2 um line 3 um long a space above the bump."""
    canvas = new_case("sg13g2", "bump")
    canvas.box("met2", 0.0, 0.0, 3.0, 0.2)
    canvas.box("met2", 1.0, 0.2, 1.0 + bump_length, 0.5)
    canvas.box("met2", 0.0, 0.5 + space, 3.0, 0.7 + space)
    return write(canvas, path)


def notch(path, arm=0.5, gap=0.22, length=3.0):
    """One met2 polygon in a U: two arms of width arm, gap apart, joined at the bottom."""
    canvas = new_case("sg13g2", "notch")
    canvas.box("met2", 0.0, 0.0, 2 * arm + gap, arm)
    canvas.box("met2", 0.0, arm, arm, arm + length)
    canvas.box("met2", arm + gap, arm, 2 * arm + gap, arm + length)
    return write(canvas, path)


def slanted(path):
    """A met2 line with a 45 degree end beside a plain one."""
    canvas = new_case("sg13g2", "slanted")
    points = [kdb.Point(to_dbu(x), to_dbu(y)) for x, y in ((0, 0), (3, 0), (3.5, 0.5), (0, 0.5))]
    canvas.cell.shapes(canvas.layer_index("met2")).insert(kdb.Polygon(points))
    canvas.box("met2", 0.0, 0.8, 3.0, 1.3)
    return write(canvas, path)


def poly_only(path):
    """A cell with poly and no metal."""
    canvas = new_case("sg13g2", "poly_only")
    canvas.box("poly", 0.0, 0.0, 3.0, 0.5)
    return write(canvas, path)
