"""Characterisation of ptat_core over temperature and corners (`make characterise-core`).

    python3 blocks/sensor/benches/characterise_core.py             # the whole characterisation
    python3 blocks/sensor/benches/characterise_core.py post-startup [DIR]   # core_startup's post script

The whole characterisation builds ptat_core if its views are missing or older than their sources,
then runs, one signoff job at a time, on the extracted netlist and on the schematic (--schematic),
at the configuration's corners tt, ss and ff:
  - the core bench (core.sp and core_currents.py) at -40, 0, 27, 60 and 125 C: vbe1_v, vbe2_v,
    dvbe_mv (dv = vBE1 - vBE2), iq1_na, iq2_ua, ratio_q2_q1;
  - the start-up bench core_startup (core_startup.sp, post script below) at -40, 27 and 125 C:
    VDD ramps from 0 to vdd in 10 us; iq1_na and iq2_ua at the end of the 100 us run and
    t_start_us, the time from the ramp's start after which both stay within 5 % of those.
It writes docs/characterisation/ptat_core.csv, ptat_core.md and one plot per corner,
ptat_core_CORNER.png (vBE1 and dv against temperature, schematic and extracted on the same
axes), each naming its commands and commit. It exits 1, writing nothing, when a run fails, a
corner, temperature or figure is missing or garbled, or a cross-check fails (printed dv against
vbe1_v - vbe2_v; the start-up's final currents against the core bench's operating point); and
1 when a written file does not read back.

post-startup reads DIR (default $SIGNOFF_DIR): run.log (the deck's vbe1_v and vbe2_v at the end
and its `show q : vbe ie`) and startup.raw (savecurrents' waveforms). A pnp whose vBE is E1's is
a unit of Q1, E2's of Q2 (core_currents.py's rule); its [ie] waveform is the vector whose name the
show table's (truncated) device name begins. Prints iq1_na, iq2_ua and t_start_us; exits 1 on a
missing or garbled input, a current that never starts, or one still moving at the end of the run.
"""

import argparse
import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from sharebal import provenance

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
_spec = importlib.util.spec_from_file_location("core_currents", HERE / "core_currents.py")
cc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cc)

CONFIG = "signoff/sensor.toml"
CASE = "blocks/sensor/ptat_core.py"
VIEWS = ("build/gds/ptat_core.gds", "build/spice/ptat_core.spice")
SOURCES = ("sharebal", CASE)  # what the views are built from
OUT = Path("docs/characterisation")
SCRIPT = "blocks/sensor/benches/characterise_core.py"

CORNERS = ("tt", "ss", "ff")  # the corners of signoff/sensor.limits.toml
NETLISTS = ("extracted", "schematic")
CORE_TEMPS_C = (-40, 0, 27, 60, 125)
STARTUP_TEMPS_C = (-40, 27, 125)
CORE_FIGURES = ("vbe1_v", "vbe2_v", "dvbe_mv", "iq1_na", "iq2_ua", "ratio_q2_q1")
STARTUP_FIGURES = ("vbe1_v", "vbe2_v", "dvbe_mv", "iq1_na", "iq2_ua", "t_start_us")
COLUMNS = ("bench", "netlist", "corner", "temp_c", "vbe1_v", "vbe2_v", "dv_mv", "iq1_na", "iq2_ua",
           "ratio_q2_q1", "t_start_us")

BAND = 0.05  # t_start: both currents within 5 % of their final values from then on
RAMP_START_S = 0.0  # core_startup.sp's ramp starts at t = 0
STARTED_MIN_A = {1: 10e-9, 2: 100e-9}  # a tenth of the design's 100 nA and 1 uA (sharebal: architecture, 3.3)
DRIFT_MAX = 0.01  # a current moving by more than 1 % over the run's last quarter has not settled
SHOW_MATCH_REL = 1e-3  # a waveform's last [ie] against the show table's (printed to 6 digits)
DV_MATCH_MV = 0.02  # printed dvbe_mv against vbe1_v - vbe2_v (printed to 5 digits, 5 uV each)
OP_MATCH_REL = 0.01  # start-up's final currents against the core bench's operating point
HAND_REL = 0.03  # dv against (k T / q) ln(I2 / I1), ideal diodes
MIRROR_RATIO = 10.0
MIRROR_RATIO_LIMIT_PCT = 1.0  # the primitives' mirror_ratio row (sharebal: architecture, 1)
K_OVER_Q_V_PER_K = 1.380649e-23 / 1.602176634e-19
KELVIN_AT_0C = 273.15

