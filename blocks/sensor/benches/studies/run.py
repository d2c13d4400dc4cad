"""Runner of the plan-review studies (injection.sp, reset.sp, ron.sp) in this folder.

    python3 run.py injection [--runs tt:27,ss:0,...] [--cases a,b,...] [--w-sh 1] [--tight] [--jobs 2]
    python3 run.py reset [--runs ss:0,...]
    python3 run.py ron [--runs ss:0,...]

Each run is one ngspice batch job on a copy of the deck whose .lib corner,
.temp and .param flag lines are rewritten; it runs in a temporary folder with
the kit's .spiceinit settings. Prints one markdown table row per run from the
deck's `name = number` lines; --tight reruns with reltol 1e-6 and a 5 ns
largest step (instead of 1e-5 and 20 ns), the check of the numerics; the counts column is 1000 q / 86 fC
(architecture, section 3.4: one count is 0.086 fC a cycle at 27 C).
"""
import argparse
import concurrent.futures as cf
import os
import pathlib
import re
import subprocess
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FC_PER_COUNT = 0.086

# injection cases: label -> .param overrides
CASES = {
    "null": dict(sh_ideal=1),
    "a": dict(),
    "b": dict(dummy_vx=1),
    "c": dict(dummy_a=1),
    "d": dict(dummy_vx=1, dummy_a=1),
    "e": dict(pre_real=1),
    "f": dict(pre_real=1, dummy_a=1),
    "g": dict(pre_real=1, k_pre=0.88),
}


def deck(name, corner, temp_c, params, tight=False):
    text = (HERE / name).read_text()
    if tight:
        if "reltol=1e-5" not in text or "tran 5n 50u 0 20n" not in text:
            raise SystemExit(f"{name}: --tight finds no reltol or tran line to tighten")
        text = text.replace("reltol=1e-5", "reltol=1e-6").replace("tran 5n 50u 0 20n", "tran 1n 50u 0 5n")
    text = re.sub(r"^\.lib (\S+) \w+$", rf".lib \1 {corner}", text, count=1, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp_c}", text, count=1, flags=re.M)
    for key, val in params.items():
        text, n = re.subn(rf"(^\.param .*\b{key}=)\S+", rf"\g<1>{val}", text, count=1, flags=re.M)
        if n != 1:
            raise SystemExit(f"{name}: no .param {key}")
    return text


def run(name, corner, temp_c, params, tight=False):
    with tempfile.TemporaryDirectory() as tmp:
        tmp = pathlib.Path(tmp)
        (tmp / ".spiceinit").write_text(SPICEINIT)
        (tmp / name).write_text(deck(name, corner, temp_c, params, tight))
        proc = subprocess.run(["ngspice", "-b", name], cwd=tmp, capture_output=True, text=True)
    out = proc.stdout
    vals = dict(re.findall(r"^(\w+) = (\S+)$", out, flags=re.M))
    if not vals or "too small" in out:
        raise SystemExit(f"{name} {corner} {temp_c} {params}: ngspice failed\n{out[-2000:]}{proc.stderr[-2000:]}")
    return {k: float(v) for k, v in vals.items()}


def parse_runs(text):
    return [(c, int(t)) for c, t in (r.split(":") for r in text.split(","))]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("study", choices=["injection", "reset", "ron"])
    ap.add_argument("--runs", help="corner:temp_c,... (default per study)")
    ap.add_argument("--cases", default="null,a,b,c,d", help="injection cases: " + ",".join(CASES))
    ap.add_argument("--w-sh", type=float, default=1.0, help="share (and RST) switch width, um")
    ap.add_argument("--tight", action="store_true", help="reltol 1e-6, 5 ns largest step")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    args = ap.parse_args()

    # The decks' .lib lines name the kit as $PDK_ROOT, which ngspice expands, so stop early without it.
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set: the decks read the kit's models from $PDK_ROOT/sky130A")

    if args.study == "injection":
        runs = parse_runs(args.runs or "tt:27")
        jobs = [(c, t, k) for c, t in runs for k in args.cases.split(",")]
        with cf.ThreadPoolExecutor(args.jobs) as pool:
            res = list(pool.map(lambda j: run("injection.sp", j[0], j[1], dict(CASES[j[2]], w_sh=args.w_sh), args.tight), jobs))
        print(f"w_sh = {args.w_sh} um" + (", tight" if args.tight else ""))
        print("| corner | T (C) | case | q_net_fc per cycle 1..5 | q_net_fc (mean) | counts | settle_uv |")
        print("|---|---|---|---|---|---|---|")
        for (c, t, k), r in zip(jobs, res):
            per = " ".join(f"{r[f'q_net_fc_{i}']:+.3f}" for i in range(1, 6))
            q = r["q_net_fc"]
            print(f"| {c} | {t} | {k} | {per} | {q:+.3f} | {q / FC_PER_COUNT:+.2f} | {r['settle_uv']:+.3f} |")
    elif args.study == "ron":
        runs = parse_runs(args.runs or "ss:0")
        with cf.ThreadPoolExecutor(args.jobs) as pool:
            res = list(pool.map(lambda j: run("ron.sp", j[0], j[1], {}), runs))
        print("| corner | T (C) | r_on_kohm_w0p42 | r_on_kohm_w1 | r_on_kohm_w2 | tau_ns_w1 | dqg_fc_w1 |")
        print("|---|---|---|---|---|---|---|")
        for (c, t), r in zip(runs, res):
            print(f"| {c} | {t} | {r['r_on_kohm_w0p42']:.1f} | {r['r_on_kohm_w1']:.1f} | {r['r_on_kohm_w2']:.1f} "
                  f"| {r['tau_ns_w1']:.1f} | {r['dqg_fc_w1']:.3f} |")
    else:
        runs = parse_runs(args.runs or "ss:0")
        with cf.ThreadPoolExecutor(args.jobs) as pool:
            res = list(pool.map(lambda j: run("reset.sp", j[0], j[1], dict(w_rst=args.w_sh)), runs))
        print(f"w_rst = {args.w_sh} um")
        print("| corner | T (C) | t_1mv_us | cycles_1mv | tau_us | r_on_kohm | v_x_uv_on | v_x_uv_off |")
        print("|---|---|---|---|---|---|---|---|")
        for (c, t), r in zip(runs, res):
            print(f"| {c} | {t} | {r['t_1mv_us']:.2f} | {r['cycles_1mv']:.0f} | {r['tau_us']:.3f} "
                  f"| {r['r_on_kohm']:.1f} | {r['v_x_uv_on']:+.3f} | {r['v_x_uv_off']:+.2f} |")


if __name__ == "__main__":
    main()
