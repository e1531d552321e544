"""Centroid check: the A and B units of a pair, mirror or capacitor array share one centroid."""

import itertools
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from ..kits import KitError, get_kit
from .gds import CheckError, labels, layer_region, read_top

RING_NET = "B"  # dummy gates and dummy capacitor plates
GROUP_NET = re.compile(r"[A-Za-z]+([AB])")  # GA, DB, XA
STACK = ("contact", "local", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5",
         "topvia1", "topmet1")
PLATES = {"sky130": ("met3", "met4"), "sg13g2": ("met5", "topmet1")}  # MIM bottom and top plate metals


@dataclass(frozen=True)
class Result:
    cell: str
    distance: float  # um, the largest of the cell's checks
    step: float  # um
    passed: bool
    reason: str = ""


def check_file(path, kit_name, array=False):
    """Check one GDS; a cell with MIM shapes and no gates is taken as a capacitor array."""
    kit = get_kit(kit_name)
    layout, cell = read_top(path)
    if not array and "mim" in kit.layers:
        mim = layer_region(layout, cell, kit, "mim", required=False)
        gates = layer_region(layout, cell, kit, "poly", required=False) & \
            layer_region(layout, cell, kit, "diff", required=False)
        array = not mim.is_empty() and gates.is_empty()
    return (_array if array else _transistors)(kit, layout, cell)


def check_transistors(path, kit_name):
    return _transistors(get_kit(kit_name), *read_top(path))


def check_array(path, kit_name):
    return _array(get_kit(kit_name), *read_top(path))


def run(kit_name, paths, out=sys.stdout, array=False):
    """One line per cell; 0 when every cell passes, 1 on a miss, 2 when an input cannot be checked."""
    try:
        get_kit(kit_name)
    except KitError as error:
        print(f"centroid  {error}", file=out)
        return 2
    if not paths:
        print("centroid  no GDS given, so nothing was checked", file=out)
        return 2
    status = 0
    for path in paths:
        try:
            result = check_file(path, kit_name, array)
        except CheckError as error:
            print(f"centroid  {path}  ERROR  {error}", file=out)
            status = 2
            continue
        verdict = "PASS" if result.passed else f"FAIL  {result.reason}"
        print(f"centroid  {result.cell}  {result.distance:.3f} um  (step {result.step:.3f} um)  {verdict}", file=out)
        if not result.passed:
            status = max(status, 1)
    return status


# CONNECTIVITY

