"""sharebal.sizing: recursion (2), approximation (6), units, the readout and the transfer figures.

Hand calculations are written out in the comments; "the sensor paper" is "Low Voltage, Low
Power, Compact, High Accuracy, High Precision PTAT Temperature Sensor for Deep Sub-micron CMOS
systems". The figures trimmed_error and sensitivity are compared with the locked limits read
from signoff/sensor.limits.toml.
"""

import itertools
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sharebal import sizing
from sharebal.sizing import (Model, approximation, count_at, recursion, sensitivity, temperature,
                             trim, trimmed_error, units, vbe_model)

ROOT = Path(__file__).resolve().parents[1]
PF = 1e-12

# tt schematic, Q1 at 100 nA: vBE1 (V) and dv = vBE1 - vBE2 (V), read from
# docs/characterisation/ptat_core.csv (commit 8ed3c66's characterisation).
TT_T_C = [-40, 0, 27, 60, 125]
TT_VBE1_V = [0.74242, 0.65942, 0.60184, 0.52995, 0.38396]
TT_DV_V = [-46.843e-3, -54.86e-3, -60.283e-3, -66.922e-3, -80.018e-3]


def limit(row):
    """(min, max) of a [[spec]] row of signoff/sensor.limits.toml; None where not set."""
    specs = tomllib.loads((ROOT / "signoff" / "sensor.limits.toml").read_text())["spec"]
    spec = next(s for s in specs if s["name"] == row)
    return spec.get("min"), spec.get("max")


def meets(row, value):
    """value within the row's limits (min <= value <= max, each where set)."""
    lo, hi = limit(row)
    return (lo is None or value >= lo) and (hi is None or value <= hi)


@pytest.fixture(scope="module")
def hand_model():
    """vBE1 = 0.6 - 2 mV/C (T - 27), dv = -(k T / q) ln 10 (n_f = 1), 0.4 pF : 0.1 pF, 1000 cycles."""
    return Model(vbe0=0.6, a=-2e-3, b=0.0, n_f=1.0, cptat=0.4 * PF, cvbe=0.1 * PF, n_tot=1000)


@pytest.fixture(scope="module")
def tt_model():
    """The model fitted on the tt characterisation, read with the specification's 0.4 pF : 0.1 pF."""
    return vbe_model(TT_T_C, TT_VBE1_V, TT_DV_V, 0.4 * PF, 0.1 * PF, 1000)


def points_with_errors(model, temps_c, errors_c):
    """[(T, N)] whose N reads T + error: N = count_at(T + error)."""
    return [(t, float(count_at(t + e, model))) for t, e in zip(temps_c, errors_c)]


# ---- recursion (2) --------------------------------------------------------------------------

def test_recursion_three_cycles_by_hand():
    # C_X = 6 pF, C_PTAT = 4 pF, C_vBE = 2 pF, vbe = 0.6 V, dvbe = -0.2 V, v_X(0) = 0.
    # cycle 1: v_X(0) = 0, not > 0: c1 = 0, C_vBE shared: (6 * 0 + 2 * 0.6) / (6 + 2) = 1.2 / 8 = 0.15
    # cycle 2: 0.15 > 0: c1 = 1, C_PTAT shared: (6 * 0.15 + 4 * (-0.2)) / (6 + 4) = 0.1 / 10 = 0.01
    # cycle 3: 0.01 > 0: c1 = 1: (6 * 0.01 - 0.8) / 10 = -0.74 / 10 = -0.074
    # N_PTAT = 2 (cycles 2 and 3). With |dvbe| in place of dvbe cycle 2 would give 0.17; with
    # C_PTAT and C_vBE swapped cycle 1 would give 2.4 / 10 = 0.24.
    n, vx = recursion(0.6, -0.2, 6 * PF, 4 * PF, 2 * PF, 3)
    assert n == 2 and isinstance(n, int)
    assert vx == pytest.approx([0.15, 0.01, -0.074], abs=1e-15)


