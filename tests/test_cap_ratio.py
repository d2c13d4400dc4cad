"""Capacitor-ratio bench and post script."""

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
CASES = ROOT / "tests/cases/cap_ratio"
DECK = ROOT / "benches/primitives/cap_ratio.sp"
SCRIPT = ROOT / "benches/primitives/cap_ratio.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cr = load("cap_ratio", SCRIPT)
GOOD = (CASES / "good_run_log.txt").read_text()


def with_line(text, name, value):
    """The log with the one line of figure `name` printing `value` instead."""
    new, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    assert count == 1, f"{name} is not in the log once"
    return new


def without_line(text, name):
    new, count = re.subn(rf"(?m)^{name} = .*\n", "", text)
    assert count == 1, f"{name} is not in the log once"
    return new


def test_good_log_hand_checked():
    print("good log: every figure against the arithmetic in its comments")
    bench = cr.read(GOOD)
    values = cr.figures(bench)

    # AC against c_unit_ff = 100 fF: sc X 20040 / 20000 - 1 = +0.2 %, sc P 401.2 / 400 - 1 = +0.3 %,
    # sc V 99.75 / 100 - 1 = -0.25 %, ca X 1596.8 / 1600 - 1 = -0.2 %, ca 1 400.4 / 400 - 1 = +0.1 %,
    # ca 2 100.05 / 100 - 1 = +0.05 %, so error_pct = 0.3 (sc P)
    assert values["error_pct"] == pytest.approx(0.3, abs=1e-9)
    group, error = cr.worst(bench)
    assert group.label == "sc P" and error == pytest.approx(0.3, abs=1e-9)

    # charge against cq_unit_ff = 100.1 fF: every group at n x 100.1 but ca 1,
    # 402.0016 / 400.4 - 1 = +0.4 %
    assert values["error_q_pct"] == pytest.approx(0.4, abs=1e-9)

    # cq / c - 1: unit 100.1 / 100 = +0.1 %, sc V 100.1 / 99.75 = +0.351 %, ca X 1601.6 / 1596.8 = +0.301 %,
    # ca 1 402.0016 / 400.4 = +0.4 %, the largest
    assert values["methods_pct"] == pytest.approx(0.4, abs=1e-9)

    # largest |k|: k_sc_v_p_ff = -0.6 fF
    assert values["stray_ff"] == pytest.approx(0.6, abs=1e-12)
    assert len(bench.groups) == 6 and len(bench.couplings) == 12

    # against the drawn unit, 101 fF: sc X 20040 / 20200 - 1 = -0.792 %, sc P 401.2 / 404 - 1 = -0.693 %,
    # sc V 99.75 / 101 - 1 = -1.2376 %, ca X 1596.8 / 1616 - 1 = -1.188 %, ca 1 400.4 / 404 - 1 = -0.891 %,
    # ca 2 100.05 / 101 - 1 = -0.941 %, so drawn_pct = 1.2376 (sc V); the drawn unit is 1 % over the model's
    assert values["drawn_pct"] == pytest.approx(100 * (1 - 99.75 / 101), abs=1e-9)
    group, error = cr.worst(bench, drawn=True)
    assert group.label == "sc V" and error < 0
    assert values["unit_excess_pct"] == pytest.approx(1.0, abs=1e-9)


def test_main_prints_the_figures_and_the_worst_group(tmp_path):
    print("post script: run as signoff runs it, from $SIGNOFF_DIR")
    (tmp_path / "run.log").write_text(GOOD)
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                         env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines == ["error_pct = 0.3", "error_q_pct = 0.4", "methods_pct = 0.4",
                     "# worst group: sc P (+0.3 %)", "stray_ff = 0.6",
                     "drawn_pct = 1.23762", "# worst group against the drawn unit: sc V (-1.24 %)",
                     "unit_excess_pct = 1"]
    assert not [line for line in lines if line.startswith("#") and " = " in line]


