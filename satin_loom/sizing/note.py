"""The sizing note of a kit, rendered from what make sizing computed."""

import re
import textwrap
from pathlib import Path

import jinja2

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).with_name("templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_env.filters["ns"] = lambda value: f"{value * 1e9:.2f}"
_env.filters["ua"] = lambda value: f"{value * 1e6:.1f}"
_env.filters["ms"] = lambda value: f"{value * 1e3:.3f}"
_env.filters["kohm"] = lambda value: f"{value / 1e3:.3f}"
_env.filters["pf"] = lambda value: f"{value * 1e12:.3f}"
_env.filters["pct"] = lambda value: f"{value * 100:+.1f} %"
_env.filters["mhz"] = lambda value: f"{value / 1e6:.1f}"

TITLES = {"sky130": "SKY130", "sg13g2": "IHP SG13G2"}


def render(sized):
    kit = sized["kit"]
    title = f"Sizing of the {TITLES[kit]} OTA"
    text = _env.get_template("sizing_note.rst.j2").render(title=title, underline="=" * len(title),
                                                           kit_title=TITLES[kit], **sized)
    return "\n\n".join(reflow(block) for block in text.split("\n\n"))


def reflow(block):
    """A paragraph of plain text refilled to 79 columns; headings, directives and tables as they are."""
    lines = block.strip("\n").splitlines()
    plain = lines and all(line and not line[0].isspace() and not line.startswith((".. ", "* ", "- "))
                          and not re.fullmatch(r"([=~-])\1*", line) for line in lines)
    if not plain or len(lines) < 2 and len(lines[0]) <= 79:
        return block
    return textwrap.fill(" ".join(line.strip() for line in lines), width=79, break_on_hyphens=False)