def test_recursion_fourth_cycle_and_a_positive_start():
    # cycle 4 after v_X(3) = -0.074 < 0: C_vBE: (6 * (-0.074) + 1.2) / 8 = 0.756 / 8 = 0.0945, c1 = 0.
    n, vx = recursion(0.6, -0.2, 6 * PF, 4 * PF, 2 * PF, 4)
    assert n == 2 and vx[-1] == pytest.approx(0.0945, abs=1e-15)
    # v_X(0) = 0.05 > 0: cycle 1 shares C_PTAT: (6 * 0.05 - 0.8) / 10 = -0.05, c1 = 1;
    # cycle 2 shares C_vBE: (6 * (-0.05) + 1.2) / 8 = 0.1125, c1 = 0. N_PTAT = 1.
    n, vx = recursion(0.6, -0.2, 6 * PF, 4 * PF, 2 * PF, 2, v0=0.05)
    assert n == 1 and vx == pytest.approx([-0.05, 0.1125], abs=1e-15)


def test_recursion_vectorised_equals_one_by_one():
    vbe, dv = np.array(TT_VBE1_V), np.array(TT_DV_V)
    n, vx = recursion(vbe, dv, 20 * PF, 0.4 * PF, 0.1 * PF, 1000)
    assert n.shape == (5,) and vx.shape == (5, 1000)
    for k in range(5):
        n_k, vx_k = recursion(TT_VBE1_V[k], TT_DV_V[k], 20 * PF, 0.4 * PF, 0.1 * PF, 1000)
        assert n[k] == n_k and np.array_equal(vx[k], vx_k)


def test_recursion_against_6_for_the_papers_set_b():
    # The sensor paper's set b ((8), Section III): C_X = 100 pF, C_PTAT = 0.2 pF, C_vBE = 0.05 pF,
    # N_TOT = 1000, at 27 C with tt vBE1 = 0.60184 V, dv = -60.283 mV.
    # (6): 1000 * 0.05 * 0.60184 / (0.05 * 0.60184 + 0.2 * 0.060283)
    #    = 30.092 / (0.030092 + 0.0120566) = 30.092 / 0.0421486 = 713.950
    # The recursion, run here, gives 714 (difference 0.05 count). With set a (2 pF, 0.5 pF,
    # the same ratios as the design's 20 : 0.4 : 0.1 pF) it gives 712 against the same 713.950:
    # (6) lies nearer the recursion for set b, as the paper's Fig. 6 and Section III say.
    vbe, dv = 0.60184, -60.283e-3
    n6 = approximation(vbe, dv, 0.2 * PF, 0.05 * PF, 1000)
    assert n6 == pytest.approx(713.950, abs=5e-4)
    n_b, vx_b = recursion(vbe, dv, *sizing.PAPER_SET_B, 1000)
    n_a, _ = recursion(vbe, dv, *sizing.PAPER_SET_A, 1000)
    assert n_b == 714 and n_a == 712
    assert abs(n_b - n6) < abs(n_a - n6)
    # v_X stays within one C_vBE step, 0.05 * 0.60184 / 100.05 = 0.30 mV, of zero.
    assert np.max(np.abs(vx_b)) <= 0.05 * vbe / 100.05 + 1e-12


# ---- approximation (6) and units ------------------------------------------------------------

def test_approximation_by_hand():
    # vbe = 0.6 V, dvbe = -0.06 V, C_PTAT = 0.4 pF, C_vBE = 0.1 pF, N_TOT = 1000:
    # 1000 * 0.1 * 0.6 / (0.1 * 0.6 - 0.4 * (-0.06)) = 60 / (0.06 + 0.024) = 60 / 0.084 = 714.2857
    # (a swapped sign would give 60 / 0.036 = 1666.7)
    assert approximation(0.6, -0.06, 0.4 * PF, 0.1 * PF, 1000) == pytest.approx(714.2857, abs=1e-4)
    out = approximation(np.array([0.6, 0.6]), np.array([-0.06, -0.06]), 0.4 * PF, 0.1 * PF, 1000)
    assert out.shape == (2,) and out == pytest.approx([714.2857] * 2, abs=1e-4)