def _extract(kit, layout, cell, required, devices=False):
    """Nets of the kit's conducting stack, named from the label texts; returns the extractor and its layers."""
    names = [name for name in ("poly", "diff", "tap", "mim", "mim_via") + STACK if name in kit.layers]
    regions = {name: layer_region(layout, cell, kit, name, required=name in required) for name in names}
    found = labels(layout, cell, kit)
    if not found:
        layers = ", ".join(f"{layer}/{datatype}" for layer, datatype in kit.labels.values())
        raise CheckError(f"{cell.name}: no net labels on the {kit.name} label layers ({layers})")
    chain = [name for name in STACK if name in regions]

    # A via over the MIM lands on the top plate, never on the metal under it.
    mim = regions.get("mim", kdb.Region())
    cuts = kdb.Region()
    if not mim.is_empty():
        via = chain[chain.index(PLATES[kit.name][0]) + 1]
        cuts = (regions[via] | regions.get("mim_via", kdb.Region())) & mim
        regions[via] = regions[via] - mim

    extractor = kdb.LayoutToNetlist(cell.name, layout.dbu)
    poly = regions["poly"]
    diffusion = (regions["diff"] | regions["tap"]) - poly
    regions.update(sd=diffusion, cuts=cuts)
    for name, region in regions.items():
        extractor.register(region, name)
    if devices:
        gates = regions["diff"] & poly
        extractor.register(gates, "gate")
        extractor.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gates, "P": poly})

    # conductors and cuts
    for name in chain + ["poly", "sd", "mim", "cuts"]:
        if name in regions:
            extractor.connect(regions[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.connect(poly, regions["contact"])
    extractor.connect(diffusion, regions["contact"])
    if not mim.is_empty():
        extractor.connect(mim, cuts)
        extractor.connect(cuts, regions[PLATES[kit.name][1]])

    # labels on their metals
    texts = {}
    for string, metal, point in found:
        texts.setdefault(metal, kdb.Texts()).insert(kdb.Text(string, kdb.Trans(point.x, point.y)))
    for metal, metal_texts in texts.items():
        extractor.register(metal_texts, f"{metal}_labels")
        extractor.connect(regions[metal], metal_texts)
    extractor.extract_netlist()
    return extractor, regions


def _names(net):
    return {name for name in net.name.split(",") if name} if net is not None else set()


# GEOMETRY IN DBU, EXACT

def _mean(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def _squared(first, second):
    return (first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2


def _where(point, dbu):
    return f"({float(point[0]) * dbu:.3f}, {float(point[1]) * dbu:.3f}) um"


def _pitch(values):
    values = sorted(set(values))
    gaps = [high - low for low, high in zip(values, values[1:])]
    return min(gaps) if gaps else None


def _verdict(dbu, step, checks):
    """Result over (label, first centroid, second centroid) checks, each held strictly under one step."""
    worst = 0
    reasons = []
    for label, first, second in checks:
        squared = _squared(first, second)
        worst = max(worst, squared)
        if squared >= step * step:
            reasons.append(f"{label} centroids {math.sqrt(squared) * dbu:.3f} um apart")
    return worst, reasons


# TRANSISTOR CELLS

def _terminals(device):
    return {terminal.name: device.net_for_terminal(terminal.id())
            for terminal in device.device_class().terminal_definitions()}


def _device_group(device, cell):
    nets = _terminals(device)
    names = set().union(*(_names(net) for net in nets.values()))
    where = f"device at ({device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}) um"
    if not names:
        raise CheckError(f"{cell.name}: {where} touches no labelled net")
    sides = {match.group(1) for match in map(GROUP_NET.fullmatch, names) if match}
    if len(sides) > 1:
        raise CheckError(f"{cell.name}: {where} touches both A and B nets ({', '.join(sorted(names))})")
    source, drain = nets["S"], nets["D"]
    if RING_NET in _names(nets["G"]) or (source is not None and drain is not None
                                          and source.cluster_id == drain.cluster_id):
        return "dummy"
    if not sides:
        raise CheckError(f"{cell.name}: {where} is on nets {', '.join(sorted(names))}, which name no group")
    return sides.pop()


def _transistors(kit, layout, cell):
    dbu = layout.dbu
    extractor, regions = _extract(kit, layout, cell, ("poly", "diff", "contact", "met1"), devices=True)
    circuit = extractor.netlist().circuit_by_name(cell.name)
    devices = list(circuit.each_device()) if circuit is not None else []
    if not devices:
        raise CheckError(f"{cell.name}: no device (poly over diff)")

    # units: the fingers under one merged poly shape
    polygons = list(regions["poly"].each())
    units = {}
    for device in devices:
        position = device.trans.disp
        centre = (Fraction(round(2 * position.x / dbu), 2), Fraction(round(2 * position.y / dbu), 2))
        point = kdb.Point(round(centre[0]), round(centre[1]))
        owner = next((index for index, polygon in enumerate(polygons) if polygon.inside(point)), None)
        if owner is None:
            raise CheckError(f"{cell.name}: gate at {_where(centre, dbu)} lies under no poly shape")
        units.setdefault(owner, []).append((centre, _device_group(device, cell), _terminals(device)["G"]))

    placed = []  # (centre, group, gate net)
    for fingers in units.values():
        centre = _mean([finger[0] for finger in fingers])
        groups = {finger[1] for finger in fingers}
        if len(groups) > 1:
            raise CheckError(f"{cell.name}: unit at {_where(centre, dbu)} joins {' and '.join(sorted(groups))} fingers")
        placed.append((centre, groups.pop(), fingers[0][2]))

    # placement step: closest neighbours in one row
    rows = {}
    for (x, y), _, _ in placed:
        rows.setdefault(y, []).append(x)
    gaps = [gap for row in rows.values() if (gap := _pitch(row)) is not None]
    if not gaps:
        raise CheckError(f"{cell.name}: no row holds two units, so there is no placement step to measure")
    step = min(gaps)

    # whole cell, then each gate net that carries both groups
    sets = [("A and B", [unit for unit in placed if unit[1] in "AB"])]
    gate_nets = {}
    for unit in placed:
        gate_nets.setdefault(unit[2].name or unit[2].cluster_id, []).append(unit)
    for members in gate_nets.values():
        if {"A", "B"} <= {unit[1] for unit in members}:
            sets.append((f"gate net {members[0][2].name or members[0][2].expanded_name()}: A and B", members))
    checks = []
    for label, members in sets:
        centroids = {}
        for letter in "AB":
            points = [centre for centre, group, _ in members if group == letter]
            if not points:
                raise CheckError(f"{cell.name}: no {letter} unit, so there is no centroid to match")
            centroids[letter] = _mean(points)
        checks.append((label, centroids["A"], centroids["B"]))
    worst, reasons = _verdict(dbu, step, checks)
    return Result(cell.name, math.sqrt(worst) * dbu, float(step) * dbu, not reasons, "; ".join(reasons))


# CAPACITOR ARRAYS

def _array(kit, layout, cell):
    dbu = layout.dbu
    if "mim" not in kit.layers:
        raise CheckError(f"{cell.name}: the {kit.name} layer table has no MIM layer")
    bottom, top = PLATES[kit.name]
    extractor, regions = _extract(kit, layout, cell, ("mim", bottom, top))

    # plates of every unit
    units = []  # (centre, top net, bottom net)
    for polygon in regions["mim"].each():
        box = polygon.bbox()
        centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        point = kdb.Point(round(centre[0]), round(centre[1]))
        plates = (extractor.probe_net(regions["mim"], point), extractor.probe_net(regions[bottom], point))
        if plates[1] is None:
            raise CheckError(f"{cell.name}: unit at {_where(centre, dbu)} has no {bottom} bottom plate")
        for net in plates:
            if len(_names(net)) > 1:
                raise CheckError(f"{cell.name}: labels {', '.join(sorted(_names(net)))} name one net")
        units.append((centre, *plates))

    # a group is the pair of nets on a unit's two plates; a plate on the ring net makes a dummy
    active = [unit for unit in units if not any(RING_NET in _names(net) for net in unit[1:])]
    for centre, upper, lower in active:
        if upper.cluster_id == lower.cluster_id:
            raise CheckError(f"{cell.name}: unit at {_where(centre, dbu)} has both plates on one net")
    shared = [len({unit[side].cluster_id for unit in active}) == 1 for side in (1, 2)]
    groups = {}
    for centre, upper, lower in active:
        for net, plate in ((upper, "top"), (lower, "bottom")):
            if not net.name:
                raise CheckError(f"{cell.name}: unit at {_where(centre, dbu)} has no labelled net on its {plate} plate")
        if shared[0] or shared[1]:
            name = lower.name if shared[0] else upper.name
        else:
            name = f"{upper.name}/{lower.name}"
        groups.setdefault(name, []).append(centre)
    if len(groups) < 2:
        raise CheckError(f"{cell.name}: {len(groups)} group(s) of units, so there is no centroid to match")

    # site grid over every unit, dummies included
    centres = [unit[0] for unit in units]
    pitches = [_pitch([centre[axis] for centre in centres]) for axis in (0, 1)]
    if pitches == [None, None]:
        raise CheckError(f"{cell.name}: one unit gives no site pitch")
    step = min(pitch for pitch in pitches if pitch is not None)
    spans = []  # (first site, pitch, site count) on each axis
    for axis, pitch in enumerate(pitches):
        values = [centre[axis] for centre in centres]
        low, high = min(values), max(values)
        spans.append((low, pitch or 0, int((high - low) / pitch) + 1 if pitch else 1))

    # A unit slightly off the grid makes the measured pitch tiny; it is reported without
    # listing the sites of that pitch.
    reasons = []
    sites = set()
    if spans[0][2] * spans[1][2] > 4 * len(centres):
        reasons.append(f"unit centres lie on no common site grid (least spacing {float(step) * dbu:.3f} um)")
    else:
        sites = set(itertools.product(*([low + index * pitch for index in range(count)]
                                        for low, pitch, count in spans)))
    empty = sorted(sites - set(centres), key=lambda site: (site[1], site[0]))
    if empty:
        reasons.append(f"{len(empty)} empty site(s), first at {_where(empty[0], dbu)}")
    stray = sorted(set(centres) - sites, key=lambda site: (site[1], site[0]))
    if stray and sites:
        reasons.append(f"{len(stray)} unit(s) off the site grid, first at {_where(stray[0], dbu)}")

    # every pair of groups, and every group against all units
    centroids = {name: _mean(points) for name, points in groups.items()}
    checks = [(f"{first} and {second}", centroids[first], centroids[second])
              for first, second in itertools.combinations(sorted(centroids), 2)]
    whole = _mean(centres)
    checks += [(f"all units and {name}", whole, centroids[name]) for name in sorted(centroids)]
    worst, misses = _verdict(dbu, step, checks)
    reasons += misses
    return Result(cell.name, math.sqrt(worst) * dbu, float(step) * dbu, not reasons, "; ".join(reasons))
