import pytest

from satin_loom.kits import get_kit
from satin_loom.layout.builder import Builder
from satin_loom.layout.grids import placement_grid, routing_grid
from satin_loom.layout.templates import draw_via


def via(kit):
    builder = Builder(kit, "grid_test")
    return builder.template("via1", lambda canvas: draw_via(canvas, "met1", 0.0, 0.0), box=(0, 0, 0, 0))


def test_listed_tracks_are_the_grid():
    kit = get_kit("sg13g2")
    grid = routing_grid(kit, "g", via(kit), 0.13, 0.16, x_pitch=0.63, y_tracks=[1.2, -3.5, 0.0, 1.2])
    assert [int(grid.hgrid[i][0]) for i in range(3)] == [-3500, 0, 1200]
    assert int(grid.vgrid[4][0]) == 2520
    assert int(grid.hgrid.phy2abs(1200)) == 2


def test_wires_keep_their_edges_on_the_grid():
    kit = get_kit("sky130")
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        routing_grid(kit, "g", via(kit), 0.1225, 0.16, x_pitch=0.5, y_tracks=[0.0])
    grid = routing_grid(kit, "g", via(kit), 0.115, 0.16, x_pitch=0.5, y_tracks=[0.0, 2.0])
    wire = grid.route(mn=[[1, 0], [1, 1]])
    assert wire.hextension == 115 and wire.layer[0] == "met1"


def test_placement_grid_with_listed_rows():
    grid = placement_grid("p", x_pitch=1.26, y_tracks=[0.0, -4.2])
    assert int(grid.vgrid[3][0]) == 3780
    assert [int(grid.hgrid[i][0]) for i in range(2)] == [-4200, 0]