def test_units_default_is_the_specification():
    caps = units(0.1 * PF)
    assert (caps.units_x, caps.units_ptat, caps.units_vbe) == (200, 4, 1)
    assert (caps.cx, caps.cptat, caps.cvbe) == pytest.approx((20 * PF, 0.4 * PF, 0.1 * PF), rel=1e-12)
    caps = units(0.05 * PF, ratio=(2000, 4, 1))   # the paper's set b: 100 pF, 0.2 pF, 0.05 pF
    assert (caps.cx, caps.cptat, caps.cvbe) == pytest.approx(sizing.PAPER_SET_B, rel=1e-12)


# ---- readout: model, temperature, trim ------------------------------------------------------

def test_model_fit_recovers_known_coefficients():
    # vBE1 = 0.6 - 2 mV/C u + 1 uV/C^2 u^2 (u = T - 27) at 0, 27, 60 C: 0.654729, 0.6, 0.535089 V;
    # dv with n_f = 1.01: exact inputs give back the coefficients.
    t = np.array([0.0, 27.0, 60.0])
    vbe = 0.6 - 2e-3 * (t - 27) + 1e-6 * (t - 27) ** 2
    dv = -1.01 * sizing.thermal_voltage(t) * math.log(10)
    m = vbe_model(t, vbe, dv, 0.4 * PF, 0.1 * PF, 1000)
    assert (m.vbe0, m.a, m.b, m.n_f) == pytest.approx((0.6, -2e-3, 1e-6, 1.01), rel=1e-9)


def test_dv_and_n_f_by_hand(hand_model, tt_model):
    # k / q = 1.380649e-23 / 1.602176634e-19 = 8.617333e-5 V/K; at 27 C (300.15 K)
    # k T / q = 25.8649 mV, times ln 10 = 2.302585: 59.5562 mV, so dv(27) = -59.5562 mV at n_f = 1.
    assert sizing.dv_at(27, hand_model) == pytest.approx(-59.5562e-3, abs=1e-7)
    # tt at 27 C: 60.283 / 59.5562 = 1.01220; the least-squares n_f over the five tt points is
    # 1.01250 (0 C: 54.86 / 54.198 = 1.0122; 60 C: 66.922 / 66.104 = 1.0124).
    assert tt_model.n_f == pytest.approx(1.0125, abs=2e-4)
    assert tt_model.vbe0 == pytest.approx(0.60184, abs=1e-4)


def test_temperature_by_hand(hand_model):
    # At 60 C: vBE1 = 0.6 - 0.002 * 33 = 0.534 V; k T / q = 8.617333e-5 * 333.15 = 28.7086 mV,
    # |dv| = 28.7086 * 2.302585 = 66.1041 mV;
    # N = 1000 * 0.1 * 0.534 / (0.1 * 0.534 + 0.4 * 0.0661041) = 53.4 / 0.0798416 = 668.8239
    assert float(count_at(60, hand_model)) == pytest.approx(668.8239, abs=1e-4)
    assert temperature(668.8239, hand_model) == pytest.approx(60.0, abs=1e-3)


def test_temperature_and_6_round_trip(tt_model):
    t = np.array([-60.0, -40.0, 0.0, 27.0, 60.0, 125.0, 160.0])
    n = approximation(sizing.vbe_at(t, tt_model), sizing.dv_at(t, tt_model), 0.4 * PF, 0.1 * PF, 1000)
    assert temperature(n, tt_model) == pytest.approx(t, abs=1e-9)
    assert temperature(float(n[3]), tt_model) == pytest.approx(27.0, abs=1e-9)


