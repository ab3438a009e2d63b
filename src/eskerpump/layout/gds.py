"""laygo2 designs to GDS through klayout.db"""

import numpy as np
import klayout.db as db

from . import kit, tech

TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
              "MX": db.Trans.M0, "MY": db.Trans.M90}


class Writer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.layout.technology_name = kit.TECHNOLOGY
        self.cells = {}
        self.primitives = {}

    def layer(self, name, purpose):
        try:
            number, datatype = tech.LAYERS[name][purpose]
        except KeyError:
            raise ValueError(f"layer {name}.{purpose} is not in the technology") from None
        return self.layout.layer(number, datatype)

    def primitive(self, cellname):
        if cellname not in self.primitives:
            cell = self.layout.create_cell(cellname)
            for layer, box in tech.primitive_shapes(cellname):
                cell.shapes(self.layer(layer, "drawing")).insert(db.Box(*box))
            self.primitives[cellname] = cell
        return self.primitives[cellname]

    def master(self, instance):
        if instance.libname == kit.LIBRARY:
            return kit.variant(self.layout, instance.cellname, instance.params or {})
        if instance.libname == tech.PRIMITIVES:
            return self.primitive(instance.cellname)
        if instance.libname == tech.LIBRARY and instance.cellname in self.cells:
            return self.cells[instance.cellname]
        raise ValueError(f"instance {instance.name} of {instance.libname}/{instance.cellname} has no master")

    def add(self, design):
        """Write one laygo2 design as a cell; designs it instantiates must be added first."""
        if design.name in self.cells:
            raise ValueError(f"cell {design.name} is written twice")
        cell = self.layout.create_cell(design.name)
        for shape in design.rects.values():
            xy = np.sort(np.asarray(shape.xy), axis=0)
            extension = np.array([[-shape.hextension, -shape.vextension], [shape.hextension, shape.vextension]])
            (x0, y0), (x1, y1) = (xy + extension).astype(int).tolist()
            cell.shapes(self.layer(*shape.layer)).insert(db.Box(x0, y0, x1, y1))
        for instance in design.instances.values():
            master = self.master(instance)
            x, y = (int(v) for v in instance.xy)
            trans = db.Trans(TRANSFORMS[instance.transform], x, y)
            shape = getattr(instance, "shape", None)
            if shape is not None and tuple(shape) != (1, 1):
                columns, rows = (int(v) for v in shape)
                pitch_x, pitch_y = (int(v) for v in instance.pitch)
                array = db.CellInstArray(master.cell_index(), trans, db.Vector(pitch_x, 0), db.Vector(0, pitch_y),
                                         columns, rows)
            else:
                array = db.CellInstArray(master.cell_index(), trans)
            cell.insert(array)
        for item in design.pins.values():
            (x0, y0), (x1, y1) = np.sort(np.asarray(item.xy), axis=0).astype(int).tolist()
            cell.shapes(self.layer(item.layer[0], "pin")).insert(db.Box(x0, y0, x1, y1))
        for item in design.texts.values():
            x, y = (int(v) for v in np.asarray(item.xy)[0])
            cell.shapes(self.layer(*item.layer)).insert(db.Text(item.text, db.Trans(x, y)))
        self.cells[design.name] = cell
        return cell

    def write(self, top, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        options.add_cell(self.cells[top].cell_index())
        self.layout.write(str(path), options)