@pytest.mark.parametrize("c_ff,error", [
    (402.004, 0.501),  # 402.004 / 400 - 1: just past 0.5 %
    (401.996, 0.499),  # just within
    (397.996, 0.501),  # just past, below
    (398.004, 0.499),  # just within, below
])
def test_error_on_both_sides_of_the_limit(c_ff, error):
    print(f"sc P at {c_ff} fF: error_pct {error}")
    values = cr.figures(cr.read(with_line(GOOD, "c_sc_p_ff", c_ff)))
    assert values["error_pct"] == pytest.approx(error, abs=1e-9)
    assert (values["error_pct"] > 0.5) == (error > 0.5)


def test_worst_group_first_and_second():
    print("worst group: the larger error before and after the other")
    first = cr.read(GOOD)
    assert cr.worst(first)[0].label == "sc P"

    # sc P +0.1 % ahead of sc V -0.45 %
    second = cr.read(with_line(with_line(GOOD, "c_sc_p_ff", 400.4), "c_sc_v_ff", 99.55))
    group, error = cr.worst(second)
    assert group.label == "sc V" and error == pytest.approx(-0.45, abs=1e-9)
    assert cr.figures(second)["error_pct"] == pytest.approx(0.45, abs=1e-9)

    # the last group of the last array, ca 2 at +0.35 %
    last = cr.read(with_line(GOOD, "c_ca_2_ff", 100.35))
    assert cr.worst(last)[0].label == "ca 2"


def test_reversed_log_gives_the_same_figures():
    print("every largest value found in both orders of the lines")
    lines = GOOD.splitlines()
    assert cr.figures(cr.read("\n".join(reversed(lines)))) == pytest.approx(cr.figures(cr.read(GOOD)))
    assert cr.worst(cr.read("\n".join(reversed(lines))))[0].label == "sc P"


@pytest.mark.parametrize("text,message", [
    (without_line(GOOD, "cq_sc_v_ff"), "cq_sc_v_ff printed 0 times"),
    (without_line(GOOD, "n_ca_1"), "n_ca_1 printed 0 times"),
    (without_line(GOOD, "c_unit_ff"), "c_unit_ff printed 0 times"),
    (without_line(GOOD, "cq_drawn_ff"), "cq_drawn_ff printed 0 times"),
    (with_line(GOOD, "c_drawn_ff", -101), "c_drawn_ff = -101 is not a positive capacitance"),
    (without_line(GOOD, "k_ca_2_1_ff"), "k_ca_2_1_ff printed 0 times"),
    (GOOD + "c_ca_1_ff = 4.004000e+02\n", "c_ca_1_ff printed 2 times"),
    (with_line(GOOD, "c_sc_p_ff", "4.01z000e+02"), "c_sc_p_ff .* is not a number"),
    (with_line(GOOD, "cq_unit_ff", "nan"), "cq_unit_ff .* is not a finite number"),
    (with_line(GOOD, "k_sc_x_p_ff", ""), "k_sc_x_p_ff .* is not a number"),
    (with_line(GOOD, "n_ca_2", 0), "n_ca_2 = 0 is not a positive whole number"),
    (with_line(GOOD, "n_sc_p", -4), "n_sc_p = -4 is not a positive whole number"),
    (with_line(GOOD, "n_sc_p", 2.5), "n_sc_p = 2.5 is not a positive whole number"),
    (with_line(GOOD, "c_ca_x_ff", 0), "c_ca_x_ff = 0 is not a positive capacitance"),
    (with_line(GOOD, "cq_sc_x_ff", -20020), "cq_sc_x_ff = -20020 is not a positive capacitance"),
    (GOOD + "k_ca_x_q_ff = 1e-2\n", "k_ca_x_q_ff names no two groups"),
    ("c_unit_ff = 100\ncq_unit_ff = 100\n", "no group"),
    ("", "no group"),
])
def test_missing_or_garbled_figures_fail(text, message):
    print(f"bad log: {message}")
    with pytest.raises(cr.LogError, match=message):
        cr.read(text)