def test_trim_by_hand_and_exact_at_27(hand_model, tt_model):
    # N(27) = 720: vbe0 = 720 * 0.4 * 0.0595562 / (0.1 * (1000 - 720)) = 17.1522 / 28 = 0.612578 V
    trimmed = trim(720, hand_model)
    assert trimmed.vbe0 == pytest.approx(0.612578, abs=1e-6)
    assert (trimmed.a, trimmed.b, trimmed.n_f) == (hand_model.a, hand_model.b, hand_model.n_f)
    for n27 in (700, 714, 720.5, 730):
        assert temperature(n27, trim(n27, tt_model)) == pytest.approx(27.0, abs=1e-9)


# ---- trimmed_error --------------------------------------------------------------------------

def test_trimmed_error_by_hand(hand_model):
    # The count 668.8239 reads 60 C (test_temperature_by_hand); given as measured at 58 C, its
    # error is |60 - 58| = 2.0 C. The 27 C point, N(27) = 1000 * 0.1 * 0.6 / (0.1 * 0.6 + 0.4 * 0.0595562)
    # = 60 / (0.06 + 0.0238225) = 60 / 0.0838225 = 715.7985, reads 27 C (error 0).
    points = [(27.0, 715.7985), (58.0, 668.8239)]
    assert float(count_at(27, hand_model)) == pytest.approx(715.7985, abs=1e-4)
    assert trimmed_error(points, hand_model) == pytest.approx(2.0, abs=1e-3)


T5 = [0.0, 15.0, 30.0, 45.0, 60.0]


@pytest.mark.parametrize("errors, worst", [
    ([-1.7, 0.5, 1.5, -1.0, 0.2], 1.7),    # worst first (lowest temperature), negative
    ([0.2, -1.0, 1.5, 0.5, -1.7], 1.7),    # worst last, negative: a max without abs gives 1.5
    ([1.7, 0.5, -1.5, -1.0, 0.2], 1.7),    # worst first, positive
    ([0.2, -1.0, -1.5, 0.5, 1.7], 1.7),    # worst last, positive
])
def test_trimmed_error_picks_the_worst(hand_model, errors, worst):
    points = points_with_errors(hand_model, T5, errors)
    assert trimmed_error(points, hand_model) == pytest.approx(worst, abs=1e-9)
    assert trimmed_error(points[::-1], hand_model) == pytest.approx(worst, abs=1e-9)


def test_trimmed_error_shuffled(hand_model):
    points = points_with_errors(hand_model, T5, [0.3, -1.2, 1.9, -0.4, 1.1])
    for order in itertools.permutations(points):
        assert trimmed_error(list(order), hand_model) == pytest.approx(1.9, abs=1e-9)


def test_trimmed_error_just_past_the_limit(hand_model):
    past = points_with_errors(hand_model, T5, [0.0, 0.5, -2.001, 1.0, 0.0])
    inside = points_with_errors(hand_model, T5, [0.0, 0.5, -1.999, 1.0, 0.0])
    assert trimmed_error(past, hand_model) == pytest.approx(2.001, abs=1e-9)
    assert trimmed_error(inside, hand_model) == pytest.approx(1.999, abs=1e-9)
    assert limit("trimmed_error") == (None, 2.0)
    assert not meets("trimmed_error", trimmed_error(past, hand_model))
    assert meets("trimmed_error", trimmed_error(inside, hand_model))


# ---- sensitivity ----------------------------------------------------------------------------

def test_sensitivity_by_hand():
    # counts 750, 730, 709, 687, 664 at 0, 15, 30, 45, 60 C: steps 20, 21, 22, 23 counts in 15 C;
    # the least is 20 / 15 = 1.3333 count/K (the greatest, 23 / 15 = 1.5333).
    points = list(zip(T5, [750, 730, 709, 687, 664]))
    assert sensitivity(points) == pytest.approx(20 / 15, abs=1e-12)


def test_sensitivity_worst_last_and_rising():
    # steps 23, 22, 21, 20: the least, 20 / 15, between 45 and 60 C; rising counts read the same.
    assert sensitivity(list(zip(T5, [750, 727, 705, 684, 664]))) == pytest.approx(20 / 15, abs=1e-12)
    assert sensitivity(list(zip(T5, [664, 684, 705, 727, 750]))) == pytest.approx(20 / 15, abs=1e-12)


