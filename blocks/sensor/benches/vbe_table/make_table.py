"""The tt vBE table of the kit's pnp_05v5 W3p40L3p40 (`make vbe-table`).

    python3 blocks/sensor/benches/vbe_table/make_table.py                            # the committed table
    python3 blocks/sensor/benches/vbe_table/make_table.py --temps=-40,60 --out DIR/t.csv  # some temperatures, elsewhere

Runs vbe_table.sp (beside this file) once in ngspice, in batch, in a temporary folder holding the
kit's .spiceinit lines, with the deck's .lib path set to $PDK_ROOT/sky130A/libs.tech/combined/
sky130.lib.spice (corner tt, as the deck says) and, with --temps, its foreach list set to those
temperatures (whole degrees C). It reads the deck's `name = number` lines and writes
sharebal/data/vbe_pnp_05v5_tt.csv (or --out): two '#' lines (the command and commit that made it;
what was simulated), then the columns temp_c, vbe1_v, vbe2_v, dv_mv: Q1's vBE at 100 nA, Q2's at
1 uA, dv = vBE1 - vBE2 (negative) in mV, printed to 0.1 uV (vbe to 7 decimals of a volt, dv to 4 of
a millivolt).

It exits 1, writing nothing, when ngspice is missing, exits non-zero or prints an error or warning;
when a temperature asked for is not printed, or is printed twice, or one not asked for is printed;
when a figure line cannot be parsed or a figure is missing; when a vBE is outside 0.2 to 1.0 V or dv
is not negative (not the forward-biased pair the deck sets up); or when the printed dv_mv and
vbe1_v - vbe2_v differ by more than the table's precision; and when --temps would overwrite the
committed table. It also exits 1 when the written file does not read back equal.
"""

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

from sharebal import provenance

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
DECK = HERE / "vbe_table.sp"
OUT = ROOT / "sharebal/data/vbe_pnp_05v5_tt.csv"
SCRIPT = "blocks/sensor/benches/vbe_table/make_table.py"
LIB_UNDER_PDK_ROOT = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"  # the kit's spinit lines
NGSPICE_TIMEOUT_S = 600

TEMPS_C = tuple(range(-40, 126, 5))  # -40 to 125 C in 5 K steps: 34 temperatures
CURRENTS = {"iq1_na": 100.0, "iq2_ua": 1.0}  # the deck's .param line must say these (architecture, 3.3)
FIGURES = ("temp_c", "vbe1_v", "vbe2_v", "dv_mv")
COLUMNS = FIGURES
DECIMALS = {"vbe1_v": 7, "vbe2_v": 7, "dv_mv": 4}  # 0.1 uV in each column
DV_MATCH_MV = 1e-4  # printed dv_mv against 1000 (vbe1_v - vbe2_v): the table's precision, 0.1 uV
VBE_RANGE_V = (0.2, 1.0)  # the pair spans about 0.40 to 0.81 V over -40 to 125 C

NUM = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^({'|'.join(FIGURES)})\b(.*)$")
FIGURE_VALUE = re.compile(rf"^\s*=\s*({NUM})\s*$")
TROUBLE = re.compile(r"(?i)\b(error|warning|fatal|abort\w*|fail\w*|singular|too small|no convergence|"
                     r"not converge\w*)\b")


class VbeTableError(ValueError):
    """The run failed, or its output or a table lacks or garbles what the table needs."""


# ---- the deck ----------------------------------------------------------------------------------

