"""Injection study of the sharing network's switches"""
import argparse
import concurrent.futures as cf
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
sys.path.insert(0, str(ROOT / "blocks/sensor/benches/sharing"))
import injection  # noqa: E402  (the bench's own post script)

# Each run is the project's injection bench at one corner and temperature, as `signoff sim
# signoff/sensor.toml injection --schematic` writes it, with the sharing_network subcircuit and the
# phase sources replaced by the variant's. The bench's post script then reads it as it reads a
# signoff run. The base decks are kept in BASE and reused.
BASE = ROOT / "build/study/switches"
POINTS = "tt:0,tt:27,tt:60,ss:0,ss:27,ss:60,ff:0,ff:27,ff:60"
W, L = 0.42, 0.5
PORTS = ("VX", "E1", "E2", "VSS", "RST", "PRE", "SHP", "SHB")

# the drawn network: switch -> (drain, gate, source, w_um)
DRAWN = {
    "S1": ("AP", "PRE", "E1", W), "S2": ("E2", "PRE", "BP", W), "S3": ("AV", "PRE", "E1", W),
    "S4": ("BV", "PRE", "VSS", W), "S5": ("VX", "SHP", "AP", W), "S6": ("BP", "SHP", "E1", W),
    "S7": ("VX", "SHB", "AV", W), "S8": ("BV", "SHB", "E1", W), "S9": ("VX", "RST", "E1", W),
}


# A phase is (base, delay_ns, fall_ns, inverted). PRE rises at t0 and falls three ticks later, SHP
# and SHB rise four ticks after t0 and fall two ticks later. delay_ns moves the fall later (a
# digital delay), fall_ns is the falling edge's time (the rising edge keeps the bench's 5 ns), and
# an inverted phase is the exact inverse of its base's waveform (a dummy's gate).
def variant(changes=None, phases=None, extra_lines=(), **dummies):
    """A variant: the drawn switches with `changes` {switch: (d, g, s, w)}, dummies {name: (node,
    gate, w)} (drain and source on the node), the phases that differ from the bench's {net: (base,
    delay_ns, fall_ns, inverted)}, and scratch `extra_lines` for the subcircuit."""
    devices = dict(DRAWN)
    devices.update(changes or {})
    for name, (node, gate, w) in dummies.items():
        devices[name] = (node, gate, node, w)
    return devices, dict(phases or {}), tuple(extra_lines)


def plate_b_first(w2=W, w4=W, fall=5.0, **dummies):
    """S2 and S4 on PRE_B, which falls 20 ns before PRE (S1 and S3); PRE_BN is its inverse."""
    phases = {"PRE": ("PRE", 20.0, 5.0, False), "PRE_B": ("PRE", 0.0, fall, False),
              "PRE_BN": ("PRE", 0.0, fall, True)}
    return variant({"S2": ("E2", "PRE_B", "BP", w2), "S4": ("BV", "PRE_B", "VSS", w4)}, phases, **dummies)


def share_b(delay=0.0, fall_a=5.0, fall_b=5.0):
    """S6 on SHP_B and S8 on SHB_B, which fall `delay` ns after SHP and SHB, over fall_b ns."""
    phases = {"SHP": ("SHP", 0.0, fall_a, False), "SHB": ("SHB", 0.0, fall_a, False),
              "SHP_B": ("SHP", delay, fall_b, False), "SHB_B": ("SHB", delay, fall_b, False)}
    return variant({"S6": ("BP", "SHP_B", "E1", W), "S8": ("BV", "SHB_B", "E1", W)}, phases)


