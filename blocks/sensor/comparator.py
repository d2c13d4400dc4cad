"""Comparator of the sensor front end."""

from sharebal import draw, netlist, tech
from sharebal.block import Block
from sharebal.devices import mos as mosdevice
from sharebal.devices.mim import mim
from sharebal.devices.mos import mos
from sharebal.draw import Box

PORTS = ("VDD", "VSS", "VX", "E1", "PB", "AZ", "AZB", "LAT", "CMP")

# device: (kind, w_um, l_um); COS is the capm size (w_um, l_um)
DEVICES = {
    "MT": ("pfet", 8.0, 2.0),
    "M1": ("pfet_lvt", 1.0, 0.5),
    "M2": ("pfet_lvt", 4.0, 0.5),
    "M3": ("nfet", 0.42, 20.0),
    "SI1": ("nfet", 0.42, 0.15),
    "SI2": ("nfet", 0.42, 0.15),
    "COS": ("mim", 17.0, 17.0),
    "MAN": ("nfet", 0.42, 4.0),
    "MAP": ("pfet", 2.0, 1.0),
    "SAZ": ("nfet", 0.42, 0.48),
    "SAZD": ("nfet", 0.42, 0.15),
    "MBN": ("nfet", 0.42, 4.0),
    "MBP": ("pfet", 2.0, 1.0),
    "H": ("nfet", 0.42, 0.5),
}


WIRE = 0.32  # um, met1 and met2 wires: a via (via.1a 0.15 + 2 x via.5a 0.085) fits across
GAP = 0.28  # um, between wires, and between devices side by side (m1.2, m2.2 0.14; difftap.3 0.27)
STUB = 0.29  # um, met1 stub out of a column at mid-diffusion, inside the contacts of a 0.42 um diffusion
BAND_GAP = 0.35  # um, between gate bands that face each other (npc.2, 0.27 between their NPC)
LANDING = 0.50  # um, G3's met3 landing beside COS: a via3 over a via2, each with 0.15 um round it
VIA2_LANDING = 0.37  # um, met2 and met3 round one via2: via2.1a 0.2 + 2 x via2.4a 0.085
PLATE_SPACE = round(tech.CAPM_BOTTOM_PLATE_SPACE + tech.MET3_ENC_CAPM, 6)  # um, capm.2b measured from the capm
TAB_OVERLAP = 1.0  # um, G3's met4 tab over COS's top plate
CLOCK_CLEARANCE = 0.50  # um, VSS rail to COS's top plate, which leaves about 1 um to the AZ bus
# orientations as in LEF: MX mirrors about the x axis (upside down), MY about the y axis
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (180, True), "R180": (180, False)}


def device_blocks():
    """One Block per device of DEVICES, keyed by the device's name."""
    made = {}
    for name, (kind, w, l) in DEVICES.items():
        made[name] = mim(w, l) if kind == "mim" else mos(kind, w, l, 1)
    return made


def geometry(name):
    """The mos geometry of device name (one finger), in its own frame."""
    kind, w, l = DEVICES[name]
    return mosdevice.geometry(kind, w, l, 1)


class Placed:
    """A placed device: the boxes of its geometry in the comparator's frame (um)."""

    def __init__(self, cell, shapes, trans):
        self.cell = cell
        self.shapes = shapes
        self.trans = trans

    def __getitem__(self, key):
        return self.shapes[key].transformed(self.trans)

    def local(self, box):
        """A box given in the device's own frame, in the comparator's frame."""
        return box.transformed(self.trans)

    def reach(self, index, level):
        """Draw column index (0 source, 1 drain) out to level "strap", "middle" or "band" on met1.

        Returns the column's end at that level: the column's width, the level's height.
        """
        x1, x2 = self.shapes["columns"][index]
        middle = tech.snap(self.shapes["diff"].h / 2)
        y1, y2 = {"strap": (self.shapes["s"].y1, self.shapes["s"].y2),
                  "middle": (round(middle - STUB / 2, 6), round(middle + STUB / 2, 6)),
                  "band": self.shapes["band_y"]}[level]
        draw.rect(self.cell, tech.MET1, self.local(Box(x1, min(y1, middle), x2, max(y2, middle))))
        return self.local(Box(x1, y1, x2, y2))

    def tie(self):
        """Join the source to the body tap on met1."""
        s, tap = self.shapes["s"], self.shapes["tap"]
        draw.rect(self.cell, tech.MET1, self.local(Box(s.x1, tap.y1, s.x2, s.y2)))


