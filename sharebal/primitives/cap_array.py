"""Unit-capacitor array"""

from dataclasses import dataclass, field

import klayout.db as db

from .. import draw, netlist, tech
from ..block import Block
from ..devices import mim
from ..draw import Box
from .pattern import DUMMY, Pattern, require_centroid

DEFAULT_ROWS = ("XXXXX", "XX1XX", "X121X", "XX1XX", "DXXXD")
DEFAULT_UNIT_UM = 6.92  # about 0.1 pF of cap_mim_m3_1
MODEL = mim.MODEL

RIM = tech.MET3_ENC_CAPM  # capm.3, the bottom plate round each top plate
LANDING_INSET = mim.MET4_INSET  # met4 landing inside the capm (capm.4 - m4.3)
# Keep every met4 landing under 3 um wide, so that the wide-metal spacing of m4.5a/b never applies
# to the straps and stubs between landings.
LANDING_WIDTH = 2.90
NARROW_GAP = tech.CAPM_SPACE  # capm.2a, between units on one bottom plate
TRACK_WIDTH = 0.40  # met4 top-plate track in a channel
SHIELD_WIDTH = 0.40  # met4 shield, room for a via3 with m4.3 round it
SHIELD_MARGIN = 0.10  # capm edge to a shield; its via3 stays capm.5 away
# capm to capm across a channel: shield, m4.2, track, m4.2, shield. The gap also keeps capm.2b
# between two bottom plates and leaves room for a via2 tab (capm.8).
WIDE_GAP = round(2 * SHIELD_MARGIN + 2 * SHIELD_WIDTH + 2 * tech.MET4_SPACE + TRACK_WIDTH, 6)
STRAP_WIDTH = 0.40  # met4 joining two landings of the shared group
STUB_WIDTH = 0.40  # met4 from a landing to its track or to the bus
BAR_WIDTH = 1.00  # met3 port bars above and below the array
BAR_SPACE = 0.50  # between bars (m3.2 0.3)
BAR_SHIELD = 0.40  # met3 strip on the shared plate between two short bars
SHIELDED_SPACE = round(2 * tech.MET3_SPACE + BAR_SHIELD, 6)  # between short bars: m3.2, strip, m3.2
BAR_MARGIN = round(RIM + tech.CAPM_BOTTOM_PLATE_SPACE + 0.06, 6)  # capm to a bar: capm.3 + capm.2b_a
SHARED_BAR_HEIGHT = 0.80  # the shared plate's own bar, merged with its bottom row
BUS_GAP = 1.00  # the last bar to the shared group's met4 bus
BUS_WIDTH = 1.00
B_WIRE = 0.40  # met2 from a bottom-plate tab down to its bar
B_SLOT = 1.00  # pitch of the met2 wires under one column
BAR_REACH = 1.00  # bar beyond each track or bottom-plate wire that lands on it
TAB_DEPTH = round(tech.CAPM_VIA2_SPACE + tech.VIA2_SIZE + tech.MET3_ENC_VIA2, 6)  # capm.8, via2.1a, via2.5


@dataclass
class _Island:
    """Units of one group that touch, on one bottom plate of their own."""
    group: str
    units: list
    side: str = ""
    channel: int = -1
    exit_rows: list = field(default_factory=list)


def _grid(pattern, shared):
    """Plate of every unit: 'S' for the shared group and dummies, else an island index; and the islands."""
    plate = {}
    islands = []
    for letter, r, c in pattern.cells():
        if letter in (shared, DUMMY):
            plate[(r, c)] = "S"
    for letter, r, c in pattern.cells():
        if (r, c) in plate:
            continue

        # flood one island of touching units of this letter
        island = _Island(letter, [])
        todo = [(r, c)]
        while todo:
            u = todo.pop()
            if u in plate:
                continue
            plate[u] = len(islands)
            island.units.append(u)
            ur, uc = u
            for v in ((ur - 1, uc), (ur + 1, uc), (ur, uc - 1), (ur, uc + 1)):
                if v not in plate and 0 <= v[0] < pattern.nrows and 0 <= v[1] < pattern.ncols \
                        and pattern.rows[v[0]][v[1]] == letter:
                    todo.append(v)
        island.units.sort()
        islands.append(island)
    return plate, islands


