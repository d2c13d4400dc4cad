"""The resistor-less current reference of the sensing core, with its ratioed output mirror.

Provides `reference(...)`: a Block (default name "bias") of a beta multiplier
whose resistor is a chain of long pfet_01v8 devices in deep triode, gates on
VSS (sensor paper, Section III), with a start-up that has no zero-current
state, and the output mirror (sharebal.primitives.mirror) that copies the
reference branch 1:1 to OUT1 and 1:k_out2 to OUT2. Circuit: the template
sharebal/netlist/bias.spice.j2 (its comments name each device).

Drawing: every device but the mirror is one sharebal.devices.mos Block,
stacked in one column, PMOS above NMOS, each either as drawn (gate and
source straps at the left, drain at the right) or flipped left to right.
Each terminal leaves its device on a met1 stub to a vertical met2 trunk of
its net, in a channel left or right of the column; a net with trunks on both
sides is joined by a met1 rail under the column. The mirror sits above the
column; its VDD bar meets the VDD trunk, its IN bar runs on met2 to the G
trunk, and its output bars run on met2 to the right edge (ports OUT1,
OUT2). The lowest rail is VSS (port). The G trunk, outermost at the left
edge, is port PB. One n-well covers the mirror and the PMOS devices.
"""

from dataclasses import dataclass

from .. import draw, netlist, tech
from ..block import Block
from ..devices import mos as mosdev
from .mirror import mirror

TRUNK = 0.40  # um, met2 trunk width: a via (via.1a 0.15 + 2 x via.5a 0.085 = 0.32) fits across
TRUNK_PITCH = 0.70  # um, trunk to trunk (m2.2 0.14, and room between the vias' met1)
CHANNEL_GAP = 0.50  # um, device cells to the first trunk
ROW_GAP = 0.30  # um, between device cells in the column (the n-well is joined over it)
NWELL_GAP = 1.00  # um, PMOS n-well to the NMOS cells (difftap.9 n+ diff to n-well 0.34)
RAIL = 0.32  # um, met1 rails under the column: a via fits (via.1a 0.15 + 2 x via.4a 0.055 = 0.26)
RAIL_PITCH = 0.60  # um, rail to rail (m1.2 0.14)
MIRROR_GAP = 0.60  # um, column top to the mirror's VDD bar
P2_FINGERS = 4  # fingers of each P2 device (4 x 8 um gates: about the mirror's width)


@dataclass
class Dev:
    """One device of the column: its mos parameters, orientation and the net on each terminal."""

    name: str
    kind: str
    w_um: float
    l_um: float
    nf: int
    flip: bool  # drawn flipped left to right: gate and source at the right, drain at the left
    d: str
    g: str
    s: str
    b: str


def devices(k=8, w_unit=1.0, l_unit=8.0, w_r=0.42, l_r=15.5, n_r=2, w_n=1.0, l_n=8.0, m_inv=2,
            w_ip=0.42, l_ip=15.5, n_ip=2, w_s=0.42, l_s=1.0, w_inv=None):
    """The column's devices, top to bottom (list of Dev), for the parameters of reference()."""
    devs = []
    for i in range(n_r):  # triode chain VDD -> R1 -> ... -> X, each next one flipped so that D meets S
        devs.append(Dev(f"R{i + 1}", "pfet", w_r, l_r, 1, i % 2 == 1,
                        d="X" if i == n_r - 1 else f"R{i + 1}", g="VSS", s="VDD" if i == 0 else f"R{i}", b="VDD"))
    # P2: k units of the mirror's unit (w_unit x l_unit, the diode's size and model bin), in devices of
    # P2_FINGERS fingers (the last takes the rest)
    left = k
    part = 0
    while left > 0:
        nf = min(P2_FINGERS, left)
        devs.append(Dev(f"P2_{part + 1}", "pfet", w_unit, l_unit, nf, False, d="N", g="G", s="X", b="VDD"))
        left -= nf
        part += 1
    for i in range(n_ip):  # start-up pull-up chain VDD -> I1 -> ... -> RI
        devs.append(Dev(f"IP{i + 1}", "pfet", w_ip, l_ip, 1, i % 2 == 1,
                        d="RI" if i == n_ip - 1 else f"I{i + 1}", g="N", s="VDD" if i == 0 else f"I{i}", b="VDD"))
    devs.append(Dev("N2", "nfet", w_n, l_n, 1, False, d="N", g="N", s="VSS", b="VSS"))
    devs.append(Dev("N1", "nfet", w_n, l_n, 1, False, d="G", g="N", s="VSS", b="VSS"))
    devs.append(Dev("IN", "nfet", w_n if w_inv is None else w_inv, l_n, m_inv, False, d="RI", g="N", s="VSS",
                    b="VSS"))
    devs.append(Dev("S", "nfet", w_s, l_s, 1, False, d="G", g="RI", s="VSS", b="VSS"))
    return devs