NUM = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LIST = re.compile(rf"^\w+={NUM}(?:, \w+={NUM})*$")


class CharacteriseError(ValueError):
    """A run failed, or its output lacks or garbles what the characterisation needs."""


# ---- signoff sim output ------------------------------------------------------------------------

def parse_sim(text, bench, corners, temps_c, figures):
    """{(corner, temp_c): {figure: value}} from `signoff sim` output of one bench.

    Run lines read `BENCH CORNER temp=T: name=value, name=value`; a run line whose body is not
    such a list is a failed run (signoff prints its error there). Every corner and temperature
    must have one run with every figure; all problems are raised together.
    """
    runs, problems = {}, []
    for line in text.splitlines():
        m = re.match(rf"^{re.escape(bench)} (\S+) temp=(\S+): (.*)$", line)
        if not m:
            continue
        corner, temp_s, body = m.groups()
        try:
            temp_c = float(temp_s)
        except ValueError:
            problems.append(f"garbled temperature in: {line.strip()}")
            continue
        if not FIGURE_LIST.match(body.strip()):
            problems.append(f"{bench} {corner} {temp_c:g} C failed or garbled: {body.strip()}")
            continue
        if (corner, temp_c) in runs:
            problems.append(f"{bench} {corner} {temp_c:g} C printed twice")
            continue
        runs[(corner, temp_c)] = {k: float(v) for k, v in (item.split("=") for item in body.split(", "))}
    for corner in corners:
        for temp_c in temps_c:
            got = runs.get((corner, float(temp_c)))
            if got is None:
                problems.append(f"{bench}: no run at {corner}, {temp_c} C")
                continue
            missing = [f for f in figures if f not in got]
            if missing:
                problems.append(f"{bench} {corner} {temp_c} C lacks {', '.join(missing)}")
            bad = [f for f in figures if f in got and not math.isfinite(got[f])]
            if bad:
                problems.append(f"{bench} {corner} {temp_c} C has non-finite {', '.join(bad)}")
    if "Not a sign-off." not in text:
        problems.append(f"{bench}: signoff sim printed no closing line")
    if problems:
        raise CharacteriseError("; ".join(problems))
    return {key: runs[key] for key in sorted(runs) if key[0] in corners and key[1] in map(float, temps_c)}


# ---- start-up post script ----------------------------------------------------------------------

