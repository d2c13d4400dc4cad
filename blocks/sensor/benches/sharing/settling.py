"""Settling post script"""

import os
import re
import sys
from pathlib import Path

from sharebal.figures import LogError, number, printed

PHASES = ("shp", "shb")
RUNS = ("normal", "long")
LINE = re.compile(r"^\s*(v0?_\w+_uv)\s*=\s*(.*?)\s*$")


def voltages(text):
    """{name: v_X in uV} of v0_ (before) and v_ (after) of every phase and run, each printed once."""
    found = printed(text, LINE)

    # read before and after of each phase and run
    values = {}
    for phase in PHASES:
        for run in RUNS:
            for name in (f"v0_{phase}_{run}_uv", f"v_{phase}_{run}_uv"):
                values[name] = number(found, name)
    return values


def step(values, phase, run):
    """Change of v_X over the cycle, in uV."""
    return values[f"v_{phase}_{run}_uv"] - values[f"v0_{phase}_{run}_uv"]


def settle_pct(values, phase):
    """|step of the normal run - step of the long run| against the long run's step, in %."""
    designed = step(values, phase, "long")
    if designed == 0:
        raise LogError(f"the long {phase} cycle moved v_X by 0 uV, so it has no step to settle against")
    return 100 * abs(step(values, phase, "normal") - designed) / abs(designed)


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"settling: reading {path}", file=sys.stderr)
    try:
        values = voltages(path.read_text())
        figures = {phase: settle_pct(values, phase) for phase in PHASES}
    except (OSError, LogError) as err:
        print(f"settling: {path}: {err}", file=sys.stderr)
        return 1

    # print each phase's figure and its step
    for phase in PHASES:
        print(f"settle_{phase}_pct = {figures[phase]:.6g}")
        print(f"# {phase} step: {step(values, phase, 'long'):+.6g} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
