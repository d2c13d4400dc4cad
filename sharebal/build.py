"""Build GDS and SPICE views into build/.

    python -m sharebal.build CASE.py [CASE.py ...] [--out build]

Each CASE is a Python file with a function `blocks()` returning the Blocks it
makes; each Block is written as build/gds/NAME.gds and build/spice/NAME.spice.
A case that is missing, has no blocks() or raises fails the build.
"""

import argparse
import importlib.util
import sys
from pathlib import Path


class BuildError(RuntimeError):
    """A case could not be built."""


def load(case):
    path = Path(case)
    if not path.is_file():
        raise BuildError(f"no case file {path}")
    spec = importlib.util.spec_from_file_location(f"sharebal_case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "blocks"):
        raise BuildError(f"{path} has no blocks() function")
    return module


def build(case, out="build"):
    made = load(case).blocks()
    if not made:
        raise BuildError(f"{case}: blocks() returned nothing")
    written = []
    for block in made:
        gds = block.write_gds(Path(out) / "gds" / f"{block.name}.gds")
        spice = block.write_spice(Path(out) / "spice" / f"{block.name}.spice")
        written += [gds, spice]
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sharebal.build", description=__doc__.splitlines()[0])
    ap.add_argument("cases", nargs="+")
    ap.add_argument("--out", default="build")
    args = ap.parse_args(argv)
    for case in args.cases:
        try:
            for path in build(case, args.out):
                print(f"wrote {path}")
        except BuildError as err:
            print(f"build: {err}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
