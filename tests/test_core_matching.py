"""What a matching error in ptat_core costs the readout (blocks/sensor/benches/studies/core_matching.py)."""

import importlib.util
import math
from pathlib import Path

import pytest

from sharebal import sizing

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("core_matching", ROOT / "blocks/sensor/benches/studies/core_matching.py")
cm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cm)


@pytest.fixture(scope="module")
def model():
    return cm.nominal_model()


def test_shifts_against_a_hand_calculation(model):
    # k T / q at 27 C is 25.865 mV; ln(1.01) = 0.0099503
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    print(f"kT/q at 27 C = {vt * 1000:.4f} mV, n_f = {model.n_f:.5f}")
    ratio = cm.effect(model, "ratio", 0.01)
    current = cm.effect(model, "current", 0.01)
    assert ratio["dv_shift_mv"] == pytest.approx(-model.n_f * vt * math.log(1.01) * 1000, rel=1e-6)
    assert ratio["vbe1_shift_mv"] == 0
    assert current["vbe1_shift_mv"] == pytest.approx(vt * math.log(1.01) * 1000, rel=1e-6)
    assert current["dv_shift_mv"] == 0


def test_the_trim_point_reads_exactly_and_errors_grow_with_the_error(model):
    one = cm.effect(model, "ratio", 0.01)["trimmed_error_c"]
    two = cm.effect(model, "ratio", 0.02)["trimmed_error_c"]
    print(f"trimmed error: {one:.4f} C at 1 %, {two:.4f} C at 2 %")
    assert 0 < one < two
    assert two == pytest.approx(2 * one, rel=0.05)
    assert cm.effect(model, "ratio", 1e-12)["trimmed_error_c"] < 1e-6


def test_signs_of_the_ratio_error(model):
    up, down = cm.effect(model, "ratio", 0.01), cm.effect(model, "ratio", -0.01)
    # a larger current density ratio makes dv more negative and the count fall faster with T
    assert up["dv_shift_mv"] < 0 < down["dv_shift_mv"]
    assert up["sensitivity_change"] > 0 > down["sensitivity_change"]


def test_unknown_error_fails(model):
    with pytest.raises(ValueError, match="error must be one of"):
        cm.erring_model(model, "nokit", 0.01)


@pytest.mark.parametrize("pct, status", [(49.9, 0), (50, 2), (-50, 2), (0, 2)])
def test_error_limits(pct, status, capsys):
    assert cm.main(["--error-pct", str(pct)]) == status