def _channels(pattern, islands):
    """Give every island a channel (column gap) for its top-plate track; returns {gap: (group, deepest row)}."""
    centre = (pattern.ncols - 1) / 2
    tracks = {}
    for isl in islands:
        cols = [c for _, c in isl.units]
        mean = sum(cols) / len(cols)
        choices = [("left", min(cols)), ("right", max(cols) + 1)]
        if mean > centre:
            choices.reverse()
        for side, gap in choices:
            held = tracks.get(gap)
            if held is None or held[0] == isl.group:
                break
        else:
            raise ValueError(f"pattern: group {isl.group!r} at {isl.units[0]} finds both channels beside it "
                             f"taken by other groups' tracks; spread the groups apart")
        col = gap if side == "left" else gap - 1
        isl.side, isl.channel = side, gap
        isl.exit_rows = [min(r for r, c in isl.units if c == col)]
        deepest = max(isl.exit_rows + ([tracks[gap][1]] if gap in tracks else []))
        tracks[gap] = (isl.group, deepest)
    return tracks


def _mesh(pattern, plate, tracks):
    """How the shared group's landings reach the met4 bus above the array.

    Every vertical pair of shared units is strapped, and every top-row unit
    reaches the bus. Horizontal straps, from the bottom row up, are added
    only where they join what is not joined yet, because each one crosses
    part of two capms and adds wiring capacitance to the shared group.
    Returns (shared units, horizontal straps [(r, c)] to (r, c + 1)). Raises
    ValueError naming a unit that cannot be reached.
    """
    parent = {}

    def find(u):
        while parent[u] != u:
            parent[u] = parent[parent[u]]
            u = parent[u]
        return u

    def join(u, v):
        ru, rv = find(u), find(v)
        if ru == rv:
            return False
        parent[ru] = rv
        return True

    shared = [(r, c) for ch, r, c in pattern.cells() if ch != DUMMY and plate[(r, c)] == "S"]
    for u in shared + ["bus"]:
        parent[u] = u
    for r, c in shared:
        if r == 0:
            join((r, c), "bus")
        if (r + 1, c) in parent:
            join((r, c), (r + 1, c))
    straps = []
    for r, c in sorted(shared, key=lambda u: (-u[0], u[1])):
        blocked = c + 1 in tracks and r <= tracks[c + 1][1]
        if (r, c + 1) in parent and not blocked and join((r, c), (r, c + 1)):
            straps.append((r, c))
    for u in shared:
        if find(u) != find("bus"):
            raise ValueError(f"pattern: the shared group's unit at row {u[0]}, column {u[1]} is cut off from the "
                             f"bus by tracks and other groups; move the groups apart or toward the top")
    return shared, straps


