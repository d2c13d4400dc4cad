"""bench-speed: time one conversion of a stand-in of the sensor front end.

Design review R-2 and architecture section 7: one 1000-cycle conversion at
f_CS = 100 kHz (10 ms), VDD 1.8 V, tt, one core. The stand-in netlist
(standin.sp.j2 beside this file) has the planned front end's size; the phases
come from phases.v through d_cosim (Verilator, `ngspice vlnggen`), clocked by
an event-driven d_osc at 8 f_CS and by CLKB, its inverse (see phases.v).

--comparator picks what decides: "standin" (the stand-in's own continuous
comparator), "real" (the comparator's schematic, blocks/sensor/comparator.py)
or "none" (CMP is an ideal sign of v_X, an element of this bench only).

Two fresh ngspice processes run the same deck:
  (a) with load: wall time of the whole process, measured here (os.wait4);
      peak memory is the process's peak resident set.
  (b) without load: ngspice's own wall clock (`rusage totalcputime`, which
      ngspice 45 prints as "Total elapsed time") read before and after `tran`;
      the difference is the transient alone. Its memory is the process's peak
      resident set after `tran` less its resident set after the load.
load_s is run (a)'s elapsed time up to the loaded circuit; run (a)'s own
transient is printed too (wall_s_without_load_first_run), as the spread
between two runs of one deck on a shared machine. The seconds per 100 and
per 1000 cycles scale each run's transient linearly from its own length.

The phase outputs are dumped (eprvcd) and checked against the plan's tick
grid; a run with any edge off it, or not one share a cycle, prints its
figures and exits 1.

Prints `name = number` lines; exits non-zero when ngspice fails or a figure
cannot be read. Everything it makes goes to build/bench-speed/.

    python3 blocks/sensor/benches/speed/run.py
    python3 blocks/sensor/benches/speed/run.py --device-cost
"""

import argparse
import concurrent.futures
import importlib.util
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import jinja2

from sharebal import netlist

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
BUILD = ROOT / "build" / "bench-speed"

N_TOT = 1000            # cycles of a conversion
F_CS_HZ = 100e3         # conversion cycle rate
TICKS_PER_CYCLE = 8     # master-clock ticks a cycle (architecture 3.5)
SHARE_TICKS = 2         # SHP or SHB high for ticks 5-6
VDD_V = 1.8
TSTEP_S = 1e-6          # print step; ngspice's largest step defaults to it
T_EDGE_S = 5e-9         # rise and fall time of the logic-to-gate bridges
T_FALL_A_S = 2e-9       # fall of PRE, SHP and SHB with --switches chosen
T_FALL_B_S = 5e-9       # fall of PRE_B, SHP_B and SHB_B (and rise of their inverses) with --switches chosen
T_DELAY_B_S = 20e-9     # their falls after those of PRE, SHP and SHB, a digital delay
COSIM_DELAY_S = 1e-9    # d_cosim output delay (its default)
CLKB_DELAY_S = 1e-9     # CLKB, the inverted clock, lags CLK by this
CORNER = "tt"
TEMP_C = 27
SAVES = ["v(xdut.VX)", "v(xdut.E1)", "v(SHP)", "v(SHB)", "i(Vdd)"]
PHASES = ["RST", "PRE", "AZ", "AZB", "LAT", "SHP", "SHB"]   # phases.v's outputs, as bridged
PHASE_NETS = [name.lower() + "_d" for name in PHASES]       # event nodes dumped by eprvcd
PHASES_VCD = "phases.vcd"

COMPARATORS = ("standin", "real", "none")
SWITCHES = ("drawn", "chosen")
STANDIN_NETS = {"AP": "PA", "BP": "PB", "AV": "BA", "BV": "BB"}   # the network's plates as the stand-in names them


