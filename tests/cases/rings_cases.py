"""Build case: small layouts for the ring check (tests/test_rings.py), drawn with sharebal's own parts.

    python -m sharebal.build tests/cases/rings_cases.py

Each function returns a Block named after its case: pnp_05v5 units
(sharebal.devices.pnp) with or without an outer p-tap loop
(sharebal.primitives.rings.guard_ring, sharebal.devices.taps.tap_ring), or
the BJT array itself (sharebal.primitives.bjt_array). The writers at the end
make inputs the check must refuse: garbled bytes, a truncated GDS, a GDS
with a cell referenced but not defined, two top cells, a text on PNPID.
All sizes are um on the 5 nm grid.
"""

import struct

import klayout.db as db

from sharebal import draw, tech
from sharebal.block import Block
from sharebal.devices import pnp, taps
from sharebal.primitives.bjt_array import RING_GAP, bjt_array
from sharebal.primitives.rings import GUARD_RING_WIDTH, guard_ring

PITCH = pnp.geometry()["cell"].w  # um, units abut at the device cell's edge
LOOP_LAYERS = {"tap": tech.TAP, "psdm": tech.PSDM, "li": tech.LI, "met1": tech.MET1}


def _units(blk, cols, rows, x0_um=0.0):
    """cols x rows pnp_05v5 units abutting from (x0_um, 0); returns their span (Box, um)."""
    unit = pnp.pnp_05v5()
    half = PITCH / 2
    for c in range(cols):
        for r in range(rows):
            blk.place(unit, round(x0_um + half + c * PITCH, 6), round(half + r * PITCH, 6))
    return draw.Box(x0_um, 0.0, round(x0_um + cols * PITCH, 6), round(rows * PITCH, 6))


def _vss_on_first_unit(blk):
    """A met1 VSS port in the top cell over the first unit's collector ring met1 (port C)."""
    _, c_box = pnp.pnp_05v5().ports["C"]
    blk.add_port("VSS", tech.MET1, c_box.moved(PITCH / 2, PITCH / 2))


def device_rings_only():
    """2 x 2 pnp units with their own collector rings, a VSS label on one of them, no outer loop."""
    blk = Block("device_rings_only")
    _units(blk, 2, 2)
    _vss_on_first_unit(blk)
    return blk


def ring_gap(gap_um, layers=("tap", "psdm", "li", "met1"), name="ring_gap"):
    """2 x 2 units in a guard ring on VSS with a slot gap_um high cut across its left strip in `layers`.

    The slot lies 0.1 um above the bottom strip, where the left strip has no
    cuts (taps.CORNER_GAP). gap_um 0 draws the ring closed.
    """
    blk = Block(name)
    inner = _units(blk, 2, 2).grow(RING_GAP)
    outer = guard_ring(blk, inner, GUARD_RING_WIDTH, port="VSS")
    if gap_um > 0:
        margin = 2 * tech.IMPLANT_ENC_TAP  # um, past the PSDM on both sides of the strip
        y0 = round(inner.y1 + 0.1, 6)
        slot = db.Region(draw.Box(round(outer.x1 - margin, 6), y0, round(inner.x1 + margin, 6),
                                  round(y0 + gap_um, 6)).dbox())
        for key in layers:
            index = draw.layer(blk.layout, LOOP_LAYERS[key])
            kept = db.Region(blk.cell.shapes(index)) - slot
            blk.cell.shapes(index).clear()
            blk.cell.shapes(index).insert(kept)
    return blk


def ring_on_other_net(net="SUB"):
    """2 x 2 units in a guard ring whose met1 is labelled `net`; VSS labels the units' collector met1."""
    blk = Block("ring_on_other_net")
    inner = _units(blk, 2, 2).grow(RING_GAP)
    guard_ring(blk, inner, GUARD_RING_WIDTH, port=net)
    _vss_on_first_unit(blk)
    return blk


def ring_unlabelled():
    """2 x 2 units in a closed p-tap loop (taps.tap_ring) whose met1 carries no label; VSS on the units."""
    blk = Block("ring_unlabelled")
    inner = _units(blk, 2, 2).grow(RING_GAP)
    taps.tap_ring(blk.cell, inner, GUARD_RING_WIDTH, "p", top=tech.MET1)
    _vss_on_first_unit(blk)
    return blk


def ring_uncontacted():
    """2 x 2 units in a loop of TAP, PSDM, LI and MET1 with no licon or mcon; VSS on the loop's met1."""
    blk = Block("ring_uncontacted")
    inner = _units(blk, 2, 2).grow(RING_GAP)
    outer = inner.grow(GUARD_RING_WIDTH)
    ring = db.Region(outer.dbox()) - db.Region(inner.dbox())
    for spec in (tech.TAP, tech.LI, tech.MET1):
        blk.cell.shapes(draw.layer(blk.layout, spec)).insert(ring)
    blk.cell.shapes(draw.layer(blk.layout, tech.PSDM)).insert(ring.sized(round(tech.IMPLANT_ENC_TAP / tech.DBU)))
    top = draw.Box(outer.x1, inner.y2, outer.x2, outer.y2)
    blk.add_port("VSS", tech.MET1, top)
    return blk


