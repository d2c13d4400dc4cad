"""Sizing and readout of the charge-sharing PTAT sensor (architecture 3.1 and 3.6).

After "Low Voltage, Low Power, Compact, High Accuracy, High Precision PTAT
Temperature Sensor for Deep Sub-micron CMOS systems" (here "the sensor
paper"), Section II:

- recursion(): v_X cycle by cycle, equation (2), and the count N_PTAT;
- approximation(): N_PTAT from the balance, equation (6);
- units(): unit counts and capacitances of C_X, C_PTAT, C_vBE;
- readout: vbe_model() fits vBE1(T) and dv(T) on tt data, count_at() gives
  N_PTAT(T) by (6), temperature() inverts it, trim() sets vBE0 at 27 C;
- the transfer figures: trimmed_error() (C) and sensitivity() (count/K).

Sign convention (the paper's): dv = dvbe = vBE1 - vBE2 < 0, Q1 at the lower
current (100 nA), Q2 at the higher (1 uA). Voltages in V, capacitances in F,
temperatures in C unless a name says K. Bad input raises ValueError naming
the argument. Imports only numpy and the standard library.
"""

import math
import numbers
from dataclasses import dataclass, replace

import numpy as np

K_B = 1.380649e-23          # Boltzmann constant, J/K (SI, exact)
Q_E = 1.602176634e-19       # elementary charge, C (SI, exact)
ZERO_C_K = 273.15           # 0 C in K
T_TRIM_C = 27.0             # the one-point trim temperature, C (architecture 3.6)
CURRENT_RATIO = 10          # I(Q2) / I(Q1): 1 uA / 100 nA (architecture 3.3)
T_RANGE_C = (-60.0, 160.0)  # temperature() solves over this range, C
RANGE_GRID_C = 0.1          # step of the grid on which a model is checked monotonic, C
BISECTIONS = 100            # halvings of the 220 C range: far below a float's resolution
EVEN_TOL_C = 1e-6           # steps of "evenly spaced" points may differ by this much, C

# The sensor paper's capacitor sets (Section III, (8)): (C_X, C_PTAT, C_vBE) in F.
PAPER_SET_A = (100e-12, 2e-12, 0.5e-12)
PAPER_SET_B = (100e-12, 0.2e-12, 0.05e-12)


# ---- checks of input -----------------------------------------------------------------------

def _real_array(name, value):
    """value as a float ndarray of finite numbers; strings, None, bools and NaN refused."""
    try:
        raw = np.asarray(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not an array of numbers ({exc})") from None
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name}: expected real numbers, got {value!r}")
    if raw.size == 0:
        raise ValueError(f"{name}: empty")
    arr = raw.astype(float)
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{name}: NaN or infinite value in {value!r}")
    return arr


def _real(name, value):
    """value as a finite float; a single real number only."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: expected a real number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not finite")
    return float(value)


def _positive(name, value):
    """value as a float > 0 (a capacitance in F, a voltage, ...)."""
    x = _real(name, value)
    if x <= 0:
        raise ValueError(f"{name}: must be > 0, got {value!r}")
    return x


def _count(name, value):
    """value as an int > 0 (a number of cycles or of units)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: expected a positive integer, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name}: must be > 0, got {value!r}")
    return int(value)


def _voltages(vbe, dvbe):
    """vbe (> 0, V) and dvbe (< 0, V) as float arrays of one shape."""
    vbe_a = _real_array("vbe", vbe)
    dvbe_a = _real_array("dvbe", dvbe)
    if vbe_a.shape != dvbe_a.shape:
        raise ValueError(f"vbe and dvbe: shapes differ, {vbe_a.shape} and {dvbe_a.shape}")
    if np.any(vbe_a <= 0):
        raise ValueError(f"vbe: must be > 0 V, got {vbe!r}")
    if np.any(dvbe_a >= 0):
        raise ValueError(f"dvbe: must be < 0 V (dvbe = vBE1 - vBE2, the paper's sign), got {dvbe!r}")
    return vbe_a, dvbe_a


def _scalar_or_array(arr):
    """A 0-d result as a Python number, any other as the array."""
    return arr.item() if arr.ndim == 0 else arr


# ---- the loop: recursion (2) and approximation (6) -----------------------------------------