def test_bad_log_exits_non_zero_naming_the_figure(tmp_path, capsys):
    print("bad log through main: exit 1, the figure named")
    (tmp_path / "run.log").write_text(with_line(GOOD, "n_ca_2", 0))
    assert cr.main(["cap_ratio.py", str(tmp_path / "run.log")]) == 1
    captured = capsys.readouterr()
    assert "n_ca_2" in captured.err and "error_pct" not in captured.out


def test_missing_log_fails(tmp_path, capsys):
    print("missing log: exit 1, the file named")
    assert cr.main(["cap_ratio.py", str(tmp_path / "run.log")]) == 1
    assert str(tmp_path / "run.log") in capsys.readouterr().err


def test_deck_counts_are_the_patterns_group_sizes():
    print("deck: n_ counts against sensor_caps.ROWS and cap_array.DEFAULT_ROWS")
    from sharebal.primitives.cap_array import DEFAULT_ROWS
    sensor_caps = load("sensor_caps_case", ROOT / "blocks/sensor/sensor_caps.py")
    expected = {}
    for array, rows in (("sc", sensor_caps.ROWS), ("ca", DEFAULT_ROWS)):
        for letter in set("".join(rows)) - {"D"}:
            expected[f"n_{array}_{letter.lower()}"] = "".join(rows).count(letter)
    printed = dict(re.findall(r'(?m)^echo "(n_\w+) = (\d+)"$', DECK.read_text()))
    assert {name: int(n) for name, n in printed.items()} == expected


def test_deck_on_a_standin_with_known_wiring(tmp_path):
    print("deck on tests/cases/cap_ratio/standin.spice at tt: signs and values of every figure")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    standin = (CASES / "standin.spice").read_text().replace("{lib}", str(tech.model_lib()))
    body = DECK.read_text().split("\n", 1)[1]
    (tmp_path / "deck.sp").write_text(standin + body)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert not re.search(r"(?im)^\s*(error|warning)", run.stdout + run.stderr), run.stdout + run.stderr
    bench = cr.read(run.stdout)

    # check the kit's unit, 2 fF/um2 x (6.92 + 0.15 um)^2 = 99.9698 fF
    assert bench.c_unit_ff == pytest.approx(99.9698, rel=1e-6)
    assert bench.cq_unit_ff == pytest.approx(99.9698, rel=1e-5)
    assert bench.c_drawn_ff == pytest.approx(99.9698 + 2.5, rel=1e-6)

    # check each group as n units plus its own plate-to-plate wiring, nothing to ground or other nets
    wiring = {("sc", "x"): 20, ("sc", "p"): 1.5, ("sc", "v"): 0.4, ("ca", "x"): 2, ("ca", "1"): 0.6, ("ca", "2"): 0.3}
    for group in bench.groups:
        assert group.c_ff == pytest.approx(group.units * 99.9698 + wiring[(group.array, group.name)], rel=1e-6)
        assert group.cq_ff == pytest.approx(group.c_ff, rel=1e-5)
    coupled = {key: k for key, k in bench.couplings.items() if abs(k) > 1e-9}
    assert coupled == pytest.approx({("sc", "x", "p"): 0.3, ("sc", "p", "x"): 0.2, ("sc", "p", "v"): 0.05,
                                     ("ca", "x", "1"): 0.1, ("ca", "2", "x"): 0.07})

    # check sc V as the worst, 0.4 / 99.9698 = 0.40012 %
    values = cr.figures(bench)
    assert cr.worst(bench)[0].label == "sc V"
    assert values["error_pct"] == pytest.approx(100 * 0.4 / 99.9698, rel=1e-4)
    assert values["stray_ff"] == pytest.approx(0.3)
    assert values["methods_pct"] < 1e-3

    # against the drawn unit, 102.4698 fF: sc X 20014 / 20493.96 - 1 = -2.342 % is the worst
    assert cr.worst(bench, drawn=True)[0].label == "sc X"
    assert values["drawn_pct"] == pytest.approx(100 * (1 - (200 * 99.9698 + 20) / (200 * 102.4698)), rel=1e-4)
    assert values["unit_excess_pct"] == pytest.approx(100 * 2.5 / 99.9698, rel=1e-4)
