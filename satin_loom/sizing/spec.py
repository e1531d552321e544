"""Corners and limits of the locked specification, read from the kit's limits file."""

import tomllib
from pathlib import Path

from ..kits import get_kit
from . import SizingError

ROOT = Path(__file__).resolve().parents[2]


def limits(kit, root=ROOT):
    """The parsed limits file of a kit (a Kit or a kit name)."""
    if isinstance(kit, str):
        kit = get_kit(kit)
    path = Path(root) / "signoff" / f"ota_{kit.name}.limits.toml"
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def corners(kit, root=ROOT):
    """Corner name -> dict of process, vdd, temp (and res, cap where given), in file order."""
    table = limits(kit, root).get("corner", [])
    if not table:
        raise SizingError(f"{kit}: the limits file has no corners")
    result = {}
    for corner in table:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise SizingError(f"{kit}: a corner without {key}: {corner}")
        result[corner["name"]] = {key: value for key, value in corner.items() if key != "name"}
    return result


def row(kit, name, root=ROOT):
    """The [[spec]] row of that name as a dict (figure, min or max, unit)."""
    for spec in limits(kit, root).get("spec", []):
        if spec.get("name") == name:
            return spec
    raise SizingError(f"{kit}: no spec row {name!r}")


def limit(kit, name, root=ROOT):
    """The single bound of a row: ('max', value) or ('min', value)."""
    spec = row(kit, name, root)
    bounds = [(key, spec[key]) for key in ("min", "max") if key in spec]
    if len(bounds) != 1:
        raise SizingError(f"{kit}: row {name} has {len(bounds)} bounds; one expected")
    key, value = bounds[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{kit}: row {name} has a {key} of {value!r}")
    return key, float(value)