def plate_b_slower(fall_a=5.0, fall_b=15.0, w7=W, w_b=W, dummy=0.0, pre_b=True, pre_delay=0.0, sh_delay=0.0):
    """Every plate B on its own phase (S2 and S4 on PRE_B, S6 on SHP_B, S8 on SHB_B), falling over
    fall_b ns from the tick where the plate-A phases fall over fall_a ns, or pre_delay and sh_delay
    ns later (earlier if negative); S6 and S8 at w_b, and a dummy of width `dummy` on each share's
    plate B, gated by the exact inverse (SHP_BN, SHB_BN)."""
    phases = {"PRE": ("PRE", 0.0, fall_a, False), "SHP": ("SHP", 0.0, fall_a, False),
              "SHB": ("SHB", 0.0, fall_a, False), "SHP_B": ("SHP", sh_delay, fall_b, False),
              "SHB_B": ("SHB", sh_delay, fall_b, False), "SHP_BN": ("SHP", sh_delay, fall_b, True),
              "SHB_BN": ("SHB", sh_delay, fall_b, True)}
    changes = {"S6": ("BP", "SHP_B", "E1", w_b), "S8": ("BV", "SHB_B", "E1", w_b), "S7": ("VX", "SHB", "AV", w7)}
    if pre_b:
        phases["PRE_B"] = ("PRE", pre_delay, fall_b, False)
        changes.update(S2=("E2", "PRE_B", "BP", W), S4=("BV", "PRE_B", "VSS", W))
    dummies = dict(D6=("BP", "SHP_BN", dummy), D8=("BV", "SHB_BN", dummy)) if dummy else {}
    return variant(changes, phases, **dummies)


# ten MIM units (1 pF) from E1 to VSS: how much E1's own kicks matter
E1_CAP = tuple(f"XCE1_{k} E1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92" for k in range(10))
SLOW = dict(fall_a=2.0, fall_b=15.0, w7=0.5, w_b=0.84, dummy=0.42)
CHOSEN = dict(fall_a=2.0, fall_b=5.0, w7=0.5, w_b=0.84, dummy=0.42, pre_delay=20.0, sh_delay=20.0)

VARIANTS = {
    # the plan's rows (architecture 3.4)
    "drawn": variant(),
    "s3_wide_dummy": variant({"S3": ("AV", "PRE", "E1", 1.0)}, {"PREN": ("PRE", 0.0, 5.0, True)},
                             D3=("AV", "PREN", 0.42)),
    "share_b_slow100": share_b(0.0, 5.0, 100.0),
    "pre_slow50": variant(phases={"PRE": ("PRE", 0.0, 50.0, False)}),
    "plate_b_first": plate_b_first(),
    "plate_b_first_d2": plate_b_first(w2=0.84, D2=("BP", "PRE_BN", 0.42)),
    # attempt 1: dummies on both plates B with plate B first; plate B last at the share's end
    "plate_b_first_d2_d4": plate_b_first(w2=0.84, w4=1.26, fall=20.0, D2=("BP", "PRE_BN", 0.42),
                                         D4=("BV", "PRE_BN", 0.42)),
    "plate_b_first_d2_d4_small": plate_b_first(w2=0.84, w4=0.42, fall=20.0, D2=("BP", "PRE_BN", 0.42),
                                               D4=("BV", "PRE_BN", 0.42)),
    "share_b_late": share_b(20.0),
    # attempt 2: every plate B last, by a slower fall from the same tick
    "plate_b_slower": plate_b_slower(),
    "plate_b_slower_s7": plate_b_slower(w7=0.6),
    "plate_b_slower_s7_d68": plate_b_slower(w7=0.6, w_b=0.84, dummy=0.42),
    # attempt 3: the plate-A phases fall over 2 ns, S7 at 0.5 um
    "slow_fall": plate_b_slower(**SLOW),
    "slow_fall_no_dummies": plate_b_slower(**{**SLOW, "dummy": 0.0}),
    "slow_fall_pre_b_on_pre": plate_b_slower(**SLOW, pre_b=False),
    "slow_fall_plate_b_2ns": plate_b_slower(**{**SLOW, "fall_b": 2.0}),
    "slow_fall_plate_b_10ns": plate_b_slower(**{**SLOW, "fall_b": 10.0}),
    "slow_fall_plate_b_20ns": plate_b_slower(**{**SLOW, "fall_b": 20.0}),
    "slow_fall_plate_a_1ns": plate_b_slower(**{**SLOW, "fall_a": 1.0}),
    "slow_fall_plate_a_3ns": plate_b_slower(**{**SLOW, "fall_a": 3.0}),
    "slow_fall_s7_0.48": plate_b_slower(**{**SLOW, "w7": 0.48}),
    "slow_fall_s7_0.52": plate_b_slower(**{**SLOW, "w7": 0.52}),
    # the review's skew: a plate-B fall that starts 1 ns before its plate A's
    "slow_fall_pre_b_1ns_early": plate_b_slower(**SLOW, pre_delay=-1.0),
    "slow_fall_share_b_1ns_early": plate_b_slower(**SLOW, sh_delay=-1.0),
    # the chosen design: the plate-B phases fall 20 ns after the plate-A phases, over 5 ns
    "chosen": plate_b_slower(**CHOSEN),
    "chosen_delay_15ns": plate_b_slower(**{**CHOSEN, "pre_delay": 15.0, "sh_delay": 15.0}),
    "chosen_delay_3ns": plate_b_slower(**{**CHOSEN, "pre_delay": 3.0, "sh_delay": 3.0}),
    "chosen_plate_b_15ns": plate_b_slower(**{**CHOSEN, "fall_b": 15.0}),
    "chosen_plate_a_3ns": plate_b_slower(**{**CHOSEN, "fall_a": 3.0}),
    "chosen_no_dummies": plate_b_slower(**{**CHOSEN, "dummy": 0.0}),
    # probe
    "drawn_e1_1pf": variant(extra_lines=E1_CAP),
}


