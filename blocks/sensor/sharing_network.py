"""Build case: sharing_network"""

import importlib.util
from pathlib import Path

from sharebal import draw, netlist, tech
from sharebal.block import Block
from sharebal.devices import mos as mosdevice
from sharebal.draw import Box

HERE = Path(__file__).parent
PORTS = ("VX", "E1", "E2", "VSS", "RST", "PRE", "SHP", "SHB", "PRE_B", "SHP_B", "SHB_B", "SHP_BN", "SHB_BN")
KIND = "nfet_g5v0d10v5"

# switch or dummy: (drain, gate, source, w_um, l_um, nf); every body is on VSS
DEVICES = {
    "S1": ("E1", "PRE", "AP", 0.42, 0.5, 1),
    "S2": ("E2", "PRE_B", "BP", 0.42, 0.5, 1),
    "S3": ("E1", "PRE", "AV", 0.42, 0.5, 1),
    "S4": ("BV", "PRE_B", "VSS", 0.42, 0.5, 1),
    "S5": ("VX", "SHP", "AP", 0.42, 0.5, 1),
    "S6": ("BP", "SHP_B", "E1", 0.84, 0.5, 1),
    "S7": ("VX", "SHB", "AV", 0.5, 0.5, 1),
    "S8": ("BV", "SHB_B", "E1", 0.84, 0.5, 1),
    "S9": ("VX", "RST", "E1", 0.42, 0.5, 1),
    "D6": ("BP", "SHP_BN", "BP", 0.42, 0.5, 1),
    "D8": ("BV", "SHB_BN", "BV", 0.42, 0.5, 1),
}
# Every plate B opens after its plate A, since its phase (PRE_B, SHP_B or SHB_B) falls 20 ns after
# the plate A's phase, which falls over 2 ns. D6 and D8, on the exact inverses of SHP_B and SHB_B,
# hold the floating plates B when S6 and S8 open. S7 at w 0.5 um balances S3's turn-off charge on
# AV. The injection study in docs/sharing_network.md chose these.

# the plate-A switches sit above the array, the plate-B switches below it, left to right
TOP_ROW = ("S1", "S9", "S5", "S7", "S3")
BOTTOM_ROW = ("S2", "S6", "D6", "S8", "D8", "S4")
TOP_GATES = ("PRE", "SHP", "SHB", "RST")
# the plate-B phases, PRE_B's rail farthest from the plate-B bars, since BV floats after it falls
BOTTOM_GATES = ("SHB_BN", "SHP_BN", "SHB_B", "SHP_B", "PRE_B")

WIRE = 0.40  # um, met2 wires; a via2 with via2.5 round it fits across
PAD = 0.32  # um, met1 and met2 round one via: via.1a 0.15 + 2 x via.5a 0.085
PAD_GAP = 0.20  # um, a device's cell edge to its pads (m1.2 0.14)
DEVICE_GAP = 1.60  # um, between the cells of two devices in a row: two pads, wires and m2.2
RAIL = 0.80  # um, met3 rails
RAIL_GAP = 0.50  # um, between rails (m3.2 0.3)
ROW_GAP = 0.80  # um, the array's last bar to a row's nearest rail
RISER_GAP = 2.00  # um, the array's left edge to the E1 riser
BOTTOM_X = 1.5  # um, the plate-B bars' left end to the bottom row
SHIELD = 0.40  # um, the met3 VSS shield between the plate-B bars and the bottom row's rails
SHIELD_REACH = 3.5  # um, the shield beyond the bars' left end, where it drops onto the tap rail


