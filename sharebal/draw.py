"""Drawing helpers on klayout.db, used by every device and primitive.

Provides: `Box` (a rectangle in um), `rect` (one shape on a layer), `cut_array`
(contacts and vias sized by rule inside a landing box), `contacts` (licon +
li on a diffusion, tap or poly box), `stack` (mcon and via cuts with their
metal landings from li up to met2), `via12`, `via23` and `via34` (the cuts
between two metals with both landings), `pin` (metal, pin shape and label).
All coordinates are um on the 5 nm grid; off-grid input is refused.
"""

from dataclasses import dataclass

import klayout.db as db

from . import tech


@dataclass(frozen=True)
class Box:
    """An axis-parallel rectangle in um (x1 < x2, y1 < y2)."""
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if not (self.x2 > self.x1 and self.y2 > self.y1):
            raise ValueError(f"empty box {self}")

    @property
    def w(self):
        return round(self.x2 - self.x1, 6)

    @property
    def h(self):
        return round(self.y2 - self.y1, 6)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(round(self.x1 - dx, 6), round(self.y1 - dy, 6), round(self.x2 + dx, 6), round(self.y2 + dy, 6))

    def moved(self, dx, dy):
        return Box(round(self.x1 + dx, 6), round(self.y1 + dy, 6), round(self.x2 + dx, 6), round(self.y2 + dy, 6))

    def dbox(self):
        return db.Box(tech.dbu(self.x1), tech.dbu(self.y1), tech.dbu(self.x2), tech.dbu(self.y2))

    def transformed(self, trans):
        """This box under a klayout.db.Trans (integer dbu, as Block.place returns it), as a Box in um."""
        b = trans * self.dbox()
        return Box(round(b.left * tech.DBU, 6), round(b.bottom * tech.DBU, 6),
                   round(b.right * tech.DBU, 6), round(b.top * tech.DBU, 6))


def layer(layout, spec):
    """Layer index of a (layer, datatype) pair in layout."""
    return layout.layer(*spec)


def rect(cell, spec, box):
    """Draw box (Box, um) on layer spec; returns the Box."""
    cell.shapes(layer(cell.layout(), spec)).insert(box.dbox())
    return box


def _fit(length, size, space, enclosure):
    """Cuts of `size` at `space` that fit in `length` with `enclosure` each end (integer dbu arithmetic)."""
    room = round((length - 2 * enclosure) / tech.DBU)
    size_i, pitch_i = round(size / tech.DBU), round((size + space) / tech.DBU)
    if room < size_i:
        return 0
    return (room - size_i) // pitch_i + 1


def cut_positions(box, size, space, enc_x, enc_y):
    """Lower-left corners of a centred array of square cuts inside box.

    enc_x, enc_y: the least distance from a cut to box's left/right and
    bottom/top edges. Raises ValueError when not one cut fits.
    """
    nx = _fit(box.w, size, space, enc_x)
    ny = _fit(box.h, size, space, enc_y)
    if nx < 1 or ny < 1:
        raise ValueError(f"no {size} um cut fits in {box.w} x {box.h} um with enclosure {enc_x}, {enc_y}")
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = tech.snap(box.cx - span_x / 2)
    y0 = tech.snap(box.cy - span_y / 2)
    return [(round(x0 + i * (size + space), 6), round(y0 + j * (size + space), 6))
            for i in range(nx) for j in range(ny)]


def cut_array(cell, spec, box, size, space, enc_x, enc_y):
    """Draw the cuts of cut_positions on layer spec; returns their Boxes."""
    cuts = [Box(x, y, round(x + size, 6), round(y + size, 6))
            for x, y in cut_positions(box, size, space, enc_x, enc_y)]
    for c in cuts:
        rect(cell, spec, c)
    return cuts


def contacts(cell, box, kind):
    """licon cuts and an li landing on a diffusion, tap or poly box.

    kind: "diff" (licon.5a all round, licon.5c at the ends), "tap" (licon.7
    in one direction) or "poly" (licon.8 / licon.8a). The li covers the cuts
    with li.5's 0.08 um on two opposite sides and is at least li.1 wide.
    Returns (cuts, li box).
    """
    if kind == "diff":
        enc_x, enc_y = tech.DIFF_ENC_LICON, tech.DIFF_ENC_LICON_END
    elif kind == "tap":
        enc_x, enc_y = tech.DIFF_ENC_LICON, tech.TAP_ENC_LICON
    elif kind == "poly":
        enc_x, enc_y = tech.POLY_ENC_LICON, tech.POLY_ENC_LICON_END
    else:
        raise ValueError(f"kind must be diff, tap or poly, not {kind!r}")
    if box.w < box.h:  # put the larger end enclosure along the long side
        cuts = cut_array(cell, tech.LICON, box, tech.LICON_SIZE, tech.LICON_SPACE, enc_x, enc_y)
    else:
        cuts = cut_array(cell, tech.LICON, box, tech.LICON_SIZE, tech.LICON_SPACE, enc_y, enc_x)
    hull = Box(min(c.x1 for c in cuts), min(c.y1 for c in cuts), max(c.x2 for c in cuts), max(c.y2 for c in cuts))
    if box.w < box.h:
        li = hull.grow(0.0, tech.LI_ENC_LICON_END)
    else:
        li = hull.grow(tech.LI_ENC_LICON_END, 0.0)
    rect(cell, tech.LI, li)
    return cuts, li


