"""Schematic netlists rendered by Jinja2 from generator parameters, apart from the layout."""

from pathlib import Path

import jinja2

from ..kits import get_kit

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).with_name("templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def device_size(kit, width, length):
    """Instance parameters of one finger in the kit's own units."""
    if kit.name == "sky130":
        return f"W={width:g} L={length:g}"
    return f"w={width:g}u l={length:g}u ng=1"


def render_pair(params):
    from ..primitives.abba_pair import check

    kit, model = check(params)
    kit = get_kit(params.kit)
    return _env.get_template("abba_pair.spice.j2").render(
        cell=params.cell_name(),
        model=model,
        size=device_size(kit, params.width, params.length),
        width=f"{params.width:g}",
        length=f"{params.length:g}",
        fingers=params.fingers,
        rows=params.rows,
        dummy_fingers=2 * 2 * params.dummies * params.rows,
    )

