"""Comparator input offset against recursion (2) and approximation (6).

    python3 offset.py [--vos-mv 5]

Sensor paper, Section II: recursion (2) with c1 = [v_X(i-1) > threshold],
N_PTAT = number of cycles with c1 = 1 in N_TOT = 1000, v_X(0) = 0; (6) the
balance. Values of architecture 3.1 at 27 C: C_X : C_PTAT : C_vBE =
20 : 0.4 : 0.1 pF, vBE = 0.619 V, |dv| = 60.3 mV. An offset vos moves the
comparator's threshold to v_X = vos; the runs are
  no offset            threshold 0
  threshold at vos     the offset itself (c1 = [v_X > vos])
  substituted          threshold 0 with |dv| + vos and vBE - vos (the review's form)
Prints `name = number`.
"""
import argparse

import numpy as np

C_X, C_PTAT, C_VBE = 20e-12, 0.4e-12, 0.1e-12
VBE, DV = 0.619, -60.3e-3
N_TOT = 1000


def n_recursion(vbe, dv, threshold=0.0, vx0=0.0, n_tot=N_TOT):
    """N_PTAT from recursion (2); returns (count, v_X after the last cycle)."""
    vx, n = vx0, 0
    for _ in range(n_tot):
        if vx > threshold:
            vx = (C_X * vx + C_PTAT * dv) / (C_X + C_PTAT)
            n += 1
        else:
            vx = (C_X * vx + C_VBE * vbe) / (C_X + C_VBE)
    return n, vx


def n_eq6(vbe, dv, n_tot=N_TOT):
    return n_tot * C_VBE * vbe / (C_VBE * vbe + C_PTAT * abs(dv))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--vos-mv", type=float, default=5.0)
    vos = ap.parse_args().vos_mv * 1e-3
    n0, _ = n_recursion(VBE, DV)
    n_thr, _ = n_recursion(VBE, DV, threshold=vos)
    n_sub, _ = n_recursion(VBE - vos, DV - vos)
    e0, e_sub = n_eq6(VBE, DV), n_eq6(VBE - vos, DV - vos)
    # sensitivity from (6), per 0.1 mV of offset (central difference)
    h = 0.1e-3
    sens = (n_eq6(VBE - h, DV - h) - n_eq6(VBE + h, DV + h)) / 2
    sens_dv_only = (n_eq6(VBE, DV - h) - n_eq6(VBE, DV + h)) / 2
    out = {
        "vos_mv": vos * 1e3,
        "n_ptat_recursion_no_offset": n0,
        "n_ptat_recursion_threshold_at_vos": n_thr,
        "n_ptat_recursion_substituted": n_sub,
        "n_ptat_eq6_no_offset": e0,
        "n_ptat_eq6_substituted": e_sub,
        "dn_counts_recursion_threshold": n_thr - n0,
        "dn_counts_recursion_substituted": n_sub - n0,
        "dn_counts_eq6": e_sub - e0,
        "dn_counts_per_0p1mv_eq6": sens,
        "dn_counts_per_0p1mv_eq6_dv_only": sens_dv_only,
    }
    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
