"""Unit patterns of matched arrays and the one common-centroid rule that judges them.

Provides `Pattern` (a grid of group letters, D for dummy; `Pattern.from_rows`
refuses ragged rows and unknown characters), `centroid_offenders(units,
px_um, py_um)` (the rule: each group's centroid, groups other than D, lies
within half a unit pitch plus one 5 nm grid step of the array's common
centroid, the mean of all units, dummies included, in x and in y
separately) and `require_centroid(...)`, which raises ValueError naming the
group and its distance. The rule takes unit centres in um and the pitch, so
that a check reading GDS uses the same function as the generators.
"""

from dataclasses import dataclass

from .. import tech

DUMMY = "D"
LETTERS = set("ABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789")


@dataclass(frozen=True)
class Offender:
    """A group whose centroid is too far from the common centroid along one axis (um)."""
    group: str
    axis: str  # "x" or "y"
    distance_um: float
    limit_um: float

    def __str__(self):
        return (f"group {self.group!r}: centroid off by {self.distance_um:.4f} um in {self.axis} "
                f"(limit {self.limit_um:.4f} um)")


def centroid_offenders(units, px_um, py_um, grid_um=tech.GRID, dummy=DUMMY):
    """The common-centroid rule. Returns the offenders, [] when the rule holds.

    units: {group: [(x_um, y_um), ...]} unit centres, the dummy group included.
    px_um, py_um: the unit pitch in x and y. A group other than `dummy` offends
    when |its centroid - the mean of all units| exceeds px_um / 2 + grid_um in
    x, or py_um / 2 + grid_um in y (each axis on its own). Offenders are listed
    in the order of `units`, x before y.
    """
    if px_um <= 0 or py_um <= 0:
        raise ValueError(f"pitch must be positive, got px_um={px_um}, py_um={py_um}")
    every = [p for pts in units.values() for p in pts]
    if not every:
        raise ValueError("units: no unit given")
    cx = sum(x for x, _ in every) / len(every)
    cy = sum(y for _, y in every) / len(every)
    out = []
    for group, pts in units.items():
        if group == dummy:
            continue
        if not pts:
            raise ValueError(f"units: group {group!r} has no unit")
        gx = sum(x for x, _ in pts) / len(pts)
        gy = sum(y for _, y in pts) / len(pts)
        for axis, dist, pitch in (("x", abs(gx - cx), px_um), ("y", abs(gy - cy), py_um)):
            limit = pitch / 2 + grid_um
            if dist > limit + 1e-7:  # 0.1 pm: float noise only; 1 nm past the limit offends
                out.append(Offender(group, axis, round(dist, 7), round(limit, 7)))
    return out


def require_centroid(units, px_um, py_um, grid_um=tech.GRID, dummy=DUMMY, what="pattern"):
    """Raise ValueError naming every offending group and its distance (see centroid_offenders)."""
    bad = centroid_offenders(units, px_um, py_um, grid_um, dummy)
    if bad:
        raise ValueError(f"{what} breaks the common-centroid rule: " + "; ".join(map(str, bad)))


@dataclass(frozen=True)
class Pattern:
    """A grid of group letters, rows[0] the top row; D marks a dummy unit."""
    rows: tuple

    @classmethod
    def from_rows(cls, rows, groups=None):
        """A Pattern from a list of equal-length strings of group letters.

        Letters are A-Z and 0-9 (D is the dummy); groups, if given, is the
        set of group letters allowed besides D. Refuses an empty pattern,
        ragged rows and unknown characters, naming the row and column.
        """
        if isinstance(rows, str):
            raise ValueError("rows: give a list of strings, one a row, not one string")
        rows = tuple(rows)
        if not rows or not all(isinstance(r, str) for r in rows) or not rows[0]:
            raise ValueError(f"rows: a pattern needs at least one non-empty row of letters, got {rows!r}")
        width = len(rows[0])
        allowed = LETTERS if groups is None else set(groups) | {DUMMY}
        for r, row in enumerate(rows):
            if len(row) != width:
                raise ValueError(f"rows: row {r} ({row!r}) has {len(row)} units, row 0 has {width} (ragged pattern)")
            for c, ch in enumerate(row):
                if ch not in allowed or ch not in LETTERS:
                    raise ValueError(f"rows: unknown character {ch!r} at row {r}, column {c} "
                                     f"(allowed: {''.join(sorted(allowed & LETTERS))})")
        return cls(rows)

    @property
    def nrows(self):
        return len(self.rows)

    @property
    def ncols(self):
        return len(self.rows[0])

    def groups(self):
        """The group letters other than D, sorted."""
        return sorted({ch for row in self.rows for ch in row} - {DUMMY})

    def cells(self):
        """[(group, row, column)] of every unit, row 0 at the top."""
        return [(ch, r, c) for r, row in enumerate(self.rows) for c, ch in enumerate(row)]

    def units(self, px_um, py_um, x0_um=0.0, y0_um=0.0):
        """{group: [(x_um, y_um)]} unit centres, column c at x0 + c px, row r at y0 + (nrows - 1 - r) py."""
        out = {}
        for ch, r, c in self.cells():
            out.setdefault(ch, []).append((round(x0_um + c * px_um, 6), round(y0_um + (self.nrows - 1 - r) * py_um, 6)))
        return out

    def offenders(self, px_um=1.0, py_um=1.0):
        """centroid_offenders of this pattern at pitch (px_um, py_um)."""
        return centroid_offenders(self.units(px_um, py_um), px_um, py_um)

    def require_centroid(self, px_um=1.0, py_um=1.0):
        """Raise ValueError if a group breaks the common-centroid rule at this pitch."""
        require_centroid(self.units(px_um, py_um), px_um, py_um, what=f"pattern {list(self.rows)}")
