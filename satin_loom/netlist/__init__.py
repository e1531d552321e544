"""Schematic netlists rendered by Jinja2 from generator parameters, apart from the layout."""

from pathlib import Path

import jinja2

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


def render_mirror(params):
    from ..primitives.cascode_mirror import check

    kit, model, _ = check(params)
    return _env.get_template("cascode_mirror.spice.j2").render(
        cell=params.cell_name(),
        model=model,
        mirror_size=device_size(kit, params.width, params.length),
        cascode_size=device_size(kit, params.width, params.cascode()),
        width=f"{params.width:g}",
        length=f"{params.length:g}",
        cascode_length=f"{params.cascode():g}",
        ratio=params.ratio,
        fingers_a=params.fingers,
        fingers_b=params.fingers * params.ratio,
        dummy_fingers=2 * 2 * params.dummies * params.rows,
    )


def render_mirror_bench(kit_name):
    """Bench deck holding every mirror of the kit, each wide-swing biased with its own sources."""
    from ..cells import MIRROR_BENCH, MIRROR_REFERENCE_UA, MIRRORS
    from ..kits import get_kit
    from ..primitives.cascode_mirror import check

    kit = get_kit(kit_name)
    mirrors = []
    for params in MIRRORS[kit.name]:
        check(params)
        cell = params.cell_name()
        if cell not in MIRROR_REFERENCE_UA:
            raise ValueError(f"{cell}: no reference current in MIRROR_REFERENCE_UA")
        mirrors.append({
            "cell": cell,
            "net": cell.removeprefix("mirror_").removesuffix(f"_{kit.name}"),
            "polarity": params.polarity,
            "ratio": params.ratio,
            "reference_ua": f"{MIRROR_REFERENCE_UA[cell]:g}",
        })
    return _env.get_template("mirror_bench.sp.j2").render(kit=kit.name, mirrors=mirrors, **MIRROR_BENCH[kit.name])