def base_deck(corner, temp_c):
    """The bench's run folder at one point, made once by signoff."""
    out = BASE / f"{corner}_{temp_c}"
    run = out / "spec/injection" / f"{corner}_temp_{float(temp_c)}"
    if not (run / "run.sp").exists():
        subprocess.run(["signoff", "sim", "signoff/sensor.toml", "injection", "--schematic", "--corner", corner,
                        "--at", f"temp={temp_c}", "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    return run, out / "spice/.spiceinit"


def edit_cells(text, devices, extra, lines=()):
    """The cells netlist with sharing_network's switches replaced by `devices`, and `lines` added
    to the subcircuit (a scratch element of a probe, never a drawn one)."""
    body = [f".subckt sharing_network {' '.join(PORTS + tuple(extra))}", "XC VX E1 AP BP AV BV sensor_caps"]
    for name, (d, g, s, w) in devices.items():
        if isinstance(w, str):  # an ideal switch of a probe, on above the threshold w names
            body.append(f"S{name} {d} {s} {g} VSS sw_{w}")
            body.append(f".model sw_{w} sw vt={w} vh=0 ron=1k roff=1e18")
        else:
            body.append(f"X{name} {d} {g} {s} VSS sky130_fd_pr__nfet_g5v0d10v5 w={w:g} l={L:g} nf=1")
    body.extend(lines)
    body.append(".ends sharing_network")
    new, n = re.subn(r"^\.subckt sharing_network .*?^\.ends sharing_network$", "\n".join(body), text,
                     flags=re.M | re.S)
    if n != 1:
        raise SystemExit("switches: the cells netlist has no one sharing_network subcircuit")
    return new


def source(net, base, delay_ns, fall_ns, inverted):
    """A PULSE source for one phase; SHP and SHB keep the bench's selection by sel_p."""
    if base == "PRE":
        high, start, width = "{vdd}", "{t0}", "3*tick"
    elif base in ("SHP", "SHB", "SH"):
        high = {"SHP": "{vdd*sel_p}", "SHB": "{vdd*(1-sel_p)}", "SH": "{vdd}"}[base]
        start, width = "{t0+4*tick}", "2*tick"
    else:
        raise SystemExit(f"switches: no base phase {base}")
    lo, hi = ("{vdd}", "{vdd-" + high[1:-1] + "}") if inverted else ("0", high)
    return (f"V{net} {net} 0 PULSE({lo} {hi} {start} {{tedge}} {fall_ns:g}n "
            f"{{{width}-tedge+{delay_ns:g}n}} {{tcyc}})")


def edit_run(text, phases):
    """The run deck with the variant's phase sources and the dut's ports.

    PRE, SHP and SHB take the bench's 5 ns edges unless the variant sets them, so that a variant
    reads the same whatever edges the bench itself has at the time.
    """
    phases = {"PRE": ("PRE", 0.0, 5.0, False), "SHP": ("SHP", 0.0, 5.0, False), "SHB": ("SHB", 0.0, 5.0, False),
              **phases}
    extra = [n for n in phases if n not in PORTS]
    text, n = re.subn(r"^Xdut VX E1 E2N 0 RST PRE SHP SHB\b.* sharing_network$",
                      " ".join(["Xdut VX E1 E2N 0 RST PRE SHP SHB"] + extra + ["sharing_network"]), text, flags=re.M)
    if n != 1:
        raise SystemExit("switches: the run deck has no one Xdut line")
    for net, spec in phases.items():
        line = source(net, *spec)
        text, n = re.subn(rf"^V{net} {net} 0 .*$", line, text, flags=re.M)
        if n == 0:
            text = text.replace("\n.control\n", f"\n{line}\n.control\n", 1)
    return text, extra


def run(name, corner, temp_c, keep=None):
    devices, phases, lines = VARIANTS[name]
    run_dir, spiceinit = base_deck(corner, temp_c)
    deck, extra = edit_run((run_dir / "run.sp").read_text(), phases)
    cells = edit_cells((run_dir / "cells.spice").read_text(), devices, extra, lines)
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(keep) / f"{name}_{corner}_{temp_c}" if keep else Path(tmp)
        tmp.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, tmp / ".spiceinit")
        (tmp / "run.sp").write_text(deck)
        (tmp / "cells.spice").write_text(cells)
        log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp, capture_output=True, text=True).stdout
        (tmp / "run.log").write_text(log)
        try:
            values, v, caps = injection.charges(log, cells)
        except injection.LogError as err:
            return name, corner, temp_c, f"failed: {err}"
    lines = injection.line_counts(values, v, *caps)
    return name, corner, temp_c, (lines["p"][0], lines["n"][0], values["shp_p_e2"], values["shb_p"])