def _check(pattern, unit_um, shared, groups, rename):
    """Validate the parameters before drawing; returns (Pattern, shared letter). Raises ValueError."""
    if pattern is None:
        pattern = Pattern.from_rows(DEFAULT_ROWS)
    elif not isinstance(pattern, Pattern):
        pattern = Pattern.from_rows(pattern, groups)
    if groups is not None:
        for letter in pattern.groups():
            if letter not in groups:
                raise ValueError(f"pattern: group {letter!r} is not one of groups {''.join(groups)!r}")
    if isinstance(unit_um, (int, float)) and not isinstance(unit_um, bool):
        unit_um = (unit_um, unit_um)
    if not isinstance(unit_um, tuple) or len(unit_um) != 2:
        raise ValueError(f"unit_um must be a size or a (w, l) pair in um, not {unit_um!r}")
    try:
        mim.check(*unit_um)
    except ValueError as err:
        raise ValueError(f"unit_um: {err}") from None
    present = pattern.groups()
    if groups is not None:
        for g in groups:
            if g not in present:
                raise ValueError(f"groups: group {g!r} has no unit in the pattern (empty group)")
    if not present:
        raise ValueError("pattern: no group besides dummies")
    if shared is None:
        counts = {g: sum(row.count(g) for row in pattern.rows) for g in present}
        shared = max(present, key=lambda g: (counts[g], -ord(g)))
    if shared not in present:
        raise ValueError(f"shared: group {shared!r} is not in the pattern (groups {''.join(present)})")
    for letter, r, c in pattern.cells():
        edge = r in (0, pattern.nrows - 1) or c in (0, pattern.ncols - 1)
        if edge and letter not in (shared, DUMMY):
            raise ValueError(f"pattern: group {letter!r} at row {r}, column {c} is on the border; the border "
                             f"holds the shared group {shared!r} and dummies only")
    pattern.require_centroid()
    names = [f"{p}{g}" for g in present for p in "AB"]
    for old, new in (rename or {}).items():
        if old not in names:
            raise ValueError(f"rename: no port {old!r} (ports {' '.join(names)})")
        if not isinstance(new, str) or not new.isidentifier():
            raise ValueError(f"rename: {new!r} is not a port name")
    final = [(rename or {}).get(n, n) for n in names]
    if len(set(final)) != len(final):
        raise ValueError(f"rename: two ports would share a name ({' '.join(final)})")
    return pattern, shared


def _positions(pattern, plate, tracks, w, l):
    """Lower-left corner of each column's and row's capm (um) from the gaps that plates and tracks need."""
    def col_gap(c):
        change = any(plate[(r, c - 1)] != plate[(r, c)] for r in range(pattern.nrows))
        return WIDE_GAP if change or c in tracks else NARROW_GAP

    def row_gap(r):
        change = any(plate[(r - 1, c)] != plate[(r, c)] for c in range(pattern.ncols))
        return WIDE_GAP if change else NARROW_GAP

    xs = [0.0]
    for c in range(1, pattern.ncols):
        xs.append(round(xs[-1] + w + col_gap(c), 6))
    ys = [0.0] * pattern.nrows
    for r in range(pattern.nrows - 2, -1, -1):
        ys[r] = round(ys[r + 1] + l + row_gap(r + 1), 6)
    return xs, ys


def _landing(w, l):
    """The met4 landing of a unit in its own frame: a strip down the capm's middle, capm.4 round its cuts."""
    full = Box(0.0, 0.0, w, l).grow(-LANDING_INSET)
    if full.w <= LANDING_WIDTH:
        return full
    x1 = tech.snap(w / 2 - LANDING_WIDTH / 2)
    return Box(x1, full.y1, round(x1 + LANDING_WIDTH, 6), full.y2)


def _mean_pitch(starts, size):
    """The mean distance between neighbouring unit centres, or the unit's size with a narrow gap."""
    if len(starts) < 2:
        return round(size + NARROW_GAP, 6)
    return abs(starts[-1] - starts[0]) / (len(starts) - 1)


def _track_spans(tracks, xs, w):
    """{gap: (x1, x2)} of each met4 top-plate track, centred in its column gap."""
    spans = {}
    for gap in tracks:
        xa = round(xs[gap - 1] + w, 6)
        mid = round(xa + (xs[gap] - xa) / 2, 6)
        spans[gap] = (tech.snap(mid - TRACK_WIDTH / 2), tech.snap(mid + TRACK_WIDTH / 2))
    return spans


