"""Hand checks of ptat_core's characterisation (docs/characterisation/ptat_core.csv).

dv and the mirror ratio are read from the committed CSV, not simulated here: the figures under
test are the ones the report states (the extracted netlist's among them, which needs signoff's
extraction, not a few seconds in tmp_path), so the CSV must exist and parse. t_start_us and the
start-up's final currents are checked by a second simulation: the real start-up deck on a stand-in
with known currents, through ngspice (about a second).
"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from sharebal import tech

ROOT = Path(__file__).parent.parent
CSV = ROOT / "docs/characterisation/ptat_core.csv"
spec = importlib.util.spec_from_file_location("characterise_core", ROOT / "blocks/sensor/benches/characterise_core.py")
ch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ch)


@pytest.fixture(scope="module")
def rows():
    assert CSV.is_file(), f"{CSV} is missing: run make characterise-core"
    return ch.read_csv(CSV)


def test_csv_holds_every_run(rows):
    core = {(r["netlist"], r["corner"], r["temp_c"]) for r in rows if r["bench"] == "core"}
    start = {(r["netlist"], r["corner"], r["temp_c"]) for r in rows if r["bench"] == "core_startup"}
    assert core == {(n, c, float(t)) for n in ch.NETLISTS for c in ch.CORNERS for t in ch.CORE_TEMPS_C}
    assert start == {(n, c, float(t)) for n in ch.NETLISTS for c in ch.CORNERS for t in ch.STARTUP_TEMPS_C}
    assert len(rows) == len(core) + len(start)


# ---- dv against (k T / q) ln(I2 / I1) ------------------------------------------------------------

@pytest.mark.parametrize("netlist", ch.NETLISTS)
def test_dv_at_tt_27c_matches_the_hand_calculation(rows, netlist):
    r = ch.find_row(rows, "core", netlist, "tt", 27.0)
    hand = ch.hand_dv_mv(27.0, r["iq1_na"], r["iq2_ua"])
    # 25.865 mV x ln(1026.8 / 102.72) = 59.55 mV; measured about 60.28 (two real pnps, not ideal)
    assert hand == pytest.approx(-59.55, abs=0.05)
    assert ch.hand_dv_holds(r["dv_mv"], 27.0, r["iq1_na"], r["iq2_ua"]), (r["dv_mv"], hand)


def test_hand_value_by_hand():
    # 300.15 K x 86.173 uV/K x ln 10 = 59.56 mV, Q1 below Q2
    assert ch.hand_dv_mv(27.0, 100.0, 1.0) == pytest.approx(-59.556, abs=0.002)


def test_a_dv_twice_or_half_the_hand_value_fails():
    assert ch.hand_dv_holds(-59.556, 27.0, 100.0, 1.0)
    assert not ch.hand_dv_holds(-2 * 59.556, 27.0, 100.0, 1.0)
    assert not ch.hand_dv_holds(-59.556 / 2, 27.0, 100.0, 1.0)


def test_swapped_q1_and_q2_fail():
    # currents swapped: I1 = 1 uA, I2 = 100 nA gives +59.6 mV against the measured -59.6
    assert not ch.hand_dv_holds(-59.556, 27.0, 1000.0, 0.1)
    # emitters swapped: dv = vBE2 - vBE1
    assert not ch.hand_dv_holds(+59.556, 27.0, 100.0, 1.0)


def test_just_past_3_percent_fails_and_just_within_passes():
    assert ch.hand_dv_holds(-59.556 * 1.029, 27.0, 100.0, 1.0)
    assert not ch.hand_dv_holds(-59.556 * 1.031, 27.0, 100.0, 1.0)
    assert ch.hand_dv_holds(-59.556 * 0.971, 27.0, 100.0, 1.0)
    assert not ch.hand_dv_holds(-59.556 * 0.969, 27.0, 100.0, 1.0)


def test_non_positive_currents_fail():
    with pytest.raises(ValueError):
        ch.hand_dv_mv(27.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        ch.hand_dv_mv(27.0, 100.0, -1.0)


# ---- the mirror ratio against 10 ---------------------------------------------------------------

def test_mirror_ratio_within_the_primitives_1_percent(rows):
    worst = ch.worst_ratio([r for r in rows if r["bench"] == "core"])
    assert ch.ratio_error_pct(worst["ratio_q2_q1"]) <= ch.MIRROR_RATIO_LIMIT_PCT, worst


def test_ratio_error_just_past_1_percent():
    assert ch.ratio_error_pct(10.099) <= ch.MIRROR_RATIO_LIMIT_PCT
    assert ch.ratio_error_pct(10.101) > ch.MIRROR_RATIO_LIMIT_PCT
    assert ch.ratio_error_pct(9.899) > ch.MIRROR_RATIO_LIMIT_PCT
    assert ch.ratio_error_pct(5.0) == pytest.approx(50.0)  # a 1:5 mirror, not 1:10


def test_worst_ratio_is_the_furthest_from_10_in_either_order():
    low, high = {"ratio_q2_q1": 9.95}, {"ratio_q2_q1": 10.02}
    assert ch.worst_ratio([low, high]) is low and ch.worst_ratio([high, low]) is low
    above = {"ratio_q2_q1": 10.08}
    assert ch.worst_ratio([low, above]) is above and ch.worst_ratio([above, low]) is above


def test_worst_ratio_of_nothing_fails():
    with pytest.raises(ValueError):
        ch.worst_ratio([{"ratio_q2_q1": None}])
    with pytest.raises(ValueError):
        ch.ratio_error_pct(float("nan"))


# ---- t_start_us and the final currents: the start-up deck on a stand-in ------------------------

def test_startup_deck_on_a_stand_in_with_known_currents(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, _, body = (ROOT / "blocks/sensor/benches/core_startup.sp").read_text().partition("\n")
    head = [f".lib {tech.model_lib()} tt", ".temp 27", ".param vdd=1.8",
            (ROOT / "tests/cases/characterise_core/startup_standin.sp").read_text()]
    (tmp_path / "run.sp").write_text(title + "\n" + "\n".join(head) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    (tmp_path / "run.log").write_text(run.stdout)
    names, data = ch.read_raw(tmp_path / "startup.raw")
    f = ch.startup_figures(run.stdout, names, data)
    assert f["iq1_na"] == pytest.approx(100.0, rel=2e-3)
    assert f["iq2_ua"] == pytest.approx(1.0, rel=2e-3)
    # Q2 leaves its 5 % band on the way up and settles at 20 us + 0.95 us; Q1 at 5 us x ln 20 = 14.98 us
    assert f["t_start_us"] == pytest.approx(20.95, rel=0.01)
    q1 = ch.emitter_waves(run.stdout, names, data)[1]
    assert ch.settle_time_s(data[:, 0], {1: q1}) * 1e6 == pytest.approx(14.98, rel=0.01)