def recursion(vbe, dvbe, cx, cptat, cvbe, n_tot, v0=0.0):
    """N_PTAT and v_X by the sensor paper's recursion (2), cycle by cycle.

    vbe: vBE1 in V (> 0); dvbe: vBE1 - vBE2 in V (< 0, the paper's sign);
    a float each, or arrays of one shape (one temperature per element).
    cx, cptat, cvbe: C_X, C_PTAT, C_vBE in F (> 0); n_tot: cycles (int > 0);
    v0: v_X(0) in V. In cycle i (1..n_tot), c1 = 1 when v_X(i-1) > 0 and
    C_PTAT (holding dvbe) is shared with C_X; otherwise (v_X(i-1) <= 0, so
    v0 = 0 starts with C_vBE) C_vBE (holding vbe) is.
    Returns (n_ptat, vx): n_ptat the number of cycles 1..n_tot with c1 = 1
    (an int, or an int array of the inputs' shape); vx = v_X(1..n_tot) in V,
    v_X(0) not included: shape (n_tot,), or the inputs' shape + (n_tot,).
    """
    vbe_a, dvbe_a = _voltages(vbe, dvbe)
    cx, cptat, cvbe = _positive("cx", cx), _positive("cptat", cptat), _positive("cvbe", cvbe)
    n_tot = _count("n_tot", n_tot)
    v = np.full(vbe_a.shape, _real("v0", v0))
    step_ptat = cptat * dvbe_a / (cx + cptat)   # (2), first case, without C_X v_X(i-1)
    step_vbe = cvbe * vbe_a / (cx + cvbe)       # (2), second case
    n_ptat = np.zeros(vbe_a.shape, dtype=int)
    vx = np.empty(vbe_a.shape + (n_tot,))
    for i in range(n_tot):
        c1 = v > 0
        n_ptat += c1
        v = np.where(c1, cx * v / (cx + cptat) + step_ptat, cx * v / (cx + cvbe) + step_vbe)
        vx[..., i] = v
    return _scalar_or_array(n_ptat), vx


def approximation(vbe, dvbe, cptat, cvbe, n_tot):
    """N_PTAT by the sensor paper's equation (6) (C_X much larger than C_PTAT and C_vBE).

    N_PTAT = n_tot C_vBE vbe / (C_vBE vbe - C_PTAT dvbe), dvbe < 0.
    vbe, dvbe in V (floats or arrays of one shape); cptat, cvbe in F; n_tot
    cycles. Returns a float (not rounded), or an array of the inputs' shape.
    """
    vbe_a, dvbe_a = _voltages(vbe, dvbe)
    cptat, cvbe = _positive("cptat", cptat), _positive("cvbe", cvbe)
    n_tot = _count("n_tot", n_tot)
    return _scalar_or_array(n_tot * cvbe * vbe_a / (cvbe * vbe_a - cptat * dvbe_a))


# ---- capacitor units -----------------------------------------------------------------------

@dataclass(frozen=True)
class CapSet:
    """Unit counts (units_x, units_ptat, units_vbe) and capacitances (cx, cptat, cvbe, in F)."""
    units_x: int
    units_ptat: int
    units_vbe: int
    cx: float
    cptat: float
    cvbe: float


def units(c_unit, ratio=(200, 4, 1)):
    """C_X, C_PTAT, C_vBE as whole units of c_unit (F): ratio = (units of C_X, C_PTAT, C_vBE).

    The default ratio with c_unit = 0.1e-12 F gives the specification's
    20 pF : 0.4 pF : 0.1 pF. Returns a CapSet.
    """
    c_unit = _positive("c_unit", c_unit)
    try:
        n_x, n_ptat, n_vbe = ratio
    except (TypeError, ValueError):
        raise ValueError(f"ratio: expected three unit counts (C_X, C_PTAT, C_vBE), got {ratio!r}") from None
    counts = [_count(f"ratio[{k}]", n) for k, n in enumerate((n_x, n_ptat, n_vbe))]
    return CapSet(*counts, *(n * c_unit for n in counts))


# ---- readout model (architecture 3.6) ------------------------------------------------------

