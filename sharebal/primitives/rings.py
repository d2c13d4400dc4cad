"""Guard rings drawn around the device cells of a primitive.

Provides `guard_ring(block_or_cell, inner_box, width_um)`: one closed p-tap
loop (tap, PSDM, licon, li, mcon, met1) whose hole is inner_box, drawn in
the given cell itself (never in a device cell), with a VSS port on the top
strip's met1. A pnp's own collector ring is part of its device cell and is
no guard ring (architecture, ring check).
"""

from .. import draw, tech
from ..block import Block
from ..devices import taps

GUARD_RING_WIDTH = 0.50  # um, p-tap loop: above licon.1 + 2 x licon.5a (0.25) and m1.1


def guard_ring(block_or_cell, inner_box, width_um=GUARD_RING_WIDTH, port="VSS"):
    """One closed p-tap loop around inner_box (Box, um), width_um wide, tied to `port` on met1.

    block_or_cell: a Block (the port is added to it) or a klayout.db.Cell (the
    pin and label are drawn in it). Returns the ring's outer Box (um).
    """
    if width_um < 2 * tech.DIFF_ENC_LICON + tech.LICON_SIZE - 1e-9:
        raise ValueError(f"width_um {width_um} is too narrow for a contacted p-tap (licon.1 + 2 x licon.5a)")
    cell = block_or_cell.cell if isinstance(block_or_cell, Block) else block_or_cell
    bottom, top, left, right = taps.tap_ring(cell, inner_box, width_um, "p", top=tech.MET1)
    if isinstance(block_or_cell, Block):
        block_or_cell.add_port(port, tech.MET1, top)
    else:
        draw.pin(cell, tech.MET1, top, port)
    return inner_box.grow(width_um)
