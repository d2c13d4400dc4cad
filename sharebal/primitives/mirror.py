"""The ratioed PMOS current mirror: one row of equal pfet_01v8 units in common centroid, dummies at VDD.

Provides `mirror(pattern, w_um, l_um, nf, ports, name)`: a Block of equal
units (sharebal.devices.mos, kind "pfet"), one per letter of a one-row
pattern, I = the diode (input) group, other letters = output groups, D =
dummy. Every unit is placed turned by 90 degrees, so that its channel runs
up the row (source at the bottom, drain at the top) and units sit side by
side at the pitch of the device cell's height; their n-wells are joined by
one well over the row, each unit keeps its own n-tap. The pattern is judged
by sharebal.primitives.pattern's common-centroid rule at the drawn pitch
before anything is drawn.

Wiring: met1 VDD bar under the row (port VDD) with every unit's n-tap and
source on it; every gate of an I or output unit via met1/met2 on one met2 bar
across the row (port IN), which the I units' drains join on met1; each output
group's drains up to its own met2 bar over the top of the row (its port);
dummies with gate, drain, source and body on VDD through met1.
"""

from .. import draw, netlist, tech
from ..block import Block
from ..devices import mos as mosdev
from .pattern import DUMMY, Pattern, require_centroid

DIODE = "I"
DEFAULT_PATTERN = ("DBBBBBAIBBBBBD",)
DEFAULT_PORTS = {"I": "IN", "A": "OUT1", "B": "OUT2"}
VDD_BAR = 0.40  # um, met1 VDD bar under the row
VDD_BAR_GAP = 0.20  # um, units' gate and tap straps to the VDD bar (m1.2, 0.14)
IN_BAR = 0.40  # um, met2 gate bar (IN), at most; the via box inside it keeps via.5a / m2.5
OUT_BAR = 0.40  # um, met2 output bars: via.1a 0.15 + 2 x m2.5 0.085 = 0.32 at least
OUT_BAR_GAP = 0.20  # um, between output bars (m2.2, 0.14)


def _check(pattern, w_um, l_um, nf, ports):
    """Validate the parameters; returns (Pattern, ports dict). Raises ValueError naming the parameter."""
    mosdev.check("pfet", w_um, l_um, nf)
    if pattern is None:
        pattern = DEFAULT_PATTERN
    if not isinstance(pattern, Pattern):
        rows = [pattern] if isinstance(pattern, str) else pattern
        try:
            pattern = Pattern.from_rows([r.replace(" ", "") for r in rows])
        except (ValueError, TypeError, AttributeError) as err:
            raise ValueError(f"pattern: {err}") from None
    if pattern.nrows != 1:
        raise ValueError(f"pattern: one row of units is drawn, got {pattern.nrows} rows")
    groups = pattern.groups()
    if DIODE not in groups:
        raise ValueError(f"pattern: needs a diode group {DIODE!r}, got {groups or 'none'}")
    if len(groups) < 2:
        raise ValueError(f"pattern: needs at least one output group besides {DIODE!r}")
    ports = dict(DEFAULT_PORTS if ports is None else ports)
    missing = [k for k in groups if k not in ports]
    if missing:
        raise ValueError(f"ports: no port name for group(s) {', '.join(missing)}")
    names = [ports[k] for k in groups]
    for k in groups:
        p = ports[k]
        if not isinstance(p, str) or not p.isidentifier() or p.upper() == "VDD":
            raise ValueError(f"ports: {k!r} -> {p!r} is not a port name (an identifier other than VDD)")
    if len(set(names)) != len(names):
        raise ValueError(f"ports: two groups share a port name ({names})")
    pitch = tech.snap_up(mosdev.geometry("pfet", w_um, l_um, nf)["cell"].h)
    require_centroid(pattern.units(pitch, pitch), pitch, pitch, what=f"pattern {list(pattern.rows)}")
    return pattern, ports