def lib_path():
    """The kit's combined model library under $PDK_ROOT; fails if unset or missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise VbeTableError("PDK_ROOT is not set: the deck's models are $PDK_ROOT/" + LIB_UNDER_PDK_ROOT)
    path = Path(pdk_root) / LIB_UNDER_PDK_ROOT
    if not path.is_file():
        raise VbeTableError(f"no model library at {path}")
    return path


def deck_text(temps_c=None, deck=DECK, lib=None):
    """The deck as run: .lib path set to lib (default lib_path()); foreach list set to temps_c
    (whole degrees C), or, when None, checked to be TEMPS_C. Fails on a deck that is not the
    table's (corner, currents, temperature list)."""
    try:
        text = Path(deck).read_text()
    except OSError as err:
        raise VbeTableError(f"cannot read the deck: {err}") from None
    libs = re.findall(r"^\.lib (\S+) (\S+)\s*$", text, flags=re.M)
    if len(libs) != 1 or libs[0][1] != "tt":
        raise VbeTableError(f"{deck}: wants one `.lib PATH tt` line, has {libs}")
    params = re.findall(r"^\.param (.*)$", text, flags=re.M)
    found = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(params)))
    for name, value in CURRENTS.items():
        try:
            ok = float(found[name]) == value
        except (KeyError, ValueError):
            ok = False
        if not ok:
            raise VbeTableError(f"{deck}: .param {name} is {found.get(name)}, the table is made at {value:g}")
    loops = re.findall(r"^(\s*foreach t) (.*)$", text, flags=re.M)
    if len(loops) != 1:
        raise VbeTableError(f"{deck}: wants one `foreach t ...` line, has {len(loops)}")
    if temps_c is None:
        listed = tuple(int(t) if re.fullmatch(r"[-+]?\d+", t) else t for t in loops[0][1].split())
        if listed != TEMPS_C:
            raise VbeTableError(f"{deck}: foreach lists {' '.join(map(str, listed))}, not -40 to 125 C in 5 K steps")
        temps_c = TEMPS_C
    temps_c = check_temps(temps_c)
    lib = lib_path() if lib is None else Path(lib)
    text = re.sub(r"^\.lib \S+ tt", lambda m: f".lib {lib} tt", text, count=1, flags=re.M)
    return re.sub(r"^(\s*foreach t) .*$", lambda m: m.group(1) + " " + " ".join(map(str, temps_c)),
                  text, count=1, flags=re.M)


def check_temps(temps_c):
    """temps_c as a tuple of ints (whole degrees C, none twice, at least one); fails otherwise."""
    out = []
    for t in temps_c:
        if isinstance(t, bool) or not float(t).is_integer():
            raise VbeTableError(f"temperature {t!r}: the table takes whole degrees C")
        out.append(int(t))
    if not out or len(set(out)) != len(out):
        raise VbeTableError(f"temperatures {out}: want at least one, none twice")
    return tuple(out)


def parse_temps(text):
    """'0,27,60' -> (0, 27, 60)."""
    try:
        return check_temps(float(t) for t in text.split(","))
    except ValueError as err:
        raise VbeTableError(f"--temps {text!r}: {err}") from None


# ---- running and reading ngspice ---------------------------------------------------------------

def run_ngspice(text):
    """ngspice -b on the deck text in a temporary folder: stdout followed by stderr. Fails when
    ngspice is missing, times out or exits non-zero (naming its error lines)."""
    with tempfile.TemporaryDirectory(prefix="vbe_table_") as tmp:
        (Path(tmp) / ".spiceinit").write_text(SPICEINIT)
        (Path(tmp) / "vbe_table.sp").write_text(text)
        try:
            run = subprocess.run(["ngspice", "-b", "vbe_table.sp"], cwd=tmp, capture_output=True, text=True,
                                 timeout=NGSPICE_TIMEOUT_S)
        except FileNotFoundError:
            raise VbeTableError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise VbeTableError(f"ngspice ran longer than {NGSPICE_TIMEOUT_S} s") from None
    out = run.stdout + "\n" + run.stderr
    if run.returncode != 0:
        said = [line.strip() for line in out.splitlines() if TROUBLE.search(line)]
        raise VbeTableError(f"ngspice exited {run.returncode}: " + ("; ".join(said) or "no error line printed"))
    return out