def _bottom_wires(islands, capm):
    """(island index, row, column, x1, x2) of each met2 wire from an island's bottom plate down."""
    slots = {}
    for i, isl in enumerate(islands):
        r = max(u[0] for u in isl.units)
        c = min(cc for rr, cc in isl.units if rr == r)
        slots.setdefault(c, []).append(i)
    wires = []
    for c, members in slots.items():
        for k, i in enumerate(members):
            r = max(u[0] for u in islands[i].units if u[1] == c)
            cx = tech.snap(capm(r, c).cx + (k - (len(members) - 1) / 2) * B_SLOT)
            wires.append((i, r, c, tech.snap(cx - B_WIRE / 2), tech.snap(cx + B_WIRE / 2)))
    return wires


def _bar_span(bar_span_um, full, track_spans, wires):
    """The bars' x span: full when bar_span_um is None, else checked to hold every track and wire."""
    if bar_span_um is None:
        return full
    if (not isinstance(bar_span_um, tuple) or len(bar_span_um) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in bar_span_um)):
        raise ValueError(f"bar_span_um must be an (x1, x2) pair in um, not {bar_span_um!r}")
    x1, x2 = (round(float(v), 6) for v in bar_span_um)
    if not (tech.on_grid(x1) and tech.on_grid(x2)):
        raise ValueError(f"bar_span_um {bar_span_um} is off the {tech.GRID} um grid")
    if x1 - tech.MET3_SPACE - BAR_SHIELD < full[0] or x2 > full[1] or x2 <= x1:
        raise ValueError(f"bar_span_um {bar_span_um} must lie within the array's {full[0]} to {full[1]} um, "
                         f"with {round(tech.MET3_SPACE + BAR_SHIELD, 6)} um left of it for the shields' leg")
    ends = list(track_spans.values()) + [(a, b) for _, _, _, a, b in wires]
    for a, b in ends:
        if a - BAR_REACH < x1 - 1e-9 or b + BAR_REACH > x2 + 1e-9:
            raise ValueError(f"bar_span_um {bar_span_um} leaves out a track or bottom-plate wire at {a} to {b} um "
                             f"(each needs {BAR_REACH} um of bar beside it)")
    return x1, x2