def mirror(pattern=None, w_um=1.0, l_um=8.0, nf=1, ports=None, name="mirror"):
    """A ratioed PMOS mirror of equal pfet_01v8 units (nf fingers of w_um x l_um, um) as a Block.

    pattern: a one-row Pattern, a string such as "D B B B B B A I B B B B B D"
    (spaces ignored) or a list of one row; default DEFAULT_PATTERN (1:1:10
    with two dummies). ports: {letter: port name}, default I -> IN,
    A -> OUT1, B -> OUT2; letters the pattern lacks are ignored. Ports: VDD
    (met1), the I group's name and one per output group (met2). Subcircuit:
    name VDD IN OUT... (outputs in letter order); groups: {letter: [unit
    centres, um]} at the channels' centres.
    """
    pattern, ports = _check(pattern, w_um, l_um, nf, ports)
    unit = mosdev.mos("pfet", w_um, l_um, nf)
    g = mosdev.geometry("pfet", w_um, l_um, nf)
    cell_box = g["cell"]
    pitch = tech.snap_up(cell_box.h)
    outs = [k for k in pattern.groups() if k != DIODE]
    letters = [ch for ch, _, _ in pattern.cells()]
    counts = {k: letters.count(k) for k in set(letters)}
    text = netlist.render("mirror", name=name, pattern=" ".join(letters), model=mosdev.MODEL["pfet"],
                          l=mosdev.um_text(l_um), w_finger=mosdev.um_text(w_um), nf_unit=nf, in_port=ports[DIODE],
                          n_in=counts[DIODE], outputs=[ports[k] for k in outs], n_dummy=counts.get(DUMMY, 0),
                          groups=[dict(letter=k, port=ports[k], units=counts[k]) for k in outs])
    blk = Block(name, text)
    c = blk.cell

    # units: turned by 90 degrees (unit x -> row y, unit y -> row -x), unit 0's left edge at x = 0
    dx0 = cell_box.y2
    trans = [blk.place(unit, round(dx0 + i * pitch, 6), 0.0, rot=90) for i in range(len(letters))]
    half_w = round(g["diff"].h / 2, 6)
    blk.groups = pattern.units(pitch, pitch, round(dx0 - half_w, 6), round(g["diff"].w / 2, 6))
    row = draw.Box(0.0, cell_box.x1, round(len(letters) * pitch, 6), cell_box.x2)

    # nwell: one well over the row, joining the units' own wells
    draw.rect(c, tech.NWELL, row)
    # met1: VDD bar under the row
    vdd = draw.Box(0.0, round(-VDD_BAR_GAP - VDD_BAR, 6), row.x2, -VDD_BAR_GAP)
    blk.add_port("VDD", tech.MET1, vdd)

    # met2: gate bar (IN) across the G straps, and one bar per output group above the drains
    gx1, gx2 = g["g"].x1, g["g"].x2
    in_h = min(IN_BAR, round(gx2 - gx1, 6))
    in_y1 = tech.snap((gx1 + gx2 - in_h) / 2)
    bars = {}
    for j, k in enumerate(outs):
        y1 = round(g["d"].x1 + j * (OUT_BAR + OUT_BAR_GAP), 6)
        bars[k] = (y1, round(y1 + OUT_BAR, 6))
    active = [i for i, ch in enumerate(letters) if ch != DUMMY]
    for i, (ch, t) in enumerate(zip(letters, trans)):
        s, gate, d, tap = g["s"], g["g"], g["d"], g["tap"]
        # met1, unit frame: n-tap down to the VDD bar; source strap onto the n-tap
        draw.rect(c, tech.MET1, draw.Box(vdd.y1, tap.y1, tap.x1, tap.y2).transformed(t))
        draw.rect(c, tech.MET1, draw.Box(s.x1, tap.y2, s.x2, s.y1).transformed(t))
        if ch in (DIODE, DUMMY):  # met1, gate strap to drain strap
            draw.rect(c, tech.MET1, draw.Box(gate.x2, gate.y1, d.x1, gate.y2).transformed(t))
        if ch == DUMMY:  # met1, gate strap down to the VDD bar
            draw.rect(c, tech.MET1, draw.Box(vdd.y1, gate.y1, gate.x1, gate.y2).transformed(t))
            continue
        col = draw.Box(gate.x1, gate.y1, gate.x2, gate.y2).transformed(t)  # the G strap in the row
        draw.via12(c, draw.Box(col.x1, in_y1, col.x2, round(in_y1 + in_h, 6)))  # via, gate to IN
        if ch in bars:  # met1, drain strap up to its bar; via
            y1, y2 = bars[ch]
            draw.rect(c, tech.MET1, draw.Box(d.x1, d.y1, max(d.x2, y2), d.y2).transformed(t))
            draw.via12(c, draw.Box(col.x1, y1, col.x2, y2))
    cols = [draw.Box(gx1, g["g"].y1, gx2, g["g"].y2).transformed(trans[i]) for i in active]
    span = (min(b.x1 for b in cols), max(b.x2 for b in cols))  # the bars run over every active unit
    blk.add_port(ports[DIODE], tech.MET2, draw.Box(span[0], in_y1, span[1], round(in_y1 + in_h, 6)))
    for k in outs:
        blk.add_port(ports[k], tech.MET2, draw.Box(span[0], bars[k][0], span[1], bars[k][1]))
    return blk

