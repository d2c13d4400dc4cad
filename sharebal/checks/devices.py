"""Device count against the budget."""

import re
import sys
from pathlib import Path

from .. import netlist
from . import CheckError

KIT_PREFIX = "sky130_fd_pr__"

# Extracted devices of each block, dummies and fingers counted, as budgeted for the conversion time.
BUDGET = {
    "ptat_core": 24,
    "sharing_network": 12,
    "comparator": 14,
    "sensor_frontend": 50,
}

SAYS = "over device budget"
# MiM units are listed but not counted against the budget: an idle unit adds about 0.02 s to a
# conversion, against 0.70 to 0.83 s for an idle MOSFET (make bench-speed-devices).
UNCOUNTED = {KIT_PREFIX + "cap_mim_m3_1", KIT_PREFIX + "cap_mim_m3_2"}
PARASITICS = set("RC")  # extracted wiring; an ideal element anywhere else is refused
MULT = re.compile(r"^m=(\d+)$", re.I)


def _lines(text):
    """Logical lines of a SPICE text, or CheckError."""
    try:
        return netlist.logical_lines(text)
    except ValueError as err:
        raise CheckError(str(err)) from None


def subcircuits(text):
    """{name: [words of each element line]} of every .subckt in a SPICE text."""
    subckts, body = {}, None
    for line in _lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise CheckError(f"unreadable line: {line}")
            if body is not None:
                raise CheckError(f".subckt {words[1]} opens inside another subcircuit")
            body = subckts.setdefault(words[1], [])
        elif key == ".ends":
            if body is None:
                raise CheckError(".ends with no .subckt open")
            body = None
        elif key.startswith("."):
            continue
        elif body is not None:
            body.append(words)
    if body is not None:
        raise CheckError("a .subckt is not closed by .ends")
    return subckts


def count(text, cell):
    """{kit model: devices} in subcircuit `cell` of a SPICE text.

    Every instance of a kit device counts, dummies included, and one with m=N
    counts N times, so a schematic whose fingers are written as m devices
    counts as Magic extracts it. Calls of other subcircuits are followed and
    parasitic R and C elements are left out. Raises CheckError on a line it
    cannot read, a missing subcircuit and a cell with no device.
    """
    subckts = subcircuits(text)

    def walk(name, seen):
        if name not in subckts:
            raise CheckError(f"no subcircuit {name} in the netlist")
        if name in seen:
            raise CheckError(f"subcircuit {name} calls itself")
        counts = {}
        for words in subckts[name]:
            kind = words[0][0].upper()
            if kind in PARASITICS:
                continue
            if kind != "X":
                raise CheckError(f"unreadable line in {name}: {' '.join(words)}")
            names = [w for w in words[1:] if "=" not in w]
            if not names:
                raise CheckError(f"unreadable line in {name}: {' '.join(words)}")
            mult = [w for w in words[1:] if w.lower().startswith("m=")]
            if len(mult) > 1 or (mult and not MULT.match(mult[0])) or (mult and int(mult[0][2:]) < 1):
                raise CheckError(f"unreadable multiplier in {name}: {' '.join(words)}")
            m = int(mult[0][2:]) if mult else 1
            ref = names[-1]
            inner = {ref: 1} if ref.startswith(KIT_PREFIX) else walk(ref, seen | {name})
            for model, n in inner.items():
                counts[model] = counts.get(model, 0) + n * m
        return counts

    counts = walk(cell, frozenset())
    if not counts:
        raise CheckError(f"{cell} holds no device")
    return counts


def judge(path, budget=None):
    """(passed, line) for the netlist at path, whose cell is the file's stem."""
    budget = BUDGET if budget is None else budget
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    cell = path.stem
    if cell not in budget:
        raise CheckError(f"no device budget for cell {cell}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CheckError(f"cannot read {path}: {err}") from None
    counts = count(text, cell)
    counted = {model: n for model, n in counts.items() if model not in UNCOUNTED}
    total = sum(counted.values())
    kinds = ", ".join(f"{model[len(KIT_PREFIX):]} {n}" for model, n in sorted(counted.items()))
    listed = ", ".join(f"{model[len(KIT_PREFIX):]} {n}" for model, n in sorted(counts.items()) if model in UNCOUNTED)
    passed = total <= budget[cell]
    head = "devices" if passed else SAYS
    tail = f"; not counted: {listed}" if listed else ""
    return passed, f"{head}: {cell}: {total} of {budget[cell]} ({kinds}{tail})"


def main(argv=None):
    """Judge each netlist given (build/signoff/NAME/netlists/CELL.spice or a schematic).

    Exit 0 when every cell is within its budget, 1 when one is over it ("over
    device budget"), 2 when a netlist cannot be judged.
    """
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("device count: cannot run: no netlist given")
        return 2
    results = []
    try:
        for path in paths:
            results.append(judge(path))
    except CheckError as err:
        print(f"device count: cannot run: {err}")
        return 2
    for _, line in results:
        print(line)
    return 0 if all(passed for passed, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