def ngspice_version():
    """'ngspice-45' or the like, from `ngspice -v`; fails when it says no version."""
    try:
        run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as err:
        raise VbeTableError(f"ngspice -v: {err}") from None
    m = re.search(r"ngspice-(\S+)", run.stdout + run.stderr)
    if not m:
        raise VbeTableError("ngspice -v printed no version")
    return f"ngspice-{m.group(1)}"


def parse_output(text, temps_c):
    """[{temp_c, vbe1_v, vbe2_v, dv_mv}] in the order of temps_c, from the deck's output.

    A record starts at each temp_c line; vbe1_v, vbe2_v and dv_mv follow it once each. Any line
    with an error or warning word, any figure line whose value is not one number, a figure before
    the first temp_c or twice in a record, a missing figure, a temperature not asked for, printed
    twice or missing, an implausible vBE or dv, or dv_mv disagreeing with vbe1_v - vbe2_v fails;
    all problems are raised together.
    """
    temps_c = check_temps(temps_c)
    problems, records, current = [], [], None
    for n, line in enumerate(text.splitlines(), start=1):
        s = line.strip()
        if TROUBLE.search(s):
            problems.append(f"ngspice says (line {n}): {s}")
            continue
        m = FIGURE_LINE.match(s)
        if not m:
            continue
        name, rest = m.groups()
        v = FIGURE_VALUE.match(rest)
        if not v:
            problems.append(f"line {n} cannot be parsed: {s!r}")
            current = None if name == "temp_c" else current
            continue
        value = float(v.group(1))
        if not math.isfinite(value):
            problems.append(f"line {n}: {name} is not finite: {s!r}")
            continue
        if name == "temp_c":
            current = {"temp_c": value, "line": n}
            records.append(current)
        elif current is None:
            problems.append(f"line {n}: {name} before any temp_c")
        elif name in current:
            problems.append(f"line {n}: {name} twice at {current['temp_c']:g} C")
        else:
            current[name] = value
    by_temp = {}
    for r in records:
        t = r["temp_c"]
        if not float(t).is_integer() or int(t) not in temps_c:
            problems.append(f"line {r['line']}: temperature {t:g} C was not asked for")
            continue
        if int(t) in by_temp:
            problems.append(f"line {r['line']}: temperature {t:g} C printed twice")
            continue
        by_temp[int(t)] = r
        missing = [f for f in FIGURES if f not in r]
        if missing:
            problems.append(f"{t:g} C lacks {', '.join(missing)}")
            continue
        for f in ("vbe1_v", "vbe2_v"):
            if not VBE_RANGE_V[0] < r[f] < VBE_RANGE_V[1]:
                problems.append(f"{t:g} C: {f} = {r[f]:g} is outside {VBE_RANGE_V[0]} to {VBE_RANGE_V[1]} V")
        if not r["dv_mv"] < 0:
            problems.append(f"{t:g} C: dv_mv = {r['dv_mv']:g} is not negative")
        diff_mv = 1000 * (r["vbe1_v"] - r["vbe2_v"])
        if abs(r["dv_mv"] - diff_mv) > DV_MATCH_MV:
            problems.append(f"{t:g} C: dv_mv {r['dv_mv']:.6f} against vbe1_v - vbe2_v {diff_mv:.6f} mV")
    absent = [t for t in temps_c if t not in by_temp]
    if absent:
        problems.append(f"no output at {', '.join(map(str, absent))} C")
    if problems:
        raise VbeTableError("; ".join(problems))
    return [{"temp_c": t, **{f: by_temp[t][f] for f in FIGURES[1:]}} for t in temps_c]


# ---- the table ---------------------------------------------------------------------------------

def commit_note():
    """(short commit, note on uncommitted files of this folder, or '')."""
    try:
        return provenance.commit_note(ROOT, [HERE.relative_to(ROOT)])
    except RuntimeError as err:
        raise VbeTableError(str(err)) from None


def format_row(row):
    return [str(int(row["temp_c"]))] + [f"{row[c]:.{DECIMALS[c]}f}" for c in COLUMNS[1:]]