def stack(cell, box, top=tech.MET1):
    """mcon (and via) cuts with landings from li up to `top` (MET1 or MET2) in box.

    The li and each metal are drawn over the whole box; the cuts are sized by
    ct.1/ct.2 and via.1a/via.2 with the metal enclosures m1.4/m1.5 and
    via.4a/via.5a/m2.4/m2.5. Returns the cut boxes per cut layer.
    """
    if top not in (tech.MET1, tech.MET2):
        raise ValueError("stack goes to MET1 or MET2")
    rect(cell, tech.LI, box)
    rect(cell, tech.MET1, box)
    out = {}
    mc = tech.CUTS["mcon"]
    if box.w < box.h:
        ex, ey = mc["enc_above"][0], mc["enc_above"][1]
    else:
        ex, ey = mc["enc_above"][1], mc["enc_above"][0]
    out["mcon"] = cut_array(cell, tech.MCON, box, mc["size"], mc["space"], ex, ey)
    if top == tech.MET2:
        v = tech.CUTS["via"]
        e_all = max(v["enc_below"][0], v["enc_above"][0])
        e_end = max(v["enc_below"][1], v["enc_above"][1])
        ex, ey = (e_all, e_end) if box.w < box.h else (e_end, e_all)
        out["via"] = cut_array(cell, tech.VIA, box, v["size"], v["space"], ex, ey)
        rect(cell, tech.MET2, box)
    return out


def pin(cell, spec, box, name):
    """A port: the metal, its pin shape and a label at the box's centre."""
    if spec not in tech.PIN:
        raise ValueError(f"no pin purpose for layer {spec}")
    rect(cell, spec, box)
    rect(cell, tech.PIN[spec], box)
    ly = cell.layout()
    text = db.Text(name, db.Trans(db.Point(tech.dbu(tech.snap(box.cx)), tech.dbu(tech.snap(box.cy)))))
    cell.shapes(layer(ly, tech.LABEL[spec])).insert(text)
    return box


def wire(cell, spec, points, width_um):
    """An orthogonal wire of width_um on layer spec through points [(x, y), ...] (um).

    Each segment is a rectangle that reaches half a width past its ends, so
    corners close. Refuses a diagonal segment. Returns the Boxes.
    """
    half = round(width_um / 2, 6)
    if not tech.on_grid(half):
        raise ValueError(f"width_um {width_um}: half of it is off the grid")
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"diagonal wire segment ({x1}, {y1}) -> ({x2}, {y2})")
        boxes.append(rect(cell, spec, Box(round(min(x1, x2) - half, 6), round(min(y1, y2) - half, 6),
                                          round(max(x1, x2) + half, 6), round(max(y1, y2) + half, 6))))
    return boxes


def _via(cell, box, key):
    """Cuts of tech.CUTS[key] inside box (um), with the metals below and above over the box."""
    v = tech.CUTS[key]
    e_all = max(v["enc_below"][0], v["enc_above"][0])
    e_end = max(v["enc_below"][1], v["enc_above"][1])
    ex, ey = (e_all, e_end) if box.w < box.h else (e_end, e_all)
    rect(cell, v["below"], box)
    rect(cell, v["above"], box)
    return cut_array(cell, v["cut"], box, v["size"], v["space"], ex, ey)


def via12(cell, box):
    """via cuts between met1 and met2 inside box (um), with both metals over the box.

    Enclosures via.4a/via.5a (met1) and m2.4/m2.5 (met2). Returns the cuts.
    """
    return _via(cell, box, "via")


def via23(cell, box):
    """via2 cuts between met2 and met3 inside box (um), with both metals over the box.

    Enclosures via2.4/via2.4a (met2) and via2.5 (met3). A box near a MiM
    capacitor keeps capm.8 (cuts) and capm.11 (met3) itself. Returns the cuts.
    """
    return _via(cell, box, "via2")


def via34(cell, box):
    """via3 cuts between met3 and met4 inside box (um), with both metals over the box.

    Enclosures via3.4/via3.5 (met3) and m4.3 (met4). A box near a MiM
    capacitor keeps capm.5 (cuts) and capm.11 (met3) itself. Returns the cuts.
    """
    return _via(cell, box, "via3")
