"""Build every layout and schematic netlist of one kit into a build folder."""

import argparse
import sys
import time
from pathlib import Path

from .cells import PAIRS
from .kits import KitError, get_kit
from .netlist import render_pair
from .primitives import abba_pair


def build(kit_name, out):
    kit = get_kit(kit_name)
    gds = Path(out) / kit.name / "gds"
    spice = Path(out) / kit.name / "netlist"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    for params in PAIRS[kit.name]:
        start = time.perf_counter()
        abba_pair.generate(params).write(gds / f"{params.cell_name()}.gds")
        (spice / f"{params.cell_name()}.spice").write_text(render_pair(params))
        print(f"{kit.name} {params.cell_name()}: {time.perf_counter() - start:.2f} s")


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
