"""Cell netlists rendered from jinja2 templates and the sizing point."""

from pathlib import Path

import jinja2

from . import sizing
from . import benches
from .cells import bias, clock, sef, spa

TEMPLATES = Path(__file__).resolve().parent / "templates"

CELLS = {"tha_bias": bias.sizes, "tha_clock": clock.sizes, "tha_sef": sef.sizes, "tha_spa": spa.sizes}
BENCHES = {"bias": benches.bias_levels, "clock": benches.clock_levels, "spa": benches.spa_levels}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(cell, point):
    if cell not in CELLS:
        raise sizing.SizingError(f"no template for cell {cell!r}")
    return environment().get_template(f"{cell}.spice.j2").render(s=CELLS[cell](point))


def render_bench(name, point, nominal):
    """A bench fed from the sizing point; nominal is the device facts at the typical corner."""
    if name not in BENCHES:
        raise sizing.SizingError(f"no template for bench {name!r}")
    return environment().get_template(f"{name}.sp.j2").render(l=BENCHES[name](point, nominal))


def write(cell, point, folder):
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, point))
    return path