def test_sensitivity_shuffled():
    points = list(zip(T5, [750, 727, 712, 690, 664]))   # steps 23, 15, 22, 26: least 15 / 15 = 1.0
    for order in itertools.permutations(points):
        assert sensitivity(list(order)) == pytest.approx(1.0, abs=1e-12)


def test_sensitivity_just_past_the_limit():
    # one step of 14.985 counts in 15 C: 0.999 count/K; 15.015: 1.001; 15: exactly 1.0
    past = [(0.0, 750.0), (15.0, 735.015), (30.0, 720.03), (45.0, 705.0), (60.0, 685.0)]
    inside = [(0.0, 750.0), (15.0, 734.985), (30.0, 718.0), (45.0, 700.0), (60.0, 680.0)]
    at = [(0.0, 750.0), (15.0, 735.0), (30.0, 718.0), (45.0, 700.0), (60.0, 680.0)]
    assert sensitivity(past) == pytest.approx(0.999, abs=1e-9)
    assert sensitivity(inside) == pytest.approx(1.001, abs=1e-9)
    assert sensitivity(at) == 1.0
    assert limit("sensitivity") == (1.0, None)
    assert not meets("sensitivity", sensitivity(past))
    assert meets("sensitivity", sensitivity(inside)) and meets("sensitivity", sensitivity(at))


def test_tt_model_meets_both_rows(tt_model):
    # By (6) with the tt fit: 750.2, 730.5, 709.6, 687.7, 664.4 at 0..60 C, least step
    # 19.77 / 15 = 1.318 count/K; with a trim at N(27) = 713.88 rounded to 714, the rounded
    # counts of the five points read within 0.41 C (computed here, not by hand).
    counts = np.round(count_at(np.array(T5), tt_model))
    points = list(zip(T5, counts))
    assert sensitivity(points) == pytest.approx(1.3333, abs=1e-3)   # rounded: 750, 730, 710, 688, 664
    trimmed = trim(float(np.round(count_at(27, tt_model))), tt_model)
    assert meets("sensitivity", sensitivity(points))
    assert trimmed_error(points, trimmed) == pytest.approx(0.414, abs=1e-3)
    assert meets("trimmed_error", trimmed_error(points, trimmed))


# ---- bad input ------------------------------------------------------------------------------

REC = dict(vbe=0.6, dvbe=-0.06, cx=20 * PF, cptat=0.4 * PF, cvbe=0.1 * PF, n_tot=1000)


@pytest.mark.parametrize("name, value", [
    ("cx", 0.0), ("cx", -1 * PF), ("cptat", 0.0), ("cvbe", -0.1 * PF), ("cvbe", math.nan),
    ("n_tot", 0), ("n_tot", -5), ("n_tot", 1000.0), ("n_tot", True), ("n_tot", None),
    ("dvbe", 0.0), ("dvbe", 0.06), ("dvbe", math.nan), ("dvbe", None),
    ("vbe", 0.0), ("vbe", math.nan), ("vbe", "0.6"), ("vbe", []),
    ("v0", math.nan), ("v0", None),
])
def test_recursion_refuses(name, value):
    args = dict(REC, **{name: value})
    with pytest.raises(ValueError, match=rf"^{name}\b"):   # the message starts with the argument's name
        recursion(**args)


def test_recursion_refuses_arrays():
    with pytest.raises(ValueError, match="^dvbe: must be < 0"):   # one temperature of two positive
        recursion(**dict(REC, vbe=[0.6, 0.6], dvbe=[-0.06, 0.01]))
    with pytest.raises(ValueError, match="^vbe and dvbe: shapes differ"):
        recursion(**dict(REC, vbe=[0.6, 0.6]))


@pytest.mark.parametrize("name, value", [
    ("cptat", 0.0), ("cvbe", -1.0), ("n_tot", 0), ("dvbe", 0.0), ("dvbe", 1e-3), ("vbe", math.nan),
    ("vbe", None),
])
def test_approximation_refuses(name, value):
    args = {k: v for k, v in dict(REC, **{name: value}).items() if k != "cx"}
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        approximation(**args)