def dummy_outside():
    """The BJT array (its ring holds 16 units) and one more pnp beside it, outside its ring.

    The extra unit is drawn as the array's dummies are: one met1 over its E,
    B and C, joined to the ring's right strip (VSS). The top cell carries a
    VSS port on the ring's top strip.
    """
    blk = Block("dummy_outside")
    arr = bjt_array()
    blk.place(arr, 0.0, 0.0)
    ring = arr.ports["VSS"][1]
    x0 = round(ring.x2 + 2 * RING_GAP, 6)
    _units(blk, 1, 1, x0_um=x0)
    draw.rect(blk.cell, tech.MET1, draw.Box(round(ring.x2 - GUARD_RING_WIDTH / 2, 6), 0.0,
                                            round(x0 + PITCH, 6), PITCH))
    blk.add_port("VSS", tech.MET1, ring)
    return blk


def split_loops():
    """Two pnp units side by side, each in its own guard ring on VSS: no one loop holds both."""
    blk = Block("split_loops")
    step = round(PITCH + 2 * (RING_GAP + GUARD_RING_WIDTH) + 1.0, 6)
    for i in range(2):
        inner = _units(blk, 1, 1, x0_um=round(i * step, 6)).grow(RING_GAP)
        guard_ring(blk, inner, GUARD_RING_WIDTH, port="VSS")
    return blk


def ring_at_marker(past_um=0.0):
    """One pnp in a guard ring on VSS whose hole is its PNPID box, its left edge moved in by past_um."""
    blk = Block("ring_at_marker")
    _units(blk, 1, 1, x0_um=-PITCH / 2)
    marker = pnp.geometry()["nwell"].moved(0.0, PITCH / 2)  # the PNPID box is the n-well's
    hole = draw.Box(round(marker.x1 + past_um, 6), marker.y1, marker.x2, marker.y2)
    guard_ring(blk, hole, GUARD_RING_WIDTH, port="VSS")
    return blk


def no_pnp():
    """A guard ring on VSS with nothing inside: no PNPID marker at all."""
    blk = Block("no_pnp")
    guard_ring(blk, draw.Box(0.0, 0.0, 10.0, 10.0), GUARD_RING_WIDTH, port="VSS")
    return blk


def blocks():
    return [device_rings_only(), ring_gap(tech.GRID), ring_on_other_net(), ring_unlabelled(),
            ring_uncontacted(), dummy_outside(), split_loops(), ring_at_marker(), no_pnp()]


# ---- inputs the check must refuse ---------------------------------------------------------

def write_garbled(path):
    """Bytes that are no layout format at all."""
    path.write_bytes(b"this is not a GDS stream\n" * 40)
    return path


def write_truncated(src, path):
    """The first half of the GDS at src."""
    data = src.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def _records(data):
    """The GDS records of data: list of bytes, each with its 4-byte header."""
    out, i = [], 0
    while i + 4 <= len(data):
        (n,) = struct.unpack(">H", data[i:i + 2])
        if n < 4:
            break
        out.append(data[i:i + n])
        i += n
    return out


def write_without_cell(src, path, cell_name):
    """The GDS at src with the structure cell_name left out (its references stay)."""
    kept, struct_recs = [], None
    for rec in _records(src.read_bytes()):
        kind = rec[2]
        if kind == 0x05:  # BGNSTR
            struct_recs = [rec]
            continue
        if struct_recs is None:
            kept.append(rec)
            continue
        struct_recs.append(rec)
        if kind == 0x07:  # ENDSTR
            name = next(r for r in struct_recs if r[2] == 0x06)[4:].rstrip(b"\0").decode()  # STRNAME
            if name != cell_name:
                kept += struct_recs
            struct_recs = None
    path.write_bytes(b"".join(kept))
    return path


def write_two_tops(path):
    """Two unrelated top cells, each a pnp in its own guard ring."""
    blk = ring_at_marker(0.0)
    other = blk.layout.create_cell("second_top")
    other.copy_tree(blk.cell)
    return blk.write_gds(path)


def write_text_on_marker(path):
    """The closed-ring case of ring_at_marker with a text on the PNPID layer of its top cell."""
    blk = ring_at_marker(0.0)
    blk.cell.shapes(draw.layer(blk.layout, tech.PNP_ID)).insert(db.Text("Q1", db.Trans(0, 0)))
    return blk.write_gds(path)