def read_raw(path):
    """(names, data) of an ngspice raw file, ascii or binary, real; data[:, k] is vector names[k]."""
    blob = Path(path).read_bytes()
    head_end = None
    for marker in (b"Binary:\n", b"Values:\n"):
        at = blob.find(marker)
        if at >= 0:
            head_end, kind = at + len(marker), marker
            break
    if head_end is None:
        raise CharacteriseError(f"{path}: no Values: or Binary: section")
    head = blob[:head_end].decode("ascii", "replace").splitlines()
    fields = {}
    for line in head:
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        nvars, npoints = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CharacteriseError(f"{path}: no or garbled variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise CharacteriseError(f"{path}: complex data, a transient has real")
    start = head.index("Variables:") + 1 if "Variables:" in head else None
    if start is None or len(head) < start + nvars:
        raise CharacteriseError(f"{path}: variable list shorter than {nvars}")
    names = []
    for line in head[start:start + nvars]:
        cols = line.split()
        if len(cols) < 3:
            raise CharacteriseError(f"{path}: garbled variable line {line!r}")
        names.append(cols[1].lower())
    if kind == b"Binary:\n":
        body = blob[head_end:]
        if len(body) < 8 * nvars * npoints:
            raise CharacteriseError(f"{path}: {len(body)} bytes of data, {8 * nvars * npoints} expected")
        data = np.frombuffer(body[:8 * nvars * npoints], dtype="<f8").reshape(npoints, nvars)
    else:
        tokens = blob[head_end:].decode("ascii", "replace").split()
        if len(tokens) != npoints * (nvars + 1):
            raise CharacteriseError(f"{path}: {len(tokens)} values, {npoints * (nvars + 1)} expected")
        try:
            data = np.array(tokens, dtype=float).reshape(npoints, nvars + 1)[:, 1:]
        except ValueError:
            raise CharacteriseError(f"{path}: non-numeric value in Values:") from None
    if npoints < 2 or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: fewer than 2 points or a non-finite value")
    return names, data


def emitter_groups(text):
    """{1: [show names of Q1's units], 2: [...]} from the deck's log (core_currents.py's rule)."""
    vbe1, vbe2 = cc.printed(text, "vbe1_v"), cc.printed(text, "vbe2_v")
    if abs(vbe1 - vbe2) <= 2 * cc.TOL_V:
        raise CharacteriseError(f"vbe1_v {vbe1} and vbe2_v {vbe2} are too close to tell the units apart")
    groups = {1: {}, 2: {}}
    for name, dev in cc.show_table(text).items():
        if abs(dev["vbe"]) < cc.OFF_V:
            continue
        if abs(dev["vbe"] - vbe1) <= cc.TOL_V:
            groups[1][name] = dev["ie"]
        elif abs(dev["vbe"] - vbe2) <= cc.TOL_V:
            groups[2][name] = dev["ie"]
        else:
            raise CharacteriseError(f"pnp {name} has vBE {dev['vbe']:.4f} V, neither E1's nor E2's")
    for q in (1, 2):
        if not groups[q]:
            raise CharacteriseError(f"no pnp on E{q}")
    return groups


def ie_vector(show_name, names):
    """Index of the [ie] waveform of the device that `show` printed as show_name (maybe truncated)."""
    want = show_name.lower()
    devices = {}
    for k, name in enumerate(names):
        m = re.fullmatch(r"i\(@(.+)\[ie\]\)|@(.+)\[ie\]", name)
        if m:
            devices[m.group(1) or m.group(2)] = k
    if want in devices:
        return devices[want]
    found = [k for dev, k in devices.items() if dev.startswith(want)]
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} [ie] waveforms match pnp {show_name}, not one")
    return found[0]


