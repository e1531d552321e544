"""laygo2 placement and routing grids built from a kit's rule table."""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from .draw import to_dbu

# Period of a grid given by its own list of tracks: far larger than any cell, so that
# the listed tracks are the only ones a cell meets.
SPAN = 1_000_000  # nm


def axis(name, pitch=None, tracks=None):
    """One grid axis in nm: every pitch from 0, or exactly the listed tracks (um)."""
    if tracks is None:
        return OneDimGrid(name=name, scope=[0, to_dbu(pitch)], elements=[0])
    values = sorted({to_dbu(t) for t in tracks})
    if values[-1] - values[0] >= SPAN:
        raise ValueError(f"{name}: tracks span more than {SPAN} nm")
    return OneDimGrid(name=name, scope=[0, SPAN], elements=values)


def placement_grid(name, x_pitch=None, y_pitch=None, x_tracks=None, y_tracks=None):
    return PlacementGrid(name=name, vgrid=axis(f"{name}_x", x_pitch, x_tracks),
                         hgrid=axis(f"{name}_y", y_pitch, y_tracks))


def routing_grid(kit, name, via, vertical_half, horizontal_half, x_pitch=None, x_tracks=None,
                 y_tracks=None, lower="met1", upper="met2"):
    """Vertical wires on lower, horizontal ones on upper, the via template at every crossing.

    Widths are given as half widths in um on the kit's grid, so that laygo2's
    halving of a wire width keeps every edge on the grid.
    """
    for half in (vertical_half, horizontal_half):
        if abs(kit.snap(half) - half) > 1e-9:
            raise ValueError(f"{name}: half width {half} um is off the {kit.grid} um grid")
    vgrid = axis(f"{name}_x", x_pitch, x_tracks)
    hgrid = axis(f"{name}_y", None, y_tracks)
    columns, rows = len(vgrid.elements), len(hgrid.elements)
    wire = to_dbu(2 * vertical_half), to_dbu(2 * horizontal_half)
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping([wire[0]] * columns), hwidth=CircularMapping([wire[1]] * rows),
        vextension=CircularMapping([0] * columns), hextension=CircularMapping([0] * rows),
        vlayer=CircularMapping([[lower, "drawing"]] * columns, dtype=object),
        hlayer=CircularMapping([[upper, "drawing"]] * rows, dtype=object),
        pin_vlayer=CircularMapping([[lower, "pin"]] * columns, dtype=object),
        pin_hlayer=CircularMapping([[upper, "pin"]] * rows, dtype=object),
        viamap=CircularMappingArray(np.array([[via] * rows] * columns, dtype=object), dtype=object),
        primary_grid="vertical",
        vextension0=CircularMapping([0] * columns), hextension0=CircularMapping([0] * rows),
    )