@dataclass(frozen=True)
class Model:
    """Readout model: vBE1(T) = vbe0 + a (T - 27) + b (T - 27)^2 (T in C) and
    dv(T) = vBE1 - vBE2 = -n_f (k T_K / q) ln(10) (T_K in K; < 0, the paper's sign).

    vbe0: V at 27 C; a: V/C; b: V/C^2; n_f: > 0, no unit; cptat, cvbe: F;
    n_tot: cycles. A model whose count is not strictly decreasing in T on the
    0.1 C grid over T_RANGE_C, or whose vBE1 is not > 0 there, is refused.
    """
    vbe0: float
    a: float
    b: float
    n_f: float
    cptat: float
    cvbe: float
    n_tot: int

    def __post_init__(self):
        _check_model(self)


def _check_model(model):
    """Refuse a model with bad fields, vBE1 <= 0 or a count not strictly decreasing over T_RANGE_C."""
    for name in ("vbe0", "a", "b"):
        _real(name, getattr(model, name))
    for name in ("n_f", "cptat", "cvbe"):
        _positive(name, getattr(model, name))
    _count("n_tot", model.n_tot)
    grid = np.arange(T_RANGE_C[0], T_RANGE_C[1] + RANGE_GRID_C / 2, RANGE_GRID_C)
    if np.any(vbe_at(grid, model) <= 0):
        raise ValueError(f"model: vBE1 reaches 0 V within {T_RANGE_C} C: {model}")
    if np.any(np.diff(count_at(grid, model)) >= 0):
        raise ValueError(f"model: the count is not strictly decreasing over {T_RANGE_C} C: {model}")


def thermal_voltage(t_c):
    """k T / q in V at t_c (C; float or array)."""
    return K_B * (np.asarray(t_c, dtype=float) + ZERO_C_K) / Q_E


def vbe_at(t_c, model):
    """vBE1 in V at t_c (C; float or array) by the model's polynomial."""
    u = np.asarray(t_c, dtype=float) - T_TRIM_C
    return model.vbe0 + model.a * u + model.b * u * u


def dv_at(t_c, model):
    """dv = vBE1 - vBE2 in V (< 0) at t_c (C; float or array)."""
    return -model.n_f * thermal_voltage(t_c) * math.log(CURRENT_RATIO)


def count_at(t_c, model):
    """N_PTAT by (6) at t_c (C; float or array) with the model's vBE1, dv and capacitors; not rounded."""
    vbe, dv = vbe_at(t_c, model), dv_at(t_c, model)
    return model.n_tot * model.cvbe * vbe / (model.cvbe * vbe - model.cptat * dv)


def _fit_n_f(temps_c, dv_v):
    """Least-squares n_f (> 0) of dv = -n_f (k T / q) ln(10) through the origin."""
    x = -thermal_voltage(temps_c) * math.log(CURRENT_RATIO)
    return float(np.dot(x, dv_v) / np.dot(x, x))


def vbe_model(temps_c, vbe1_v, dv_v, cptat, cvbe, n_tot):
    """A Model fitted on tt data, read with the capacitors cptat, cvbe (F) and n_tot cycles.

    temps_c: temperatures in C (at least three, all different); vbe1_v: vBE1
    in V (> 0) at each; dv_v: vBE1 - vBE2 in V (< 0, the paper's sign) at each.
    vBE1 is fitted by least squares as vbe0 + a (T - 27) + b (T - 27)^2, dv
    as -n_f (k T / q) ln(10) with T in K.
    """
    t = _real_array("temps_c", temps_c)
    vbe1, dv = _real_array("vbe1_v", vbe1_v), _real_array("dv_v", dv_v)
    if t.ndim != 1 or t.shape != vbe1.shape or t.shape != dv.shape:
        raise ValueError(f"temps_c, vbe1_v, dv_v: expected 1-D arrays of one length, "
                         f"got shapes {t.shape}, {vbe1.shape}, {dv.shape}")
    if len(np.unique(t)) != len(t) or len(t) < 3:
        raise ValueError(f"temps_c: expected at least three different temperatures, got {temps_c!r}")
    if np.any(vbe1 <= 0):
        raise ValueError(f"vbe1_v: must be > 0 V, got {vbe1_v!r}")
    if np.any(dv >= 0):
        raise ValueError(f"dv_v: must be < 0 V (vBE1 - vBE2, the paper's sign), got {dv_v!r}")
    b, a, vbe0 = np.polyfit(t - T_TRIM_C, vbe1, 2)
    return Model(float(vbe0), float(a), float(b), _fit_n_f(t, dv),
                 _positive("cptat", cptat), _positive("cvbe", cvbe), _count("n_tot", n_tot))