def settle_time_s(time_s, waves_a, band=BAND):
    """Time (s) after which every wave (A) stays within band (a fraction) of its last value,
    linear between points.

    Fails when a wave's last value is under STARTED_MIN_A (the reference did not start: waves_a
    is {1: Q1's, 2: Q2's}), or when it moved by more than DRIFT_MAX over the run's last quarter
    (so the time found always lies before that quarter: DRIFT_MAX is under band).
    """
    t = np.asarray(time_s, dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise CharacteriseError("time is not an increasing list of at least 2 points")
    span = t[-1] - t[0]
    worst = t[0]
    for q, wave in sorted(waves_a.items()):
        w = np.asarray(wave, dtype=float)
        if w.shape != t.shape or not np.all(np.isfinite(w)):
            raise CharacteriseError(f"Q{q}'s current has {w.size} points for {t.size} times or a non-finite value")
        final = w[-1]
        if abs(final) < STARTED_MIN_A[q]:
            raise CharacteriseError(f"Q{q} did not start: {final * 1e9:.4g} nA at {t[-1] * 1e6:.4g} us")
        tail = w[t >= t[-1] - span / 4]
        drift = np.max(np.abs(tail - final)) / abs(final)
        if drift > DRIFT_MAX:
            raise CharacteriseError(f"Q{q} not settled: moved {drift * 100:.3g} % over the run's last quarter")
        dev = np.abs(w - final) - band * abs(final)
        outside = np.nonzero(dev > 0)[0]
        if len(outside) == 0:
            t_q = t[0]
        else:
            k = outside[-1]  # the last point outside the band; k + 1 exists, as the last is inside
            t_q = t[k] + (t[k + 1] - t[k]) * dev[k] / (dev[k] - dev[k + 1])
        worst = max(worst, t_q)
    return worst


def emitter_waves(log_text, names, data):
    """{1: Q1's emitter current (A) at each time point, 2: Q2's} from the deck's log and waveforms."""
    if not names or names[0] != "time":
        raise CharacteriseError("the raw file's first vector is not time")
    waves, claimed = {}, set()
    for q, units in emitter_groups(log_text).items():
        total = np.zeros(len(data))
        for show_name, ie_a in units.items():
            k = ie_vector(show_name, names)
            if k in claimed:
                raise CharacteriseError(f"waveform {names[k]} claimed by two pnps")
            claimed.add(k)
            last = data[-1, k]
            if abs(last - ie_a) > SHOW_MATCH_REL * abs(ie_a):
                raise CharacteriseError(f"{names[k]} ends at {last:.6g} A, show printed {ie_a:.6g} A")
            total += data[:, k]
        waves[q] = total
    return waves


def startup_figures(log_text, names, data):
    """{iq1_na, iq2_ua, t_start_us} from the deck's log and its waveforms."""
    waves = emitter_waves(log_text, names, data)
    t_start = settle_time_s(data[:, 0], waves) - RAMP_START_S
    return {"iq1_na": waves[1][-1] * 1e9, "iq2_ua": waves[2][-1] * 1e6, "t_start_us": t_start * 1e6}


def post_startup(argv):
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
        names, data = read_raw(folder / "startup.raw")
        figures = startup_figures(text, names, data)
    except (OSError, cc.LogError, CharacteriseError) as err:
        print(f"characterise_core post-startup: {folder}: {err}", file=sys.stderr)
        return 1
    for name in ("iq1_na", "iq2_ua", "t_start_us"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


# ---- checks of the collected figures -----------------------------------------------------------

def hand_dv_mv(temp_c, iq1_na, iq2_ua):
    """dv = vBE1 - vBE2 of two equal ideal pnps: -(k T / q) ln(I2 / I1), in mV."""
    if not (iq1_na > 0 and iq2_ua > 0):
        raise ValueError(f"currents must be positive: iq1_na {iq1_na}, iq2_ua {iq2_ua}")
    return -1000 * K_OVER_Q_V_PER_K * (temp_c + KELVIN_AT_0C) * math.log(iq2_ua * 1000 / iq1_na)


def hand_dv_holds(dv_mv, temp_c, iq1_na, iq2_ua, rel=HAND_REL):
    """True when the measured dv (mV) is within rel of the hand value (same sign)."""
    hand = hand_dv_mv(temp_c, iq1_na, iq2_ua)
    return abs(dv_mv - hand) <= rel * abs(hand)


def ratio_error_pct(ratio):
    """|ratio / 10 - 1| in %."""
    if not math.isfinite(ratio):
        raise ValueError(f"ratio {ratio} is not finite")
    return abs(ratio / MIRROR_RATIO - 1) * 100


def worst_ratio(rows):
    """The row whose ratio_q2_q1 is furthest from 10 (rows without one are skipped; none fails)."""
    have = [r for r in rows if r.get("ratio_q2_q1") is not None]
    if not have:
        raise ValueError("no row with a ratio")
    return max(have, key=lambda r: ratio_error_pct(r["ratio_q2_q1"]))


def cross_check(core, startup):
    """Problems: printed dv against vbe1 - vbe2, and start-up final currents against the op point."""
    problems = []
    for (bench, net, corner, temp_c), f in {**core, **startup}.items():
        diff = 1000 * (f["vbe1_v"] - f["vbe2_v"])
        if abs(f["dvbe_mv"] - diff) > DV_MATCH_MV:
            problems.append(f"{bench} {net} {corner} {temp_c:g} C: dvbe_mv {f['dvbe_mv']} but vbe1_v - vbe2_v "
                            f"is {diff:.3f} mV")
    for (_, net, corner, temp_c), f in startup.items():
        op = core.get(("core", net, corner, temp_c))
        if op is None:
            problems.append(f"no core run at {net} {corner} {temp_c:g} C to check the start-up against")
            continue
        for name in ("iq1_na", "iq2_ua"):
            if abs(f[name] - op[name]) > OP_MATCH_REL * abs(op[name]):
                problems.append(f"core_startup {net} {corner} {temp_c:g} C: final {name} {f[name]:.5g}, "
                                f"operating point {op[name]:.5g}")
    return problems


# ---- the characterisation ----------------------------------------------------------------------

def views_stale():
    views = [ROOT / v for v in VIEWS]
    if not all(v.is_file() for v in views):
        return True
    built = min(v.stat().st_mtime for v in views)
    sources = []
    for s in SOURCES:
        p = ROOT / s
        sources += [f for f in p.rglob("*") if f.suffix in (".py", ".j2")] if p.is_dir() else [p]
    return any(f.stat().st_mtime > built for f in sources)


def sim_command(bench, temps_c, schematic):
    cmd = ["signoff", "sim", CONFIG, bench, "--at", "temp=" + ",".join(str(t) for t in temps_c)]
    return cmd + (["--schematic"] if schematic else [])


def run_command(cmd):
    """One signoff sim run from the project's root: a CompletedProcess with its text output."""
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)


def run_sim(bench, temps_c, schematic, figures):
    cmd = sim_command(bench, temps_c, schematic)
    print("$ " + " ".join(cmd), flush=True)
    try:
        run = run_command(cmd)
    except OSError as err:
        return {}, [f"{' '.join(cmd)} could not run: {err}"]
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    problems = []
    try:
        found = parse_sim(run.stdout, bench, CORNERS, temps_c, figures)
    except CharacteriseError as err:
        found, problems = {}, [str(err)]
    if run.returncode != 0:
        problems.append(f"{' '.join(cmd)} exited {run.returncode}")
    net = "schematic" if schematic else "extracted"
    return {(bench, net, c, t): f for (c, t), f in found.items()}, problems


def commit_note():
    """(short commit, note on uncommitted files that bear on the run, or '')."""
    try:
        return provenance.commit_note(ROOT, ["sharebal", "blocks/sensor", CONFIG, "Makefile"])
    except RuntimeError as err:
        raise CharacteriseError(str(err)) from None


def table_rows(core, startup):
    rows = []
    for (bench, net, corner, temp_c), f in {**core, **startup}.items():
        rows.append({"bench": bench, "netlist": net, "corner": corner, "temp_c": temp_c,
                     "vbe1_v": f["vbe1_v"], "vbe2_v": f["vbe2_v"], "dv_mv": f["dvbe_mv"],
                     "iq1_na": f["iq1_na"], "iq2_ua": f["iq2_ua"], "ratio_q2_q1": f.get("ratio_q2_q1"),
                     "t_start_us": f.get("t_start_us")})
    order = {c: i for i, c in enumerate(CORNERS)}
    rows.sort(key=lambda r: (r["bench"], r["netlist"], order[r["corner"]], r["temp_c"]))
    return rows


def write_csv(path, rows, header):
    with open(path, "w", newline="") as fh:
        fh.write(f"# {header}\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([("" if r[c] is None else f"{r[c]:g}" if isinstance(r[c], float) else r[c])
                        for c in COLUMNS])


