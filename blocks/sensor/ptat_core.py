"""Build case: ptat_core, the sensing core of the sensor front end.

    python -m sharebal.build blocks/sensor/ptat_core.py

The reference and its 1:1:10 mirror (sharebal.primitives.reference, cell
bias) sit above the pnp array (sharebal.primitives.bjt_array): OUT1 feeds Q1's
emitters (E1, about 100 nA), OUT2 Q2's (E2, about 1 uA); bases and
collectors are on VSS. PB, the reference's mirror gate, leaves at the left
edge for the bias of other PMOS devices. Ports VDD, VSS, E1, E2 and PB are
labelled on metal in the top cell. The schematic comes from
sharebal/netlist/ptat_core.spice.j2.
"""

from sharebal import draw, netlist, tech
from sharebal.block import Block
from sharebal.primitives.bjt_array import bjt_array
from sharebal.primitives.reference import RAIL, reference

K_OUT2 = 10  # Q2's current over Q1's (the specification's 100 nA and 1 uA)

# The sensor's choice within the device budget of 24 extracted devices (docs/ptat_core.md,
# "Device count"): Q1 and Q2 of two units each cross-coupled with no dummies, no dummies at the
# mirror's ends, P2 of two units, one triode device, and a start-up of one device each.
ARRAY_ROWS = ("12", "21")
REFERENCE = dict(k=2, n_r=1, l_r=13.0, n_ip=1, l_ip=20.0, m_inv=1, w_inv=2.0, mirror_dummies=False)
BIAS_GAP = 1.0  # um, the array's guard ring to the reference's VSS rail
WIRE = 0.40  # um, met2 emitter wires
WIRE_GAP = 0.60  # um, emitter wires to the blocks beside them (m2.2 0.14)


def ptat_core(name="ptat_core"):
    """The sensing core as a Block: ports VDD (met1), VSS (met1), E1, E2 and PB (met2)."""
    arr = bjt_array(ARRAY_ROWS)
    bias = reference(k_out2=K_OUT2, **REFERENCE)
    q1 = len(arr.groups["1"])
    q2 = len(arr.groups["2"])
    text = netlist.render("ptat_core", name=name, k_out2=K_OUT2, bias=bias.name, array=arr.name,
                          q1_units=q1, q2_units=q2)
    blk = Block(name, text)
    c = blk.cell

    # the array at the origin, the reference above it, centred on it
    a_box = arr.bbox()
    blk.place(arr, 0.0, 0.0)
    b_box = bias.bbox()
    bx = tech.snap((a_box.x1 + a_box.x2) / 2 - (b_box.x1 + b_box.x2) / 2)
    by = tech.snap(a_box.y2 + BIAS_GAP - b_box.y1)
    bt = blk.place(bias, bx, by)
    a_ports = {p: box for p, (_, box) in arr.ports.items()}
    b_ports = {p: box.transformed(bt) for p, (_, box) in bias.ports.items()}

    # VSS: met1 from the reference's VSS rail down to the guard ring's top strip
    rail, ring = b_ports["VSS"], a_ports["VSS"]
    x1, x2 = max(rail.x1, ring.x1), min(rail.x2, ring.x2)
    draw.rect(c, tech.MET1, draw.Box(x1, ring.y1, x2, rail.y2))

    # E1: OUT1's bar out to the left, down beside the array to Q1's emitter bar (met2)
    left = round(min(a_box.x1, b_box.x1 + bx) - WIRE_GAP - WIRE, 6)
    out1, e1 = b_ports["OUT1"], a_ports["E1"]
    draw.rect(c, tech.MET2, draw.Box(left, out1.y1, out1.x1, out1.y2))
    e1_wire = draw.Box(left, e1.y1, round(left + WIRE, 6), out1.y2)
    draw.rect(c, tech.MET2, draw.Box(left, e1.y1, e1.x2, round(e1.y1 + WIRE, 6)))
    # E2: OUT2's bar out to the right, down beside the array to Q2's emitter bar (met2)
    right = round(max(a_box.x2, b_box.x2 + bx) + WIRE_GAP + WIRE, 6)
    out2, e2 = b_ports["OUT2"], a_ports["E2"]
    draw.rect(c, tech.MET2, draw.Box(out2.x2, out2.y1, right, out2.y2))
    e2_wire = draw.Box(round(right - WIRE, 6), e2.y1, right, out2.y2)
    draw.rect(c, tech.MET2, draw.Box(e2.x1, e2.y1, right, round(e2.y1 + WIRE, 6)))

    # PB: the G trunk's foot out to the left on met1, under the E1 wire, up to a met2 pin
    # The bridge needs no via on the trunk because the reference's G rail lands on the trunk's foot.
    trunk = b_ports["PB"]
    pin_x1 = round(left - WIRE_GAP - WIRE, 6)
    pb_pin = draw.Box(pin_x1, trunk.y1, round(pin_x1 + WIRE, 6), round(trunk.y1 + RAIL, 6))
    draw.rect(c, tech.MET1, draw.Box(pin_x1, pb_pin.y1, trunk.x2, pb_pin.y2))
    draw.via12(c, pb_pin)

    blk.add_port("VDD", tech.MET1, b_ports["VDD"])
    blk.add_port("VSS", tech.MET1, rail)
    blk.add_port("E1", tech.MET2, e1_wire)
    blk.add_port("E2", tech.MET2, e2_wire)
    blk.add_port("PB", tech.MET2, pb_pin)
    return blk


def blocks():
    return [ptat_core()]