def count_range(model):
    """(least, greatest) count the model reads: N_PTAT at T_RANGE_C's top and bottom."""
    return float(count_at(T_RANGE_C[1], model)), float(count_at(T_RANGE_C[0], model))


def temperature(n, model):
    """T_read in C for the count n (float or array) by bisection of count_at over T_RANGE_C.

    n outside count_range(model) is refused (the count is decreasing in T).
    """
    n_a = _real_array("n", n)
    least, greatest = count_range(model)
    if np.any(n_a < least) or np.any(n_a > greatest):
        raise ValueError(f"n: {n!r} is outside the model's range {least:.4f} to {greatest:.4f} "
                         f"(T from {T_RANGE_C[1]} down to {T_RANGE_C[0]} C)")
    lo, hi = np.full(n_a.shape, T_RANGE_C[0]), np.full(n_a.shape, T_RANGE_C[1])
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        above = count_at(mid, model) > n_a     # the count falls with T: the root is above mid
        lo, hi = np.where(above, mid, lo), np.where(above, hi, mid)
    return _scalar_or_array((lo + hi) / 2)


def trim(n_27, model):
    """The model with vbe0 set so that temperature(n_27) is 27 C; n_27 the count at 27 C.

    At 27 C vBE1 = vbe0, so (6) solved for vBE1 gives
    vbe0 = n_27 C_PTAT |dv(27)| / (C_vBE (n_tot - n_27)); 0 < n_27 < n_tot.
    """
    n_27 = _real("n_27", n_27)
    if not 0 < n_27 < model.n_tot:
        raise ValueError(f"n_27: must lie between 0 and n_tot = {model.n_tot}, got {n_27!r}")
    vbe0 = n_27 * model.cptat * -dv_at(T_TRIM_C, model) / (model.cvbe * (model.n_tot - n_27))
    try:
        return replace(model, vbe0=float(vbe0))
    except ValueError as exc:
        raise ValueError(f"n_27: {n_27!r} gives vbe0 = {vbe0:.6f} V, an unusable model ({exc})") from None


# ---- transfer figures ----------------------------------------------------------------------

def _points(points):
    """points [(T in C, N), ...] as two float arrays sorted by T; refuses empty, garbled, repeated T."""
    if isinstance(points, (str, bytes)) or not hasattr(points, "__len__") or len(points) == 0:
        raise ValueError(f"points: expected a non-empty list of (T_C, N) pairs, got {points!r}")
    pairs = []
    for k, p in enumerate(points):
        if isinstance(p, (str, bytes)) or not hasattr(p, "__len__") or len(p) != 2:
            raise ValueError(f"points[{k}]: expected a pair (T_C, N), got {p!r}")
        pairs.append((_real(f"points[{k}] T_C", p[0]), _real(f"points[{k}] N", p[1])))
    t, n = np.array(sorted(pairs)).T
    if np.any(np.diff(t) == 0):
        raise ValueError(f"points: a temperature is repeated in {points!r}")
    return t, n


def trimmed_error(points, model):
    """The largest |T_read - T| in C over points [(T_C, N), ...], read with model as given.

    It does not trim: pass the model trim() returned for the count at 27 C.
    Every point is judged; a 27 C point with the trim's own count reads 27 C.
    """
    t, n = _points(points)
    try:
        t_read = temperature(n, model)
    except ValueError as exc:
        raise ValueError(f"points: a count cannot be read ({exc})") from None
    return float(np.max(np.abs(t_read - t)))


def sensitivity(points):
    """The least |dN| / |dT| in count/K between neighbouring points [(T_C, N), ...].

    The points, in any order, must be at least two and evenly spaced in T
    (steps equal within EVEN_TOL_C).
    """
    t, n = _points(points)
    if len(t) < 2:
        raise ValueError(f"points: at least two are needed, got {points!r}")
    step = np.diff(t)
    if np.any(np.abs(step - step[0]) > EVEN_TOL_C):
        raise ValueError(f"points: temperatures are not evenly spaced: {t.tolist()}")
    return float(np.min(np.abs(np.diff(n)) / step))