def read_csv(path):
    """Rows of a characterisation CSV (floats; None where a bench has no such figure); fails on a
    missing file, a missing generator line or header, or a garbled or missing value."""
    text = Path(path).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise CharacteriseError(f"{path}: no '# generated by' first line")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise CharacteriseError(f"{path}: header {reader.fieldnames}, not {list(COLUMNS)}")
    need = {"core": CORE_FIGURES, "core_startup": STARTUP_FIGURES}
    rows = []
    for n, raw in enumerate(reader, start=3):
        if raw["bench"] not in need or raw["netlist"] not in NETLISTS or raw["corner"] not in CORNERS:
            raise CharacteriseError(f"{path} line {n}: unknown bench, netlist or corner")
        row = {k: raw[k] for k in ("bench", "netlist", "corner")}
        names = {"dvbe_mv": "dv_mv"}
        wanted = {"temp_c"} | {names.get(f, f) for f in need[raw["bench"]]}
        for c in COLUMNS[3:]:
            value = raw[c]
            if value in ("", None):
                if c in wanted:
                    raise CharacteriseError(f"{path} line {n}: no {c}")
                row[c] = None
                continue
            try:
                row[c] = float(value)
            except ValueError:
                raise CharacteriseError(f"{path} line {n}: {c} {value!r} is not a number") from None
            if not math.isfinite(row[c]):
                raise CharacteriseError(f"{path} line {n}: {c} is not finite")
        rows.append(row)
    if not rows:
        raise CharacteriseError(f"{path}: no rows")
    return rows


def find_row(rows, bench, netlist, corner, temp_c):
    found = [r for r in rows if (r["bench"], r["netlist"], r["corner"], r["temp_c"]) == (bench, netlist, corner, temp_c)]
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} rows of {bench} {netlist} {corner} {temp_c} C, not one")
    return found[0]