def place(blk, devices, name, orientation, x, y):
    """Place device name in orientation, the lower left corner of its diffusion at (x, y) um."""
    shapes = geometry(name)
    rot, mirror = ORIENTATIONS[orientation]
    diff = shapes["diff"]
    dx = x + diff.x2 if orientation in ("MY", "R180") else x
    dy = y + diff.y2 if orientation in ("MX", "R180") else y
    trans = blk.place(devices[name], round(dx, 6), round(dy, 6), rot=rot, mirror=mirror)
    return Placed(blk.cell, shapes, trans)


def box(x1, y1, x2, y2):
    """A Box with its corners rounded to the database grid."""
    return Box(round(x1, 6), round(y1, 6), round(x2, 6), round(y2, 6))


def bridge(cell, spec, a, b):
    """Fill the gap between boxes a and b on layer spec, over the span they share."""
    if min(a.y2, b.y2) > max(a.y1, b.y1):
        draw.rect(cell, spec, box(min(a.x2, b.x2), max(a.y1, b.y1), max(a.x1, b.x1), min(a.y2, b.y2)))
    else:
        draw.rect(cell, spec, box(max(a.x1, b.x1), min(a.y2, b.y2), min(a.x2, b.x2), max(a.y1, b.y1)))


def comparator(name="comparator"):
    """The comparator as a Block with ports PORTS; its schematic from comparator.spice.j2."""
    devs = device_blocks()
    text = netlist.render("comparator", name=name, dev={k: b.name for k, b in devs.items()})
    blk = Block(name, text)
    c = blk.cell
    shapes = {k: geometry(k) for k in DEVICES if k != "COS"}
    band_top = {k: g["band_y"][1] for k, g in shapes.items()}  # above the diffusion's bottom
    placed = {}

    # place the CI knot under M2's gate band
    si_y = -band_top["M2"] - BAND_GAP - band_top["SI2"]
    placed["SI2"] = place(blk, devs, "SI2", "R0", 0.0, si_y)
    placed["SI1"] = place(blk, devs, "SI1", "MY", placed["SI2"]["diff"].x2 + tech.DIFFTAP_SPACE, si_y)
    ci = box(placed["SI2"]["d"].x1, placed["SI2"]["d"].y1, placed["SI1"]["d"].x2, placed["SI2"]["d"].y2)
    draw.rect(c, tech.MET1, ci)

    # place M2, M1 and MT upside down under y = 0
    m2_x = tech.snap(ci.cx - shapes["M2"]["g"].w / 2)
    placed["M2"] = place(blk, devs, "M2", "MX", m2_x, -shapes["M2"]["diff"].h)
    az_x = round(placed["SI1"]["g"].x2 + GAP, 6)  # AZ's riser, then VSS's, then M1
    vss_x = round(az_x + WIRE + GAP, 6)
    placed["M1"] = place(blk, devs, "M1", "MX", round(vss_x + WIRE + GAP, 6), -shapes["M1"]["diff"].h)
    n1_x = placed["M1"]["d"].x1
    # MT keeps lvtn.3b from M1's LVTN
    mt_x = max(round(n1_x + WIRE + GAP, 6), round(placed["M1"]["lvtn"].x2 + tech.LVTN_PFET_SPACE_SD, 6))
    placed["MT"] = place(blk, devs, "MT", "R180", mt_x, -shapes["MT"]["diff"].h)

    # place M3 under MT
    placed["M3"] = place(blk, devs, "M3", "R0", 0.0, round(-band_top["MT"] - BAND_GAP - band_top["M3"], 6))
    rail = placed["M3"]["tap"]

    # place COS above the VSS rail, right of PB's riser
    # The rail and CLOCK_CLEARANCE lie between COS and the clock buses under the rail.
    pb_x = round(placed["MT"]["g"].x2 + GAP, 6)
    strip = devs["COS"].ports["B"][1]
    plate_x = round(pb_x + WIRE + GAP - strip.x1, 6)
    plate_y = round(rail.y2 + CLOCK_CLEARANCE, 6)
    blk.place(devs["COS"], plate_x, plate_y)
    capm = box(plate_x, plate_y, plate_x + DEVICES["COS"][1], plate_y + DEVICES["COS"][2])
    strip = strip.moved(plate_x, plate_y)
    top = round(capm.y2 + tech.MET3_ENC_CAPM, 6)

    # place inverter A right of G3's landing, the G3 knot under it
    landing_x = round(capm.x2 + PLATE_SPACE, 6)
    spine_x = round(landing_x + LANDING + GAP, 6)
    man_x = round(spine_x + WIRE + GAP, 6)
    man_y = round(-band_top["MAP"] - BAND_GAP - band_top["MAN"], 6)
    placed["MAN"] = place(blk, devs, "MAN", "R0", man_x, man_y)
    placed["MAP"] = place(blk, devs, "MAP", "MX", round(placed["MAN"]["diff"].x2 - shapes["MAP"]["diff"].w, 6),
                          -shapes["MAP"]["diff"].h)
    knot_top = round(placed["MAN"]["tap"].y1 - tech.DIFFTAP_SPACE + shapes["SAZD"]["tap"].y1, 6)
    placed["SAZD"] = place(blk, devs, "SAZD", "MX", man_x, round(knot_top - shapes["SAZD"]["diff"].h, 6))
    placed["SAZ"] = place(blk, devs, "SAZ", "R180", round(placed["SAZD"]["diff"].x2 + tech.DIFFTAP_SPACE, 6),
                          round(knot_top - shapes["SAZ"]["diff"].h, 6))

    # place inverter B and H right of O2's riser
    o2_x = round(placed["MAN"]["tap"].x2 + GAP, 6)
    placed["MBN"] = place(blk, devs, "MBN", "R0", round(o2_x + WIRE + GAP, 6), man_y)
    placed["MBP"] = place(blk, devs, "MBP", "MX", round(placed["MBN"]["diff"].x2 - shapes["MBP"]["diff"].w, 6),
                          -shapes["MBP"]["diff"].h)
    placed["H"] = place(blk, devs, "H", "R0", round(placed["MBN"]["diff"].x2 + tech.DIFFTAP_SPACE, 6), man_y)

    # set the edges and the clock buses
    azb_x = round(placed["SI2"]["g"].x1 - GAP - WIRE, 6)
    left = round(azb_x - GAP, 6)
    right = round(placed["H"]["cell"].x2 + GAP, 6)
    az_bus = box(left, rail.y1 - GAP - WIRE, placed["SAZ"]["g"].x2, rail.y1 - GAP)
    azb_bus = box(left, az_bus.y1 - GAP - WIRE, placed["SAZD"]["g"].x1 + WIRE, az_bus.y1 - GAP)

    # tie the sources on a supply to their taps
    for key in ("MT", "M3", "MAN", "MAP", "MBN", "MBP"):
        placed[key].tie()

    # join implants closer than nsd.2 / psd.2
    enclosure = tech.IMPLANT_ENC_TAP
    for a, b, diff_implant, tap_implant in (("SI2", "SI1", tech.NSDM, tech.PSDM), ("M1", "MT", tech.PSDM, tech.NSDM),
                                            ("SAZD", "SAZ", tech.NSDM, tech.PSDM), ("MBN", "H", tech.NSDM, tech.PSDM)):
        bridge(c, diff_implant, placed[a]["implant"], placed[b]["implant"])
        bridge(c, tap_implant, placed[a]["tap"].grow(enclosure), placed[b]["tap"].grow(enclosure))
    first, last = placed["SAZD"]["tap"], placed["SAZ"]["tap"]
    knot_taps = box(first.x1, first.y1, last.x2, first.y2)
    bridge(c, tech.PSDM, knot_taps.grow(enclosure), placed["MAN"]["tap"].grow(enclosure))

    # join the n-wells of M2, M1 and MT, and of MAP and MBP
    draw.rect(c, tech.NWELL, box(placed["M2"]["well"].x1, placed["M1"]["well"].y1, placed["MT"]["well"].x2,
                                 placed["M2"]["well"].y2))
    draw.rect(c, tech.NWELL, box(placed["MAP"]["well"].x1, placed["MAP"]["well"].y1, placed["MBP"]["well"].x2,
                                 placed["MAP"]["well"].y2))

    # route TL under the VDD rail
    ends = [placed["M2"].reach(0, "strap"), placed["M1"].reach(0, "strap"), placed["MT"].reach(1, "strap")]
    draw.rect(c, tech.MET1, box(min(e.x1 for e in ends), ends[0].y1, max(e.x2 for e in ends), ends[0].y2))

    # route CI from M2's gate to the knot
    gate = placed["M2"]["g"]
    draw.rect(c, tech.MET1, box(max(gate.x1, ci.x1), ci.y2, min(gate.x2, ci.x2), gate.y1))

    # route AZ and AZB from the CI knot to the buses
    # The clocks leave the gates sideways on met1 and climb to met2 at their risers, so that no
    # clock metal lies over or beside CI.
    for gate, x, bus in ((placed["SI1"]["g"], az_x, az_bus), (placed["SI2"]["g"], azb_x, azb_bus)):
        draw.rect(c, tech.MET1, box(min(gate.x1, x), gate.y1, max(gate.x2, x + WIRE), gate.y2))
        draw.via12(c, box(x, gate.y1, x + WIRE, gate.y2))
        draw.rect(c, tech.MET2, box(x, bus.y1, x + WIRE, gate.y2))
        draw.via12(c, box(x, bus.y1, x + WIRE, bus.y2))

    # route VX to the left edge
    end = placed["SI2"].reach(0, "middle")
    vx = box(left, end.y1, end.x2, end.y2)

    # route E1 from SI1 to M1's gate and the top edge
    end = placed["SI1"].reach(0, "middle")
    gate = placed["M1"]["g"]
    draw.rect(c, tech.MET1, box(end.x1, end.y1, gate.x1 + WIRE, end.y2))
    draw.rect(c, tech.MET1, box(gate.x1, end.y1, gate.x1 + WIRE, gate.y2))
    draw.via12(c, box(gate.x1, gate.y1, gate.x1 + WIRE, gate.y2))
    e1 = box(gate.x1, gate.y1, gate.x1 + WIRE, top)

    # route M2's drain and the CI knot's taps to the VSS rail
    stub_y2 = round(placed["M1"]["cell"].y1 - GAP, 6)
    stub = box(placed["M2"]["d"].x1, stub_y2 - WIRE, vss_x + WIRE, stub_y2)
    taps = box(placed["SI2"]["tap"].x1, placed["SI2"]["tap"].y1, vss_x + WIRE, placed["SI2"]["tap"].y2)
    for joint in (stub, taps):
        draw.rect(c, tech.MET1, joint)
        draw.via12(c, box(vss_x, joint.y1, vss_x + WIRE, joint.y2))
    draw.rect(c, tech.MET2, box(vss_x, rail.y1, vss_x + WIRE, stub.y2))
    draw.via12(c, box(vss_x, rail.y1, vss_x + WIRE, rail.y2))

    # route N1 from M1 to M3 and COS's bottom plate
    band = placed["M3"]["g"]
    draw.rect(c, tech.MET1, box(n1_x, band.y1, n1_x + WIRE, placed["M1"]["d"].y2))
    draw.rect(c, tech.MET1, box(band.x2, band.y1, placed["M3"]["d"].x1, band.y2))
    draw.via12(c, box(strip.cx - WIRE / 2, band.y1, strip.cx + WIRE / 2, band.y2))
    cut = box(strip.cx - VIA2_LANDING / 2, band.y2 + GAP, strip.cx + VIA2_LANDING / 2, band.y2 + GAP + VIA2_LANDING)
    draw.rect(c, tech.MET2, box(cut.x1, band.y1, cut.x2, cut.y2))
    draw.via23(c, cut)

    # route PB to the top edge
    gate = placed["MT"]["g"]
    draw.via12(c, box(gate.x2 - WIRE, gate.y1, gate.x2, gate.y2))
    draw.rect(c, tech.MET2, box(gate.x2 - WIRE, gate.y1, pb_x + WIRE, gate.y2))
    pb = box(pb_x, gate.y1, pb_x + WIRE, top)

    # bring G3 off COS's top plate down to the met1 spine
    # The landing keeps capm.2b's 1.2 um from the bottom plate, so G3 leaves the plate on a met4 tab.
    middle = placed["MAN"]["tap"].cy
    landing = box(landing_x, middle - LANDING, landing_x + LANDING, middle + LANDING)
    upper = box(landing.x1, landing.cy, landing.x2, landing.y2)
    lower = box(landing.x1, landing.y1, landing.x2, landing.cy)
    draw.via34(c, upper)
    draw.rect(c, tech.MET4, box(capm.x2 - TAB_OVERLAP, upper.y1, upper.x2, upper.y2))
    draw.via23(c, lower)
    draw.rect(c, tech.MET2, box(lower.x1, lower.y1, spine_x + WIRE, lower.y2))
    draw.via12(c, box(spine_x, lower.cy - WIRE / 2, spine_x + WIRE, lower.cy + WIRE / 2))

    # route G3 down the spine to the G3 knot and across to the inverter's gates
    end = placed["SAZD"].reach(0, "strap")
    gate = placed["MAN"]["g"]
    draw.rect(c, tech.MET1, box(spine_x, end.y1, spine_x + WIRE, gate.y2))
    draw.rect(c, tech.MET1, box(spine_x, end.y1, end.x2, end.y2))
    draw.rect(c, tech.MET1, box(spine_x, gate.y1, gate.x1 + WIRE, gate.y2))
    placed["SAZD"].reach(1, "strap")
    end = placed["SAZ"].reach(1, "strap")
    draw.rect(c, tech.MET1, box(placed["SAZD"]["s"].x1, end.y1, end.x2, end.y2))
    draw.rect(c, tech.MET1, box(placed["MAP"]["g"].x1, gate.y2, placed["MAP"]["g"].x1 + WIRE, placed["MAP"]["g"].y1))

    # route O2 from SAZ and inverter A to inverter B's gates
    end = placed["SAZ"].reach(0, "strap")
    drain = placed["MAN"]["d"]
    draw.rect(c, tech.MET1, box(end.x1, end.y1, o2_x + WIRE, end.y2))
    draw.rect(c, tech.MET1, box(o2_x, end.y1, o2_x + WIRE, drain.y2))
    draw.rect(c, tech.MET1, box(drain.x1, drain.y2, drain.x2, placed["MAP"]["d"].y1))
    draw.rect(c, tech.MET1, box(drain.x1, drain.y1, placed["MBN"]["g"].x1 + WIRE, drain.y2))
    gate = placed["MBN"]["g"]
    draw.rect(c, tech.MET1, box(placed["MBP"]["g"].x1, gate.y2, placed["MBP"]["g"].x1 + WIRE, placed["MBP"]["g"].y1))

    # route O3 from inverter B to H
    drain = placed["MBN"]["d"]
    draw.rect(c, tech.MET1, box(drain.x1, drain.y2, drain.x2, placed["MBP"]["d"].y1))
    start, end = placed["MBN"].reach(1, "middle"), placed["H"].reach(0, "middle")
    draw.rect(c, tech.MET1, box(start.x1, start.y1, end.x2, end.y2))

    # route AZ and AZB from the G3 knot to the buses
    # The clocks drop on met1 below the knot's gate band before they climb to met2, so that no
    # clock metal lies over or beside G3.
    for gate, x, bus in ((placed["SAZD"]["g"], placed["SAZD"]["g"].x1, azb_bus),
                         (placed["SAZ"]["g"], placed["SAZ"]["g"].x2 - WIRE, az_bus)):
        via = box(x, gate.y1 - GAP - WIRE, x + WIRE, gate.y1 - GAP)
        draw.rect(c, tech.MET1, box(x, via.y1, x + WIRE, gate.y2))
        draw.via12(c, via)
        draw.rect(c, tech.MET2, box(x, bus.y1, x + WIRE, via.y2))
        draw.via12(c, box(x, bus.y1, x + WIRE, bus.y2))

    # route the G3 knot's and MAN's taps to the VSS rail
    ground = box(knot_taps.x1, knot_taps.y1, knot_taps.x2, placed["MAN"]["tap"].y1)
    draw.rect(c, tech.MET1, ground)
    middle = tech.snap((placed["SAZD"]["tap"].x2 + placed["SAZ"]["tap"].x1) / 2)
    draw.via12(c, box(middle - WIRE / 2, ground.y1, middle + WIRE / 2, ground.y1 + WIRE))
    draw.rect(c, tech.MET2, box(middle - WIRE / 2, rail.y1, middle + WIRE / 2, ground.y1 + WIRE))
    draw.via12(c, box(middle - WIRE / 2, rail.y1, middle + WIRE / 2, rail.y2))

    # route inverter B's and H's taps to the VSS rail
    tap = placed["MBN"]["tap"]
    draw.rect(c, tech.MET1, box(tap.x2, tap.y1, placed["H"]["tap"].x1, tap.y2))
    draw.rect(c, tech.MET1, box(tap.cx - WIRE, rail.y2, tap.cx + WIRE, tap.y1))

    # route LAT and CMP to the right edge
    gate = placed["H"]["g"]
    lat = box(gate.x1, gate.y2 + GAP, right, gate.y2 + GAP + WIRE)
    draw.rect(c, tech.MET1, box(gate.x1, gate.y1, gate.x1 + WIRE, lat.y2))
    end = placed["H"].reach(1, "middle")
    cmp_pin = box(end.x1, end.y1, right, end.y2)

    # label the ports
    blk.add_port("VDD", tech.MET1, box(left, placed["M2"]["tap"].y1, right, placed["M2"]["tap"].y2))
    blk.add_port("VSS", tech.MET1, box(left, rail.y1, right, rail.y2))
    blk.add_port("VX", tech.MET1, vx)
    blk.add_port("E1", tech.MET2, e1)
    blk.add_port("PB", tech.MET2, pb)
    blk.add_port("AZ", tech.MET1, az_bus)
    blk.add_port("AZB", tech.MET1, azb_bus)
    blk.add_port("LAT", tech.MET1, lat)
    blk.add_port("CMP", tech.MET1, cmp_pin)
    return blk


def blocks():
    return [comparator()]
