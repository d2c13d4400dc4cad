"""SKY130 technology data used by sharebal's generators.

Provides the GDS layer/datatype pairs, the design rules the generators use
(micrometres, each named by the rule of the kit's periphery rules, SkyWater
SKY130 PDK documentation, "Periphery Rules"), the 5 nm grid, and where the kit
lies on this machine. Rules are used to size what is drawn; checking is the
kit's DRC decks', run by signoff, never re-implemented here.
"""

import math
import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005  # um, x.1b manufacturing grid
DBU = 0.001  # um per database unit

# ---- layers: (layer, datatype) -------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)  # MiM capacitor top plate (over met3)
LVTN = (125, 44)  # low-VT implant
HVI = (75, 20)  # thick gate oxide
HVNTM = (125, 20)  # n tip implant of thick-oxide n+ diffusion
PNP_ID = (82, 44)  # bipolar pnp marker (PNPID)
BOUNDARY = (235, 4)  # prBoundary

# pin and label purposes of each conductor: drawing -> (pin, label)
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ---- rules (um) -------------------------------------------------------------
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACE = 1.27  # nwell.2a
DIFF_WIDTH = 0.15  # difftap.1
MOS_WIDTH_MIN = 0.42  # difftap.2 (transistor width)
DIFFTAP_SPACE = 0.27  # difftap.3
TAP_WIDTH_BUTT = 0.29  # difftap.4
DIFF_TAP_SPACE_JUNCTION = 0.13  # difftap.7 (n+ diff to p+ tap across a junction)
NWELL_ENC_PDIFF = 0.18  # difftap.8
NWELL_SPACE_NDIFF = 0.34  # difftap.9
NWELL_ENC_NTAP = 0.18  # difftap.10
NWELL_SPACE_PTAP = 0.13  # difftap.11
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACE = 0.21  # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4
POLY_TAP_SPACE = 0.055  # poly.5
SD_EXTENSION = 0.25  # poly.7 (diff past the gate)
POLY_ENDCAP = 0.13  # poly.8 (poly past the diff)
LICON_SIZE = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
DIFF_ENC_LICON = 0.04  # licon.5a
DIFF_ENC_LICON_END = 0.06  # licon.5c (one of two adjacent sides)
TAP_ENC_LICON = 0.12  # licon.7 (one direction)
POLY_ENC_LICON = 0.05  # licon.8
POLY_ENC_LICON_END = 0.08  # licon.8a (one direction)
LICON_GATE_SPACE = 0.055  # licon.11 (diff licon to gate)
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
POLY_LICON_PSDM_SPACE = 0.11  # licon.9 (poly licon to psdm)
NPC_ENC_POLY_LICON = 0.10  # licon.15
NPC_WIDTH = 0.27  # npc.1
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_ENC_LICON_END = 0.08  # li.5 (two adjacent edges)
LI_AREA = 0.0561  # li.6
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
LI_ENC_MCON = 0.0  # ct.4
MET1_WIDTH = 0.14  # m1.1
MET1_SPACE = 0.14  # m1.2
MET1_ENC_MCON = 0.03  # m1.4
MET1_ENC_MCON_END = 0.06  # m1.5 (two adjacent edges)
MET1_AREA = 0.083  # m1.6
VIA_SIZE = 0.15  # via.1a
VIA_SPACE = 0.17  # via.2
MET1_ENC_VIA = 0.055  # via.4a
MET1_ENC_VIA_END = 0.085  # via.5a
MET2_WIDTH = 0.14  # m2.1
MET2_SPACE = 0.14  # m2.2
MET2_ENC_VIA = 0.055  # m2.4
MET2_ENC_VIA_END = 0.085  # m2.5
MET2_AREA = 0.0676  # m2.6
IMPLANT_WIDTH = 0.38  # nsd.1 / psd.1
IMPLANT_SPACE = 0.38  # nsd.2 / psd.2
IMPLANT_ENC_DIFF = 0.125  # nsd.5a / psd.5a
IMPLANT_ENC_TAP = 0.125  # nsd.5b / psd.5b
LVTN_WIDTH = 0.38  # lvtn.1a
LVTN_SPACE = 0.38  # lvtn.2
LVTN_GATE_SPACE = 0.18  # lvtn.3a (lvtn to a gate outside it)
LVTN_PFET_SPACE_SD = 0.235  # lvtn.3b (lvtn to a pfet outside it, along the S/D direction)
LVTN_ENC_GATE = 0.18  # lvtn.4b
LVTN_HVTP_SPACE = 0.38  # lvtn.9 (no overlap)
NWELL_ENC_LVTN = 0.38  # lvtn.10 (coincident edges are exempt)
LVTN_AREA = 0.265  # lvtn.13 (um2)
LVT_PFET_L_MIN = 0.35  # poly.1b (channel length of a pfet in lvtn)
HVI_WIDTH = 0.60  # hvi.1
HVI_SPACE = 0.70  # hvi.2a
HVI_NWELL_SPACE = 0.70  # hvi.5 (coincident edges are exempt)
HV_NWELL_SPACE = 2.0  # hvnwell.8 (HV n-well to any n-well on another net)
HV_NWELL_ENC_PDIFF = 0.33  # hvdifftap.17
HV_NWELL_ENC_NTAP = 0.33  # hvdifftap.19
HVI_ENC_DIFF = 0.18  # hvdifftap.22 (diff and tap)
HVI_DIFF_SPACE = 0.18  # hvdifftap.23 (diff or tap outside hvi)
HV_GATE_L_MIN = 0.50  # hvpoly.13 (poly over diff inside hvi)
HVNTM_WIDTH = 0.70  # hvntm.1
HVNTM_ENC_NDIFF = 0.185  # hvntm.3
VIA2_SIZE = 0.20  # via2.1a (least and largest)
VIA2_SPACE = 0.20  # via2.2
MET2_ENC_VIA2 = 0.04  # via2.4
MET2_ENC_VIA2_END = 0.085  # via2.4a (one of two adjacent sides)
MET3_ENC_VIA2 = 0.065  # via2.5
MET3_WIDTH = 0.30  # m3.1
MET3_SPACE = 0.30  # m3.2
MET3_AREA = 0.24  # m3.6 (um2)
VIA3_SIZE = 0.20  # via3.1 (least and largest)
VIA3_SPACE = 0.20  # via3.2
MET3_ENC_VIA3 = 0.06  # via3.4
MET3_ENC_VIA3_END = 0.09  # via3.5 (one of two adjacent sides)
MET4_WIDTH = 0.30  # m4.1
MET4_SPACE = 0.30  # m4.2
MET4_ENC_VIA3 = 0.065  # m4.3
MET4_AREA = 0.24  # m4.4a (um2)
CAPM_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
CAPM_BOTTOM_PLATE_SPACE = 1.2  # capm.2b (bottom plate to bottom plate)
MET3_ENC_CAPM = 0.14  # capm.3
CAPM_ENC_VIA3 = 0.14  # capm.4
CAPM_VIA3_SPACE = 0.14  # capm.5 (via3 outside the capm)
CAPM_ASPECT_MAX = 20.0  # capm.6 (length / width)
CAPM_VIA2_SPACE = 0.14  # capm.8 (no overlap)
CAPM_MET3_SPACE = 0.5  # capm.11 (to met3 not under the capm)