def main():
    ap = argparse.ArgumentParser(description="Run injection-study variants of the sharing network on its "
                                 "schematic and print the line a q_SHP + b q_SHB (counts) for each sign of v_X, "
                                 "with q_SHP (real E2) and q_SHB in fC, one markdown row a variant and point.")
    ap.add_argument("variants", nargs="*")
    ap.add_argument("--points", default=POINTS, help="corner:temp_c,...")
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--keep", help="keep each run's folder under this folder")
    ap.add_argument("--list", action="store_true")
    args = ap.parse_args()
    if args.list or not args.variants:
        print("\n".join(VARIANTS))
        return 0
    points = [(c, int(t)) for c, t in (p.split(":") for p in args.points.split(","))]
    # make the base decks one at a time, since signoff writes its own folders
    for c, t in points:
        print(f"switches: base deck at {c}, {t} C", file=sys.stderr, flush=True)
        base_deck(c, t)
    jobs = [(n, c, t) for n in args.variants for c, t in points]

    def one(job):
        result = run(*job, keep=args.keep)
        print(f"switches: {job[0]} at {job[1]}, {job[2]} C done", file=sys.stderr, flush=True)
        return result

    with cf.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, jobs))
    print("| variant | corner | T (C) | line v_X +1 mV | line v_X -1 mV | q_SHP (fC) | q_SHB (fC) |")
    print("|---|---|---|---|---|---|---|")
    for name, corner, temp_c, r in results:
        if isinstance(r, str):
            print(f"| {name} | {corner} | {temp_c} | {r} | | | |")
        else:
            print(f"| {name} | {corner} | {temp_c} | {r[0]:+.3f} | {r[1]:+.3f} | {r[2]:+.4f} | {r[3]:+.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
