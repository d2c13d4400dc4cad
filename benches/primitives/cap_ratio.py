"""Capacitor-ratio post script."""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sharebal.figures import LogError, number, printed

LINE = re.compile(r"^\s*((?:c|cq|n|k)_\w+)\s*=\s*(.*?)\s*$", re.I)
UNIT = re.compile(r"(c|cq)_(unit|drawn)_ff")
GROUP = re.compile(r"(c|cq)_([a-z0-9]+)_([a-z0-9]+)_ff")
COUNT = re.compile(r"n_([a-z0-9]+)_([a-z0-9]+)")
COUPLING = re.compile(r"k_([a-z0-9]+)_([a-z0-9]+)_([a-z0-9]+)_ff")


@dataclass
class Group:
    array: str
    name: str
    c_ff: float
    cq_ff: float
    units: int

    @property
    def label(self):
        return f"{self.array} {self.name.upper()}"


@dataclass
class Bench:
    c_unit_ff: float
    cq_unit_ff: float
    c_drawn_ff: float
    cq_drawn_ff: float
    groups: list
    couplings: dict = field(default_factory=dict)


def capacitance(found, name):
    value = number(found, name)
    if value <= 0:
        raise LogError(f"{name} = {value:g} is not a positive capacitance")
    return value


def count(found, name):
    value = number(found, name)
    if value <= 0 or value != int(value):
        raise LogError(f"{name} = {found[name][0]} is not a positive whole number of units")
    return int(value)


def read(text):
    """The bench's figures from a run's log text, each checked."""
    found = printed(text, LINE, lower=True)

    # sort the names into unit, groups and couplings
    seen, couplings = {}, {}
    for name in found:
        if UNIT.fullmatch(name):
            continue
        if match := GROUP.fullmatch(name):
            seen.setdefault((match[2], match[3]), set()).add(match[1])
        elif match := COUNT.fullmatch(name):
            seen.setdefault((match[1], match[2]), set()).add("n")
        elif match := COUPLING.fullmatch(name):
            couplings[(match[1], match[2], match[3])] = name
    if not seen:
        raise LogError("no group: no c_<array>_<group>_ff, cq_<array>_<group>_ff or n_<array>_<group> printed")

    # read the unit and every group
    units = ("c_unit_ff", "cq_unit_ff", "c_drawn_ff", "cq_drawn_ff")
    for name in units:
        if name not in found:
            raise LogError(f"{name} printed 0 times, not once")
    bench = Bench(*(capacitance(found, name) for name in units), [])
    for (array, group) in seen:
        names = {"c": f"c_{array}_{group}_ff", "cq": f"cq_{array}_{group}_ff", "n": f"n_{array}_{group}"}
        for name in names.values():
            if name not in found:
                raise LogError(f"{name} printed 0 times, not once (group {array} {group.upper()} has other figures)")
        bench.groups.append(Group(array, group, capacitance(found, names["c"]), capacitance(found, names["cq"]),
                                  count(found, names["n"])))

    # read the coupling between every two groups of an array
    members = {}
    for group in bench.groups:
        members.setdefault(group.array, []).append(group.name)
    for (array, source, target), name in couplings.items():
        if source == target or source not in members.get(array, []) or target not in members.get(array, []):
            raise LogError(f"{name} names no two groups of one array")
    for array, names in members.items():
        for source in names:
            for target in names:
                if source != target and (array, source, target) not in couplings:
                    raise LogError(f"k_{array}_{source}_{target}_ff printed 0 times, not once")
    if not couplings:
        raise LogError("no k_ figure: no array has two groups, so stray_ff can't be measured")
    bench.couplings = {key: number(found, name) for key, name in couplings.items()}
    return bench


def error_pct(c_ff, units, c_unit_ff):
    return 100 * (c_ff / (units * c_unit_ff) - 1)


def worst(bench, drawn=False):
    """(group, signed error %) of the group whose AC ratio is furthest from its unit count.

    The unit is the kit's model, or with drawn the unit as the arrays draw it, extracted alone.
    """
    unit_ff = bench.c_drawn_ff if drawn else bench.c_unit_ff
    chosen, largest = None, None
    for group in bench.groups:
        error = error_pct(group.c_ff, group.units, unit_ff)
        if largest is None or abs(error) > abs(largest):
            chosen, largest = group, error
    return chosen, largest


def figures(bench):
    """{figure: value} that the post script prints."""
    groups = bench.groups
    methods = [abs(g.cq_ff / g.c_ff - 1) for g in groups] + [abs(bench.cq_unit_ff / bench.c_unit_ff - 1),
                                                             abs(bench.cq_drawn_ff / bench.c_drawn_ff - 1)]
    return {
        "error_pct": abs(worst(bench)[1]),
        "error_q_pct": max(abs(error_pct(g.cq_ff, g.units, bench.cq_unit_ff)) for g in groups),
        "methods_pct": 100 * max(methods),
        "stray_ff": max(abs(k) for k in bench.couplings.values()),
        "drawn_pct": abs(worst(bench, drawn=True)[1]),
        "unit_excess_pct": 100 * (bench.c_drawn_ff / bench.c_unit_ff - 1),
    }


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"cap_ratio: reading {path}", file=sys.stderr)
    try:
        bench = read(path.read_text())
    except (OSError, LogError) as err:
        print(f"cap_ratio: {path}: {err}", file=sys.stderr)
        return 1
    print(f"cap_ratio: {len(bench.groups)} groups, {len(bench.couplings)} couplings", file=sys.stderr)
    values = figures(bench)
    group, error = worst(bench)

    # print the figures and the worst group
    for name in ("error_pct", "error_q_pct", "methods_pct"):
        print(f"{name} = {values[name]:.6g}")
    print(f"# worst group: {group.label} ({error:+.3g} %)")
    print(f"stray_ff = {values['stray_ff']:.6g}")

    # print the same against the unit as drawn, which cancels what extraction adds to every unit alike
    group, error = worst(bench, drawn=True)
    print(f"drawn_pct = {values['drawn_pct']:.6g}")
    print(f"# worst group against the drawn unit: {group.label} ({error:+.3g} %)")
    print(f"unit_excess_pct = {values['unit_excess_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
