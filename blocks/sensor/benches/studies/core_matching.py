"""What a matching error in ptat_core costs the readout.

    python3 blocks/sensor/benches/studies/core_matching.py [--error-pct 1]

The readout model is fitted on the tt vBE table (sharebal/data/vbe_pnp_05v5_tt.csv) with our
capacitor set, as in the capacitor-set study. Two errors are applied to the circuit's side only,
while the readout keeps the nominal model and trims it at 27 C on the erring circuit's count:
  ratio    the ratio of Q2's to Q1's current density is off by the error (the mirror's 1:10, or
           the emitter areas of Q1 and Q2), so dv = -n_f (k T / q) ln(10 (1 + e));
  current  the reference's current is off by the error in Q1 and Q2 alike, so vBE1 and vBE2
           rise by (k T / q) ln(1 + e) and dv is unchanged.
Counts come from (6) unrounded, so the readout's own error is zero and every figure printed is
the error's alone: the shift of dv and of vBE1 at 27 C, the change of the least sensitivity over
0 to 60 C (5 points) and the trimmed error over the same points.
"""

import argparse
import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from sharebal import sizing

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
N_TOT = 1000
CPTAT_F, CVBE_F = 0.4e-12, 0.1e-12
POINTS_C = np.linspace(0.0, 60.0, 5)
K_OVER_Q = sizing.K_B / sizing.Q_E  # V/K
ERRORS = ("ratio", "current")


def nominal_model():
    """The readout model fitted on the tt vBE table."""
    spec = importlib.util.spec_from_file_location("capacitor_sets", HERE / "capacitor_sets.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    t, vbe, dv = study.read_table()
    return sizing.vbe_model(t, vbe, dv, CPTAT_F, CVBE_F, N_TOT)


def erring_model(model, error, e):
    """The circuit's model with the relative error e (0.01 for 1 %) of kind error."""
    if error == "ratio":
        return replace(model, n_f=model.n_f * math.log(sizing.CURRENT_RATIO * (1 + e)) / math.log(sizing.CURRENT_RATIO))
    if error == "current":
        shift = K_OVER_Q * math.log(1 + e)  # V/K, (k T / q) ln(1 + e) with T in K
        t_trim_k = sizing.T_TRIM_C + sizing.ZERO_C_K
        return replace(model, vbe0=model.vbe0 + shift * t_trim_k, a=model.a + shift)
    raise ValueError(f"error must be one of {', '.join(ERRORS)}, not {error!r}")


def effect(model, error, e):
    """Figures of the error: dv and vBE1 shifts at 27 C (mV), sensitivity change (count/K), trimmed error (C)."""
    circuit = erring_model(model, error, e)
    t27 = sizing.T_TRIM_C
    points = [(float(t), float(sizing.count_at(t, circuit))) for t in POINTS_C]
    nominal = [(float(t), float(sizing.count_at(t, model))) for t in POINTS_C]
    trimmed = sizing.trim(float(sizing.count_at(t27, circuit)), model)
    return {
        "dv_shift_mv": 1000 * float(sizing.dv_at(t27, circuit) - sizing.dv_at(t27, model)),
        "vbe1_shift_mv": 1000 * float(sizing.vbe_at(t27, circuit) - sizing.vbe_at(t27, model)),
        "sensitivity_change": sizing.sensitivity(points) - sizing.sensitivity(nominal),
        "trimmed_error_c": sizing.trimmed_error(points, trimmed),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description="what a matching error in ptat_core costs the readout")
    ap.add_argument("--error-pct", type=float, default=1.0, help="the relative error, percent")
    args = ap.parse_args(argv)
    if not 0 < abs(args.error_pct) < 50:
        print(f"error: --error-pct must lie between -50 and 50 and not be 0, not {args.error_pct}", file=sys.stderr)
        return 2

    # fit the readout model
    print("core matching: fitting the readout model on the tt vBE table", file=sys.stderr)
    model = nominal_model()

    # apply each error
    for error in ERRORS:
        for name, value in effect(model, error, args.error_pct / 100).items():
            print(f"{error}_{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