def cap_array(pattern=None, unit_um=DEFAULT_UNIT_UM, shared=None, groups=None, rename=None, name="cap_array",
              bar_span_um=None):
    """A common-centroid array of cap_mim_m3_1 units as a Block.

    pattern: a Pattern or a list of rows of group letters, row 0 at the top
    (default DEFAULT_ROWS: 18 units of X round a cross of group 1, 4 units,
    with group 2, 1 unit, at its centre, and 2 dummies at the bottom
    corners).
    unit_um: the unit's capm size, w = l, or a (w, l) pair, um (2 to 30 on
    the 5 nm grid). shared: the group that fills the array, shares one bottom
    plate and serves as the others' dummies (default: the largest group).
    groups: the letters expected, each of which must have a unit. rename:
    {port: new name}. bar_span_um: (x1, x2) of the other groups' port bars,
    um from the first unit's left edge (default: the array's width); it must
    hold every track and bottom-plate wire with BAR_REACH of bar beside it.
    Short bars couple less to each other and to the bus.

    Ports: A<g> (top plate) and B<g> (bottom plate) for each group g, shared
    group first, then the others in order. The shared group's A is the met4
    bus above the array, its B a met3 bar under it; every other A is a met3 bar above
    the array and every other B a met3 bar below it. Dummies have both plates
    on the shared group's B. Subcircuit: name and the ports in that order.

    The shared group's units and the dummies sit on one met3 bottom plate at
    capm.2a. Every other group's touching units make an island with its own
    plate, at the wide gap from the rest. Each island's top plates leave on a
    met4 track up a column gap, between two met4 shields tied by via3 to the
    shared bottom plate below; its bottom plate leaves by a via2 tab and a
    met2 wire down under the array. The shared group's landings are joined by
    met4 straps and reach the bus from the top row.
    """
    pattern, shared = _check(pattern, unit_um, shared, groups, rename)
    if isinstance(unit_um, (int, float)):
        unit_um = (unit_um, unit_um)
    w, l = float(unit_um[0]), float(unit_um[1])
    plate, islands = _grid(pattern, shared)
    tracks = _channels(pattern, islands)
    shared_units, row_straps = _mesh(pattern, plate, tracks)
    xs, ys = _positions(pattern, plate, tracks, w, l)
    others = [g for g in pattern.groups() if g != shared]
    order = [shared] + others

    def capm(r, c):
        return Box(xs[c], ys[r], round(xs[c] + w, 6), round(ys[r] + l, 6))

    # check the bars' span
    track_spans = _track_spans(tracks, xs, w)
    wires = _bottom_wires(islands, capm)
    full = (round(xs[0] - RIM, 6), round(xs[-1] + w + RIM, 6))
    bar_x = _bar_span(bar_span_um, full, track_spans, wires)
    space = BAR_SPACE if bar_span_um is None else SHIELDED_SPACE

    # check the drawn centres
    centres = {}
    for letter, r, c in pattern.cells():
        b = capm(r, c)
        centres.setdefault(letter, []).append((round(b.cx, 6), round(b.cy, 6)))
    px = _mean_pitch(xs, w)
    py = _mean_pitch(ys, l)
    require_centroid(centres, px, py, what=f"pattern {list(pattern.rows)} as drawn")

    # write the schematic
    rename = rename or {}
    port = {n: rename.get(n, n) for g in order for n in (f"A{g}", f"B{g}")}
    units = []
    for letter, r, c in pattern.cells():
        if letter == DUMMY:
            a = b = port[f"B{shared}"]
        else:
            a, b = port[f"A{letter}"], port[f"B{letter}"]
        units.append(dict(name=f"{r}_{c}", a=a, b=b))
    ports = [port[n] for g in order for n in (f"A{g}", f"B{g}")]
    text = netlist.render("cap_array", name=name, ports=ports, model=MODEL, w=mim.um_text(w), l=mim.um_text(l),
                          units=units, rows=list(pattern.rows))
    blk = Block(name, text)
    c_ = blk.cell
    blk.groups = centres

    # place the units
    own = _landing(w, l)
    unit = blk.layout.create_cell(f"{name}_unit")
    draw.rect(unit, tech.CAPM, Box(0.0, 0.0, w, l))
    draw.cut_array(unit, tech.VIA3, own, tech.VIA3_SIZE, tech.VIA3_SPACE, tech.MET4_ENC_VIA3, tech.MET4_ENC_VIA3)
    draw.rect(unit, tech.MET4, own)
    for _, r, c in pattern.cells():
        c_.insert(db.CellInstArray(unit.cell_index(), db.Trans(tech.dbu(xs[c]), tech.dbu(ys[r]))))

    def landing(r, c):
        return own.moved(xs[c], ys[r])

    # draw the met3 bottom plates
    plates = {}
    for _, r, c in pattern.cells():
        key = plate[(r, c)]
        region = plates.setdefault(key, db.Region())
        region.insert(capm(r, c).grow(RIM).dbox())
        if c + 1 < pattern.ncols and plate[(r, c + 1)] == key:
            region.insert(Box(xs[c] + w, ys[r] - RIM, xs[c + 1], ys[r] + l + RIM).dbox())
        if r + 1 < pattern.nrows and plate[(r + 1, c)] == key:
            region.insert(Box(xs[c] - RIM, ys[r + 1] + l, xs[c] + w + RIM, ys[r]).dbox())
        if c + 1 < pattern.ncols and r + 1 < pattern.nrows and \
                plate[(r, c + 1)] == plate[(r + 1, c)] == plate[(r + 1, c + 1)] == key:
            region.insert(Box(xs[c] + w, ys[r + 1] + l, xs[c + 1], ys[r]).dbox())

    # strap the shared landings
    for r, c in shared_units:
        if (r + 1, c) in shared_units:
            cx = capm(r, c).cx
            draw.rect(c_, tech.MET4, Box(tech.snap(cx - STRAP_WIDTH / 2), landing(r + 1, c).y2,
                                         tech.snap(cx + STRAP_WIDTH / 2), landing(r, c).y1))
    for r, c in row_straps:
        cy = capm(r, c).cy
        draw.rect(c_, tech.MET4, Box(landing(r, c).x2, tech.snap(cy - STRAP_WIDTH / 2),
                                     landing(r, c + 1).x1, tech.snap(cy + STRAP_WIDTH / 2)))

    # tie the dummies' top plates
    for letter, r, c in pattern.cells():
        if letter != DUMMY:
            continue
        _tie_dummy(c_, pattern, plate, tracks, capm, landing, r, c)

    # run the top-plate tracks
    top = round(ys[0] + l, 6)
    bar_y = {}
    for k, grp in enumerate(others):
        y1 = round(top + BAR_MARGIN + k * (BAR_WIDTH + space), 6)
        bar_y[grp] = (y1, round(y1 + BAR_WIDTH, 6))
    for gap, (grp, deepest) in sorted(tracks.items()):
        t1, t2 = track_spans[gap]
        bottom = tech.snap(capm(deepest, gap).cy - STUB_WIDTH / 2)
        draw.rect(c_, tech.MET4, Box(t1, bottom, t2, bar_y[grp][1]))
        draw.via34(c_, Box(t1, bar_y[grp][0], t2, bar_y[grp][1]))
        stubs = {"left": [], "right": []}
        for isl in islands:
            if isl.channel != gap:
                continue
            for r in isl.exit_rows:
                cy = capm(r, 0).cy
                y1, y2 = tech.snap(cy - STUB_WIDTH / 2), tech.snap(cy + STUB_WIDTH / 2)
                if isl.side == "left":  # island right of the channel
                    draw.rect(c_, tech.MET4, Box(t1, y1, landing(r, gap).x1, y2))
                    stubs["right"].append((y1, y2))
                else:
                    draw.rect(c_, tech.MET4, Box(landing(r, gap - 1).x2, y1, t2, y2))
                    stubs["left"].append((y1, y2))
        # Shield only where another group's plate is near, up to the first row with the shared plate
        # on both sides to tie to. Beside shared units alone a shield only adds to their capacitance.
        near = [r for r in range(deepest + 1) if plate[(r, gap - 1)] != "S" or plate[(r, gap)] != "S"]
        ties = [r for r in range(min(near)) if plate[(r, gap - 1)] == plate[(r, gap)] == "S"] if near else []
        shield_top = round(capm(ties[-1], gap).y2, 6) if ties else top
        s_left = (tech.snap(t1 - tech.MET4_SPACE - SHIELD_WIDTH), round(t1 - tech.MET4_SPACE, 6))
        s_right = (round(t2 + tech.MET4_SPACE, 6), tech.snap(t2 + tech.MET4_SPACE + SHIELD_WIDTH))
        for side, (x1, x2) in (("left", s_left), ("right", s_right)):
            _shield(c_, pattern, plate, capm, gap, x1, x2, bottom, shield_top, stubs[side])

    # bring the bottom plates down
    bottom_edge = ys[-1]
    shared_bar = Box(round(xs[0] - RIM, 6), round(bottom_edge - RIM - SHARED_BAR_HEIGHT, 6),
                     round(xs[-1] + w + RIM, 6), round(bottom_edge - RIM, 6))
    plates["S"].insert(shared_bar.dbox())
    low_y = {}
    for k, grp in enumerate(others):
        y2 = round(bottom_edge - BAR_MARGIN - k * (BAR_WIDTH + space), 6)
        low_y[grp] = (round(y2 - BAR_WIDTH, 6), y2)
    for i, r, c, x1, x2 in wires:
        cap_bottom = capm(r, c).y1
        plates[i].insert(Box(x1, round(cap_bottom - TAB_DEPTH, 6), x2, cap_bottom).dbox())
        via_top = round(cap_bottom - tech.CAPM_VIA2_SPACE, 6)
        vx = tech.snap((x1 + x2) / 2 - tech.VIA2_SIZE / 2)
        draw.rect(c_, tech.VIA2, Box(vx, round(via_top - tech.VIA2_SIZE, 6), round(vx + tech.VIA2_SIZE, 6), via_top))
        y_bar = low_y[islands[i].group]
        draw.rect(c_, tech.MET2, Box(x1, y_bar[0], x2, round(via_top + tech.MET2_ENC_VIA2_END, 6)))
        draw.via23(c_, Box(x1, y_bar[0], x2, y_bar[1]))

    # Shield short bars from each other by met3 strips on the shared plate, each tied to it by a met3
    # leg left of the bars: a floating plate of one group would otherwise move the next group's.
    if bar_span_um is not None:
        leg = (round(bar_x[0] - tech.MET3_SPACE - BAR_SHIELD, 6), round(bar_x[0] - tech.MET3_SPACE, 6))
        for k in range(len(others) - 1):
            lower, upper = bar_y[others[k]], bar_y[others[k + 1]]
            strip = Box(leg[0], round(lower[1] + tech.MET3_SPACE, 6), bar_x[1], round(upper[0] - tech.MET3_SPACE, 6))
            plates["S"].insert(strip.dbox())
            plates["S"].insert(Box(leg[0], top, leg[1], strip.y2).dbox())
            upper, lower = low_y[others[k]], low_y[others[k + 1]]
            strip = Box(leg[0], round(lower[1] + tech.MET3_SPACE, 6), bar_x[1], round(upper[0] - tech.MET3_SPACE, 6))
            plates["S"].insert(strip.dbox())
            plates["S"].insert(Box(leg[0], strip.y1, leg[1], shared_bar.y2).dbox())

    for region in plates.values():
        c_.shapes(draw.layer(blk.layout, tech.MET3)).insert(region.merged())

    # join the top row to the bus
    bus_y = round(top + BAR_MARGIN + len(others) * (BAR_WIDTH + space) + BUS_GAP, 6)
    for r, c in shared_units:
        if r == 0:
            b = landing(r, c)
            draw.rect(c_, tech.MET4, Box(tech.snap(b.cx - STUB_WIDTH / 2), b.y2, tech.snap(b.cx + STUB_WIDTH / 2), bus_y))

    # add the ports
    blk.add_port(port[f"A{shared}"], tech.MET4, Box(full[0], bus_y, full[1], round(bus_y + BUS_WIDTH, 6)))
    blk.add_port(port[f"B{shared}"], tech.MET3, shared_bar)
    for grp in others:
        blk.add_port(port[f"A{grp}"], tech.MET3, Box(bar_x[0], bar_y[grp][0], bar_x[1], bar_y[grp][1]))
        blk.add_port(port[f"B{grp}"], tech.MET3, Box(bar_x[0], low_y[grp][0], bar_x[1], low_y[grp][1]))
    return blk