@pytest.mark.parametrize("kwargs, name", [
    (dict(c_unit=0.0), "c_unit"), (dict(c_unit=math.nan), "c_unit"),
    (dict(c_unit=0.1 * PF, ratio=(200, 0, 1)), "ratio"), (dict(c_unit=0.1 * PF, ratio=(200, 4)), "ratio"),
    (dict(c_unit=0.1 * PF, ratio=(200, 4, 1.5)), "ratio"),
])
def test_units_refuses(kwargs, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        units(**kwargs)


FIT = dict(temps_c=TT_T_C, vbe1_v=TT_VBE1_V, dv_v=TT_DV_V, cptat=0.4 * PF, cvbe=0.1 * PF, n_tot=1000)


@pytest.mark.parametrize("name, value", [
    ("temps_c", [-40, 0, 27, 27, 125]), ("temps_c", [0, 27, 60, 80]), ("temps_c", []),
    ("temps_c", [0, 27, math.nan, 60, 125]),
    ("vbe1_v", [0.74, 0.66, -0.6, 0.53, 0.38]), ("vbe1_v", None),
    ("dv_v", [0.0468, 0.0549, 0.0603, 0.0669, 0.0800]), ("dv_v", [-0.04, -0.05, None, -0.06, -0.08]),
    ("cptat", 0.0), ("cvbe", -1 * PF), ("n_tot", 0),
])
def test_vbe_model_refuses(name, value):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        vbe_model(**dict(FIT, **{name: value}))


def test_vbe_model_refuses_too_few_temperatures():
    with pytest.raises(ValueError, match="^temps_c: expected at least three"):
        vbe_model([0, 27], [0.66, 0.6], [-0.055, -0.06], 0.4 * PF, 0.1 * PF, 1000)


def test_model_refuses_a_count_rising_with_temperature():
    # vBE1 rising 5 mV/C: |dv| / vBE1 falls with T, so the count rises.
    with pytest.raises(ValueError, match="not strictly decreasing"):
        Model(vbe0=0.6, a=5e-3, b=0.0, n_f=1.0, cptat=0.4 * PF, cvbe=0.1 * PF, n_tot=1000)


@pytest.mark.parametrize("n", [400.0, 900.0, math.nan, None, "700"])
def test_temperature_refuses(hand_model, n):
    # the hand model reads 492.78 (160 C) to 820.63 (-60 C)
    with pytest.raises(ValueError, match="^n: "):
        temperature(n, hand_model)


@pytest.mark.parametrize("n27", [0, 1000, -3, math.nan, None])
def test_trim_refuses(hand_model, n27):
    with pytest.raises(ValueError, match="^n_27: "):
        trim(n27, hand_model)


BAD_POINTS = [
    [], None, "0,750", [(0.0, 750.0), (15.0,)], [(0.0, 750.0), (15.0, None)], [(0.0, 750.0), "15,730"],
    [(0.0, 750.0), (15.0, math.nan)], [(0.0, 750.0), (0.0, 740.0), (15.0, 730.0)],
]


@pytest.mark.parametrize("points", BAD_POINTS)
def test_sensitivity_refuses(points):
    with pytest.raises(ValueError, match="^points"):
        sensitivity(points)


@pytest.mark.parametrize("points", BAD_POINTS + [[(27.0, 100.0), (60.0, 668.8)]])
def test_trimmed_error_refuses(hand_model, points):
    with pytest.raises(ValueError, match="^points"):
        trimmed_error(points, hand_model)


@pytest.mark.parametrize("points", [[(0.0, 750.0)], [(0.0, 750.0), (15.0, 730.0), (31.0, 709.0)]])
def test_sensitivity_refuses_one_point_or_uneven_steps(points):
    with pytest.raises(ValueError, match="^points"):
        sensitivity(points)
