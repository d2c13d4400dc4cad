"""Injection and settling benches of the sharing network"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sharebal import tech

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases/sharing"
BENCHES = ROOT / "blocks/sensor/benches/sharing"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


inj = load("injection_post", BENCHES / "injection.py")
sett = load("settling_post", BENCHES / "settling.py")
INJ = (CASES / "injection_good.txt").read_text()
SETT = (CASES / "settling_good.txt").read_text()


def with_line(text, name, value):
    """The log with the one line of figure `name` printing `value` instead."""
    new, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    assert count == 1, f"{name} is not in the log once"
    return new


def without_line(text, name):
    new, count = re.subn(rf"(?m)^{name} = .*\n", "", text)
    assert count == 1, f"{name} is not in the log once"
    return new


def run_post(script, log, tmp_path):
    (tmp_path / "run.log").write_text(log)
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, timeout=60)


def run_deck(name, standin, tmp_path):
    """ngspice's output of the bench's deck on the stand-in, as signoff would assemble it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]
    (tmp_path / "deck.sp").write_text(standin.replace("{lib}", str(tech.model_lib())) + ".param vdd=1.8\n" + body)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert not re.search(r"(?im)^\s*error", run.stdout + run.stderr), run.stdout + run.stderr
    return run.stdout


# ---- injection: post script

def test_injection_good_log_hand_checked():
    print("injection: the largest magnitude of the six charges")
    values = inj.charges(INJ)

    # |-0.0121|, |-0.0135|, |-0.0287|, |+0.0296|, |+0.0102|, |+0.0088|: shb_n is the largest
    assert values["shb_n"] == pytest.approx(0.0296, abs=1e-12)
    assert inj.worst(values) == ("shb_n", pytest.approx(0.0296, abs=1e-12))