def table_text(rows, header_lines):
    lines = [f"# {h}" for h in header_lines] + [",".join(COLUMNS)] + [",".join(format_row(r)) for r in rows]
    return "\n".join(lines) + "\n"


def read_csv(path):
    """Rows of a vBE table ({column: float}, temp_c as int): fails on a missing file, no
    '# generated by' first line, a wrong header, or a missing or garbled value."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise VbeTableError(f"cannot read {path}: {err}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise VbeTableError(f"{path}: no '# generated by' first line")
    body = [(n, line) for n, line in enumerate(lines, start=1) if not line.startswith("#")]
    if not body or tuple(body[0][1].split(",")) != COLUMNS:
        raise VbeTableError(f"{path}: header is {body[0][1] if body else None!r}, not {','.join(COLUMNS)}")
    rows = []
    for n, values in ((n, next(csv.reader([line]))) for n, line in body[1:]):
        if len(values) != len(COLUMNS):
            raise VbeTableError(f"{path} line {n}: {len(values)} values, not {len(COLUMNS)}")
        row = {}
        for c, value in zip(COLUMNS, values):
            try:
                row[c] = int(value) if c == "temp_c" else float(value)
            except ValueError:
                raise VbeTableError(f"{path} line {n}: {c} {value!r} is not a number") from None
            if not math.isfinite(row[c]):
                raise VbeTableError(f"{path} line {n}: {c} is not finite")
        rows.append(row)
    if not rows:
        raise VbeTableError(f"{path}: no rows")
    return rows


def same_rows(a, b):
    """True when two tables agree to their printed precision (one unit in the last place)."""
    return len(a) == len(b) and all(
        ra["temp_c"] == rb["temp_c"] and all(abs(ra[c] - rb[c]) <= 1.01 * 10.0 ** -DECIMALS[c] for c in COLUMNS[1:])
        for ra, rb in zip(a, b))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--temps", help="comma-separated whole degrees C, as --temps=-40,60 (default: -40 to 125 C in 5 K steps)")
    ap.add_argument("--out", type=Path, default=OUT, help=f"the CSV to write (default {OUT.relative_to(ROOT)})")
    args = ap.parse_args(argv)
    try:
        temps_c = parse_temps(args.temps) if args.temps else None
        out = args.out.resolve()
        if temps_c is not None and out == OUT:
            raise VbeTableError(f"--temps writes a partial table: give --out elsewhere than {OUT.relative_to(ROOT)}")
        text = deck_text(temps_c)
        asked = check_temps(temps_c if temps_c is not None else TEMPS_C)
        rows = parse_output(run_ngspice(text), asked)
        commit, note = commit_note()
        command = " ".join(["python3", SCRIPT] + [shlex.quote(a) for a in argv])
        made_by = " (make vbe-table)" if not argv else ""
        header = [
            f"generated by `{command}`{made_by} at commit {commit}{note}; do not edit",
            f"{ngspice_version()}, deck {DECK.relative_to(ROOT)}, sky130A tt, schematic: one "
            "sky130_fd_pr__pnp_05v5_W3p40L3p40 per current, base and collector on ground, ideal current "
            "sources; vbe1_v at 100 nA (Q1), vbe2_v at 1 uA (Q2), dv_mv = 1000 (vbe1_v - vbe2_v)",
        ]
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(table_text(rows, header))
        if not same_rows(read_csv(out), rows):
            raise VbeTableError(f"{out} does not read back as written")
    except VbeTableError as err:
        print(f"make_table: {err}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {len(rows)} temperatures, {rows[0]['temp_c']} to {rows[-1]['temp_c']} C")
    for r in rows:
        if r["temp_c"] in (-40, 0, 25, 30, 60, 125):
            print(f"{r['temp_c']} C: vbe1_v = {r['vbe1_v']:.7f}, vbe2_v = {r['vbe2_v']:.7f}, dv_mv = {r['dv_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