def _check(k, k_out2, n_r, n_ip, m_inv, l_r, l_ip):
    for pname, value, least in (("k", k, 2), ("k_out2", k_out2, 1), ("n_r", n_r, 1), ("n_ip", n_ip, 1),
                                ("m_inv", m_inv, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{pname} must be a whole number >= {least}, not {value!r}")
    for pname, value in (("l_r", l_r), ("l_ip", l_ip)):
        if value > mosdev.MODEL_L_MAX_UM - 1e-9:
            raise ValueError(f"{pname} {value} um: the kit's models take lengths below {mosdev.MODEL_L_MAX_UM} um; "
                             f"use more devices in the chain")


def _spice(name, mirror_name, k_out2, devs, n_r, n_ip, k, m_inv):
    def par(dev, m=None):
        # fingers as m devices of the finger's width, as sharebal.devices.mos writes them
        return dict(model=mosdev.MODEL[dev.kind], w=mosdev.um_text(dev.w_um), l=mosdev.um_text(dev.l_um),
                    nf=1, m=dev.nf if m is None else m)

    by = {d.name: d for d in devs}
    by["P2"] = by["P2_1"]
    return netlist.render("bias", name=name, mirror=mirror_name, k_out2=k_out2, k=k, n_r=n_r, n_ip=n_ip,
                          m_inv=m_inv, p2=par(by["P2"], m=k), r=par(by["R1"]), n1=par(by["N1"]), n2=par(by["N2"]),
                          ip=par(by["IP1"]), inv=par(by["IN"]), s=par(by["S"]))


def reference(name="bias", k=8, k_out2=10, w_unit=1.0, l_unit=8.0, w_r=0.42, l_r=15.5, n_r=2, w_n=1.0,
              l_n=8.0, m_inv=2, w_ip=0.42, l_ip=15.5, n_ip=2, w_s=0.42, l_s=1.0, w_inv=None,
              mirror_dummies=True):
    """The current reference and its 1:1:k_out2 output mirror as a Block (ports VDD, VSS, OUT1, OUT2, PB).

    k: P2's width over the diode unit's (P2 is k x w_unit wide, l_unit long);
    w_unit, l_unit (um): the mirror's unit and P2's length; w_r, l_r (um), n_r:
    each triode device of the resistor chain and their number; w_n, l_n (um):
    N1 and N2; m_inv: the start-up pull-down's fingers, each w_inv (um, default
    w_n) x l_n; w_ip, l_ip (um), n_ip: the start-up pull-up chain; w_s, l_s
    (um): the start-up switch; mirror_dummies: a dummy unit at each end of the
    mirror's row. Every length below the models' 20.2 um.
    """
    _check(k, k_out2, n_r, n_ip, m_inv, l_r, l_ip)
    end = "D" if mirror_dummies else ""
    pattern = end + "B" * (k_out2 // 2) + "AI" + "B" * (k_out2 - k_out2 // 2) + end
    mir = mirror(pattern, w_unit, l_unit, 1, name=f"{name}_mirror")
    devs = devices(k, w_unit, l_unit, w_r, l_r, n_r, w_n, l_n, m_inv, w_ip, l_ip, n_ip, w_s, l_s, w_inv)
    blk = Block(name, _spice(name, mir.name, k_out2, devs, n_r, n_ip, k, m_inv))
    c = blk.cell

    # -- the column: place each device, top (first) to bottom, and note its port boxes
    placed = []  # (Dev, {port: Box in our frame}, cell Box in our frame)
    y = 0.0
    well_boxes = []
    last_kind = None
    for dev in devs:
        blkd = mosdev.mos(dev.kind, dev.w_um, dev.l_um, dev.nf)
        geo = mosdev.geometry(dev.kind, dev.w_um, dev.l_um, dev.nf)
        cell = geo["cell"]
        if last_kind == "pfet" and dev.kind == "nfet":
            y = round(y - NWELL_GAP, 6)
        elif last_kind is not None:
            y = round(y - ROW_GAP, 6)
        y0 = round(y - cell.y2, 6)  # device origin: its cell's top at y
        x0 = geo["diff"].x2 if dev.flip else 0.0
        trans = blk.place(blkd, x0, y0, rot=180 if dev.flip else 0, mirror=dev.flip)
        ports = {p: box.transformed(trans) for p, (_, box) in blkd.ports.items()}
        placed.append((dev, ports, cell.transformed(trans)))
        if geo["well"] is not None:
            well_boxes.append(geo["well"].transformed(trans))
        y = round(y0 + cell.y1, 6)
        last_kind = dev.kind
    bottom = y
    col_x1 = min(p[2].x1 for p in placed)
    col_x2 = max(p[2].x2 for p in placed)

    # -- n-well: one box over the PMOS devices (joins their wells across the row gaps)
    wells = draw.Box(min(b.x1 for b in well_boxes), min(b.y1 for b in well_boxes),
                     max(b.x2 for b in well_boxes), max(b.y2 for b in well_boxes))

    # -- local joins: sources on the supply to their own body tap; diode N2's gate to its drain
    for dev, ports, _ in placed:
        if dev.s == dev.b:
            s, b = ports["S"], ports["B"]
            draw.rect(c, tech.MET1, draw.Box(s.x1, b.y1, s.x2, s.y2))  # met1, source strap down to the tap
        if dev.g == dev.d:
            g, d = ports["G"], ports["D"]
            draw.rect(c, tech.MET1, draw.Box(min(g.x2, d.x2), g.y1, max(g.x1, d.x1), g.y2))  # met1, gate to drain

    # -- which terminal leaves on which side: gate and source (and body) on the gate's side, drain on the other
    stubs = []  # (net, side, port Box, Dev, the Dev's port boxes)
    for dev, ports, _ in placed:
        gate_side = "R" if dev.flip else "L"
        drain_side = "L" if dev.flip else "R"
        terms = [("G", dev.g, gate_side), ("D", dev.d, drain_side), ("B", dev.b, "L")]
        if dev.s != dev.b:
            terms.append(("S", dev.s, gate_side))
        for port, net, side in terms:
            if port == "D" and dev.g == dev.d:
                continue  # joined to the gate, which leaves on its own side
            stubs.append((net, side, ports[port], dev, ports))

    # trunks: order per side, nearest the column first; G and VDD outermost on the left (they rise to the mirror)
    left_order = ["X", "N", "RI", "VSS", "VDD", "G"]
    right_order = ["R1", "I1", "N", "VSS", "RI", "G"]
    nets_l = [n for n in left_order if any(s[0] == n and s[1] == "L" for s in stubs)]
    nets_r = sorted({s[0] for s in stubs if s[1] == "R"},
                    key=lambda n: right_order.index(n) if n in right_order else -1)
    extra = [n for n in {s[0] for s in stubs if s[1] == "L"} if n not in nets_l]
    if extra:
        raise ValueError(f"internal: left-side nets without a trunk slot: {extra}")
    trunk_x = {}
    for i, n in enumerate(nets_l):
        x2 = round(col_x1 - CHANNEL_GAP - i * TRUNK_PITCH, 6)
        trunk_x[(n, "L")] = (round(x2 - TRUNK, 6), x2)
    for i, n in enumerate(nets_r):
        x1 = round(col_x2 + CHANNEL_GAP + i * TRUNK_PITCH, 6)
        trunk_x[(n, "R")] = (x1, round(x1 + TRUNK, 6))

    # rails under the column for the nets that have trunks on both sides; VSS lowest (port)
    # VSS always gets the lowest rail (the port), across the column even with no trunk on the right
    both = [n for n in nets_l if n in nets_r or n == "VSS"]
    both.sort(key=lambda n: n == "VSS")
    right_edge = max([col_x2] + [tx2 for (_, side), (_, tx2) in trunk_x.items() if side == "R"])
    rail_y = {}
    for i, n in enumerate(both):
        y2 = round(bottom - CHANNEL_GAP - i * RAIL_PITCH, 6)
        rail_y[n] = (round(y2 - RAIL, 6), y2)

    # stubs: met1 from the port out to the trunk, via at the trunk; trunks span their stubs (and rails)
    reach = {key: [] for key in trunk_x}
    for net, side, box, dev, ports in stubs:
        tx1, tx2 = trunk_x[(net, side)]
        stub = draw.Box(tx1, box.y1, box.x1, box.y2) if side == "L" else draw.Box(box.x2, box.y1, tx2, box.y2)
        for other, obox in ports.items():
            if obox is box:
                continue
            onet = {"G": dev.g, "D": dev.d, "S": dev.s, "B": dev.b}[other]
            if onet != net and not (stub.x2 <= obox.x1 or stub.x1 >= obox.x2 or stub.y2 <= obox.y1
                                    or stub.y1 >= obox.y2):
                raise ValueError(f"internal: {dev.name}.{net} stub crosses its {other} strap")
        draw.rect(c, tech.MET1, stub)
        draw.via12(c, draw.Box(tx1, box.y1, tx2, box.y2))
        reach[(net, side)] += [box.y1, box.y2]
    for n, (ry1, ry2) in rail_y.items():
        lx1, _ = trunk_x[(n, "L")]
        rx2 = trunk_x[(n, "R")][1] if (n, "R") in trunk_x else right_edge
        draw.rect(c, tech.MET1, draw.Box(lx1, ry1, rx2, ry2))
        for side in "LR":
            if (n, side) not in trunk_x:
                continue
            tx1, tx2 = trunk_x[(n, side)]
            draw.via12(c, draw.Box(tx1, ry1, tx2, ry2))
            reach[(n, side)] += [ry1, ry2]

    # -- the mirror above the column, its left edge at the outermost left trunk
    top = max(p[2].y2 for p in placed)
    mb = mir.bbox()
    mx = min(x for x, _ in trunk_x.values())
    my = round(top + MIRROR_GAP - mb.y1, 6)
    mtrans = blk.place(mir, mx, my)
    mports = {p: box.transformed(mtrans) for p, (_, box) in mir.ports.items()}
    vdd_bar = mports["VDD"]
    vx1, vx2 = trunk_x[("VDD", "L")]
    draw.via12(c, draw.Box(vx1, vdd_bar.y1, vx2, vdd_bar.y2))
    reach[("VDD", "L")] += [vdd_bar.y1, vdd_bar.y2]
    in_bar = mports["IN"]
    gx1, gx2 = trunk_x[("G", "L")]
    draw.rect(c, tech.MET2, draw.Box(gx1, in_bar.y1, in_bar.x1, in_bar.y2))  # met2, IN bar out to the G trunk
    reach[("G", "L")] += [in_bar.y1, in_bar.y2]
    for (n, side), (tx1, tx2) in trunk_x.items():
        ys = reach[(n, side)]
        draw.rect(c, tech.MET2, draw.Box(tx1, min(ys), tx2, max(ys)))  # met2 trunk
    wells = draw.Box(min(wells.x1, mx), wells.y1, max(wells.x2, round(mx + mb.x2, 6)), my)
    draw.rect(c, tech.NWELL, wells)  # joins the PMOS wells and the mirror's well

    # -- ports
    right = round(max(tx2 for _, tx2 in trunk_x.values()) + CHANNEL_GAP, 6)
    right = max(right, mports["OUT1"].x2)
    for p in ("OUT1", "OUT2"):
        b = mports[p]
        blk.add_port(p, tech.MET2, draw.Box(b.x1, b.y1, round(max(right, mx + mb.x2), 6), b.y2))
    blk.add_port("VDD", tech.MET1, vdd_bar)
    vss = rail_y["VSS"]
    vss_x2 = trunk_x[("VSS", "R")][1] if ("VSS", "R") in trunk_x else right_edge
    blk.add_port("VSS", tech.MET1, draw.Box(trunk_x[("VSS", "L")][0], vss[0], vss_x2, vss[1]))
    g_reach = reach[("G", "L")]
    blk.add_port("PB", tech.MET2, draw.Box(gx1, min(g_reach), gx2, max(g_reach)))
    return blk