def _sensor_caps():
    spec = importlib.util.spec_from_file_location("sensor_caps_case", HERE / "sensor_caps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.sensor_caps()


def _schematic(name, caps):
    model = mosdevice.MODEL[KIND]
    devices = [dict(name=k, d=d, g=g, s=s, w=w, l=l, nf=nf, model=model) for k, (d, g, s, w, l, nf) in DEVICES.items()]
    return netlist.render("sharing_network", name=name, ports=PORTS, caps=caps.name, devices=devices)


class Switch:
    """A placed switch: its geometry in the network's frame and the met2 ends of S, D and G."""

    def __init__(self, blk, key, x, y, upside_down):
        """Place the switch with its tap edge at height y: its lower edge in the upper row, its upper
        edge in the lower row (upside down), so that every tap of a row lines up whatever the width."""
        d, g, s, w, l, nf = DEVICES[key]
        self.key, self.nets = key, {"D": d, "G": g, "S": s}
        self.shapes = mosdevice.geometry(KIND, w, l, nf)
        device = mosdevice.mos(KIND, w, l, nf)
        cell = self.shapes["cell"]
        oy = y - cell.y1 if not upside_down else y + cell.y1
        self.trans = blk.place(device, round(x - cell.x1, 6), round(oy, 6), rot=0, mirror=upside_down)
        self.blk = blk
        self.pads = {}

        # draw a via pad beside each port: S and G left of the cell, D right of it
        for port, side in (("S", "left"), ("G", "left"), ("D", "right")):
            if self.nets[port] == "VSS":
                continue
            strap = self.shapes[port.lower()]
            if side == "left":
                px1 = round(cell.x1 - PAD_GAP - PAD, 6)
                arm = Box(px1, strap.y1, strap.x2, round(strap.y1 + PAD, 6))
            else:
                px1 = round(cell.x2 + PAD_GAP, 6)
                arm = Box(strap.x1, strap.y1, round(px1 + PAD, 6), round(strap.y1 + PAD, 6))
            pad = Box(px1, strap.y1, round(px1 + PAD, 6), round(strap.y1 + PAD, 6))
            draw.rect(blk.cell, tech.MET1, self.local(arm))
            self.pads[port] = self.local(pad)
            draw.via12(blk.cell, self.pads[port])

    def local(self, box):
        return box.transformed(self.trans)

    def tap(self):
        return self.local(self.shapes["tap"])

    def tie_source(self):
        """Join the source to the body tap on met1."""
        s, tap = self.shapes["s"], self.shapes["tap"]
        draw.rect(self.blk.cell, tech.MET1, self.local(Box(s.x1, tap.y1, s.x2, s.y2)))


def _wire(cell, pad, y):
    """A met2 wire from a via pad to height y, WIRE wide, centred on the pad."""
    x1 = tech.snap(pad.cx - WIRE / 2)
    draw.rect(cell, tech.MET2, Box(x1, min(pad.y1, y), round(x1 + WIRE, 6), max(pad.y2, y)))
    return x1, round(x1 + WIRE, 6)


def _land(cell, x, rail, metal=tech.MET3):
    """A via2 (and a via3 for met4) from a met2 wire at x = (x1, x2) onto a rail's box."""
    if x[0] < rail.x1 or x[1] > rail.x2:
        raise ValueError(f"a wire at x {x[0]} to {x[1]} um misses its rail or bar, which spans {rail.x1} to {rail.x2} um")
    spot = Box(x[0], rail.y1, x[1], rail.y2)
    draw.via23(cell, spot)
    if metal == tech.MET4:
        draw.via34(cell, spot)


def sharing_network(name="sharing_network"):
    """The capacitor array with its switches as a Block: ports of PORTS."""
    caps = _sensor_caps()
    blk = Block(name, _schematic(name, caps))
    c = blk.cell
    blk.place(caps, 0.0, 0.0)
    bars = {p: box for p, (_, box) in caps.ports.items()}
    left, right = bars["E1"].x1, bars["E1"].x2

    # set the top rails: E1 above the VX bus, the devices, then the gate rails
    e1_top = Box(round(left - RISER_GAP - 2 * (WIRE + RAIL_GAP), 6), round(bars["VX"].y2 + ROW_GAP, 6),
                 right, round(bars["VX"].y2 + ROW_GAP + RAIL, 6))
    row_y = round(e1_top.y2 + ROW_GAP + 2 * PAD, 6)
    x = tech.snap((left + right) / 2 - 14.0)
    top = {}
    for key in TOP_ROW:
        top[key] = Switch(blk, key, x, row_y, upside_down=False)
        x = round(top[key].local(top[key].shapes["cell"]).x2 + DEVICE_GAP, 6)
    height = max(s.local(s.shapes["cell"]).y2 for s in top.values())
    gate_rails = {}
    y = round(height + ROW_GAP + 2 * PAD, 6)
    for net in TOP_GATES:
        gate_rails[net] = Box(e1_top.x1, y, right, round(y + RAIL, 6))
        y = round(y + RAIL + RAIL_GAP, 6)

    # set the bottom rails: the devices below the plate-B bars, then the gate rails and E2
    narrow = mosdevice.geometry(KIND, 0.42, 0.5, 1)["cell"]
    low_y = round(bars["BV"].y1 - ROW_GAP - 2 * PAD + narrow.y2 - narrow.y1, 6)
    # keep left of the array's own met2 wires, which come down under its middle columns
    x = round(bars["BV"].x1 + BOTTOM_X, 6)
    bottom = {}
    for key in BOTTOM_ROW:
        bottom[key] = Switch(blk, key, x, low_y, upside_down=True)
        x = round(bottom[key].local(bottom[key].shapes["cell"]).x2 + DEVICE_GAP, 6)
    depth = min(s.local(s.shapes["cell"]).y1 for s in bottom.values())
    low_rails = {}
    y = round(depth - ROW_GAP - 2 * PAD, 6)
    for net in BOTTOM_GATES + ("E2",):
        low_rails[net] = Box(e1_top.x1, round(y - RAIL, 6), gate_rails["PRE"].x2, y)
        y = round(y - RAIL - RAIL_GAP, 6)
    for rails in (gate_rails, low_rails):
        for net, box in rails.items():
            draw.rect(c, tech.MET3, box)
    draw.rect(c, tech.MET3, e1_top)

    # wire the top row: gates up to their rails, drains and sources down to E1, VX, AP or AV
    targets = {"E1": (e1_top, tech.MET3), "VX": (bars["VX"], tech.MET4), "AP": (bars["AP"], tech.MET3),
               "AV": (bars["AV"], tech.MET3)}
    for sw in top.values():
        rail = gate_rails[sw.nets["G"]]
        _land(c, _wire(c, sw.pads["G"], rail.y2), rail)
        for port in ("D", "S"):
            box, metal = targets[sw.nets[port]]
            _land(c, _wire(c, sw.pads[port], box.y1), box, metal)

    # wire the bottom row: gates down to their rails, drains and sources up to the bars or down to E2
    for sw in bottom.values():
        rail = low_rails[sw.nets["G"]]
        _land(c, _wire(c, sw.pads["G"], rail.y1), rail)
        for port in ("D", "S"):
            net = sw.nets[port]
            if net == "VSS":
                sw.tie_source()
            elif net == "E2":
                _land(c, _wire(c, sw.pads[port], low_rails["E2"].y1), low_rails["E2"])
            else:
                _land(c, _wire(c, sw.pads[port], bars[net].y2), bars[net])

    # join each row's body taps on met1, and the two rows by a met2 riser at the left
    vss_x = round(e1_top.x1 + WIRE + RAIL_GAP, 6)
    tap_rails = []
    for row in (top, bottom):
        taps = [s.tap() for s in row.values()]
        rail = Box(vss_x, taps[0].y1, max(t.x2 for t in taps), taps[0].y2)
        draw.rect(c, tech.MET1, rail)
        draw.via12(c, Box(vss_x, rail.y1, round(vss_x + WIRE, 6), rail.y2))
        tap_rails.append(rail)
    draw.rect(c, tech.MET2, Box(vss_x, tap_rails[1].y1, round(vss_x + WIRE, 6), tap_rails[0].y2))

    # Shield BV from the bottom gate rails with a met3 strip on VSS, because BV floats after PRE falls
    # in SHP cycles and the nearest rail coupled about 1.1 fF onto it across the open met3.
    bv = bars["BV"]
    y2 = round(bv.y1 - tech.MET3_SPACE, 6)
    shield = Box(round(bv.x1 - SHIELD_REACH, 6), round(y2 - SHIELD, 6), round(bv.x2 + 1.0, 6), y2)
    draw.rect(c, tech.MET3, shield)
    drop = Box(shield.x1, shield.y1, round(shield.x1 + WIRE, 6), shield.y2)
    draw.via12(c, drop)
    draw.via23(c, drop)
    draw.rect(c, tech.MET1, Box(drop.x1, drop.y1, drop.x2, tap_rails[1].y2))

    # join E1 at the top to the array's E1 bar by a met2 riser at the left
    e1_x = (e1_top.x1, round(e1_top.x1 + WIRE, 6))
    draw.rect(c, tech.MET2, Box(e1_x[0], bars["E1"].y1, e1_x[1], e1_top.y2))
    _land(c, e1_x, e1_top)
    draw.rect(c, tech.MET3, Box(e1_x[0], bars["E1"].y1, left, bars["E1"].y2))
    _land(c, e1_x, Box(e1_x[0], bars["E1"].y1, e1_x[1], bars["E1"].y2))

    # add the ports
    blk.add_port("VX", tech.MET4, bars["VX"])
    blk.add_port("E1", tech.MET3, e1_top)
    blk.add_port("E2", tech.MET3, low_rails["E2"])
    for net, box in list(gate_rails.items()) + [(n, low_rails[n]) for n in BOTTOM_GATES]:
        blk.add_port(net, tech.MET3, box)
    blk.add_port("VSS", tech.MET1, Box(vss_x, tap_rails[0].y1, round(vss_x + WIRE, 6), tap_rails[0].y2))
    return blk


def blocks():
    return [sharing_network()]