def cap_unit(unit_um=DEFAULT_UNIT_UM, name="cap_unit"):
    """One unit as cap_array draws it, alone: the reference C_unit of the ratio bench.

    Ports A (the met4 landing, top plate) and B (met3, the bottom plate's
    rim). Subcircuit NAME A B.
    """
    if isinstance(unit_um, (int, float)) and not isinstance(unit_um, bool):
        unit_um = (unit_um, unit_um)
    try:
        mim.check(*unit_um)
    except (TypeError, ValueError) as err:
        raise ValueError(f"unit_um: {err}") from None
    w, l = float(unit_um[0]), float(unit_um[1])
    blk = Block(name, netlist.render("mim", name=name, w=mim.um_text(w), l=mim.um_text(l)))
    own = _landing(w, l)
    plate = Box(0.0, 0.0, w, l).grow(RIM)
    draw.rect(blk.cell, tech.MET3, plate)
    draw.rect(blk.cell, tech.CAPM, Box(0.0, 0.0, w, l))
    draw.cut_array(blk.cell, tech.VIA3, own, tech.VIA3_SIZE, tech.VIA3_SPACE, tech.MET4_ENC_VIA3, tech.MET4_ENC_VIA3)
    blk.add_port("A", tech.MET4, own)
    blk.add_port("B", tech.MET3, Box(plate.x1, plate.y1, 0.0, plate.y2))
    return blk


