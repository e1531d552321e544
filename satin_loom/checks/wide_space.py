"""Wide-line space check: the kit's least space beside a wide metal line over a long parallel run."""

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..kits import KitError, get_kit
from .gds import CheckError, layer_region, read_top

# IHP writes the values of its main deck into one JSON file. Metal1 has rules of its own, and
# Metal2 to Metal5 share the Mn rules. The e rule is the wide line, the f rule the plate.
DECKS = {
    "sg13g2": {
        "file": "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "metals": {"met1": ("M1", "M1"), "met2": ("M2", "Mn"), "met3": ("M3", "Mn"), "met4": ("M4", "Mn"),
                   "met5": ("M5", "Mn")},
        "rules": ("e", "f"),
    },
}
SHOWN = 3  # places printed per rule


@dataclass(frozen=True)
class WideRule:
    name: str  # M2.e
    metal: str  # kit layer name
    space: float  # um, least space
    width: float  # um, applies beside a line wider than this
    run: float  # um, over a parallel run longer than this


@dataclass
class Result:
    cell: str
    misses: dict  # rule name -> [(space um, x um, y um)]

    @property
    def passed(self):
        return not self.misses


def kit_rules(kit_name):
    """The wide-line rules with the values of the kit's own deck, read from $PDK_ROOT."""
    if kit_name not in DECKS:
        raise CheckError(f"no wide-line rules are read for {kit_name}; allowed: {', '.join(sorted(DECKS))}")
    deck = DECKS[kit_name]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = Path(root) / deck["file"]
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: no drc_rules table ({error})") from None

    rules = []
    for metal, (name, key) in deck["metals"].items():
        for letter in deck["rules"]:
            try:
                numbers = [float(values[f"{key}_{letter}{suffix}"]) for suffix in ("", "_w", "_cr")]
            except (KeyError, TypeError, ValueError) as error:
                raise CheckError(f"{path}: rule {key}_{letter} is missing or not a number ({error})") from None
            rules.append(WideRule(f"{name}.{letter}", metal, *numbers))
    return rules


def _dbu(value, layout):
    return round(value / layout.dbu)


def _longest_run(edge, wide_edges):
    """Longest stretch of a space edge that lies on the outline of the wide part, in dbu."""
    pieces = (kdb.Edges([edge]) & wide_edges).merged()
    return max((piece.length() for piece in pieces.each()), default=0)


def check_rule(layout, metal, rule):
    """Places where metal comes closer than the rule to a wide part over more than its run: [(space, x, y)] in um."""
    half = _dbu(rule.width / 2, layout)
    space = _dbu(rule.space, layout)
    run = _dbu(rule.run, layout)

    # The opening keeps what is wider than the rule's width; a line of exactly that width vanishes.
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()

    # Projection metrics report the facing stretch of both edges, which is the parallel run.
    pairs = metal.space_check(space, False, kdb.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        if max(_longest_run(pair.first, wide_edges), _longest_run(pair.second, wide_edges)) > run:
            centre = pair.bbox().to_dtype(layout.dbu).center()
            found.append((pair.distance() * layout.dbu, centre.x, centre.y))
    return sorted(found)


def check_file(path, kit_name, rules=None):
    """Check the top cell of one GDS; raises CheckError when the input cannot be checked."""
    kit = get_kit(kit_name)
    rules = kit_rules(kit_name) if rules is None else rules
    layout, top = read_top(path)

    metals = {}
    for metal in sorted({rule.metal for rule in rules}):
        region = layer_region(layout, top, kit, metal, required=False)
        slanted = [edge for edge in region.edges().each() if edge.dx() and edge.dy()]
        if slanted:
            edge = slanted[0].to_dtype(layout.dbu)
            raise CheckError(f"{top.name}: {metal} has {len(slanted)} edges off the axes (first {edge}), "
                             "whose parallel run this check does not measure")
        metals[metal] = region
    if all(region.is_empty() for region in metals.values()):
        raise CheckError(f"{top.name}: no shape on {', '.join(metals)}, so there is nothing to check")

    misses = {}
    for rule in rules:
        places = check_rule(layout, metals[rule.metal], rule)
        if places:
            misses[rule.name] = places
    return Result(top.name, misses)


def describe(rule, places):
    where = ", ".join(f"({x:g}, {y:g})" for _, x, y in places[:SHOWN])
    more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
    return (f"{rule.name} {len(places)} under {rule.space:g} um beside a line wider than {rule.width:g} um "
            f"over more than {rule.run:g} um, least {places[0][0]:.3f} um, at {where}{more}")


def run(kit_name, paths, out=sys.stdout):
    """One line per cell; 0 when every cell passes, 1 on a miss, 2 when an input cannot be checked."""
    try:
        get_kit(kit_name)
        rules = kit_rules(kit_name)
    except (KitError, CheckError) as error:
        print(f"wide  {error}", file=out)
        return 2
    if not paths:
        print("wide  no GDS given, so nothing was checked", file=out)
        return 2

    status = 0
    for path in paths:
        try:
            result = check_file(path, kit_name, rules)
        except CheckError as error:
            print(f"wide  {Path(path).stem}  ERROR  {error}", file=out)
            status = 2
            continue
        if result.passed:
            print(f"wide  {result.cell}  PASS  {', '.join(rule.name for rule in rules)}", file=out)
            continue
        by_name = {rule.name: rule for rule in rules}
        text = "; ".join(describe(by_name[name], places) for name, places in result.misses.items())
        print(f"wide  {result.cell}  FAIL  {text}", file=out)
        status = max(status, 1)
    return status