def chosen_switches():
    """The sharing network's switches and dummies {name: (d, g, s, w, l)}, its plates renamed to the
    stand-in's nets, read from the network's build case."""
    spec = importlib.util.spec_from_file_location("bench_speed_sharing", ROOT / "blocks" / "sensor" / "sharing_network.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    net = lambda n: STANDIN_NETS.get(n, n)
    fingered = [key for key, device in module.DEVICES.items() if device[5] != 1]
    if fingered:
        raise BenchError(f"the stand-in draws one finger a device, but {', '.join(fingered)} have more")
    return {key: (net(d), g, net(s), w, l) for key, (d, g, s, w, l, nf) in module.DEVICES.items()}

SIGN_WIDTH_V = 1e-3     # v_X over which the ideal sign of "none" turns (tanh), V
COMPARATOR_PY = ROOT / "blocks" / "sensor" / "comparator.py"
COMPARATOR_PORTS = ("VDD", "VSS", "VX", "E1", "PB", "AZ", "AZB", "LAT", "CMP")
# what the real comparator's deck comes from, named in the commit note
COMPARATOR_SOURCES = [COMPARATOR_PY, ROOT / "sharebal" / "netlist", ROOT / "sharebal" / "devices"]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# Writes to file $1 the resident memory of the ngspice process that runs it
# (deck: `shell sh rss.sh FILE`; a file, since ngspice buffers its own output).
RSS_SCRIPT = """\
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
[ "$(cat /proc/$pid/comm)" = ngspice ] || { echo "rss_error = no ngspice parent" > "$1"; exit 1; }
awk '/^VmRSS:/ {print "vmrss_kb = " $2} /^VmHWM:/ {print "vmhwm_kb = " $2}' /proc/$pid/status > "$1"
"""
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"   # under $PDK_ROOT

KIT_PREFIX = "sky130_fd_pr__"
THICK = KIT_PREFIX + "nfet_g5v0d10v5"
PFET = KIT_PREFIX + "pfet_01v8"
LVT = KIT_PREFIX + "pfet_01v8_lvt"
NFET = KIT_PREFIX + "nfet_01v8"
PNP = KIT_PREFIX + "pnp_05v5_W3p40L3p40"
MIM = KIT_PREFIX + "cap_mim_m3_1"

# idle devices the template can add, and how many --device-cost adds of each
IDLE_KINDS = ("pfet_01v8", "pfet_01v8_lvt", "nfet_01v8", "nfet_g5v0d10v5", "pnp_05v5_W3p40L3p40",
              "cap_mim_m3_1")
# about as many MIM dummies as the capacitor array is expected to add (not drawn yet)
N_IDLE = {"pfet_01v8": 20, "pfet_01v8_lvt": 20, "nfet_01v8": 20, "nfet_g5v0d10v5": 20,
          "pnp_05v5_W3p40L3p40": 20, "cap_mim_m3_1": 200}
IDLE_MOS_W_UM, IDLE_MOS_L_UM = 1.0, 8.0     # the sensing core's mirror unit
IDLE_LVT_W_UM, IDLE_LVT_L_UM = 1.0, 0.5
COST_REPEATS = 3        # runs of each configuration
COST_PROCESSES = 3      # ngspice processes at once


class BenchError(Exception):
    """ngspice failed, or a figure could not be read from its log."""


CHOSEN_SWITCHES = chosen_switches()


# ---------------------------------------------------------------- netlist

def count_devices(netlist, top="standin"):
    """Kit devices and wiring capacitors in subcircuit `top`, flattened.

    Returns {model name: instances, "units " + model name: instances weighted by
    their m=, "C": count of C elements}. Raises BenchError when `top` or a
    subcircuit it calls is missing.
    """
    subckts, body = {}, None
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            body = subckts.setdefault(words[1], [])
        elif key == ".ends":
            body = None
        elif body is not None:
            body.append(words)

    def walk(name, seen):
        if name not in subckts:
            raise BenchError(f"subcircuit {name} not in the netlist")
        if name in seen:
            raise BenchError(f"subcircuit {name} calls itself")
        counts = {}
        for words in subckts[name]:
            kind = words[0][0].upper()
            if kind == "C":
                counts["C"] = counts.get("C", 0) + 1
            elif kind == "X":
                ref = [w for w in words[1:] if "=" not in w][-1]
                mult = [w.split("=", 1)[1] for w in words[1:] if w.lower().startswith("m=")]
                m = int(mult[0]) if mult else 1
                if ref.startswith(KIT_PREFIX):
                    inner = {ref: 1, "units " + ref: m}
                else:
                    inner = {k: v * (m if k.startswith("units ") else 1)
                             for k, v in walk(ref, seen | {name}).items()}
                for k, v in inner.items():
                    counts[k] = counts.get(k, 0) + v
        return counts

    return walk(top, frozenset())


def summarize_counts(counts):
    """Device counts by kind, as printed and written into the deck header."""
    thick, pfet, nfet = counts.get(THICK, 0), counts.get(PFET, 0), counts.get(NFET, 0)
    lvt = counts.get(LVT, 0)
    units = sum(counts.get("units " + k, 0) for k in (THICK, PFET, LVT, NFET))
    return {"mos": thick + pfet + lvt + nfet, "mos_units": units, "thick": thick, "pfet": pfet,
            "lvt": lvt, "nfet": nfet, "pnp": counts.get(PNP, 0), "mim": counts.get(MIM, 0),
            "wire": counts.get("C", 0)}


def deck_params(phases_so, saves, options, tstep_s, n_tot=N_TOT, sets=(), t_edge_s=T_EDGE_S,
                cosim_delay_s=COSIM_DELAY_S, merge_fingers=False, tmax_s=None,
                comparator="standin", comparator_deck="", idle_kind=None, n_idle=0, switches="drawn"):
    """Values the template takes (units in the names).

    tstep_s: print step, s; tmax_s: largest internal step, s (None: ngspice's
    default, which is the print step here). comparator: one of COMPARATORS;
    comparator_deck: the real comparator's subcircuits (see comparator_deck()).
    idle_kind, n_idle: n_idle idle devices of one of IDLE_KINDS, every terminal
    on one supply (none when n_idle is 0). switches: one of SWITCHES.
    """
    if switches not in SWITCHES:
        raise BenchError(f"switches must be one of {', '.join(SWITCHES)}, not {switches!r}")
    if comparator not in COMPARATORS:
        raise BenchError(f"comparator must be one of {', '.join(COMPARATORS)}, not {comparator!r}")
    if comparator == "real" and not comparator_deck.strip():
        raise BenchError("the real comparator needs its deck")
    if isinstance(n_idle, bool) or not isinstance(n_idle, int) or n_idle < 0:
        raise BenchError(f"n_idle must be a whole number of at least 0, not {n_idle!r}")
    if n_idle and idle_kind not in IDLE_KINDS:
        raise BenchError(f"idle_kind must be one of {', '.join(IDLE_KINDS)}, not {idle_kind!r}")
    return dict(
        n_tot=n_tot, model_lib=str(Path(os.environ["PDK_ROOT"]) / MODEL_LIB), corner=CORNER, temp_c=TEMP_C, options=options,
        sw_w_um=2.0, sw_l_um=0.5, mim_w_um=6.92,
        n_rchain=4, n_mirror_dummy=8,
        n_cx=200, n_cptat=4, n_cvbe=1, n_cos=1, n_cdummy=4,
        vdd_v=VDD_V, f_clk_hz=TICKS_PER_CYCLE * F_CS_HZ, phases_so=str(phases_so),
        sets=list(sets), t_edge_s=t_edge_s, rss_script="rss.sh", cosim_delay_s=cosim_delay_s,
        merge_fingers=merge_fingers, t_share_s=SHARE_TICKS / (TICKS_PER_CYCLE * F_CS_HZ),
        tstep_s=tstep_s, tmax_s=tmax_s, tstop_s=n_tot / F_CS_HZ, saves=saves,
        clkb_delay_s=CLKB_DELAY_S, phases=PHASES, phase_nets=PHASE_NETS, phases_vcd=PHASES_VCD,
        comparator=comparator, comparator_deck=comparator_deck.strip(), sign_width_v=SIGN_WIDTH_V,
        idle_kind=idle_kind if n_idle else None, n_idle=n_idle,
        idle_mos_w_um=IDLE_MOS_W_UM, idle_mos_l_um=IDLE_MOS_L_UM,
        idle_lvt_w_um=IDLE_LVT_W_UM, idle_lvt_l_um=IDLE_LVT_L_UM,
        switches=switches, chosen_switches=CHOSEN_SWITCHES, t_fall_a_s=T_FALL_A_S, t_fall_b_s=T_FALL_B_S,
        t_delay_b_s=T_DELAY_B_S,
    )


def render_deck(params):
    """The stand-in deck text and its device counts."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = env.get_template("standin.sp.j2")
    blank = {k: 0 for k in ("mos", "mos_units", "thick", "pfet", "lvt", "nfet", "pnp", "mim", "wire")}
    counts = summarize_counts(count_devices(template.render(counts=blank, **params)))
    text = template.render(counts=counts, **params)

    # check the idle lines against the count asked for
    idle = len(re.findall(r"^XIDLE\d+ ", text, re.M))
    if idle != params["n_idle"]:
        raise BenchError(f"the deck has {idle} idle devices, not {params['n_idle']}")
    return text, counts


def _defines(deck, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", deck, re.M | re.I) is not None


def comparator_deck(path=COMPARATOR_PY):
    """The real comparator's subcircuit `comparator` and those of its devices, each once.

    Takes `comparator().spice_deck()` of the file at path when it holds every
    device's subcircuit. While the comparator's layout is not drawn, its deck
    lacks them, so the deck is built here from the template and device_blocks().
    BenchError when the file cannot be loaded, its ports differ from
    COMPARATOR_PORTS or a subcircuit is missing.
    """
    spec = importlib.util.spec_from_file_location("bench_speed_comparator", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        ports = tuple(module.PORTS)
        devices = module.device_blocks()
        deck = module.comparator("comparator").spice_deck()
    except Exception as err:
        raise BenchError(f"cannot load the comparator from {path}: {err}") from None
    if ports != COMPARATOR_PORTS:
        raise BenchError(f"comparator ports are {' '.join(ports)}, not {' '.join(COMPARATOR_PORTS)}")

    # build the deck from the template and the devices
    if not all(_defines(deck, block.name) for block in devices.values()):
        names = {key: block.name for key, block in devices.items()}
        try:
            parts = [netlist.render("comparator", name="comparator", dev=names)]
        except netlist.TemplateError as err:
            raise BenchError(f"comparator template: {err}") from None
        for block in {block.name: block for block in devices.values()}.values():
            parts.append(block.spice())
        deck = "\n".join(parts)

    missing = [name for name in ["comparator"] + [b.name for b in devices.values()]
               if not _defines(deck, name)]
    if missing:
        raise BenchError(f"comparator deck lacks the subcircuits {', '.join(sorted(set(missing)))}")
    return deck


# ---------------------------------------------------------------- logic

def build_phases(build_dir, edges=4):
    """phases.so from phases.v through `ngspice vlnggen` (Verilator), in build_dir.

    edges: the Verilog parameter EDGES (4, the plan's timing; 3, one instant fewer).
    """
    src = HERE / "phases.v"
    build_dir.mkdir(parents=True, exist_ok=True)
    lib = build_dir / "phases.so"
    if lib.exists() and lib.stat().st_mtime >= src.stat().st_mtime:
        return lib
    log = build_dir / "vlnggen.log"
    lib.unlink(missing_ok=True)         # a stale library must not stand in for a failed build
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "vlnggen", "--", f"-GEDGES={edges}", str(src)],
                             cwd=build_dir, stdout=out, stderr=subprocess.STDOUT)
    if rc != 0 or not lib.exists() or "%Error" in log.read_text():
        lib.unlink(missing_ok=True)
        raise BenchError(f"vlnggen failed (exit {rc}); see {log}")
    return lib


# ---------------------------------------------------------------- runs

def run_ngspice(deck, log):
    """Run `ngspice -b deck` in a fresh process; its wall time (s) and peak RSS (MB)."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        t0 = time.monotonic()
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        wall_s = time.monotonic() - t0
    proc.returncode = os.waitstatus_to_exitcode(status)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited {proc.returncode}; see {log}")
    return wall_s, usage.ru_maxrss / 1024.0


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FIGURES = ("timepoints", "t_end_ms", "idd_ua", "n_shp", "n_shb", "vx_end_mv", "e1_end_v")
# ngspice's own counters, printed by `rusage accept rejected traniter` after the figures
COUNTERS = {"rejected": "Rejected timepoints", "iterations": "Transient iterations"}
# d_cosim's note when an accepted analog time is not past the Verilog model's time
# (Verilator cannot step back after ngspice rejects a step)
COSIM_BEHIND = "XSPICE time is behind vtime"
COSIM_MISMATCH = "mismatched XSPICE/co-simulator"   # d_cosim: port counts differ


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: not finite: {text!r}")
    return value


def _section(log, start, end):
    """Text between the line `mark = start` and the line `mark = end`."""
    m = re.search(rf"^mark = {start}\s*$(.*?)^mark = {end}\s*$", log, re.S | re.M)
    if not m:
        raise BenchError(f"log lacks the marks '{start}' and '{end}' in order")
    return m.group(1)


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"{what}: found {len(found)} times, expected once")
    return _number(found[0], what)


def parse_mem(loaded, ran):
    """Peak resident memory of `tran` (MB): peak after it less resident after the load.

    `loaded` and `ran` are the texts rss.sh wrote after the load and after tran.
    """
    rss_load_kb = _one(r"^vmrss_kb = " + NUMBER + r"\s*$", loaded, "resident memory after the load")
    hwm_ran_kb = _one(r"^vmhwm_kb = " + NUMBER + r"\s*$", ran, "peak resident memory after tran")
    if rss_load_kb <= 0 or hwm_ran_kb < rss_load_kb:
        raise BenchError("resident memory figures are inconsistent")
    return (hwm_ran_kb - rss_load_kb) / 1024.0


def parse_log(log, tstop_s=N_TOT / F_CS_HZ):
    """Figures of one run from its ngspice log; BenchError when any is missing or bad.

    Returns timepoints, t_end_ms, idd_ua, n_shp, n_shb, vx_end_mv, e1_end_v,
    rejected and iterations (ngspice's counters), cosim_behind (count of
    d_cosim's "time is behind" notes during tran), tran_wall_s (ngspice's
    elapsed time across `tran`) and load_s (its elapsed time up to the loaded
    circuit: start, netlist and models).
    """
    if COSIM_MISMATCH in log:
        raise BenchError("d_cosim: the deck's logic ports do not match phases.so")
    loaded = _section(log, "loaded", "ran")
    ran = _section(log, "ran", "done")
    fig = {}
    for name in FIGURES:
        fig[name] = _one(rf"^{name} = {NUMBER}\s*$", ran, name)
    for name, label in COUNTERS.items():
        fig[name] = _one(rf"^{label} = {NUMBER}\s*$", ran, label)
    fig["cosim_behind"] = loaded.count(COSIM_BEHIND)   # tran prints them before "ran"
    elapsed = r"^Total elapsed time \(seconds\) = " + NUMBER + r"\s*$"
    t_load = _one(elapsed, loaded, "elapsed time after the load")
    t_ran = _one(elapsed, ran, "elapsed time after tran")
    fig["tran_wall_s"] = t_ran - t_load
    fig["load_s"] = t_load          # ngspice's elapsed time from its start to the loaded circuit
    if fig["tran_wall_s"] <= 0:
        raise BenchError("elapsed time across tran is not positive")
    if abs(fig["t_end_ms"] - tstop_s * 1e3) > 1e-6 * tstop_s * 1e3:
        raise BenchError(f"tran stopped at {fig['t_end_ms']} ms, not {tstop_s * 1e3} ms")
    if fig["timepoints"] < 2:
        raise BenchError("fewer than two timepoints")
    return fig


# ---------------------------------------------------------------- phases on the grid

VCD_UNITS_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def parse_vcd(text):
    """Value changes in a VCD written by ngspice's `eprvcd`.

    Returns ({net: [(time_s, 0 or 1), ...]}, time unit in s); the values under
    $dumpvars are at 0 s. BenchError when the text is garbled or a net is
    neither 0 nor 1.
    """
    m = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not m:
        raise BenchError("phases VCD: no $timescale")
    unit_s = int(m.group(1)) * VCD_UNITS_S[m.group(2)]
    ids = dict(re.findall(r"^\s*\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", text, re.M))
    head, sep, body = text.partition("$enddefinitions $end")
    if not ids or not sep:
        raise BenchError("phases VCD: no $var lines or no $enddefinitions")
    changes = {name: [] for name in ids.values()}
    t_s = 0.0
    for line in body.split():
        if line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise BenchError(f"phases VCD: bad time {line!r}")
            t_s = int(line[1:]) * unit_s
        elif line[1:] in ids:
            if line[0] not in "01":
                raise BenchError(f"phases VCD: {ids[line[1:]]} is {line[0]!r} at {t_s:g} s")
            changes[ids[line[1:]]].append((t_s, int(line[0])))
        else:
            raise BenchError(f"phases VCD: cannot read {line!r}")
    return changes, unit_s


def expected_phases(tstop_s, f_clk_hz=TICKS_PER_CYCLE * F_CS_HZ, delay_s=COSIM_DELAY_S,
                    edges=4, n_tot=N_TOT):
    """What phases.v drives on an ideal clock: {net: [(time_s, value), ...]}.

    The clock (d_osc, init_phase 0) rises at (j - 1/2) / f_clk_hz, j = 1, 2, ...;
    the outputs follow each rise by delay_s. Net "sh" is SHP or SHB (which one
    depends on the comparator); the others are rst, pre, az, azb and lat. Every
    net starts at 0, AZB too: it is AZ inverted from the first edge on.
    """
    tick, cycle = 0, 0
    now = {"rst": 0, "pre": 0, "az": 0, "azb": 0, "lat": 0, "sh": 0}
    changes = {name: [] for name in now}
    j = 1
    while (j - 0.5) / f_clk_hz + delay_s <= tstop_s:
        t_s = (j - 0.5) / f_clk_hz + delay_s
        nxt = (tick + 1) % TICKS_PER_CYCLE
        pre = 1 <= nxt <= 3 or (edges == 3 and nxt in (7, 0))
        new = {"pre": int(pre), "az": int(pre), "azb": 1 - int(pre), "rst": int(pre and cycle == 0),
               "lat": int(nxt in (7, 0)), "sh": int(nxt in (5, 6))}
        if nxt == 0 and cycle != n_tot:
            cycle += 1
        tick = nxt
        for name, value in new.items():
            if value != now[name]:
                changes[name].append((t_s, value))
                now[name] = value
        j += 1
    return changes


def _either(a, b):
    """Value changes of (a or b), and the number of instants when both were 1."""
    events = sorted([(t, 0, v) for t, v in a] + [(t, 1, v) for t, v in b])
    now, out, both = [0, 0], [], 0
    i = 0
    while i < len(events):
        t_s = events[i][0]
        while i < len(events) and events[i][0] == t_s:
            now[events[i][1]] = events[i][2]
            i += 1
        value = int(now[0] or now[1])
        both += now[0] and now[1]
        if (out[-1][1] if out else 0) != value:
            out.append((t_s, value))
    return out, both


def phase_errors(vcd_text, tstop_s, edges=4, delay_s=COSIM_DELAY_S):
    """Edges of RST, PRE, AZ, AZB, LAT and SHP-or-SHB off the plan's grid, counted.

    Each expected change must be matched by one dumped change of the same value
    within delay_s plus one VCD time unit; every unmatched change on either side
    counts one, and so does each instant with SHP and SHB both high or a net not
    starting at 0. BenchError when the VCD is garbled or lacks a net.
    """
    changes, unit_s = parse_vcd(vcd_text)
    missing = [n for n in PHASE_NETS if n not in changes]
    if missing:
        raise BenchError(f"phases VCD lacks {', '.join(missing)}")
    errors = 0
    actual = {}
    for name in ("rst", "pre", "az", "azb", "lat"):
        start = [v for t, v in changes[name + "_d"] if t == 0]
        errors += sum(1 for v in start if v != 0)
        actual[name] = [(t, v) for t, v in changes[name + "_d"] if t > 0]
    actual["sh"], both = _either(changes["shp_d"], changes["shb_d"])
    errors += both
    tol_s = delay_s + unit_s
    expected = expected_phases(tstop_s, delay_s=delay_s, edges=edges)
    for name, exp in expected.items():
        act = [(t, v) for t, v in actual[name] if 0 < t <= tstop_s]
        i = k = 0
        while i < len(exp) and k < len(act):
            (te, ve), (ta, va) = exp[i], act[k]
            if abs(te - ta) <= tol_s * (1 + 1e-9) and ve == va:
                i, k = i + 1, k + 1
            elif te < ta:
                errors, i = errors + 1, i + 1
            else:
                errors, k = errors + 1, k + 1
        errors += (len(exp) - i) + (len(act) - k)
    return errors


def check_toggling(fig, n_tot=N_TOT):
    """The logic ran (one share a cycle) and the comparator decided both ways."""
    shares = fig["n_shp"] + fig["n_shb"]
    if abs(shares - n_tot) > 2:
        raise BenchError(f"{shares:.1f} shares in {n_tot} cycles: the logic did not run")
    if round(fig["n_shp"]) < 1 or round(fig["n_shb"]) < 1:
        raise BenchError("the comparator never toggled (one phase never shared)")


def per_cycles(fig_a, wall_a, fig_b, n_run, n):
    """Seconds for n cycles from runs of n_run: (transient alone, with the model load).

    The transient alone is run (b)'s, scaled by n / n_run; with the load, run (a)'s
    whole process with its own transient scaled alike, so at n = n_run the two are
    wall_s_without_load and wall_s_with_load.
    """
    if n_run < 1 or n < 1:
        raise BenchError("cycles must be at least 1")
    scale = n / n_run
    return fig_b["tran_wall_s"] * scale, wall_a - fig_a["tran_wall_s"] * (1 - scale)


def report(fig_a, wall_a, rss_a, fig_b, counts, commit, n_tot=N_TOT, comparator="standin",
           switches="drawn"):
    """The bench's printed lines, `name = number` (units in the names)."""
    alone_100, load_100 = per_cycles(fig_a, wall_a, fig_b, n_tot, 100)
    alone_1000, load_1000 = per_cycles(fig_a, wall_a, fig_b, n_tot, 1000)
    lines = [
        f"commit = {commit}",
        f"comparator = {comparator}",
        f"switches = {switches}",
        f"n_mosfet = {counts['mos']}",
        f"n_mosfet_units = {counts['mos_units']}",
        f"n_nfet_g5v0d10v5 = {counts['thick']}",
        f"n_pfet_01v8 = {counts['pfet']}",
        f"n_pfet_01v8_lvt = {counts['lvt']}",
        f"n_nfet_01v8 = {counts['nfet']}",
        f"n_pnp = {counts['pnp']}",
        f"n_mim = {counts['mim']}",
        f"n_wire_c = {counts['wire']}",
        f"n_cycles = {n_tot}",
        f"wall_s_with_load = {wall_a:.2f}",
        f"timepoints_with_load = {fig_a['timepoints']:.0f}",
        f"timepoints_per_cycle_with_load = {fig_a['timepoints'] / n_tot:.2f}",
        f"peak_mem_mb_with_load = {rss_a:.1f}",
        f"load_s = {fig_a['load_s']:.2f}",
        f"wall_s_without_load = {fig_b['tran_wall_s']:.2f}",
        f"wall_s_without_load_first_run = {fig_a['tran_wall_s']:.2f}",
        f"timepoints_without_load = {fig_b['timepoints']:.0f}",
        f"timepoints_per_cycle_without_load = {fig_b['timepoints'] / n_tot:.2f}",
        f"peak_mem_mb_without_load = {fig_b['tran_mem_mb']:.1f}",
        f"s_per_100_cycles_without_load = {alone_100:.2f}",
        f"s_per_1000_cycles_without_load = {alone_1000:.2f}",
        f"s_per_100_cycles_with_load = {load_100:.2f}",
        f"s_per_1000_cycles_with_load = {load_1000:.2f}",
        f"rejected_timepoints_per_cycle = {fig_b['rejected'] / n_tot:.2f}",
        f"newton_iterations_per_timepoint = "
        f"{fig_b['iterations'] / (fig_b['timepoints'] + fig_b['rejected']):.2f}",
        f"cosim_behind_notes = {fig_b['cosim_behind']:.0f}",
        f"phase_edges_off_grid = {max(fig_a['phase_errors'], fig_b['phase_errors']):.0f}",
        f"idd_ua = {fig_a['idd_ua']:.3f}",
        f"n_shp = {fig_a['n_shp']:.0f}",
        f"n_shb = {fig_a['n_shb']:.0f}",
        f"vx_end_mv = {fig_a['vx_end_mv']:.3f}",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- cost of an idle device

def cost_configs():
    """(name, idle kind, idle devices) of each configuration --device-cost runs, the bare deck first."""
    return [("base", None, 0)] + [(kind, kind, N_IDLE[kind]) for kind in IDLE_KINDS]


def timed_run(run_dir, text, tstop_s, n_cycles, edges=4, delay_s=COSIM_DELAY_S, name="run", judge=True):
    """One ngspice run of deck text in run_dir, logged to <name>.log; its figures with the process's
    wall time (wall_s), peak RSS (rss_mb) and phase edges off the grid (phase_errors).

    With judge, a run whose phases or shares are not the plan's fails here.
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "rss.sh").write_text(RSS_SCRIPT)
    deck = run_dir / "standin.sp"
    deck.write_text(text)
    vcd = run_dir / PHASES_VCD

    # clear the last run's phases and memory figures
    for f in [vcd, *mem_files(run_dir)]:
        f.unlink(missing_ok=True)

    log = run_dir / f"{name}.log"
    try:
        wall_s, rss_mb = run_ngspice(deck, log)
        fig = parse_log(log.read_text(), tstop_s)
        if not vcd.exists():
            raise BenchError(f"ngspice wrote no {PHASES_VCD}")
        fig["phase_errors"] = phase_errors(vcd.read_text(), tstop_s, edges, delay_s)
        if judge:
            if fig["phase_errors"]:
                raise BenchError(f"{fig['phase_errors']} phase edges off the plan's grid (see {vcd})")
            check_toggling(fig, n_cycles)
    except BenchError as err:
        raise BenchError(f"{run_dir.name}: {err}") from None
    fig["wall_s"], fig["rss_mb"] = wall_s, rss_mb
    return fig


def mem_files(run_dir):
    """The files rss.sh writes in run_dir: after the load, after tran."""
    return [run_dir / "rss_loaded.txt", run_dir / "rss_ran.txt"]


def run_jobs(jobs, processes=COST_PROCESSES):
    """Run jobs [(name, call)] with at most `processes` at once, in their order; {name: [figures]}.

    The first failure cancels the jobs not yet started and is raised once the
    running ones have ended.
    """
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        futures = {pool.submit(call): name for name, call in jobs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                fig = future.result()
                print(f"bench-speed: {futures[future]} done ({done} of {len(jobs)}), "
                      f"tran {fig['tran_wall_s']:.2f} s", file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    for name, _ in jobs:
        results.setdefault(name, [])
    for future, name in futures.items():
        results[name].append(future.result())
    return results


def _run_times(values, name, repeats):
    if not isinstance(values, (list, tuple)) or len(values) != repeats:
        raise BenchError(f"{name}: {repeats} run times needed, not {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise BenchError(f"{name}: a run time is not a positive number: {value!r}")
    return values


def device_cost(tran_s, n_idle, n_run, n=N_TOT, repeats=COST_REPEATS):
    """Seconds that idle devices add to n cycles, from transients of runs of n_run cycles.

    tran_s: {configuration: [transient of each run, s]}, "base" the deck without
    idle devices; n_idle: {kind: idle devices in its deck}. Every run time scales
    by n / n_run. Returns {"base": {min, median, max}, kind: {min, median, max,
    added_min, added_median, per_device_min, per_device_median}}, where min and
    median are the least and the median run of a configuration, and a cost is
    taken from the base's figure of the same kind. A negative cost is kept.
    BenchError when a run time is missing or not a positive number, or a count is bad.
    """
    if isinstance(n_run, bool) or not isinstance(n_run, int) or n_run < 1 \
            or isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise BenchError("cycles must be whole numbers of at least 1")
    scale = n / n_run

    def spread(name):
        values = [v * scale for v in _run_times(tran_s.get(name), name, repeats)]
        return {"min": min(values), "median": statistics.median(values), "max": max(values)}

    base = spread("base")
    out = {"base": base}
    for kind, count in n_idle.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise BenchError(f"{kind}: idle devices must be a whole number of at least 1, not {count!r}")
        fig = spread(kind)
        for stat in ("min", "median"):
            fig["added_" + stat] = fig[stat] - base[stat]
            fig["per_device_" + stat] = fig["added_" + stat] / count
        out[kind] = fig
    return out


def cost_report(cost, n_idle, timepoints, commit, comparator, n_run, n=N_TOT,
                repeats=COST_REPEATS, processes=COST_PROCESSES, switches="drawn"):
    """The printed lines of --device-cost, `name = number` (units in the names).

    timepoints: {configuration: median accepted timepoints a cycle}.
    """
    lines = [
        f"commit = {commit}",
        f"comparator = {comparator}",
        f"switches = {switches}",
        f"cycles_per_run = {n_run}",
        f"cycles_scaled_to = {n}",
        f"runs_per_configuration = {repeats}",
        f"ngspice_processes_at_once = {processes}",
    ]
    for stat in ("min", "median", "max"):
        lines.append(f"base_tran_s_per_conversion_{stat} = {cost['base'][stat]:.2f}")
    lines.append(f"base_timepoints_per_cycle_median = {timepoints['base']:.2f}")
    for kind in n_idle:
        fig = cost[kind]
        lines.append(f"{kind}_n_idle = {n_idle[kind]}")
        for stat in ("min", "median", "max"):
            lines.append(f"{kind}_tran_s_per_conversion_{stat} = {fig[stat]:.2f}")
        for stat in ("min", "median"):
            lines.append(f"{kind}_s_added_per_conversion_{stat} = {fig['added_' + stat]:.2f}")
        for stat in ("min", "median"):
            lines.append(f"{kind}_s_per_device_per_conversion_{stat} = {fig['per_device_' + stat]:.3f}")
        lines.append(f"{kind}_timepoints_per_cycle_median = {timepoints[kind]:.2f}")
    return "\n".join(lines)


def measure_device_cost(make_text, build_dir, n_cycles, edges=4, delay_s=COSIM_DELAY_S,
                        repeats=COST_REPEATS, processes=COST_PROCESSES):
    """Time the deck bare and with each kind's idle devices, each `repeats` times.

    make_text(idle_kind, n_idle) gives a deck's text. The runs go round the
    configurations in turn, so that a slow spell of the machine falls on every
    kind alike. Returns (device_cost(), {configuration: median timepoints a cycle}).
    """
    tstop_s = n_cycles / F_CS_HZ
    jobs = []
    texts = {name: make_text(kind, count) for name, kind, count in cost_configs()}
    for repeat in range(1, repeats + 1):
        for name, _, _ in cost_configs():
            run_dir = build_dir / f"{name}-{repeat}"
            jobs.append((name, lambda d=run_dir, t=texts[name]:
                         timed_run(d, t, tstop_s, n_cycles, edges, delay_s)))
    figs = run_jobs(jobs, processes)
    tran_s = {name: [f["tran_wall_s"] for f in runs] for name, runs in figs.items()}
    timepoints = {name: statistics.median(f["timepoints"] for f in runs) / n_cycles
                  for name, runs in figs.items()}
    n_idle = {kind: count for _, kind, count in cost_configs() if kind}
    return device_cost(tran_s, n_idle, n_cycles, N_TOT, repeats), timepoints


def git_commit(sources=()):
    """`git describe --always --dirty`, naming the files of this bench and of sources
    that are not committed as they ran (untracked or changed); or a note saying why
    there is none."""
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                             capture_output=True, text=True, check=True)
        mine = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--",
                               str(HERE), *map(str, sources)],
                              cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as err:
        why = getattr(err, "stderr", "") or str(err)
        return "unknown (" + " ".join(why.split())[:80] + ")"
    changed = sorted({line[3:] for line in mine.stdout.splitlines() if line.strip()})
    note = f" (uncommitted: {', '.join(changed)})" if changed else ""
    return out.stdout.strip() + note


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--save", nargs="+", default=SAVES, help="vectors to save (ngspice names)")
    ap.add_argument("--options", default="", help="extra .option text, e.g. 'method=gear'")
    ap.add_argument("--set", nargs="*", default=[], dest="sets",
                    help="ngspice control variables set before tran, e.g. xtrtol=7")
    ap.add_argument("--t-edge-ns", type=float, default=T_EDGE_S * 1e9,
                    help="rise and fall time of the gate bridges, ns")
    ap.add_argument("--cosim-delay-ns", type=float, default=COSIM_DELAY_S * 1e9,
                    help="d_cosim output delay, ns")
    ap.add_argument("--merge-fingers", action="store_true",
                    help="merge the mirror's units and dummies into one device each")
    ap.add_argument("--edges", type=int, choices=(3, 4), default=4,
                    help="output edge instants a cycle (phases.v parameter EDGES)")
    ap.add_argument("--tstep-us", type=float, default=TSTEP_S * 1e6, help="print step, us")
    ap.add_argument("--tmax-us", type=float, default=None,
                    help="largest internal step, us (default: ngspice's, the print step)")
    ap.add_argument("--cycles", type=int, default=N_TOT,
                    help="cycles to run (the benchmark is %d; fewer only to try the deck)" % N_TOT)
    ap.add_argument("--comparator", choices=COMPARATORS, default=None,
                    help="what decides: the stand-in's comparator (the default), the real one's "
                         "schematic, or none (an ideal sign of v_X, the default of --device-cost)")
    ap.add_argument("--switches", choices=SWITCHES, default="drawn",
                    help="the sharing network's switches: the stand-in's own (the default), or the "
                         "network's chosen design with the plate-B phases PRE_B, SHP_B and SHB_B "
                         f"falling {T_DELAY_B_S * 1e9:g} ns after PRE, SHP and SHB, which fall over "
                         f"{T_FALL_A_S * 1e9:g} ns, and dummies D6 and D8 on the inverted plate-B share phases")
    ap.add_argument("--device-cost", action="store_true",
                    help="time the deck bare and with N_IDLE idle devices of each kind, "
                         f"{COST_REPEATS} runs each, {COST_PROCESSES} at once")
    ap.add_argument("--tag", default="", help="sub-folder of build/bench-speed for this attempt")
    args = ap.parse_args(argv)
    if args.comparator is None:
        args.comparator = "none" if args.device_cost else "standin"
    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 2
    build_dir = BUILD / args.tag if args.tag else BUILD
    build_dir.mkdir(parents=True, exist_ok=True)

    # name the commit before the deck is made from it
    commit = git_commit(COMPARATOR_SOURCES if args.comparator == "real" else ())
    try:
        phases_so = build_phases(BUILD if args.edges == 4 else BUILD / f"edges{args.edges}",
                                 args.edges)
        print(f"bench-speed: comparator {args.comparator}, switches {args.switches}, "
              f"{args.cycles} cycles, in {build_dir}",
              file=sys.stderr, flush=True)
        comparator_text = comparator_deck(COMPARATOR_PY) if args.comparator == "real" else ""

        def make_params(idle_kind=None, n_idle=0):
            return deck_params(phases_so, args.save, args.options, args.tstep_us * 1e-6,
                               args.cycles, args.sets, args.t_edge_ns * 1e-9,
                               args.cosim_delay_ns * 1e-9, args.merge_fingers,
                               None if args.tmax_us is None else args.tmax_us * 1e-6,
                               args.comparator, comparator_text, idle_kind, n_idle, args.switches)

        # The cost of an idle device: only the transients are timed, so one process a run.
        if args.device_cost:
            if args.cycles != N_TOT:
                print(f"bench-speed: runs of {args.cycles} cycles, scaled linearly to {N_TOT}",
                      file=sys.stderr, flush=True)
            cost, timepoints = measure_device_cost(
                lambda kind, count: render_deck(make_params(kind, count))[0],
                build_dir / "device-cost", args.cycles, args.edges, args.cosim_delay_ns * 1e-9)
            n_idle = {kind: count for _, kind, count in cost_configs() if kind}
            print(cost_report(cost, n_idle, timepoints, commit, args.comparator, args.cycles,
                              switches=args.switches))
            return 0
        text, counts = render_deck(make_params())
        tstop_s = args.cycles / F_CS_HZ
        vcd = build_dir / PHASES_VCD
        figs = []
        for name in ("run_with_load", "run_without_load"):
            print(f"bench-speed: {name}", file=sys.stderr, flush=True)
            figs.append(timed_run(build_dir, text, tstop_s, args.cycles, args.edges,
                                  args.cosim_delay_ns * 1e-9, name=name, judge=False))
        fig_a, fig_b = figs

        # read the second run's memory figures
        if not all(f.exists() for f in mem_files(build_dir)):
            raise BenchError("rss.sh wrote no memory figures")
        fig_b["tran_mem_mb"] = parse_mem(*(f.read_text() for f in mem_files(build_dir)))
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(report(fig_a, fig_a["wall_s"], fig_a["rss_mb"], fig_b, counts, commit, args.cycles,
                 args.comparator, args.switches))
    # The figures are printed either way; a run whose phases were not the plan's is no benchmark.
    try:
        for fig in figs:
            check_toggling(fig, args.cycles)
            if fig["phase_errors"]:
                raise BenchError(f"{fig['phase_errors']} phase edges off the plan's grid "
                                 f"(see {vcd})")
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
