"""Cell netlists rendered from jinja2 templates and the sizing point."""

from pathlib import Path

import jinja2

from . import sizing
from .cells import sef, spa

TEMPLATES = Path(__file__).resolve().parent / "templates"

CELLS = {"tha_sef": sef.sizes, "tha_spa": spa.sizes}


def render(cell, point):
    if cell not in CELLS:
        raise sizing.SizingError(f"no template for cell {cell!r}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(f"{cell}.spice.j2").render(s=CELLS[cell](point))


def write(cell, point, folder):
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, point))
    return path
