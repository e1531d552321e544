"""ngspice runs of the sizing decks: one thread and one folder per run."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

from . import SizingError

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# A deck that runs longer than this is broken, not slow: the longest sizing deck takes seconds.
TIMEOUT_S = 900


def spiceinit(kit):
    """ngspice's start-up file: one thread, and on IHP the kit's compiled device models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if kit.name == "sky130":
        lines.append("set ngbehavior=hsa")
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SizingError("PDK_ROOT is not set")
        osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise SizingError(f"{root}/ihp-sg13g2/libs.tech/ngspice/osdi: no compiled models")
        lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run(kit, deck, folder, name="deck"):
    """Write deck into folder as NAME.sp and run it; its output, or SizingError when ngspice fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SizingError("ngspice: not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{path}: ngspice still running after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SizingError(f"{path}: ngspice exit {result.returncode}: {tail(output)}")
    for line in output.splitlines():
        if re.match(r"\s*(Error|error)\b", line) or "singular matrix" in line or "Timestep too small" in line:
            raise SizingError(f"{path}: {line.strip()}")
    return output


def tail(text, lines=3):
    return " | ".join(text.strip().splitlines()[-lines:])


def figures(text, names, where="ngspice"):
    """The named 'name = value' figures of a run's output as floats; each must appear once and be finite."""
    printed = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name, []).append(value)
    result = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise SizingError(f"{where}: {name} printed {len(values)} times; once expected")
        result[name] = number(values[0], f"{where}: {name}")
    return result


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizingError(f"{where} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where} = {text!r} is not a finite number")
    return value


def header_from_env():
    """The corner header that signoff sim hands a command bench, and the corner's name."""
    header = os.environ.get("SIGNOFF_HEADER")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not header or not corner:
        raise SizingError("SIGNOFF_HEADER and SIGNOFF_CORNER are not set; run this through signoff sim")
    if not Path(header).is_file():
        raise SizingError(f"{header}: no such file")
    return Path(header), corner


def read_json(path, hint):
    """A run's JSON result; a missing file names the hint (how to make it), a garbled one its line."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file; {hint}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: line {error.lineno}: {error.msg}") from None
