"""Converter netlists"""

from pathlib import Path

import jinja2

from eskerpump import devices
from eskerpump.design import DesignError, check_mim
from eskerpump.target import shown

STAGE_CELLS = ("esk_sw", "esk_capbank", "esk_phase")
CELLS = STAGE_CELLS + ("esk_gdrv",)
DRIVEN_CELLS = ("esk_gdrv",)
# Rails that esk_gdrv has a port for
GDRV_RAILS = {"s2": ("VIN", "VQ"), "s1_refill": ("VQ",), "s4": ("VDRV", "VIN")}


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


def check_driven(design, cell):
    """Refuse a driver cell of a design point sized before its drivers, or on a rail the cell lacks."""
    if not design.driven:
        raise DesignError(f"design point {shown(design.path)}: {cell} needs the tables [driver.s1] and on, "
                          f"[refill.s1], [refill.s3] and [bootstrap_units], which it lacks (run eskerpump size)")
    for key, rails in GDRV_RAILS.items():
        if design.rails[key] not in rails:
            raise DesignError(f"design point {shown(design.path)}: {cell} has no rail {design.rails[key]} for "
                              f"drive.{key} (it takes {', '.join(rails)})")


def render(design, cell):
    """Netlist text of one cell of a design point, without the MIM area check of write."""
    values = {
        "source": shown(design.path),
        "switches": design.switches,
        "flying": design.flying,
        "output": design.output,
    }
    if cell in DRIVEN_CELLS:
        check_driven(design, cell)
        values.update(drivers=design.drivers, refills=design.refills, units=design.bootstrap_units,
                      rails=design.rails, unit=devices.BOOTSTRAP_UNIT)
    return environment().get_template(f"{cell}.spice.j2").render(values)


def write(design, target, out_dir, cells=CELLS):
    """Write the netlist of each cell into out_dir and return their paths, or write none where one fails."""
    check_mim(design, target)
    texts = {cell: render(design, cell) for cell in cells}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in texts.items():
        path = out_dir / f"{cell}.spice"
        path.write_text(text)
        paths.append(path)
    return paths
