"""MiM capacitor unit, cap_mim_m3_1."""

from .. import draw, netlist, tech
from ..block import Block
from ..draw import Box
from .mos import um_text

MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIZE_MIN_UM = 2.0  # um, least w and l of the kit's device generator (wmin, lmin)
SIZE_MAX_UM = 30.0  # um, largest w and l of the kit's device generator (wmax, lmax)
B_STRIP = 0.50  # um, met3 left of the capm's enclosure that carries B: m3.1 0.3, or a via2
# (0.2 + 2 x m3.4 0.065) whose centre lies 0.29 um from the capm (capm.8, 0.14)
MET4_INSET = round(tech.CAPM_ENC_VIA3 - tech.MET4_ENC_VIA3, 6)  # um, met4 inside the capm: capm.4 - m4.3


def check(w_um, l_um):
    """Refuse bad sizes with a ValueError naming the parameter; returns nothing."""
    for pname, value in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{pname} must be a number of um, not {value!r}")
        if not tech.on_grid(value):
            raise ValueError(f"{pname} {value} um is off the {tech.GRID} um grid")
        if value < SIZE_MIN_UM - 1e-9:
            raise ValueError(f"{pname} {value} um is below the kit's least {SIZE_MIN_UM} um")
        if value > SIZE_MAX_UM + 1e-9:
            raise ValueError(f"{pname} {value} um is above the kit's largest {SIZE_MAX_UM} um")


def geometry(w_um, l_um):
    """The boxes (um, capm's lower left at 0, 0) of a capacitor; see check() for the sizes.

    Returns dict: capm (the top plate), met3 (the bottom plate), b (port B,
    the met3 strip left of the capm), met4 (port A, the top plate's landing),
    via3 (the lower left corners of the cuts), cell (all of it).
    """
    check(w_um, l_um)
    w, l = float(w_um), float(l_um)
    capm = Box(0.0, 0.0, w, l)
    enclosed = capm.grow(tech.MET3_ENC_CAPM)  # capm.3
    met3 = Box(round(enclosed.x1 - B_STRIP, 6), enclosed.y1, enclosed.x2, enclosed.y2)
    b = Box(met3.x1, met3.y1, enclosed.x1, met3.y2)
    via3 = draw.cut_positions(capm, tech.VIA3_SIZE, tech.VIA3_SPACE, tech.CAPM_ENC_VIA3, tech.CAPM_ENC_VIA3)
    met4 = capm.grow(-MET4_INSET)
    return dict(capm=capm, met3=met3, b=b, met4=met4, via3=via3, cell=met3)


def mim(w_um, l_um, name=None):
    """One sky130_fd_pr__cap_mim_m3_1 as a Block: capm w_um x l_um (um, 2 to 30, on the 5 nm grid).

    Ports A (top plate, met4) and B (bottom plate, met3). Subcircuit NAME A B.
    name defaults to e.g. mim_w12_l12.

    The top plate is a capm (89/44) rectangle of w_um x l_um, the kit model's
    w and l. The bottom plate is met3 under it, past it by capm.3 on every
    side and on the left by a further strip that carries port B out of the
    capm. The top plate is contacted all over by a via3 array (capm.4 inside
    the capm, via3.1 and via3.2) under a met4 landing (m4.3 round the cuts)
    that is port A. Ports are labelled in the device cell.

    Frame: the capm's lower left corner is (0, 0); x runs along w_um, y along
    l_um. Sizes: 2 to 30 um each, on the 5 nm grid: the range of the kit's own
    device generator (sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_defaults: wmin,
    lmin 2, wmax, lmax 30), above capm.1's 1 um, and within capm.6's aspect
    ratio of 20. The model (models_capacitors.spice) takes any w and l.
    A neighbour keeps capm.2b's 1.2 um between bottom plates, capm.11's 0.5 um
    from other met3 to the capm and capm.8's 0.14 um from via2 to the capm.
    """
    g = geometry(w_um, l_um)
    name = name or f"mim_w{um_text(w_um, 'p')}_l{um_text(l_um, 'p')}"
    blk = Block(name, netlist.render("mim", name=name, w=um_text(w_um), l=um_text(l_um)))
    c = blk.cell
    draw.rect(c, tech.MET3, g["met3"])  # bottom plate, capm.3 round the capm
    draw.rect(c, tech.CAPM, g["capm"])  # top plate
    for x, y in g["via3"]:  # capm.4 inside the capm, via3.1, via3.2
        draw.rect(c, tech.VIA3, Box(x, y, round(x + tech.VIA3_SIZE, 6), round(y + tech.VIA3_SIZE, 6)))
    blk.add_port("A", tech.MET4, g["met4"])  # m4.3 round the cuts
    blk.add_port("B", tech.MET3, g["b"])
    return blk


if __name__ == "__main__":
    import sys

    usage = "python -m sharebal.devices.mim W_UM L_UM OUT.gds OUT.spice"
    if len(sys.argv) != 5:
        sys.exit(usage)
    dev = mim(float(sys.argv[1]), float(sys.argv[2]))
    dev.write_gds(sys.argv[3])
    dev.write_spice(sys.argv[4])
    b = dev.bbox()
    print(f"{dev.name}: {b.w:.3f} x {b.h:.3f} um -> {sys.argv[3]}, {sys.argv[4]}")
