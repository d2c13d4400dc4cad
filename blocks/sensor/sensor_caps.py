"""Build case: sensor_caps"""

from sharebal.primitives.cap_array import cap_array

UNIT_UM = 6.92  # about 0.1 pF a unit

# C_X (X) 200 units round C_PTAT (P) 4 in a cross and C_vBE (V) 1 at its centre, 4 dummies at the corners
ROWS = (
    "DXXXXXXXXXXXXXXXXXD",
    "XXXXXXXXXXXXXXXXXXX",
    "XXXXXXXXXXXXXXXXXXX",
    "XXXXXXXXXXXXXXXXXXX",
    "XXXXXXXXXPXXXXXXXXX",
    "XXXXXXXXPVPXXXXXXXX",
    "XXXXXXXXXPXXXXXXXXX",
    "XXXXXXXXXXXXXXXXXXX",
    "XXXXXXXXXXXXXXXXXXX",
    "XXXXXXXXXXXXXXXXXXX",
    "DXXXXXXXXXXXXXXXXXD",
)
PORTS = {"AX": "VX", "BX": "E1"}
# Keep the plate bars of C_PTAT and C_vBE over the middle columns, where their tracks and wires are
# and the switches land. Bars across the whole array coupled AP to AV by 13 fF and PRE to BV by
# 3.6 fF, so a floating plate B moved C_vBE's plate A, and with it VX, by leakage after PRE fell.
BAR_SPAN_UM = (44.0, 92.0)


def sensor_caps(name="sensor_caps"):
    """The front end's capacitor array: ports VX, E1 (C_X), AP, BP (C_PTAT), AV, BV (C_vBE)."""
    return cap_array(ROWS, UNIT_UM, shared="X", groups="XPV", rename=PORTS, name=name,
                     bar_span_um=BAR_SPAN_UM)


def blocks():
    return [sensor_caps()]
