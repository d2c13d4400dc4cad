"""The vertical pnp of SKY130, sky130_fd_pr__pnp_05v5, drawn by sharebal from the rules.

Provides `pnp_05v5(size)`: a Block of one pnp in the kit's fixed sizes, each
a square p+ emitter in an n-well base that carries the PNPID marker (82/44),
the base's own contacted n-tap ring inside the well, and the device's own
p-tap collector ring (the p substrate) around the well. Magic names the
device by its emitter's area: 11.55 to 11.57 um2 is W3p40L3p40, 0.45 to
0.47 um2 W0p68L0p68. Ports E, B, C on met1, labelled in the device cell;
the cell is centred on the emitter, and its bounding box is the outer
edge of the collector ring's p implant, so that units abut at the cell pitch.
"""

from .. import draw, netlist, tech
from ..block import Block
from ..draw import Box
from . import taps

MODEL = "sky130_fd_pr__pnp_05v5_{size}"

RING_WIDTH = 0.33  # um, tap strips: licon.1 + 2 x licon.5a = 0.25, li.1, m1.4 across the strip
EMITTER_TO_BASE_TAP = 0.50  # um, emitter diffusion to the n-tap ring (above difftap.3, 0.27)
BASE_TAP_NWELL = 0.22  # um, n-well past the n-tap ring (difftap.10, 0.18)
NWELL_TO_COLLECTOR_TAP = 0.20  # um, n-well to the p-tap ring (difftap.11, 0.13)
COLLECTOR_IMPLANT = 0.14  # um, PSDM past the collector ring's outer edge (psd.5b, 0.125);
# two units abutting leave 2 x 0.14 = 0.28 um between their rings (difftap.3, 0.27)


def geometry(size="W3p40L3p40"):
    """The boxes (um, centred on the emitter) of a pnp of `size`: dict of Box.

    emitter, emitter_implant, base_tap_hole (the n-tap ring's hole), nwell,
    collector_hole (the p-tap ring's hole), cell (the outer PSDM edge).
    Refuses any size that is not one of the kit's fixed ones.
    """
    if size not in tech.PNP_EMITTER:
        raise ValueError(f"size must be one of the kit's fixed pnp_05v5 sizes {sorted(tech.PNP_EMITTER)}, not {size!r}")
    half = tech.PNP_EMITTER[size] / 2
    emitter = Box(-half, -half, half, half)
    base_hole = emitter.grow(EMITTER_TO_BASE_TAP)
    # the emitter's PSDM stops half-way to the base ring, short of its NSDM (0.125 um past the ring)
    emitter_implant = emitter.grow(EMITTER_TO_BASE_TAP / 2)
    nwell = base_hole.grow(RING_WIDTH + BASE_TAP_NWELL)
    collector_hole = nwell.grow(NWELL_TO_COLLECTOR_TAP)
    cell = collector_hole.grow(RING_WIDTH + COLLECTOR_IMPLANT)
    return dict(emitter=emitter, emitter_implant=emitter_implant, base_tap_hole=base_hole,
                nwell=nwell, collector_hole=collector_hole, cell=cell)


def emitter_metal(size="W3p40L3p40"):
    """The met1 over the emitter's contacts (Box, um, centred): the E port."""
    g = geometry(size)
    e = g["emitter"]
    # the licon array of draw.contacts on the emitter, licon.5a / licon.5c
    cuts = draw.cut_positions(e, tech.LICON_SIZE, tech.LICON_SPACE, tech.DIFF_ENC_LICON_END, tech.DIFF_ENC_LICON)
    x1 = min(x for x, _ in cuts)
    y1 = min(y for _, y in cuts)
    x2 = max(x for x, _ in cuts) + tech.LICON_SIZE
    y2 = max(y for _, y in cuts) + tech.LICON_SIZE
    return Box(round(x1, 6), round(y1, 6), round(x2, 6), round(y2, 6))


def pnp_05v5(size="W3p40L3p40"):
    """One pnp_05v5 of the kit's fixed `size` ("W3p40L3p40" or "W0p68L0p68") as a Block.

    Emitter: p+ diffusion (DIFF + PSDM) size x size um with licon, li, mcon
    and met1 (port E). Base: the n-well under PNPID with its contacted n-tap
    ring to met1 (port B). Collector: the substrate, through the device's
    own p-tap ring to met1 (port C). Subcircuit pnp_05v5_<size> C B E.
    """
    g = geometry(size)
    name = f"pnp_05v5_{size}"
    blk = Block(name, netlist.render("pnp_05v5", name=name, model=MODEL.format(size=size)))
    c = blk.cell
    # emitter: p+ diffusion, its implant, licon + li, mcon + met1
    draw.rect(c, tech.DIFF, g["emitter"])
    draw.rect(c, tech.PSDM, g["emitter_implant"])  # psd.5a: 0.25 um past the emitter
    draw.contacts(c, g["emitter"], "diff")
    e_m1 = emitter_metal(size)
    draw.stack(c, e_m1, top=tech.MET1)
    # base: n-well with the PNPID marker over it, and its n-tap ring
    draw.rect(c, tech.NWELL, g["nwell"])
    draw.rect(c, tech.PNP_ID, g["nwell"])
    base = taps.tap_ring(c, g["base_tap_hole"], RING_WIDTH, "n", top=tech.MET1)
    # collector: the device's own p-tap ring in the substrate
    coll = taps.tap_ring(c, g["collector_hole"], RING_WIDTH, "p", top=tech.MET1)
    # its PSDM reaches the cell's edge, so that abutting units' implants touch (psd.2)
    o, i = g["cell"], coll[0]
    for side in (draw.Box(o.x1, o.y1, o.x2, i.y2), draw.Box(o.x1, coll[1].y1, o.x2, o.y2),
                 draw.Box(o.x1, o.y1, coll[2].x2, o.y2), draw.Box(coll[3].x1, o.y1, o.x2, o.y2)):
        draw.rect(c, tech.PSDM, side)
    draw.rect(c, tech.BOUNDARY, g["cell"])
    blk.add_port("E", tech.MET1, e_m1)
    blk.add_port("B", tech.MET1, base[1])
    blk.add_port("C", tech.MET1, coll[1])
    return blk


if __name__ == "__main__":
    import sys

    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pnp_05v5_W3p40L3p40.gds"
    size = sys.argv[3] if len(sys.argv) > 3 else "W3p40L3p40"
    blk = pnp_05v5(size)
    blk.write_gds(out)
    if len(sys.argv) > 2:
        blk.write_spice(sys.argv[2])
    print(f"{blk.name}: {blk.bbox().w:.3f} x {blk.bbox().h:.3f} um -> {out}")
