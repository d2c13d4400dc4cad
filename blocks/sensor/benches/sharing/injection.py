"""Injection post script"""

import os
import re
import sys
from pathlib import Path

from sharebal.figures import LogError, number, printed

CASES = ("shp_p", "shp_n", "shb_p", "shb_n", "shp_p_e2", "shp_n_e2")
CAPACITANCES = ("cx_pf", "cp_ff", "cv_ff")
LINE = re.compile(r"^\s*(q_\w+_fc|c[xpv]_[pf]f)\s*=\s*(.*?)\s*$")


def charges(text):
    """{case: q in fC} of every case in CASES, each printed once as a finite number."""
    found = printed(text, LINE)

    # refuse a charge of no known case, which the worst would leave out
    names = {f"q_{case}_fc": case for case in CASES}
    for name in found:
        if name not in names and name not in CAPACITANCES:
            raise LogError(f"{name} is no case of the bench ({', '.join(CASES)})")

    # check that the capacitance step ran, since every charge is computed from its values
    for name in CAPACITANCES:
        if number(found, name) <= 0:
            raise LogError(f"{name} = {found[name][0]} is not a positive capacitance")

    # read each case
    return {case: number(found, name) for name, case in names.items()}


def worst(values):
    """(case, q) of the largest magnitude, the first in CASES on a tie."""
    case = max(CASES, key=lambda name: abs(values[name]))
    return case, values[case]


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"injection: reading {path}", file=sys.stderr)
    try:
        values = charges(path.read_text())
    except (OSError, LogError) as err:
        print(f"injection: {path}: {err}", file=sys.stderr)
        return 1
    print(f"injection: {len(values)} cases read", file=sys.stderr)

    # print the largest magnitude and its case
    case, q = worst(values)
    print(f"q_inj_abs_fc = {abs(q):.6g}")
    print(f"# worst case: {case} ({q:+.4g} fC)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
