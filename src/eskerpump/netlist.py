"""Converter netlists"""

from pathlib import Path

import jinja2

from eskerpump.design import check_mim
from eskerpump.target import shown

CELLS = ("esk_sw", "esk_capbank", "esk_phase")


def micrometres(value):
    """Format a length in um in the kit's form, without float noise."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return f"{text}u"


def environment():
    loader = jinja2.FileSystemLoader(Path(__file__).parent / "templates")
    env = jinja2.Environment(
        loader=loader,
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        autoescape=False,
    )
    env.filters["um"] = micrometres
    return env


def render(design, cell):
    """Netlist text of one cell of a design point, without the MIM area check of write."""
    values = {
        "source": shown(design.path),
        "switches": design.switches,
        "flying": design.flying,
        "output": design.output,
    }
    return environment().get_template(f"{cell}.spice.j2").render(values)


def write(design, target, out_dir):
    """Write the netlist of each cell into out_dir and return their paths."""
    check_mim(design, target)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in CELLS:
        path = out_dir / f"{cell}.spice"
        path.write_text(render(design, cell))
        paths.append(path)
    return paths
