"""Layout generators of eskerpump"""

from pathlib import Path

from .. import design as design_module
from .. import devices, netlist
from . import capbank, gdrv, gds, phase, switch

STAGE_CELLS = ["esk_sw", "esk_capbank", "esk_phase"]
CELLS = STAGE_CELLS + ["esk_gdrv"]


def designs(name, design_point):
    if name == "esk_sw":
        return [switch.cell(name, design_point.switches["s1"]).design]
    if name == "esk_capbank":
        return [capbank.cell(name, design_point.flying).design]
    if name == "esk_gdrv":
        netlist.check_driven(design_point, name)
        return gdrv.cells(name, design_point, devices.BOOTSTRAP_UNIT)
    return phase.cells(name, design_point)


def build(design_point, target, out_dir, cells=CELLS):
    design_module.check_mim(design_point, target)
    if "esk_gdrv" in cells:
        netlist.check_driven(design_point, "esk_gdrv")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in cells:
        writer = gds.Writer()
        for item in designs(name, design_point):
            writer.add(item)
        path = out_dir / f"{name}.gds"
        writer.write(name, path)
        print(f"layout {name} -> {path}", flush=True)
        written.append(path)
    return written
