"""Post script of the core bench: Q1's and Q2's emitter currents from ngspice's `show q : vbe ie`.

Reads run.log (in $SIGNOFF_DIR, or the path given), takes vbe1_v and vbe2_v that the deck
printed, and sums the emitter current of each pnp whose vBE lies within TOL_V of vbe1_v (Q1)
or of vbe2_v (Q2); a pnp with |vBE| under OFF_V is a dummy. Prints iq1_na, iq2_ua and
ratio_q2_q1. Fails (exit 1) on a missing or garbled log, a pnp that fits neither emitter, or
an emitter with no pnp.
"""

import os
import re
import sys
from pathlib import Path

TOL_V = 0.002  # a unit's vBE within 2 mV of its emitter node's (the nets carry nA to uA)
OFF_V = 0.1  # a dummy: emitter, base and collector on one net
NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class LogError(ValueError):
    """The run's log lacks or garbles what the figures need."""


def printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*({NUM})\s*$", text, re.M)
    if len(found) != 1:
        raise LogError(f"{name} printed {len(found)} times, not once")
    return float(found[0])


def show_table(text):
    """{device: {param: value}} from the blocks of `show q : vbe ie`."""
    devices = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        head = line.split()
        if head[:1] != ["device"]:
            continue
        names = head[1:]
        rows = {}
        for row in lines[i + 1:]:
            cols = row.split()
            if not cols or cols[0] in ("device",):
                break
            if cols[0] == "model":
                continue
            if cols[0] in ("vbe", "ie"):
                if len(cols) != len(names) + 1:
                    raise LogError(f"show row {cols[0]!r} has {len(cols) - 1} values for {len(names)} devices")
                try:
                    rows[cols[0]] = [float(v) for v in cols[1:]]
                except ValueError:
                    raise LogError(f"show row {row.strip()!r} is not numeric") from None
            else:
                break
        if set(rows) != {"vbe", "ie"}:
            raise LogError(f"show block of {' '.join(names)} lacks vbe or ie")
        for k, name in enumerate(names):
            devices[name] = {"vbe": rows["vbe"][k], "ie": rows["ie"][k]}
    if not devices:
        raise LogError("no pnp in the log's show table")
    return devices


def currents(text):
    """(iq1_a, iq2_a) from a run's log text."""
    vbe1, vbe2 = printed(text, "vbe1_v"), printed(text, "vbe2_v")
    if abs(vbe1 - vbe2) <= 2 * TOL_V:
        raise LogError(f"vbe1_v {vbe1} and vbe2_v {vbe2} are too close to tell the units apart")
    sums = {1: 0.0, 2: 0.0}
    counts = {1: 0, 2: 0}
    for name, dev in show_table(text).items():
        if abs(dev["vbe"]) < OFF_V:
            continue
        if abs(dev["vbe"] - vbe1) <= TOL_V:
            q = 1
        elif abs(dev["vbe"] - vbe2) <= TOL_V:
            q = 2
        else:
            raise LogError(f"pnp {name} has vBE {dev['vbe']:.4f} V, neither E1's {vbe1:.4f} nor E2's {vbe2:.4f}")
        sums[q] += dev["ie"]
        counts[q] += 1
    for q in (1, 2):
        if counts[q] == 0:
            raise LogError(f"no pnp on E{q}")
    return sums[1], sums[2]


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = path.read_text()
        i1, i2 = currents(text)
    except (OSError, LogError) as err:
        print(f"core_currents: {path}: {err}", file=sys.stderr)
        return 1
    print(f"iq1_na = {i1 * 1e9:.6g}")
    print(f"iq2_ua = {i2 * 1e6:.6g}")
    print(f"ratio_q2_q1 = {i2 / i1:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
