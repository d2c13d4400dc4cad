"""Ring check (architecture 8.2, design review R-6): the pnp array's guard ring, judged on the GDS.

    python -m sharebal.checks.rings build/gds/CELL.gds

The rule, in the top cell of the file:

- A pnp is a shape on the marker layer PNPID (tech.PNP_ID, 82/44). Every
  marker is a pnp, dummies included (a dummy is a pnp with all terminals on
  VSS), so "every pnp" covers the dummies of the array.
- A device cell is a cell that holds a PNPID shape itself. Device cells and
  everything below them are left out of the search for loops, so a pnp's
  own collector ring never counts (R-6).
- A p-tap loop is a piece of TAP, PSDM, LI and MET1 all present at once,
  drawn outside the device cells, with a hole: a closed loop in each of the
  four layers along one path. A gap of one grid step in any one of them
  opens it.
- The loop is on VSS when licon and mcon cuts (outside the device cells) lie
  in it, joining its tap through li to its met1, and that met1, as one
  piece with all met1 of the file (device cells included), carries a text
  "VSS" on the met1 label layer (tech.LABEL[tech.MET1], 68/5) placed in the
  top cell. Only met1 is followed: a tie to VSS made on other layers alone
  is not seen, and the check fails then.
- The guard ring is one loop on VSS whose hole holds every pnp marker whole.

It prints "guard ring: ..." naming the ring and exits 0 when the rule holds;
otherwise it prints one line "no guard ring: CELL: pnp at (x, y) um: why" for
each pnp it fails and exits 1. A file it cannot judge (missing, unreadable,
several top cells, a cell referenced but not defined, no pnp marker, a text
on PNPID) fails with "ring check: cannot run: why" and exit 2; any other
error ends it with Python's traceback and exit 1, never a pass.
"""

import sys
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from . import CheckError, read_top, region, um

NET = "VSS"
SAYS = "no guard ring"
LOOP_LAYERS = (tech.TAP, tech.PSDM, tech.LI, tech.MET1)  # a p+ tap (TAP under PSDM), its li and met1


@dataclass(frozen=True)
class Loop:
    """One closed p-tap loop: body and hole (klayout.db.Polygon, dbu), met1 labels reached, cuts present."""
    body: db.Polygon
    hole: db.Polygon
    nets: frozenset
    contacted: bool

    @property
    def on_vss(self):
        return self.contacted and NET in self.nets


def markers(layout, top):
    """[(cell index, Polygon in the top cell's dbu)] of every PNPID shape; a text there is refused."""
    index = layout.find_layer(*tech.PNP_ID)
    found = []
    if index is None:
        return found
    it = top.begin_shapes_rec(index)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text() or shape.polygon is None:
            raise CheckError(f"a {'text' if shape.is_text() else 'shape'} on PNPID {tech.PNP_ID} in cell "
                             f"{layout.cell(it.cell_index()).name} is no pnp marker (box, polygon or path)")
        found.append((it.cell_index(), shape.polygon.transformed(it.trans())))
        it.next()
    return found


def top_labels(layout, top):
    """{(x, y) dbu point: text} of the met1 labels (68/5) placed in the top cell itself."""
    index = layout.find_layer(*tech.LABEL[tech.MET1])
    if index is None:
        return {}
    return {db.Point(s.text.trans.disp.x, s.text.trans.disp.y): s.text.string
            for s in top.shapes(index).each() if s.is_text()}


def loop_bodies(layout, top, device_cells):
    """Merged Region (dbu) where TAP, PSDM, LI and MET1 all lie, outside the device cells."""
    body = region(layout, top, LOOP_LAYERS[0], device_cells)
    for spec in LOOP_LAYERS[1:]:
        body &= region(layout, top, spec, device_cells)
    return body.merged()


def nets_of(body, met1, labels):
    """Label texts (frozenset) on the met1 pieces of met1 (merged Region, dbu) that overlap body (Polygon)."""
    pieces = list(met1.interacting(db.Region(body)).each())
    return frozenset(text for point, text in labels.items() if any(p.inside(point) for p in pieces))


def loops(layout, top, device_cells):
    """(closed Loops, all loop bodies as Polygons) drawn outside the device cells."""
    bodies = list(loop_bodies(layout, top, device_cells).each())
    licon = region(layout, top, tech.LICON, device_cells)
    mcon = region(layout, top, tech.MCON, device_cells)
    met1 = region(layout, top, tech.MET1).merged()
    labels = top_labels(layout, top)
    found = []
    for body in bodies:
        if body.holes() == 0:
            continue
        here = db.Region(body)
        contacted = not (here & licon).is_empty() and not (here & mcon).is_empty()
        nets = nets_of(body, met1, labels)
        for n in range(body.holes()):
            found.append(Loop(body, db.Polygon(list(body.each_point_hole(n))), nets, contacted))
    return found, bodies


