"""Guard-ring check: every ring is one closed loop of tap, and every device sits in a ring of its own kind."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..kits import KitError, get_kit
from .gds import CheckError, layer_region, read_top

KINDS = ("substrate", "nwell")
GUARDED = {"substrate": ("nmos", "MIM unit"), "nwell": ("pmos",)}  # the devices each ring kind guards


@dataclass
class RingResult:
    cell: str
    rings: dict = field(default_factory=dict)  # kind -> closed rings found
    devices: int = 0
    passed: bool = False
    reason: str = ""


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def _holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def check_file(path, kit_name):
    """Check the top cell of one GDS; raises CheckError when the input cannot be checked."""
    kit = get_kit(kit_name)
    layout, top = read_top(path)

    # LAYERS
    # Metal is left out on purpose, so that met1 over a cut tap cannot close the ring
    # and a met1 strap across the interior cannot split its hole.
    tap = layer_region(layout, top, kit, "tap")
    nwell = layer_region(layout, top, kit, "nwell", required=False)
    poly = layer_region(layout, top, kit, "poly", required=False)
    diff = layer_region(layout, top, kit, "diff", required=False)

    # DEVICES
    # MIM units sit in a substrate ring like NMOS devices.
    gates = (poly & diff).merged()
    mim = layer_region(layout, top, kit, "mim", required=False) if "mim" in kit.layers else kdb.Region()
    if gates.is_empty() and mim.is_empty():
        raise CheckError(f"{top.name}: no device (poly over diff) and no MIM unit, so there is nothing for a ring "
                         "to guard")
    devices = {"pmos": gates.overlapping(nwell), "nmos": gates.not_overlapping(nwell), "MIM unit": mim}

    # RINGS OF EACH KIND
    # On sg13g2 tap and diff are one layer, so device diffusion lands among the taps. A tap
    # shape with a hole is a ring, one under a gate is device diffusion, and any other is
    # a ring that does not close.
    result = RingResult(top.name, devices=gates.count() + mim.count())
    reasons = []
    taps = {"substrate": (tap - nwell).merged(), "nwell": (tap & nwell).merged()}
    for kind in KINDS:
        holes = kdb.Region()
        loose = kdb.Region()
        rings = 0
        for polygon in taps[kind].each():
            if polygon.holes():
                rings += 1
                holes.insert(_holes(polygon))
            else:
                loose.insert(polygon)
        result.rings[kind] = rings
        open_shapes = loose.not_interacting(gates).count()
        for name in GUARDED[kind]:
            guarded = devices[name]
            what = name if name == "MIM unit" else f"{name} device"
            outside = guarded.not_inside(holes.merged()).count()
            if open_shapes:
                reasons.append(f"ring not closed: {_plural(open_shapes, f'open {kind} tap shape')}")
                break
            if guarded.count() and not rings:
                reasons.append(f"ring not closed: no {kind} ring around {_plural(guarded.count(), what)}")
            elif outside:
                reasons.append(f"device outside the ring: {outside} of {_plural(guarded.count(), what)} "
                               f"outside every {kind} ring")

    # VERDICT
    result.passed = not reasons
    if reasons:
        result.reason = "; ".join(reasons)
    else:
        found = [_plural(count, f"{kind} ring") for kind, count in result.rings.items() if count]
        result.reason = f"{', '.join(found)}, {_plural(result.devices, 'device')} inside"
    return result


def run(kit_name, paths, out=sys.stdout):
    """One line per cell; returns 0 when every cell passes, 1 on a failure, 2 when an input cannot be checked."""
    try:
        get_kit(kit_name)
    except KitError as error:
        print(f"ring  {error}", file=out)
        return 2
    if not paths:
        print("ring  no GDS given, so nothing was checked", file=out)
        return 2

    status = 0
    for path in paths:
        try:
            result = check_file(path, kit_name)
        except CheckError as error:
            print(f"ring  {Path(path).stem}  ERROR  {error}", file=out)
            status = 2
            continue
        print(f"ring  {result.cell}  {'PASS' if result.passed else 'FAIL'}  {result.reason}", file=out)
        if not result.passed:
            status = max(status, 1)
    return status
