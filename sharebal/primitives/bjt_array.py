"""The matched pnp array of the sensing core: Q1 and Q2 in common centroid, dummies, guard ring.

Provides `bjt_array(pattern, size)`: a Block `bjt_array` of pnp_05v5 units
abutting at the device cell's pitch, one unit per letter of the pattern
(rows[0] at the top; D = dummy with emitter, base and collector on VSS),
every base and collector on VSS, one closed p-tap guard ring around all
units (outside the device cells) with the VSS port on its met1, and each
group's emitters joined on met2 to port E<letter> (default groups 1 and 2:
E1 and E2). The pattern is judged by the common-centroid rule of
sharebal.primitives.pattern at the drawn pitch before anything is drawn.

Wiring: met1 is one VSS plane over the array and the ring, with a hole
around each group unit's emitter met1; over each unit row two met2 tracks
run, the first group's on the upper half of the emitters, the second's on
the lower half, each joined by vias to its own group's emitters only; the
first group's tracks meet on a met2 bar left of the units (port), the
second's on a bar to the right.
"""

import klayout.db as db

from .. import draw, netlist, tech
from ..block import Block
from ..devices import pnp
from .pattern import DUMMY, Pattern, require_centroid
from .rings import GUARD_RING_WIDTH, guard_ring

DEFAULT_ROWS = ("DDDD", "D12D", "D21D", "DDDD")
RING_GAP = 0.52  # um, units' edge (their PSDM) to the guard ring's tap: PSDM 0.395 apart (psd.2, 0.38)
EMITTER_HOLE = 0.30  # um, VSS met1 plane to a group emitter's met1 (m1.2, 0.14)
TRACK_GAP = 0.30  # um, between a row's two met2 tracks (m2.2, 0.14)
VIA_ENC = max(tech.MET1_ENC_VIA_END, tech.MET2_ENC_VIA_END)  # via.5a / m2.5, kept on all sides
BAR_WIDTH = 0.80  # um, met2 bars that join a group's tracks (ports)
BAR_GAP = 0.10  # um, units' edge to a bar


def _check(pattern, size):
    """Validate the parameters; returns the Pattern. Raises ValueError naming the parameter."""
    if pattern is None:
        pattern = Pattern.from_rows(DEFAULT_ROWS)
    elif not isinstance(pattern, Pattern):
        pattern = Pattern.from_rows(pattern)
    groups = pattern.groups()
    if not 1 <= len(groups) <= 2:
        raise ValueError(f"pattern: needs one or two groups besides {DUMMY} (one emitter bar each side), "
                         f"got {groups or 'none'}")
    if size not in tech.PNP_EMITTER:
        raise ValueError(f"size must be one of {sorted(tech.PNP_EMITTER)}, not {size!r}")
    em = pnp.emitter_metal(size)
    if em.h / 2 - TRACK_GAP / 2 < tech.VIA_SIZE + 2 * VIA_ENC - 1e-9:
        raise ValueError(f"size: {size} is not drawn yet in an array: its emitter met1 ({em.h} um) has no room "
                         f"for two via tracks")
    pitch = pnp.geometry(size)["cell"].w
    require_centroid(pattern.units(pitch, pitch), pitch, pitch, what=f"pattern {list(pattern.rows)}")
    return pattern


def bjt_array(pattern=None, size="W3p40L3p40", name="bjt_array"):
    """A common-centroid array of pnp_05v5 `size` units as a Block.

    pattern: a Pattern or a list of rows of group letters (default
    DEFAULT_ROWS: 4 x 4, Q1 and Q2 cross-coupled in the centre 2 x 2, twelve
    dummies round them). Ports: E<g> on met2 for each group g, VSS on met1.
    Subcircuit: name E<g>... VSS; groups: {letter: [unit centres, um]}.
    """
    pattern = _check(pattern, size)
    groups = pattern.groups()
    unit = pnp.pnp_05v5(size)
    g = pnp.geometry(size)
    pitch = g["cell"].w
    half = pitch / 2
    em = pnp.emitter_metal(size)
    model = pnp.MODEL.format(size=size)

    centres = pattern.units(pitch, pitch, half, half)
    units = []
    for letter, r, c in pattern.cells():
        x, y = round(half + c * pitch, 6), round(half + (pattern.nrows - 1 - r) * pitch, 6)
        units.append(dict(name=f"U{r}_{c}", row=r, letter=letter, x=x, y=y,
                          emitter="VSS" if letter == DUMMY else f"E{letter}"))
    text = netlist.render("bjt_array", name=name, ports=[f"E{k}" for k in groups], model=model, units=units)
    blk = Block(name, text)
    c = blk.cell
    for u in units:
        blk.place(unit, u["x"], u["y"])
    blk.groups = centres

    # guard ring: one closed p-tap loop outside the device cells, VSS on its met1
    span = draw.Box(0.0, 0.0, round(pattern.ncols * pitch, 6), round(pattern.nrows * pitch, 6))
    ring_outer = guard_ring(blk, span.grow(RING_GAP), GUARD_RING_WIDTH, port="VSS")

    # met1: one VSS plane over units and ring, holes round the group emitters
    plane = db.Region(ring_outer.dbox())
    for u in units:
        if u["letter"] != DUMMY:
            plane -= db.Region(em.moved(u["x"], u["y"]).grow(EMITTER_HOLE).dbox())
    c.shapes(draw.layer(blk.layout, tech.MET1)).insert(plane)

    # met2: per row, one track per group present, vias on that group's emitters
    top_y = (round(TRACK_GAP / 2, 6), em.y2)
    low_y = (em.y1, round(-TRACK_GAP / 2, 6))
    reach = {k: [] for k in groups}  # (y1, y2) of each track, per group
    for r in range(pattern.nrows):
        row = [u for u in units if u["row"] == r]
        for k, (ty1, ty2) in zip(groups, (top_y, low_y)):
            mine = [u for u in row if u["letter"] == k]
            if not mine:
                continue
            y = mine[0]["y"]
            box_y = (round(y + ty1, 6), round(y + ty2, 6))
            if k == groups[0]:
                x1, x2 = round(-BAR_GAP - BAR_WIDTH, 6), round(max(u["x"] for u in mine) + em.x2, 6)
            else:
                x1, x2 = round(min(u["x"] for u in mine) + em.x1, 6), round(span.x2 + BAR_GAP + BAR_WIDTH, 6)
            draw.rect(c, tech.MET2, draw.Box(x1, box_y[0], x2, box_y[1]))
            reach[k].append(box_y)
            for u in mine:
                vbox = draw.Box(round(u["x"] + em.x1, 6), box_y[0], round(u["x"] + em.x2, 6), box_y[1])
                draw.cut_array(c, tech.VIA, vbox, tech.VIA_SIZE, tech.VIA_SPACE, VIA_ENC, VIA_ENC)
    for k in groups:
        y1, y2 = min(a for a, _ in reach[k]), max(b for _, b in reach[k])
        if k == groups[0]:
            bar = draw.Box(round(-BAR_GAP - BAR_WIDTH, 6), y1, -BAR_GAP, y2)
        else:
            bar = draw.Box(round(span.x2 + BAR_GAP, 6), y1, round(span.x2 + BAR_GAP + BAR_WIDTH, 6), y2)
        blk.add_port(f"E{k}", tech.MET2, bar)
    return blk

