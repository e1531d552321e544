"""Build every layout and schematic netlist of one kit into a build folder."""

import argparse
import sys
import time
from pathlib import Path

from .cells import ARRAYS, BIAS_LINES, BOOSTED, MIRRORS, PAIRS, SWITCHES
from .kits import KitError, get_kit
from .netlist import (render_array, render_array_bench, render_mirror, render_mirror_bench, render_pair,
                      render_switch)
from .netlist.bias_line import render_coupling_bench, render_line
from .netlist.boosted import render_boosted, render_boosted_bench
from .netlist.settle_check import render_settle_check
from .netlist.switch_bench import render_switch_bench
from .primitives import abba_pair, bias_line, boosted_switch, capacitor_array, cascode_mirror, switch
from .sizing import stack


def build(kit_name, out):
    kit = get_kit(kit_name)
    gds = Path(out) / kit.name / "gds"
    spice = Path(out) / kit.name / "netlist"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    cells = [(params, abba_pair.generate, render_pair) for params in PAIRS[kit.name]]
    cells += [(params, cascode_mirror.generate, render_mirror) for params in MIRRORS[kit.name]]
    cells += [(params, capacitor_array.generate, render_array) for params in ARRAYS[kit.name]]
    cells += [(params, switch.generate, render_switch) for params in SWITCHES[kit.name]]
    cells += [(params, boosted_switch.generate, render_boosted) for params in BOOSTED[kit.name]]
    cells += [(params, bias_line.generate, render_line) for params in BIAS_LINES[kit.name]]
    for params, generate, render in cells:
        start = time.perf_counter()
        generate(params).write(gds / f"{params.cell_name()}.gds")
        (spice / f"{params.cell_name()}.spice").write_text(render(params))
        print(f"{kit.name} {params.cell_name()}: {time.perf_counter() - start:.2f} s")

    # OTA core from the stack sizing, a schematic only until the macro is laid out
    (spice / f"ota_core_{kit.name}.spice").write_text(stack.render_core(kit))

    benches = Path(out) / kit.name / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    for name, text in bench_decks(kit.name).values():
        (benches / name).write_text(text)


def bench_decks(kit_name):
    """Every rendered bench deck of a kit: signoff bench name -> (file name, deck)."""
    kit = get_kit(kit_name)
    switches = [{"cell": params.cell_name(), "kind": params.kind} for params in SWITCHES[kit.name]]
    return {
        "mirror": ("mirror.sp", render_mirror_bench(kit.name)),
        "caparray": ("cap_array.sp", render_array_bench(kit.name)),
        "switch": ("switch.sp", render_switch_bench(kit.name, switches)),
        "boosted": ("boosted.sp", render_boosted_bench(kit.name, [(params.cell_name(), params)
                                                                   for params in BOOSTED[kit.name]])),
        "biasline": ("bias_line.sp", render_coupling_bench(kit.name, BIAS_LINES[kit.name])),
        "settlecheck": ("settle_check.sp", render_settle_check(kit)),
    }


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