def plot(path, corner, rows, footer):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.4))
    for net, style in (("extracted", dict(ls="-", marker="o")), ("schematic", dict(ls="--", marker="x"))):
        sel = [r for r in rows if r["bench"] == "core" and r["netlist"] == net and r["corner"] == corner]
        t = [r["temp_c"] for r in sel]
        ax1.plot(t, [r["vbe1_v"] for r in sel], label=net, **style)
        ax2.plot(t, [r["dv_mv"] for r in sel], label=net, **style)
    ax1.set_ylabel("vBE1 (V)")
    ax2.set_ylabel("dv = vBE1 - vBE2 (mV)")
    ax2.set_xlabel("temperature (C)")
    ax1.set_title(f"ptat_core, {corner}: vBE1 and dv against temperature")
    for ax in (ax1, ax2):
        ax.grid(True, alpha=0.3)
        ax.legend()
    lines = [w for part in footer.splitlines() for w in textwrap.wrap(part, 120)]
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=6.5, va="bottom")
    fig.tight_layout(rect=(0, 0.02 + 0.018 * len(lines), 1, 1))
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def fmt(value, digits=5):
    return "" if value is None else f"{value:.{digits}g}"


def report(rows, commands, commit, note, hand, worst):
    """The Markdown report."""
    corner_order = {c: i for i, c in enumerate(CORNERS)}
    out = [
        "# ptat_core: characterisation over temperature and corners",
        "",
        f"Generated by `{SCRIPT}` (`make characterise-core`) at commit {commit}{note}; do not edit.",
        "The cell is described in \"ptat_core: the sensing core\" (docs/ptat_core.md). Figures: the",
        "core bench (blocks/sensor/benches/core.sp, core_currents.py) and the start-up bench",
        "(blocks/sensor/benches/core_startup.sp, post script characterise_core.py post-startup).",
        "Data: ptat_core.csv beside this page.",
        "",
        "Commands (from the project's root, one at a time):",
        "",
    ]
    out += [f"    {c}" for c in commands]
    out += ["", "## Core bench: extracted (ext) and schematic (sch)", "",
            "dv = vBE1 - vBE2; ratio = iq2 / iq1.", "",
            "| corner | T (C) | vbe1_v ext | vbe1_v sch | dv_mv ext | dv_mv sch | iq1_na ext | iq1_na sch "
            "| iq2_ua ext | ratio ext | ratio sch |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    core = {(r["netlist"], r["corner"], r["temp_c"]): r for r in rows if r["bench"] == "core"}
    for corner in CORNERS:
        for t in CORE_TEMPS_C:
            e, s = core[("extracted", corner, float(t))], core[("schematic", corner, float(t))]
            out.append(f"| {corner} | {t} | {fmt(e['vbe1_v'])} | {fmt(s['vbe1_v'])} | {fmt(e['dv_mv'])} "
                       f"| {fmt(s['dv_mv'])} | {fmt(e['iq1_na'])} | {fmt(s['iq1_na'])} | {fmt(e['iq2_ua'])} "
                       f"| {fmt(e['ratio_q2_q1'])} | {fmt(s['ratio_q2_q1'])} |")
    out += ["", "## Start-up: VDD from 0 to 1.8 V in 10 us, from t = 0", "",
            "t_start_us: from the ramp's start, both emitter currents within 5 % of their values at",
            "100 us from then on. iq1_na and iq2_ua: at 100 us; checked against the core bench's",
            "operating point at the same corner, temperature and netlist (within 1 %). The deck",
            "integrates by gear; its header says why.", "",
            "| corner | T (C) | t_start_us ext | t_start_us sch | iq1_na ext | iq1_na sch | iq2_ua ext | iq2_ua sch |",
            "|---|---|---|---|---|---|---|---|"]
    st = {(r["netlist"], r["corner"], r["temp_c"]): r for r in rows if r["bench"] == "core_startup"}
    for t in STARTUP_TEMPS_C:
        for corner in sorted(CORNERS, key=corner_order.get):
            e, s = st[("extracted", corner, float(t))], st[("schematic", corner, float(t))]
            out.append(f"| {corner} | {t} | {fmt(e['t_start_us'], 4)} | {fmt(s['t_start_us'], 4)} "
                       f"| {fmt(e['iq1_na'])} | {fmt(s['iq1_na'])} | {fmt(e['iq2_ua'])} | {fmt(s['iq2_ua'])} |")
    r, hand_mv = hand
    out += ["", "## Hand check and mirror ratio", "",
            f"At tt, 27 C, extracted: (k T / q) ln(iq2 / iq1) = {abs(hand_mv):.3f} mV against |dv| "
            f"{abs(r['dv_mv']):.3f} mV measured, {abs(r['dv_mv'] / hand_mv - 1) * 100:.2f} % apart (the formula "
            "takes ideal diodes; tests/test_core_hand.py holds it to 3 %).",
            f"Mirror ratio iq2 / iq1, furthest from 10 over the core runs: {worst['ratio_q2_q1']:.5g} "
            f"({worst['netlist']}, {worst['corner']}, {worst['temp_c']:g} C), "
            f"{ratio_error_pct(worst['ratio_q2_q1']):.3f} % from 10 (the primitives' mirror_ratio row "
            "allows 1 %: sharebal: architecture, section 1).",
            "", "## Plots", ""]
    for corner in CORNERS:
        out.append(f"![vBE1 and dv against temperature, {corner}](ptat_core_{corner}.png)")
    out.append("")
    return "\n".join(out)


def characterise():
    problems = []
    if views_stale():
        cmd = [sys.executable, "-m", "sharebal.build", CASE]
        print("$ " + " ".join(cmd), flush=True)
        if subprocess.run(cmd, cwd=ROOT).returncode != 0:
            print("characterise-core: build failed", file=sys.stderr)
            return 1
    commit, note = commit_note()
    core, startup, commands = {}, {}, []
    for schematic in (False, True):
        for bench, temps, figures, into in (("core", CORE_TEMPS_C, CORE_FIGURES, core),
                                            ("core_startup", STARTUP_TEMPS_C, STARTUP_FIGURES, startup)):
            found, bad = run_sim(bench, temps, schematic, figures)
            into.update(found)
            problems += bad
            commands.append(" ".join(sim_command(bench, temps, schematic)))
    if not problems:
        problems += cross_check(core, startup)
    if problems:
        print("characterise-core failed, nothing written:\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1
    rows = table_rows(core, startup)
    r27 = find_row(rows, "core", "extracted", "tt", 27.0)
    hand = (r27, hand_dv_mv(27.0, r27["iq1_na"], r27["iq2_ua"]))
    worst = worst_ratio([r for r in rows if r["bench"] == "core"])
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    header = f"generated by {SCRIPT} (make characterise-core) at commit {commit}{note}; do not edit"
    write_csv(out / "ptat_core.csv", rows, header)
    for corner in CORNERS:
        footer = (f"{commands[0]}\n{commands[2]}\ncommit {commit}{note}; plotted by {SCRIPT}")
        plot(out / f"ptat_core_{corner}.png", corner, rows, footer)
    (out / "ptat_core.md").write_text(report(rows, commands, commit, note, hand, worst))
    try:
        back = read_csv(out / "ptat_core.csv")
        if len(back) != len(rows):
            raise CharacteriseError(f"ptat_core.csv reads back {len(back)} rows of {len(rows)}")
        import matplotlib.image
        for corner in CORNERS:
            png = out / f"ptat_core_{corner}.png"
            if matplotlib.image.imread(png).size == 0:
                raise CharacteriseError(f"{png} is empty")
    except (OSError, ValueError, SyntaxError) as err:
        print(f"characterise-core: a written file does not read back: {err}", file=sys.stderr)
        return 1
    print(f"wrote {OUT}/ptat_core.csv, ptat_core.md, " + ", ".join(f"ptat_core_{c}.png" for c in CORNERS))
    print(f"hand check at tt 27 C: dv {r27['dv_mv']:.3f} mV, (k T / q) ln(I2 / I1) {hand[1]:.3f} mV; "
          f"worst ratio {worst['ratio_q2_q1']:.5g}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", nargs="?", default="all", choices=("all", "post-startup"))
    parser.add_argument("dir", nargs="?", help="post-startup: the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.what == "post-startup":
        return post_startup([args.dir] if args.dir else [])
    return characterise()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
