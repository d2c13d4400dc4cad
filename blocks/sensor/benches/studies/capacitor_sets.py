"""Study of capacitor sets: recursion (2) against approximation (6), and our set's readout (`make study`).

    python3 blocks/sensor/benches/studies/capacitor_sets.py

After the sensor paper ("Low Voltage, Low Power, Compact, High Accuracy, High Precision PTAT
Temperature Sensor for Deep Sub-micron CMOS systems", Section III and Fig. 6), which compares its
two capacitor sets, a (100 pF, 2 pF, 0.5 pF) and b (100 pF, 0.2 pF, 0.05 pF), and finds (6) closer
for set b; here with the kit's pnp (the tt vBE table, sharebal/data/vbe_pnp_05v5_tt.csv) and with
ours (20 pF, 0.4 pF, 0.1 pF, the specification's). For each set and each of the table's
temperatures (-40 to 125 C in 5 K steps), N_PTAT from recursion (2) over N_TOT = 1000 cycles
(sharebal.sizing.recursion, v_X(0) = 0) and from (6) (sharebal.sizing.approximation), and their
difference. For our set, the readout of architecture 3.6 with the ideal model: vBE and dv from the
model fitted on the table (sharebal.sizing.vbe_model), counts from recursion (2) at the
specification's points (npoints evenly spaced from tmin to tmax, and 27 C), one-point trim at
27 C, then the sensitivity and the trimmed error over 0 to 60 C and -40 to 125 C.

Writes docs/study/capacitor-sets.md, capacitor_sets.csv and two PNGs (generated files, each
naming this command and the commit). Exits 1, writing nothing, when the table cannot be read or a
figure cannot be computed.
"""

import importlib.util
import sys
from pathlib import Path

import numpy as np

from sharebal import provenance, sizing

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]

TABLE = ROOT / "sharebal/data/vbe_pnp_05v5_tt.csv"
OUT = ROOT / "docs/study"
COMMAND = "python3 blocks/sensor/benches/studies/capacitor_sets.py"
N_TOT = 1000
SETS = {  # name: (C_X, C_PTAT, C_vBE) in F
    "a (paper)": sizing.PAPER_SET_A,
    "b (paper)": sizing.PAPER_SET_B,
    "ours": (20e-12, 0.4e-12, 0.1e-12),
}
RANGES = {"0 to 60 C": (0.0, 60.0, 5), "-40 to 125 C": (-40.0, 125.0, 5)}  # tmin, tmax, npoints (the limits' at)
LIMITS = {"sensitivity": 1.0, "trimmed_error": 2.0}  # count/K (min), C (max): the specification's binding rows


class StudyError(RuntimeError):
    """The study could not be made."""


