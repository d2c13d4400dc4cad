"""MOSFETs"""

from .. import draw, netlist, tech
from ..block import Block
from ..draw import Box
from . import taps

MODEL = {"pfet": "sky130_fd_pr__pfet_01v8", "nfet": "sky130_fd_pr__nfet_01v8",
         "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
         "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5", "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}
PMOS = ("pfet", "pfet_lvt", "pfet_g5v0d10v5")  # kinds drawn in their own n-well with an n-tap body
THICK = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")  # kinds drawn under HVI (thick gate oxide)
L_MIN_UM = {"pfet_lvt": tech.LVT_PFET_L_MIN, "nfet_g5v0d10v5": tech.HV_GATE_L_MIN,
            "pfet_g5v0d10v5": tech.HV_GATE_L_MIN}  # um, least gate length where it is above poly.1a
L_MIN_RULE = {"pfet_lvt": "poly.1b", "nfet_g5v0d10v5": "hvpoly.13", "pfet_g5v0d10v5": "hvpoly.13"}
L_MAX_UM = 40.0  # um, the longest gate drawn (long triode devices); models stop at 20.2 um
MODEL_L_MAX_UM = 20.2  # um, largest lmax of the kit's pshort/nshort and nhv/phv bins, exclusive (models_fet.spice)

SD_WIDTH = 0.29  # um, contacted source/drain region: licon.1 0.17 + 2 x 0.06 (licon.11 0.055 to
# each gate; licon.5c 0.06 at the diffusion's ends; poly.7 0.25 at the ends)
STRIP_WIDTH = round(tech.MCON_SIZE + 2 * tech.MET1_ENC_MCON, 6)  # um, met1 over an S/D column: ct.1 + 2 x m1.4
LI_PAST_DIFF = round(tech.LI_ENC_LICON_END - tech.DIFF_ENC_LICON_END, 6)  # um, S/D li past the diff: li.5 - licon.5c
BAND_ABOVE_DIFF = round(LI_PAST_DIFF + tech.LI_SPACE, 6)  # um, gate/drain band (li and met1) above the diff: li.3
BAND_HEIGHT = round(tech.MCON_SIZE + 2 * tech.MET1_ENC_MCON_END, 6)  # um, ct.1 + 2 x m1.5 (a via fits too)
POLY_LICON_ABOVE_DIFF = round(tech.POLY_LICON_PSDM_SPACE + tech.IMPLANT_ENC_DIFF, 6)  # um, licon.9 + psd.5a
STRAP_HEIGHT = BAND_HEIGHT  # um, the source strap below the diffusion
TAP_WIDTH = 0.33  # um, body tap strip: licon.1 + 2 x licon.5a = 0.25, li.1, m1.4 across


def um_text(x_um, point="."):
    """A length in um as short text: 0.42 -> '0.42', 8.0 -> '8'; point="p" gives '0p42' (cell names)."""
    return f"{x_um:.3f}".rstrip("0").rstrip(".").replace(".", point)


def check(kind, w_um, l_um, nf):
    """Refuse bad parameters with a ValueError naming the parameter; returns nothing."""
    if kind not in MODEL:
        raise ValueError(f"kind must be one of {sorted(MODEL)}, not {kind!r}")
    l_rule = f"{L_MIN_RULE[kind]}, the least l of {MODEL[kind]}" if kind in L_MIN_UM else "poly.1a"
    for pname, value, least, most, rule in (("w_um", w_um, tech.MOS_WIDTH_MIN, None, "difftap.2"),
                                             ("l_um", l_um, L_MIN_UM.get(kind, tech.POLY_WIDTH), L_MAX_UM,
                                              l_rule)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{pname} must be a number of um, not {value!r}")
        if not tech.on_grid(value):
            raise ValueError(f"{pname} {value} um is off the {tech.GRID} um grid")
        if value < least - 1e-9:
            raise ValueError(f"{pname} {value} um is below the least {least} um ({rule})")
        if most is not None and value > most + 1e-9:
            raise ValueError(f"{pname} {value} um is above the longest drawn, {most} um")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf must be a whole number of fingers >= 1, not {nf!r}")


def geometry(kind, w_um, l_um, nf=1):
    """The boxes (um, diffusion's lower left at 0, 0) of a device; see check() for the parameters.

    Returns dict: diff, regions (nf + 1 S/D regions, even = source), gates
    (nf poly gates with their end caps), poly_bar, band_y (y1, y2 of the
    gate/drain band), g (the G strap), d (the D strap), s (the S strap),
    columns (x1, x2 of the met1 column on each region), tap (the body strip), well (the
    n-well of every kind in PMOS, else None), implant (diffusion implant), lvtn (the
    LVTN implant, pfet_lvt only, else None), hvi (the thick-oxide marker, kinds in
    THICK only, else None), hvntm (the n tip implant, nfet_g5v0d10v5 only, else
    None), cell (all of it).
    """
    check(kind, w_um, l_um, nf)
    w, l = float(w_um), float(l_um)
    pitch = round(SD_WIDTH + l, 6)
    length = round(nf * l + (nf + 1) * SD_WIDTH, 6)
    diff = Box(0.0, 0.0, length, w)
    regions = [Box(round(i * pitch, 6), 0.0, round(i * pitch + SD_WIDTH, 6), w) for i in range(nf + 1)]
    band = (round(w + BAND_ABOVE_DIFF, 6), round(w + BAND_ABOVE_DIFF + BAND_HEIGHT, 6))
    licon_y1 = round(w + POLY_LICON_ABOVE_DIFF, 6)
    poly_bar = Box(0.0, round(licon_y1 - tech.POLY_ENC_LICON, 6),
                   round(length - SD_WIDTH, 6), round(licon_y1 + tech.LICON_SIZE + tech.POLY_ENC_LICON, 6))
    gates = [Box(round(SD_WIDTH + i * pitch, 6), -tech.POLY_ENDCAP, round(SD_WIDTH + i * pitch + l, 6), poly_bar.y2)
             for i in range(nf)]
    half = STRIP_WIDTH / 2
    columns = [(round(r.cx - half, 6), round(r.cx + half, 6)) for r in regions]
    s_strap_y2 = round(-LI_PAST_DIFF - tech.MET1_SPACE, 6)
    s = Box(columns[0][0], round(s_strap_y2 - STRAP_HEIGHT, 6), columns[-1 - (nf % 2)][1], s_strap_y2)
    d_cols = columns[1::2]
    d = Box(d_cols[0][0], band[0], d_cols[-1][1], band[1])
    g = Box(0.0, band[0], round(d_cols[0][0] - tech.MET1_SPACE, 6), band[1])
    tap_y2 = round(s.y1 - tech.MET1_SPACE, 6)
    tap = Box(0.0, round(tap_y2 - TAP_WIDTH, 6), length, tap_y2)
    implant = diff.grow(tech.IMPLANT_ENC_DIFF)
    well = lvtn = hvi = hvntm = None
    if kind in PMOS:
        pdiff_enc, ntap_enc = ((tech.HV_NWELL_ENC_PDIFF, tech.HV_NWELL_ENC_NTAP) if kind in THICK
                               else (tech.NWELL_ENC_PDIFF, tech.NWELL_ENC_NTAP))
        well = Box(-pdiff_enc, round(tap.y1 - ntap_enc, 6), round(length + pdiff_enc, 6), round(w + pdiff_enc, 6))
    if kind == "pfet_lvt":
        lvtn = diff.grow(tech.LVTN_ENC_GATE)  # lvtn.4b across the channel; more along it
        _check_lvtn(lvtn, well)
    if kind == "pfet_g5v0d10v5":
        hvi = well  # hvnwell.9: HVI covers the whole n-well
    elif kind == "nfet_g5v0d10v5":
        hvntm = diff.grow(tech.HVNTM_ENC_NDIFF)
        hvi = Box(min(hvntm.x1, -tech.HVI_ENC_DIFF), round(tap.y1 - tech.HVI_ENC_DIFF, 6),
                  max(hvntm.x2, round(length + tech.HVI_ENC_DIFF, 6)), max(hvntm.y2, round(w + tech.HVI_ENC_DIFF, 6)))
    outer = hvi or well or Box(implant.x1, round(tap.y1 - tech.IMPLANT_ENC_TAP, 6), implant.x2, implant.y2)
    npc_y2 = round(licon_y1 + tech.LICON_SIZE + tech.NPC_ENC_POLY_LICON, 6)  # licon.15 over the poly contacts
    cell = Box(outer.x1, outer.y1, outer.x2, max(band[1], poly_bar.y2, npc_y2))
    return dict(diff=diff, regions=regions, gates=gates, poly_bar=poly_bar, band_y=band, g=g, d=d, s=s,
                columns=columns, tap=tap, well=well, implant=implant, lvtn=lvtn, hvi=hvi, hvntm=hvntm, cell=cell)


def _check_lvtn(lvtn, well):
    """Refuse an LVTN box that breaks lvtn.1a or lvtn.10 in its n-well (a fault of the drawing, not of a parameter)."""
    if min(lvtn.w, lvtn.h) < tech.LVTN_WIDTH - 1e-9:
        raise AssertionError(f"LVTN {lvtn.w} x {lvtn.h} um is under lvtn.1a's {tech.LVTN_WIDTH} um")
    for margin in (lvtn.x1 - well.x1, well.x2 - lvtn.x2, lvtn.y1 - well.y1, well.y2 - lvtn.y2):
        margin = round(margin, 6)
        if margin != 0 and margin < tech.NWELL_ENC_LVTN - 1e-9:
            raise AssertionError(f"n-well past LVTN by {margin} um: neither coincident nor lvtn.10's "
                                 f"{tech.NWELL_ENC_LVTN} um")


def mos(kind, w_um, l_um, nf=1, name=None):
    """One MOSFET as a Block: kind one of MODEL's keys, nf fingers of w_um x l_um (um).

    w_um: width of one finger (>= 0.42 um, difftap.2); l_um: gate length
    (0.15 um, poly.1a, or for pfet_lvt 0.35 um, poly.1b, or for the
    g5v0d10v5 kinds 0.5 um, hvpoly.13, to L_MAX_UM); both on the 5 nm grid;
    nf >= 1.
    Ports S, D, G, B on met1. Subcircuit NAME D G S B: m = nf devices of w_um.
    name defaults to e.g. pfet_w1_l8_nf1.

    The nf vertical poly gates lie side by side over one diffusion, source and
    drain regions alternating (region 0 is a source). Sources are joined on a
    met1 strap below the diffusion (port S), drains on a met1 strap above it
    (port D); the gates are joined by a poly bar above the diffusion, contacted
    along its length and brought to a met1 strap at the left (port G) beside
    the drain strap. The body is a contacted tap strip below the source strap
    (port B): an n-tap in the device's own n-well for the kinds in PMOS, a
    p-tap for "nfet" and "nfet_g5v0d10v5".

    "pfet_lvt" is "pfet" drawn alike, plus the LVTN implant (125/44) over the
    diffusion: the diffusion grown by lvtn.4b's 0.18 um, so every gate is
    enclosed by 0.18 um across the channel and by 0.47 um along it. That is
    difftap.8's n-well edge on three sides (lvtn.10 exempts coincident edges);
    on the tap's side the n-well lies 0.92 um past it (lvtn.10, 0.38 um).
    Its gates are at least 0.35 um long (poly.1b; the least lmin of the kit's
    plowvt_model bins in models_fet.spice, which end at 20.2 um like pfet's).
    A neighbour keeps lvtn.3a (0.18 um) from its gate and lvtn.3b (0.235 um,
    along S/D) from its pfet to the LVTN edge, which lies at the n-well edge.

    The thick-oxide kinds "nfet_g5v0d10v5" and "pfet_g5v0d10v5" are drawn in
    the same frame with the same ports, under HVI (75/20), with gates of at
    least 0.5 um (hvpoly.13, also the least lmin of the kit's nhv and phv
    model bins, which end at 20.2 um). The nfet's HVI encloses the diffusion
    and the p-tap by hvdifftap.22 (0.18 um) and holds HVNTM (125/20), the
    diffusion grown by hvntm.3's 0.185 um. The pfet's n-well encloses the
    diffusion and the n-tap by 0.33 um (hvdifftap.17 and .19), and its HVI is
    the n-well itself (hvnwell.9). Every licon, poly and implant rule has the
    same value as for the thin kinds. A neighbour keeps hvi.2a (0.7 um) from
    the HVI, or shares it, and hvi.5 (0.7 um) from it to a thin n-well. Its
    diffusion or tap keeps hvdifftap.23 (0.18 um) from the HVI. The pfet's
    n-well keeps hvnwell.8 (2.0 um) from any n-well on another net, and
    hvdifftap.18 and .20 (0.43 um) from an n+ diffusion or p+ tap outside it.

    Frame: the diffusion's lower left corner is (0, 0); x runs along the
    channel length, y along the width. w_um is the width of ONE finger; the
    schematic writes the fingers as m = nf devices of w_um, which is what
    Magic extracts (nf devices of w_um) and what the kit's model bins take:
    written as the total width with nf, ngspice simulates another device
    (tt, a pfet at VSG 1.1 V: 0.567 uA as w=8 nf=8, 0.772 uA as w=1 m=8).
    netgen merges the parallel fingers on both sides (signoff run --only lvs
    on a scratch configuration of 12 devices and mirrors up to 8 fingers).
    The kit's ngspice models have no bin for l at or above 20.2 um, because a
    bin's lmax is exclusive (ngspice 45 on sky130.lib.spice: "could not find a
    valid modelname" at l = 20.2 um, while 20.195 um simulates): a longer
    device is drawn and signed off, but cannot be simulated.
    """
    check(kind, w_um, l_um, nf)
    g = geometry(kind, w_um, l_um, nf)
    name = name or f"{kind}_w{um_text(w_um, 'p')}_l{um_text(l_um, 'p')}_nf{nf}"
    text = netlist.render("mos", name=name, model=MODEL[kind], w_finger=um_text(w_um),
                          w_total=um_text(nf * w_um), l=um_text(l_um), nf=nf)
    blk = Block(name, text)
    c = blk.cell
    # diff and its implant (p+ for the kinds in PMOS, else n+); n-well for those in PMOS
    draw.rect(c, tech.DIFF, g["diff"])
    draw.rect(c, tech.PSDM if kind in PMOS else tech.NSDM, g["implant"])  # psd.5a / nsd.5a
    if g["well"] is not None:
        draw.rect(c, tech.NWELL, g["well"])  # difftap.8 and .10 round diff and tap (hvdifftap.17 and .19)
    if g["lvtn"] is not None:
        draw.rect(c, tech.LVTN, g["lvtn"])  # lvtn.4b round the gates, lvtn.10 in the n-well
    if g["hvi"] is not None:
        draw.rect(c, tech.HVI, g["hvi"])  # hvdifftap.22 round diff and tap; the n-well's own box (hvnwell.9)
    if g["hvntm"] is not None:
        draw.rect(c, tech.HVNTM, g["hvntm"])  # hvntm.3 round the n+ diff
    # poly: gates with their end caps (poly.8) and the bar above that joins them
    for gate in g["gates"]:
        draw.rect(c, tech.POLY, gate)
    draw.rect(c, tech.POLY, g["poly_bar"])
    # licon, li: poly contacts along the bar under NPC (licon.15), li over them
    cuts, _ = draw.contacts(c, g["poly_bar"], "poly")
    hull = Box(min(k.x1 for k in cuts), min(k.y1 for k in cuts), max(k.x2 for k in cuts), max(k.y2 for k in cuts))
    draw.rect(c, tech.NPC, hull.grow(tech.NPC_ENC_POLY_LICON))
    # li, mcon, met1: gate strap at the left of the band (port G)
    draw.stack(c, g["g"], top=tech.MET1)
    # licon, li, mcon, met1: a column on every S/D region; sources down to the S strap, drains up to D
    for i, region in enumerate(g["regions"]):
        _, li = draw.contacts(c, region, "diff")
        x1, x2 = g["columns"][i]
        draw.stack(c, Box(x1, li.y1, x2, li.y2), top=tech.MET1)
        if i % 2 == 0:
            draw.rect(c, tech.MET1, Box(x1, g["s"].y1, x2, li.y2))  # met1, source column to the strap
        else:
            draw.rect(c, tech.MET1, Box(x1, li.y1, x2, g["d"].y2))  # met1, drain column to the strap
    # body: n-tap (in the well) or p-tap strip with met1
    if kind in PMOS:
        taps.ntap(c, g["tap"], top=tech.MET1)
    else:
        taps.ptap(c, g["tap"], top=tech.MET1)
    blk.add_port("S", tech.MET1, g["s"])
    blk.add_port("D", tech.MET1, g["d"])
    blk.add_port("G", tech.MET1, g["g"])
    blk.add_port("B", tech.MET1, g["tap"])
    return blk


if __name__ == "__main__":
    import sys

    usage = "python -m sharebal.devices.mos KIND W_UM L_UM NF OUT.gds OUT.spice"
    if len(sys.argv) != 7:
        sys.exit(usage)
    dev = mos(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), int(sys.argv[4]))
    dev.write_gds(sys.argv[5])
    dev.write_spice(sys.argv[6])
    b = dev.bbox()
    print(f"{dev.name}: {b.w:.3f} x {b.h:.3f} um -> {sys.argv[5]}, {sys.argv[6]}")