def test_injection_main_prints_the_figure_and_the_worst_case(tmp_path):
    print("injection post script: run as signoff runs it, from $SIGNOFF_DIR")
    run = run_post(BENCHES / "injection.py", INJ, tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["q_inj_abs_fc = 0.0296", "# worst case: shb_n (+0.0296 fC)"]


@pytest.mark.parametrize("value, past", [("3.0100000000e-02", True), ("-3.010000000e-02", True),
                                         ("2.9900000000e-02", False), ("-2.990000000e-02", False)])
def test_injection_on_both_sides_of_the_limit(value, past):
    print(f"injection: shb_n at {value} fC against 0.03 fC")
    case, q = inj.worst(inj.charges(with_line(INJ, "q_shb_n_fc", value)))
    assert case == "shb_n" and q == pytest.approx(float(value), abs=1e-12)
    assert (abs(q) > 0.03) == past


def test_injection_worst_case_in_both_orders():
    print("injection: two unequal charges of opposite sign, then swapped")
    first = with_line(with_line(INJ, "q_shp_p_fc", "-4.0e-02"), "q_shb_n_fc", "3.5e-02")
    assert inj.worst(inj.charges(first)) == ("shp_p", pytest.approx(-0.04))
    second = with_line(with_line(INJ, "q_shp_p_fc", "-3.5e-02"), "q_shb_n_fc", "4.0e-02")
    assert inj.worst(inj.charges(second)) == ("shb_n", pytest.approx(0.04))

    # the last case of the bench, and the log read backwards
    last = with_line(INJ, "q_shp_n_e2_fc", "-3.1e-02")
    assert inj.worst(inj.charges(last)) == ("shp_n_e2", pytest.approx(-0.031))
    backwards = "\n".join(reversed(INJ.splitlines()))
    assert inj.worst(inj.charges(backwards)) == ("shb_n", pytest.approx(0.0296))


@pytest.mark.parametrize("text, message", [
    (without_line(INJ, "q_shb_p_fc"), "q_shb_p_fc printed 0 times"),
    (without_line(INJ, "q_shp_n_e2_fc"), "q_shp_n_e2_fc printed 0 times"),
    (INJ + "q_shp_p_fc = -1.2e-02\n", "q_shp_p_fc printed 2 times"),
    (with_line(INJ, "q_shp_n_fc", "-1.3x5e-02"), "q_shp_n_fc .* is not a number"),
    (with_line(INJ, "q_shb_n_fc", ""), "q_shb_n_fc .* is not a number"),
    (with_line(INJ, "q_shb_p_fc", "nan"), "q_shb_p_fc .* is not a finite number"),
    (INJ + "q_shq_p_fc = 1e-3\n", "q_shq_p_fc is no case of the bench"),
    (without_line(INJ, "cx_pf"), "cx_pf printed 0 times"),
    (with_line(INJ, "cv_ff", "0.0000000000e+00"), "cv_ff = 0.0000000000e\\+00 is not a positive capacitance"),
    (with_line(INJ, "cp_ff", "-4.0e+02"), "cp_ff = -4.0e\\+02 is not a positive capacitance"),
    ((CASES / "injection_aborted.txt").read_text(), "q_shp_p_fc = .none .* is not a number"),
    ("", "cx_pf printed 0 times"),
])
def test_injection_missing_or_garbled_logs_fail(text, message):
    print(f"injection: bad log, {message}")
    with pytest.raises(inj.LogError, match=message):
        inj.charges(text)


def test_injection_bad_log_exits_non_zero_naming_the_figure(tmp_path):
    print("injection: an aborted run through the post script, exit 1")
    run = run_post(BENCHES / "injection.py", (CASES / "injection_aborted.txt").read_text(), tmp_path)
    assert run.returncode == 1 and "q_shp_p_fc" in run.stderr and "q_inj_abs_fc" not in run.stdout


def test_injection_missing_log_fails(tmp_path, capsys):
    print("injection: no log, exit 1 naming the file")
    assert inj.main(["injection.py", str(tmp_path / "run.log")]) == 1
    assert str(tmp_path / "run.log") in capsys.readouterr().err


# ---- settling: post script

def test_settling_good_log_hand_checked():
    print("settling: each phase's step against the long run's")
    values = sett.voltages(SETT)

    # shp: steps -999.1 (normal) and -1000.0 uV (long), 0.9 / 1000 = 0.09 %
    assert sett.step(values, "shp", "long") == pytest.approx(-1000.0, abs=1e-9)
    assert sett.settle_pct(values, "shp") == pytest.approx(0.09, abs=1e-9)

    # shb: steps +2999.4 and +3000.0 uV, 0.6 / 3000 = 0.02 %
    assert sett.settle_pct(values, "shb") == pytest.approx(0.02, abs=1e-9)


def test_settling_main_prints_both_figures(tmp_path):
    print("settling post script: run as signoff runs it, from $SIGNOFF_DIR")
    run = run_post(BENCHES / "settling.py", SETT, tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["settle_shp_pct = 0.09", "# shp step: -1000 uV",
                                       "settle_shb_pct = 0.02", "# shb step: +3000 uV"]


@pytest.mark.parametrize("normal, pct", [("-9.969990000e+02", 0.1001), ("-9.970010000e+02", 0.0999),
                                         ("-9.990010000e+02", 0.1001), ("-9.989990000e+02", 0.0999)])
def test_settling_on_both_sides_of_the_limit(normal, pct):
    print(f"settling: shp's normal run at {normal} uV against 0.1 %")
    values = sett.voltages(with_line(SETT, "v_shp_normal_uv", normal))
    assert sett.settle_pct(values, "shp") == pytest.approx(pct, abs=1e-9)
    assert (sett.settle_pct(values, "shp") > 0.1) == (pct > 0.1)


@pytest.mark.parametrize("text, message", [
    (without_line(SETT, "v_shb_long_uv"), "v_shb_long_uv printed 0 times"),
    (without_line(SETT, "v0_shp_normal_uv"), "v0_shp_normal_uv printed 0 times"),
    (SETT + "v_shp_long_uv = -998\n", "v_shp_long_uv printed 2 times"),
    (with_line(SETT, "v_shb_normal_uv", "2.99790e+0e3"), "v_shb_normal_uv .* is not a number"),
    (with_line(SETT, "v0_shb_long_uv", "inf"), "v0_shb_long_uv .* is not a finite number"),
    ((CASES / "settling_aborted.txt").read_text(), "v_shb_long_uv = .none .* is not a number"),
    ("", "v0_shp_normal_uv printed 0 times"),
])
def test_settling_missing_or_garbled_logs_fail(text, message):
    print(f"settling: bad log, {message}")
    with pytest.raises(sett.LogError, match=message):
        sett.voltages(text)


def test_settling_without_a_step_fails(tmp_path):
    print("settling: a long run that did not move v_X, exit 1")
    flat = with_line(SETT, "v_shb_long_uv", "-1.500000000e+00")
    with pytest.raises(sett.LogError, match="long shb cycle moved v_X by 0 uV"):
        sett.settle_pct(sett.voltages(flat), "shb")
    run = run_post(BENCHES / "settling.py", flat, tmp_path)
    assert run.returncode == 1 and "shb" in run.stderr and "settle_shb_pct" not in run.stdout


def test_settling_missing_log_fails(tmp_path, capsys):
    print("settling: no log, exit 1 naming the file")
    assert sett.main(["settling.py", str(tmp_path / "run.log")]) == 1
    assert str(tmp_path / "run.log") in capsys.readouterr().err


# ---- both decks on the stand-in

UNIT_FF = 2 * (6.92 + 0.15) ** 2  # the kit's cap_mim_m3_1 at tt, 2 fF/um2 on the drawn size plus 0.15 um


def test_injection_deck_on_the_standin(tmp_path):
    print("injection deck on tests/cases/sharing/standin.spice: capacitances and the known charges")
    standin = (CASES / "standin.spice").read_text().replace("r_e2=1.25Meg", "r_e2=1k")
    log = run_deck("injection", standin, tmp_path)

    # check the capacitance step against the kit's MIM, C_X one 100 um unit
    for line, value in (("cx_pf", 2e-3 * (100 + 0.15) ** 2), ("cp_ff", 4 * UNIT_FF), ("cv_ff", UNIT_FF)):
        found = float(re.search(rf"(?m)^{line} = (\S+)$", log)[1])
        assert found == pytest.approx(value, rel=1e-5), line

    # check each case against the stand-in's charges: qa = +0.05 fC, and qa - qb = -0.07 fC with C_vBE
    values = inj.charges(log)
    for case in ("shp_p", "shp_n", "shp_p_e2", "shp_n_e2"):
        assert values[case] == pytest.approx(0.05, abs=1e-4), case
    for case in ("shb_p", "shb_n"):
        assert values[case] == pytest.approx(-0.07, abs=1e-4), case
    assert inj.worst(values)[0] in ("shb_p", "shb_n")


def test_settling_deck_on_the_standin(tmp_path):
    print("settling deck on tests/cases/sharing/standin.spice: E2 with a 1 us time constant")
    standin = (CASES / "standin.spice").read_text().replace("qa=0.05f qb=0.12f", "qa=0 qb=0")
    values = sett.voltages(run_deck("settling", standin, tmp_path))

    # check the steps: C_PTAT (0.60 - 0.66 V) / (C_X + C_PTAT) and C_vBE 0.60 V / (C_X + C_vBE)
    c_x = 2 * (100 + 0.15) ** 2
    assert sett.step(values, "shp", "long") == pytest.approx(4 * UNIT_FF * -0.06 / (c_x + 4 * UNIT_FF) * 1e6, rel=1e-4)
    assert sett.step(values, "shb", "long") == pytest.approx(UNIT_FF * 0.60 / (c_x + UNIT_FF) * 1e6, rel=1e-4)

    # E2 falls by 0.06 C_PTAT / (0.4 pF + C_PTAT) at PRE's rise and keeps exp(-3.75 us / tau) of that
    # at its fall, tau = 1.25 MOhm (0.4 pF + C_PTAT); the switches' 10 kOhm add about 2 %
    c_p = 4 * UNIT_FF * 1e-15
    tau = 1.25e6 * (0.4e-12 + c_p)
    left = c_p / (0.4e-12 + c_p) * 2.718281828 ** (-3.75e-6 / tau)
    assert sett.settle_pct(values, "shp") == pytest.approx(100 * left, rel=0.05)
    assert sett.settle_pct(values, "shb") < 1e-3