def holds(loop, marker):
    """True when the marker (Polygon, dbu) lies whole in the loop's hole."""
    return (db.Region(marker) - db.Region(loop.hole)).is_empty()


def net_text(loop, dbu_um):
    """Why a closed loop (not on VSS) is no guard ring."""
    where = um(loop.body.bbox(), dbu_um)
    if not loop.contacted:
        return f"the closed p-tap loop at {where} has no licon and mcon joining its tap to its met1"
    if not loop.nets:
        return f"the closed p-tap loop at {where} is on no labelled net, not {NET}"
    return f"the closed p-tap loop at {where} is on net {', '.join(sorted(loop.nets))}, not {NET}"


def why_not(marker, found, guards, bodies, dbu_um):
    """Why the pnp marker (Polygon, dbu) has no guard ring, or None when a loop on VSS holds it.

    found: every closed Loop; guards: the Loops on VSS that hold some pnp;
    bodies: every loop body (Polygon, dbu), closed or open.
    """
    around = [lp for lp in found if holds(lp, marker)]
    if around:
        if any(lp.on_vss for lp in around):
            return None
        return "; ".join(net_text(lp, dbu_um) for lp in around)
    if guards:
        rings = ", ".join(um(lp.body.bbox(), dbu_um) for lp in guards)
        return f"it lies outside the closed p-tap loop on {NET} at {rings} that holds other pnps"
    near = [b for b in bodies if marker.bbox().inside(b.bbox())]
    if near:
        return "; ".join(f"the p-tap loop at {um(b.bbox(), dbu_um)} around it is open" if b.holes() == 0 else
                         f"it crosses the p-tap loop at {um(b.bbox(), dbu_um)} (not inside its hole)" for b in near)
    return "no p-tap loop around it outside the device cells (its own collector ring does not count)"


def split_text(marker, pnps, guards, dbu_um):
    """Why a pnp held by a loop on VSS has no guard ring: no one loop holds every pnp (all Polygons, dbu)."""
    parts = [f"its loop at {um(lp.body.bbox(), dbu_um)} holds only {sum(holds(lp, o) for o in pnps)} "
             f"of the {len(pnps)} pnps" for lp in guards if holds(lp, marker)]
    return f"no one loop holds every pnp: {'; '.join(parts)}"


def judge(path):
    """(passed, lines) of the ring check on the GDS at path; raises CheckError when it cannot judge."""
    ly, top = read_top(path)
    found_markers = markers(ly, top)
    if not found_markers:
        raise CheckError(f"{path}: no pnp in cell {top.name} (no shape on PNPID {tech.PNP_ID}); nothing to judge")
    device_cells = {ci for ci, _ in found_markers}
    found, bodies = loops(ly, top, device_cells)
    pnps = [m for _, m in found_markers]

    def at(m):
        c = m.bbox().center()
        return f"{SAYS}: {top.name}: pnp at ({c.x * ly.dbu:.3f}, {c.y * ly.dbu:.3f}) um"

    guards = [lp for lp in found if lp.on_vss and any(holds(lp, m) for m in pnps)]
    lines = [f"{at(m)}: {why}" for m in pnps if (why := why_not(m, found, guards, bodies, ly.dbu)) is not None]
    if lines:
        return False, lines
    rings = [lp for lp in guards if all(holds(lp, m) for m in pnps)]
    if not rings:
        return False, [f"{at(m)}: {split_text(m, pnps, guards, ly.dbu)}" for m in pnps]
    return True, [f"guard ring: {top.name}: the closed p-tap loop on {NET} at {um(lp.body.bbox(), ly.dbu)} "
                  f"holds all {len(pnps)} pnps (PNPID {tech.PNP_ID[0]}/{tech.PNP_ID[1]}, dummies included)"
                  for lp in rings]


def main(argv=None):
    """Command line: one GDS path; exit 0 pass, 1 no guard ring, 2 cannot run."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m sharebal.checks.rings CELL.gds", file=sys.stderr)
        return 2
    try:
        passed, lines = judge(argv[0])
    except CheckError as err:
        print(f"ring check: cannot run: {err}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
