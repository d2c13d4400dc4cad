"""Substrate and well taps: a p-tap (p+ tap in the p substrate) and an n-tap (n+ tap in an n-well).

Provides `ptap(cell, box)` and `ntap(cell, box)`: one tap rectangle with its
implant, licon array and li over the whole box, and optionally mcon and met1
(or up to met2) through draw.stack; and `tap_ring(cell, inner_box, width_um,
kind)`: one closed loop of four such strips around inner_box. A tap draws no
well: the n-well around an n-tap (difftap.10, NWELL_ENC_NTAP) is the caller's.
All sizes are um on the 5 nm grid.
"""

from .. import draw, tech
from ..draw import Box

# Cut arrays of two strips that meet at a ring's corner keep this far apart
# (um): at least licon.2 and ct.2 beyond the enclosures each array keeps.
CORNER_GAP = 0.2


def _tap(cell, box, implant, top=None, cut_box=None):
    """Tap on box with `implant` around it; licon (and mcon/via) cuts inside cut_box.

    box: the tap (Box, um), at least licon.1 plus twice licon.5a wide and with
    room for licon.7's 0.12 um along it. cut_box (default box) limits the cuts,
    so that strips meeting at a corner keep their cuts apart. top: None (li
    only), tech.MET1 or tech.MET2. Returns the tap box.
    """
    if min(box.w, box.h) < tech.LICON_SIZE + 2 * tech.DIFF_ENC_LICON - 1e-9:
        raise ValueError(f"box: a tap {box.w} x {box.h} um is too narrow for a licon "
                         f"(needs {tech.LICON_SIZE + 2 * tech.DIFF_ENC_LICON:.2f} um, licon.1 + licon.5a)")
    cut_box = cut_box or box
    draw.rect(cell, tech.TAP, box)
    draw.rect(cell, implant, box.grow(tech.IMPLANT_ENC_TAP))  # nsd.5b / psd.5b
    draw.contacts(cell, cut_box, "tap")  # licon, licon.7 along the strip
    draw.rect(cell, tech.LI, box)  # li over the whole tap (li.1, li.5 across)
    if top is not None:
        draw.rect(cell, tech.MET1, box)
        draw.stack(cell, cut_box, top=top)
        if top == tech.MET2:
            draw.rect(cell, tech.MET2, box)
    return box


def ptap(cell, box, top=None):
    """p+ tap (TAP + PSDM) on box (Box, um) with licon and li; mcon and met1 (or met2) when top is given."""
    return _tap(cell, box, tech.PSDM, top)


def ntap(cell, box, top=None):
    """n+ tap (TAP + NSDM) on box (Box, um) with licon and li; mcon and met1 (or met2) when top is given.

    Draws no n-well: the caller's well must enclose the tap by difftap.10 (0.18 um).
    """
    return _tap(cell, box, tech.NSDM, top)


def tap_ring(cell, inner_box, width_um, kind, top=tech.MET1):
    """One closed tap loop around inner_box (Box, um): four strips width_um wide.

    kind: "p" (p-tap, PSDM) or "n" (n-tap, NSDM). The loop's hole is inner_box;
    its outer edge is inner_box grown by width_um. The bottom and top strips
    run the full width; the side strips fill between them, their cuts kept
    CORNER_GAP um off the corner squares. Returns the four strips (bottom,
    top, left, right) as Boxes.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"kind must be 'p' or 'n', not {kind!r}")
    if not tech.on_grid(width_um):
        raise ValueError(f"width_um {width_um} is off the {tech.GRID} um grid")
    implant = tech.PSDM if kind == "p" else tech.NSDM
    o = inner_box.grow(width_um)
    i = inner_box
    bottom = Box(o.x1, o.y1, o.x2, i.y1)
    top_strip = Box(o.x1, i.y2, o.x2, o.y2)
    left = Box(o.x1, i.y1, i.x1, i.y2)
    right = Box(i.x2, i.y1, o.x2, i.y2)
    for strip in (bottom, top_strip):
        _tap(cell, strip, implant, top)
    for strip in (left, right):
        cuts = Box(strip.x1, round(strip.y1 + CORNER_GAP, 6), strip.x2, round(strip.y2 - CORNER_GAP, 6))
        _tap(cell, strip, implant, top, cut_box=cuts)
    return bottom, top_strip, left, right