def _tie_dummy(cell, pattern, plate, tracks, capm, landing, r, c):
    """A dummy's landing to the shared plate: via3 in the first gap below, above, left or right of it."""
    half = tech.VIA3_SIZE / 2
    reach = half + tech.MET4_ENC_VIA3
    for dr, dc in ((1, 0), (-1, 0), (0, -1), (0, 1)):
        rr, cc = r + dr, c + dc
        if not (0 <= rr < pattern.nrows and 0 <= cc < pattern.ncols) or plate[(rr, cc)] != "S":
            continue
        here, there = capm(r, c), capm(rr, cc)
        if dr:
            gy = tech.snap((here.y1 + there.y2) / 2 if dr > 0 else (here.y2 + there.y1) / 2)
            cx = tech.snap(here.cx)
            edge = landing(r, c).y1 if dr > 0 else landing(r, c).y2
            y1, y2 = sorted((edge, round(gy - reach if dr > 0 else gy + reach, 6)))
            draw.rect(cell, tech.MET4, Box(round(cx - reach, 6), y1, round(cx + reach, 6), y2))
            draw.rect(cell, tech.VIA3, Box(round(cx - half, 6), round(gy - half, 6), round(cx + half, 6), round(gy + half, 6)))
            return
        gap = c if dc < 0 else c + 1
        if gap in tracks and r <= tracks[gap][1]:
            continue
        gx = tech.snap((here.x1 + there.x2) / 2 if dc < 0 else (here.x2 + there.x1) / 2)
        cy = tech.snap(here.cy)
        edge = landing(r, c).x1 if dc < 0 else landing(r, c).x2
        x1, x2 = sorted((edge, round(gx + reach if dc < 0 else gx - reach, 6)))
        draw.rect(cell, tech.MET4, Box(x1, round(cy - reach, 6), x2, round(cy + reach, 6)))
        draw.rect(cell, tech.VIA3, Box(round(gx - half, 6), round(cy - half, 6), round(gx + half, 6), round(cy + half, 6)))
        return
    raise ValueError(f"pattern: the dummy at row {r}, column {c} has no shared neighbour to tie its top plate to")


