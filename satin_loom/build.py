"""Build every layout and schematic netlist of one kit into a build folder."""

import argparse
import sys
import time
from pathlib import Path

from .cells import ARRAYS, MIRRORS, PAIRS
from .kits import KitError, get_kit
from .netlist import render_array, render_array_bench, render_mirror, render_mirror_bench, render_pair
from .primitives import abba_pair, capacitor_array, cascode_mirror


def build(kit_name, out):
    kit = get_kit(kit_name)
    gds = Path(out) / kit.name / "gds"
    spice = Path(out) / kit.name / "netlist"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    cells = [(params, abba_pair.generate, render_pair) for params in PAIRS[kit.name]]
    cells += [(params, cascode_mirror.generate, render_mirror) for params in MIRRORS[kit.name]]
    cells += [(params, capacitor_array.generate, render_array) for params in ARRAYS[kit.name]]
    for params, generate, render in cells:
        start = time.perf_counter()
        generate(params).write(gds / f"{params.cell_name()}.gds")
        (spice / f"{params.cell_name()}.spice").write_text(render(params))
        print(f"{kit.name} {params.cell_name()}: {time.perf_counter() - start:.2f} s")

    benches = Path(out) / kit.name / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "mirror.sp").write_text(render_mirror_bench(kit.name))
    (benches / "cap_array.sp").write_text(render_array_bench(kit.name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satin_loom.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.out)
    except (KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
