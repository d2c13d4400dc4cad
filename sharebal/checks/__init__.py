"""Own layout checks that read a written GDS (architecture, section 8): rings (design review R-6).

Provides `CheckError` (a check that cannot run: it fails with its own
message, never passes) and the reading helpers the checks share:
`read_top(path)` (the layout of a GDS file and its one top cell), `region`
(one layer, flat in the top cell's coordinates, optionally leaving out some
cells and everything below them) and `um` (a dbu box as text in um).
"""

from pathlib import Path

import klayout.db as db


class CheckError(RuntimeError):
    """The check could not judge its input (missing, unreadable or incomplete GDS)."""


def read_top(path):
    """(layout, top cell) of the GDS file at path.

    Refuses, with CheckError: a missing file, a file klayout cannot read as a
    layout, a layout with no cell or with more than one top cell, and a cell
    that is referenced but not defined in the file (a ghost cell, whose shapes
    the check would not see).
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"cannot read {path} as GDS: {err}") from None
    tops = list(ly.top_cells())
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}); the check needs exactly one")
    ghosts = sorted(c.name for c in ly.each_cell() if c.is_ghost_cell())
    if ghosts:
        raise CheckError(f"{path} references cells it does not define: {', '.join(ghosts)}")
    return ly, tops[0]


def region(layout, top, spec, skip_cells=()):
    """Region (dbu, top cell's coordinates) of layer spec (layer, datatype) in top and below.

    skip_cells: cell indexes left out together with every cell below them.
    A layer missing from the layout gives an empty Region.
    """
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    it = top.begin_shapes_rec(index)
    if skip_cells:
        it.unselect_cells(list(skip_cells))
    return db.Region(it)


def um(box, dbu_um):
    """A klayout.db.Box in dbu as text '(x1, y1)-(x2, y2) um'; dbu_um: um per database unit."""
    return (f"({box.left * dbu_um:.3f}, {box.bottom * dbu_um:.3f})-"
            f"({box.right * dbu_um:.3f}, {box.top * dbu_um:.3f}) um")