# cut layers: size, spacing, enclosure by the layer below (all sides, one pair
# of opposite sides) and by the layer above (all sides, one pair)
CUTS = {
    "licon_diff": dict(cut=LICON, size=LICON_SIZE, space=LICON_SPACE),
    "mcon": dict(cut=MCON, size=MCON_SIZE, space=MCON_SPACE,
                 below=LI, enc_below=(0.0, 0.0), above=MET1, enc_above=(MET1_ENC_MCON, MET1_ENC_MCON_END)),
    "via": dict(cut=VIA, size=VIA_SIZE, space=VIA_SPACE,
                below=MET1, enc_below=(MET1_ENC_VIA, MET1_ENC_VIA_END),
                above=MET2, enc_above=(MET2_ENC_VIA, MET2_ENC_VIA_END)),
    "via2": dict(cut=VIA2, size=VIA2_SIZE, space=VIA2_SPACE,
                 below=MET2, enc_below=(MET2_ENC_VIA2, MET2_ENC_VIA2_END),
                 above=MET3, enc_above=(MET3_ENC_VIA2, MET3_ENC_VIA2)),
    "via3": dict(cut=VIA3, size=VIA3_SIZE, space=VIA3_SPACE,
                 below=MET3, enc_below=(MET3_ENC_VIA3, MET3_ENC_VIA3_END),
                 above=MET4, enc_above=(MET4_ENC_VIA3, MET4_ENC_VIA3)),
}

# pnp_05v5 fixed emitter sizes of the kit (Magic extracts them by area)
PNP_EMITTER = {"W3p40L3p40": 3.40, "W0p68L0p68": 0.68}


def on_grid(x_um):
    """True if x_um lies on the 5 nm grid."""
    return abs(round(x_um / GRID) * GRID - x_um) < 1e-9


def snap(x_um):
    """Round x_um to the nearest grid point (um)."""
    return round(round(x_um / GRID) * GRID, 6)


def snap_up(x_um):
    """Round x_um up to the grid (um)."""
    return round(math.ceil(x_um / GRID - 1e-9) * GRID, 6)


def dbu(x_um):
    """um -> integer database units, refusing an off-grid value."""
    if not on_grid(x_um):
        raise ValueError(f"{x_um} um is off the {GRID} um grid")
    return int(round(x_um / DBU))


class KitError(RuntimeError):
    """The process kit asked for is not on this machine."""


def kit_root(kit=KIT):
    """$PDK_ROOT/<kit>, refusing a kit that is not installed here."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / kit
    if not (path / "libs.tech").is_dir():
        have = sorted(p.name for p in Path(pdk_root).glob("*") if (p / "libs.tech").is_dir()) \
            if Path(pdk_root).is_dir() else []
        raise KitError(f"kit {kit!r} is not installed under PDK_ROOT={pdk_root} "
                       f"(installed: {', '.join(have) or 'none'})")
    return path


def model_lib(kit=KIT):
    """The combined ngspice model library of the kit (section names tt, ss, ff...)."""
    lib = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise KitError(f"kit {kit!r} has no combined model library at {lib}")
    return lib