def read_table(path=TABLE):
    """(temps_c, vbe1_v, dv_v) arrays of the vBE table, through the table's own reader."""
    spec = importlib.util.spec_from_file_location("make_table", ROOT / "blocks/sensor/benches/vbe_table/make_table.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    try:
        rows = mod.read_csv(path)
    except mod.VbeTableError as err:
        raise StudyError(str(err)) from None
    t = np.array([r["temp_c"] for r in rows], dtype=float)
    return t, np.array([r["vbe1_v"] for r in rows]), np.array([r["dv_mv"] for r in rows]) / 1000.0


def compare_sets(t, vbe, dv, sets=SETS, n_tot=N_TOT):
    """{set: (n_recursion (int array), n_approximation (float array))} over the temperatures t."""
    out = {}
    for name, (cx, cptat, cvbe) in sets.items():
        n_rec, _ = sizing.recursion(vbe, dv, cx, cptat, cvbe, n_tot)
        out[name] = (np.asarray(n_rec), np.asarray(sizing.approximation(vbe, dv, cptat, cvbe, n_tot)))
    return out


def counts_at(model, cx, temps_c, how, n_tot=N_TOT):
    """{T: N} with the model's vBE and dv: how = "recursion" (recursion (2), whole counts) or
    "rounded" ((6) rounded to whole counts: the count's step alone, no departure of (2) from (6))."""
    out = {}
    for tc in temps_c:
        vbe, dv = sizing.vbe_at(tc, model), sizing.dv_at(tc, model)
        if how == "recursion":
            n, _ = sizing.recursion(vbe, dv, cx, model.cptat, model.cvbe, n_tot)
        elif how == "rounded":
            n = round(float(sizing.approximation(vbe, dv, model.cptat, model.cvbe, n_tot)))
        else:
            raise ValueError(f"how must be recursion or rounded, not {how!r}")
        out[float(tc)] = int(n)
    return out


def readout(model, cx, tmin, tmax, npoints, how="recursion", n_tot=N_TOT):
    """Counts at the evenly spaced points and at 27 C (counts_at), the one-point trim at 27 C, and
    (sensitivity, trimmed error, [(T, N, T_read)])."""
    ts = [float(tc) for tc in np.linspace(tmin, tmax, npoints)]
    counts = counts_at(model, cx, ts + [sizing.T_TRIM_C], how, n_tot)
    trimmed = sizing.trim(counts[sizing.T_TRIM_C], model)
    points = [(tc, counts[tc]) for tc in ts]
    sens = sizing.sensitivity(points)
    err = sizing.trimmed_error(points, trimmed)  # the trim point reads 27 C exactly
    reads = [(tc, n, float(sizing.temperature(n, trimmed))) for tc, n in points]
    return sens, err, reads


def commit_note():
    """(short commit, note on uncommitted files that bear on the study, or '')."""
    try:
        return provenance.commit_note(ROOT, ["sharebal", "blocks/sensor/benches/studies"])
    except RuntimeError as err:
        raise StudyError(str(err)) from None


def plots(t, results, ours_reads, stamp, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    for name, (n_rec, n_app) in results.items():
        line, = ax1.plot(t, n_rec, "o", ms=3, label=f"set {name}: recursion (2)")
        ax1.plot(t, n_app, "-", color=line.get_color(), label=f"set {name}: (6)")
        ax2.plot(t, n_rec - n_app, "o-", ms=3, color=line.get_color(), label=f"set {name}")
    ax1.set_ylabel("N_PTAT (counts of 1000)")
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3)
    ax2.set_ylabel("recursion (2) - (6) (counts)")
    ax2.set_xlabel("temperature (C)")
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    ax1.set_title("N_PTAT of three capacitor sets, tt vBE table")
    fig.text(0.01, 0.005, stamp, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "capacitor_sets_n.png", dpi=100)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for rng, reads in ours_reads.items():
        ax.plot([r[0] for r in reads], [r[2] - r[0] for r in reads], "o-", ms=4, label=rng)
    ax.axhline(LIMITS["trimmed_error"], color="grey", ls=":")
    ax.axhline(-LIMITS["trimmed_error"], color="grey", ls=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("T_read - T (C)")
    ax.set_title("our set: readout by (6) of recursion (2) counts, trimmed at 27 C")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.005, stamp, fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out / "capacitor_sets_trim.png", dpi=100)
    plt.close(fig)


def report(t, vbe, dv, results, model, ours, steps, commit, note):
    lines = [
        "# Capacitor sets: recursion (2) against approximation (6)",
        "",
        f"Generated by `{COMMAND}` (`make study`) at commit {commit}{note}; do not edit. Data: "
        "capacitor_sets.csv beside this page; the vBE table: sharebal/data/vbe_pnp_05v5_tt.csv "
        "(the kit's pnp_05v5 W3p40L3p40 at 100 nA and 1 uA, tt, schematic, one device each).",
        "",
        "The sensor paper (\"Low Voltage, Low Power, Compact, High Accuracy, High Precision PTAT Temperature "
        "Sensor for Deep Sub-micron CMOS systems\", Section III and Fig. 6) compares its two capacitor sets "
        "and finds approximation (6) closer to the recursion for set b. Here: N_PTAT from recursion (2) "
        f"over N_TOT = {N_TOT} cycles from v_X(0) = 0, and from (6), at each temperature of the table.",
        "",
        "| set | C_X, C_PTAT, C_vBE (pF) | C_X / C_PTAT | largest abs(recursion - (6)) (counts) | at (C) | mean (recursion - (6)) (counts) |",
        "|---|---|---|---|---|---|",
    ]
    for name, (n_rec, n_app) in results.items():
        cx, cp, cv = SETS[name]
        d = n_rec - n_app
        i = int(np.argmax(np.abs(d)))
        lines.append(f"| {name} | {cx * 1e12:g}, {cp * 1e12:g}, {cv * 1e12:g} | {cx / cp:g} | {abs(d[i]):.2f} | "
                     f"{t[i]:g} | {d.mean():+.2f} |")
    same_as_a = bool(np.all(results["ours"][0] == results["a (paper)"][0]))
    da = np.abs(results["a (paper)"][0] - results["a (paper)"][1])
    db = np.abs(results["b (paper)"][0] - results["b (paper)"][1])
    closer = int(np.sum(db < da))
    lines += [
        "",
        f"Set b is closer to (6) than set a at {closer} of {len(t)} temperatures (equal at "
        f"{int(np.sum(db == da))}); its largest difference is {db.max():.2f} counts against set a's "
        f"{da.max():.2f}. Our set has set a's ratios, 20 pF : 0.4 pF : 0.1 pF = 200 : 4 : 1; recursion (2) "
        "and (6) depend on the ratios only, so it gets set a's counts "
        f"({'the same at every temperature' if same_as_a else 'NOT the same: see the CSV'}).",
        "",
        "![N_PTAT of the three sets](capacitor_sets_n.png)",
        "",
        "## Our set's readout with the ideal model",
        "",
        f"Model fitted on the table (sharebal.sizing.vbe_model): vBE1 = {model.vbe0:.6f} V "
        f"{model.a * 1e3:+.5f} mV/K (T - 27) {model.b * 1e6:+.4f} uV/K2 (T - 27)^2, "
        f"dv = -{model.n_f:.5f} (k T / q) ln 10. Counts from recursion (2) with the model's vBE and dv at the "
        "specification's points (npoints evenly spaced from tmin to tmax) and at 27 C; the reading inverts (6) "
        "(sharebal.sizing.temperature) after the one-point trim at 27 C (sharebal.sizing.trim). The "
        "specification's binding rows ask for a sensitivity of at least 1.0 count/K and a trimmed error of at "
        "most 2.0 C over 0 to 60 C; the wide range is a stretch row.",
        "",
        "| range | counts from | points (C) | counts (27 C) | T_read - T (C) | sensitivity (count/K) | trimmed error (C) |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, table in (("recursion (2)", ours), ("(6) rounded", steps)):
        for rng, (sens, err, reads) in table.items():
            pts = ", ".join(f"{r[0]:g}" for r in reads)
            cnt = ", ".join(str(r[1]) for r in reads)
            dev = ", ".join(f"{r[2] - r[0]:+.2f}" for r in reads)
            n27 = counts_at(model, SETS["ours"][0], [sizing.T_TRIM_C], "recursion" if label.startswith("rec") else "rounded")
            lines.append(f"| {rng} | {label} | {pts} | {cnt} ({n27[sizing.T_TRIM_C]}) | {dev} | {sens:.4f} | {err:.3f} |")
    lines += [
        "",
        "The trimmed error here is the readout's own: no circuit error, no noise, vBE and dv exactly the "
        "model's. The rows \"(6) rounded\" take (6)'s count rounded to a whole count: their error is the "
        "count's step alone (one count is about 0.8 C here). The rows \"recursion (2)\" add the recursion's "
        "departure from (6), which the readout, inverting (6), does not know. On 0 to 60 C the readout "
        f"alone takes {ours['0 to 60 C'][1]:.2f} C of the specification's 2 C, leaving "
        f"{LIMITS['trimmed_error'] - ours['0 to 60 C'][1]:.2f} C to the whole circuit (offsets, injection, "
        "mismatch, the reference's spread after the trim); a readout that inverted recursion (2) itself, "
        "or a set with a larger C_X / C_PTAT (set b's 500 against our 50), would leave more. Neither is "
        "tried here.",
        "",
        "![our set: trimmed error](capacitor_sets_trim.png)",
        "",
    ]
    return "\n".join(lines)


def write_csv(path, t, vbe, dv, results, commit, note):
    names = list(results)
    head = ["temp_c", "vbe1_v", "dv_mv"] + [f"{k}_{n}" for n in names for k in ("n_recursion", "n_approx")]
    rows = [f"# generated by `{COMMAND}` (make study) at commit {commit}{note}; do not edit",
            ",".join(h.replace(" ", "_").replace("(", "").replace(")", "") for h in head)]
    for i, tc in enumerate(t):
        vals = [f"{tc:g}", f"{vbe[i]:.7f}", f"{dv[i] * 1e3:.4f}"]
        for n in names:
            vals += [str(int(results[n][0][i])), f"{results[n][1][i]:.3f}"]
        rows.append(",".join(vals))
    path.write_text("\n".join(rows) + "\n")


def study(out=OUT):
    t, vbe, dv = read_table()
    results = compare_sets(t, vbe, dv)
    cx, cptat, cvbe = SETS["ours"]
    model = sizing.vbe_model(t, vbe, dv, cptat, cvbe, N_TOT)
    ours = {rng: readout(model, cx, *args) for rng, args in RANGES.items()}
    steps = {rng: readout(model, cx, *args, how="rounded") for rng, args in RANGES.items()}
    commit, note = commit_note()
    out.mkdir(parents=True, exist_ok=True)
    stamp = f"{COMMAND}\ncommit {commit}{note}"
    write_csv(out / "capacitor_sets.csv", t, vbe, dv, results, commit, note)
    plots(t, results, {rng: v[2] for rng, v in ours.items()}, stamp, out)
    (out / "capacitor-sets.md").write_text(report(t, vbe, dv, results, model, ours, steps, commit, note))
    for rng, (sens, err, _) in ours.items():
        print(f"ours {rng}: sensitivity = {sens:.4f} count/K, trimmed error = {err:.3f} C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(study())
    except (StudyError, ValueError) as err:
        print(f"study: {err}; nothing written", file=sys.stderr)
        sys.exit(1)
