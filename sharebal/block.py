"""The Block: a drawn cell with its ports, schematic and unit groups.

A Block holds `cell` (a klayout.db.Cell in its own Layout), `ports` (name ->
(layer, Box) on a metal, labelled in the cell), `groups` (name -> list of unit
centres in um, for the centroid rule and check), the schematic text from its
template (`spice()`), and writes GDS and SPICE. `place` puts a child Block
into this one as an instance; the child's schematic is listed with ours.
"""

from pathlib import Path

import klayout.db as db

from . import draw, tech


class Block:
    """A cell with ports, groups and a schematic subcircuit."""

    def __init__(self, name, spice_text="", subckts=()):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.ports = {}
        self.groups = {}
        self._spice = spice_text
        self.children = []  # Blocks whose subcircuits this one instantiates
        self._subckts = list(subckts)

    # -- drawing ---------------------------------------------------------
    def rect(self, spec, box):
        return draw.rect(self.cell, spec, box)

    def add_port(self, name, spec, box):
        """A port: metal, pin shape and label in this cell."""
        draw.pin(self.cell, spec, box, name)
        self.ports[name] = (spec, box)
        return box

    def place(self, child, x_um, y_um, rot=0, mirror=False):
        """Instance of child's cell at (x_um, y_um) with rotation rot (degrees)."""
        target = self.layout.cell(child.cell.name)
        if target is None:
            target = self.layout.create_cell(child.cell.name)
            target.copy_tree(child.cell)
            self.children.append(child)
        trans = db.Trans(rot // 90, mirror, tech.dbu(x_um), tech.dbu(y_um))
        self.cell.insert(db.CellInstArray(target.cell_index(), trans))
        return trans

    def bbox(self):
        """Bounding box in um (as a Box)."""
        b = self.cell.bbox()
        return draw.Box(b.left * tech.DBU, b.bottom * tech.DBU, b.right * tech.DBU, b.top * tech.DBU)

    # -- views -------------------------------------------------------------
    def spice(self):
        """This block's subcircuit text, from its template."""
        return self._spice

    def spice_deck(self):
        """Our subcircuit and those of every child below, each once, children first."""
        seen, parts = set(), []

        def walk(block):
            for c in block.children:
                walk(c)
            if block.name not in seen and block.spice():
                seen.add(block.name)
                parts.append(block.spice())

        walk(self)
        return "\n".join(parts)

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        self.layout.write(str(path), opts)
        return path

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {self.name}: schematic written by sharebal from its templates\n" + self.spice_deck())
        return path