def _shield(cell, pattern, plate, capm, gap, x1, x2, bottom, top, stubs):
    """One side's met4 shield from the track's bottom to the array's top, cut at stubs, tied by via3s.

    A piece with no row that has the shared plate under the channel would float, so it is not drawn.
    """
    cuts = sorted(stubs)
    pieces = []
    lo = bottom
    for y1, y2 in cuts:
        if y1 - tech.MET4_SPACE > lo:
            pieces.append((lo, round(y1 - tech.MET4_SPACE, 6)))
        lo = round(max(lo, y2 + tech.MET4_SPACE), 6)
    if top > lo:
        pieces.append((lo, top))
    half = tech.VIA3_SIZE / 2
    cx = tech.snap((x1 + x2) / 2)
    for p1, p2 in pieces:
        vias = []
        for r in range(pattern.nrows):
            if plate[(r, gap - 1)] != "S" or plate[(r, gap)] != "S":
                continue
            cy = tech.snap(capm(r, gap).cy)
            if p1 + half + tech.MET4_ENC_VIA3 <= cy <= p2 - half - tech.MET4_ENC_VIA3:
                vias.append(cy)
        if not vias:
            continue
        draw.rect(cell, tech.MET4, Box(x1, p1, x2, p2))
        for cy in vias:
            draw.rect(cell, tech.VIA3, Box(round(cx - half, 6), round(cy - half, 6), round(cx + half, 6), round(cy + half, 6)))
