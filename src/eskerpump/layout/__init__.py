"""Layout generators of eskerpump"""

from pathlib import Path

from .. import design as design_module
from . import capbank, gds, phase, switch

CELLS = ["esk_sw", "esk_capbank", "esk_phase"]


def build(design_point, target, out_dir):
    design_module.check_mim(design_point, target)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in CELLS:
        writer = gds.Writer()
        if name == "esk_sw":
            designs = [switch.cell(name, design_point.switches["s1"]).design]
        elif name == "esk_capbank":
            designs = [capbank.cell(name, design_point.flying).design]
        else:
            designs = phase.cells(name, design_point)
        for item in designs:
            writer.add(item)
        path = out_dir / f"{name}.gds"
        writer.write(name, path)
        print(f"layout {name} -> {path}", flush=True)
        written.append(path)
    return written
