"""Injection and settling benches of the sharing network"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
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

NET = (CASES / "injection_good.spice").read_text()


def net_with(old, new):
    """The good log's netlist with one line changed."""
    assert NET.count(old) == 1, f"{old!r} is not in the netlist once"
    return NET.replace(old, new)


def model(*caps):
    """(nodes, C in fF) of capacitors given as (node, node, fF)."""
    return inj.maxwell([(f"C{k}", a, b, c) for k, (a, b, c) in enumerate(caps)])


def flat(case, e1, e2n, v0, plates=None, vx_a=None):
    """The deck's figures of one case with E1 and the port's E2 constant over the cycle."""
    v = {f"vx_b_{case}_v": e1 + v0, f"vx_a_{case}_v": vx_a if vx_a is not None else e1}
    for moment in ("b", "pre", "sh", "a"):
        v[f"e1_{moment}_{case}_v"], v[f"e2n_{moment}_{case}_v"] = e1, e2n
    for net in ("ap", "bp", "av", "bv"):
        v[f"{net}_b_{case}_v"] = v[f"{net}_a_{case}_v"] = (plates or {}).get(net, e1)
    return v


def test_injection_parser_on_an_extracted_style_netlist():
    print("injection: parser on tests/cases/sharing/netlist_extracted.spice")
    wires, units = inj.capacitors((CASES / "netlist_extracted.spice").read_text())
    assert len(units) == 7 and all(u[3:] == (6.92, 6.92) for u in units)
    nodes, c_ff, c_ptat_ff, c_vbe_ff = inj.capacitance(wires, units, 100.0, 6.92, 6.92)
    at = {n: i for i, n in enumerate(nodes)}

    # check each pair against the file's hand sums (fF), and the dropped AP-AP wire
    for a, b, value in (("VX", "E1", 909.6), ("AP", "BP", 211.8455), ("AV", "BV", 102.9), ("AP", "E1", 33.8358),
                        ("PRE", "SHP", 33.7731), ("E2", "SHB", 13.3049), ("BV", "VSS", 8.04563)):
        assert -c_ff[at[a], at[b]] == pytest.approx(value, rel=1e-9), (a, b)
    assert c_ff[at["AP"], at["AP"]] == pytest.approx(211.8455 + 33.8358, rel=1e-9)
    assert (c_ptat_ff, c_vbe_ff) == (200.0, 100.0)
    assert "RST" not in nodes and np.allclose(c_ff.sum(axis=0), 0)


def test_injection_parser_on_a_schematic_style_netlist():
    print("injection: parser on tests/cases/sharing/netlist_schematic.spice, three levels")
    wires, units = inj.capacitors((CASES / "netlist_schematic.spice").read_text())
    assert wires == [] and len(units) == 11
    assert units[0][0] == "XC.XR0.X0"
    nodes, c_ff, c_ptat_ff, c_vbe_ff = inj.capacitance(wires, units, 100.0, 6.92, 6.92)
    assert nodes == ("VX", "E1", "AP", "BP", "AV", "BV")
    assert c_ff[0, 0] == pytest.approx(600.0) and c_ff[0, 1] == pytest.approx(-600.0)
    assert (c_ptat_ff, c_vbe_ff) == (300.0, 100.0)


def test_injection_solver_by_hand_on_three_capacitors():
    print("injection: the designed cycle on C_X, C_PTAT and C_vBE alone against the hand formulas")
    # C_X 1000 fF (VX-E1), C_PTAT 250 fF (AP-BP), C_vBE 80 fF (AV-BV); E1 0.6 V, E2 0.66 V, v0 +1 mV.
    # SHP: PRE leaves C_X v0 on VX and C_P (E1 - E2) on AP; the share joins them with BP on E1, so
    #   v_X - E1 = (C_X v0 + C_P (E1 - E2)) / (C_X + C_P) = (1 - 15) / 1250 V = -11.2 mV.
    # SHB: AV holds C_V (E1 - VSS), and v_X - E1 = (C_X v0 + C_V E1) / (C_X + C_V) = 49 / 1080 V.
    # Alone at the end VX sees C_X only ((C_ff^-1)[VX, VX] = 1 / 1000 fF: AP-BP and AV-BV float
    # apart), so v_X 1 uV above the design is q = 1000 fF x 1 uV = +0.001 fC.
    nodes, c_ff = model(("VX", "E1", 1000.0), ("AP", "BP", 250.0), ("AV", "BV", 80.0))
    design, inv, _ = inj.cycle(nodes, c_ff, flat("shp_p_e2", 0.6, 0.66, 1e-3), "shp_p_e2")
    assert design - 0.6 == pytest.approx(-0.0112, abs=1e-12) and inv == pytest.approx(1e-3, rel=1e-9)
    design, inv, _ = inj.cycle(nodes, c_ff, flat("shb_n", 0.6, 0.66, -1e-3), "shb_n")
    assert design - 0.6 == pytest.approx((-1.0 + 48.0) / 1080, abs=1e-12)

    # check q: v_X 1 uV above the design is +0.001 fC, 2 uV below is -0.002 fC
    v = flat("shp_p_e2", 0.6, 0.66, 1e-3, vx_a=0.6 - 0.0112 + 1e-6)
    assert inj.injection_fc(nodes, c_ff, v, "shp_p_e2") == pytest.approx(1e-3, abs=1e-9)
    v = flat("shb_p", 0.6, 0.66, 1e-3, vx_a=0.6 + 49 / 1080 - 2e-6)
    assert inj.injection_fc(nodes, c_ff, v, "shb_p") == pytest.approx(-2e-3, abs=1e-9)

    # with the tie (E2 = E1) the SHP design is v0 C_X / (C_X + C_P) = 0.8 mV
    design, _, _ = inj.cycle(nodes, c_ff, flat("shp_p", 0.6, 0.6, 1e-3), "shp_p")
    assert design - 0.6 == pytest.approx(0.8e-3, abs=1e-12)


def test_injection_solver_with_wiring_to_vss():
    print("injection: wiring from VX to VSS and to AP, plates that start away from E1")
    # C_s = 200 fF from VX to VSS, C_X 1000, C_P 250, C_V 80 fF; E1 0.6 V tied to E2; v0 = 0, plates
    # at 0.1 V before PRE (no capacitor joins them to VX). VX keeps C_s x 0.6 V = 120 fC, and AP
    # brings none (E1 - E2 = 0), so the design stays at 0.6 V; alone at the end VX sees C_X + C_s:
    # (C_ff^-1)[VX, VX] = 1 / 1200 fF.
    nodes, c_ff = model(("VX", "E1", 1000.0), ("VX", "VSS", 200.0), ("AP", "BP", 250.0), ("AV", "BV", 80.0))
    plates = dict(ap=0.1, bp=0.1, av=0.1, bv=0.1)
    design, inv, _ = inj.cycle(nodes, c_ff, flat("shp_p", 0.6, 0.6, 0.0, plates), "shp_p")
    assert design == pytest.approx(0.6, abs=1e-12) and inv == pytest.approx(1 / 1200, rel=1e-9)

    # With 10 fF from VX to AP instead (SHB, E2 0.66 V), VX holds 10 fF x 0.5 V = 5 fC before PRE,
    # and AP's step to E1 lifts it by 5 / 1010 V. At the share AV brings C_V E1 = 48 fC; AP and BP
    # float as a pair whose only way out is the 10 fF, which so keeps 10 x (E1 - v_X) = -50 / 1010 fC
    # and leaves VX's side +50 / 1010 fC of the island's 53 fC: v_X - E1 = (53 - 50 / 1010) / 1080.
    # The pair follows VX at the end too, so (C_ff^-1)[VX, VX] = 1 / 1000 fF.
    nodes, c_ff = model(("VX", "E1", 1000.0), ("VX", "AP", 10.0), ("AP", "BP", 250.0), ("AV", "BV", 80.0))
    design, inv, _ = inj.cycle(nodes, c_ff, flat("shb_p", 0.6, 0.66, 0.0, plates), "shb_p")
    assert design - 0.6 == pytest.approx((53 - 50 / 1010) / 1080, rel=1e-9)
    assert inv == pytest.approx(1e-3, rel=1e-9)


def test_injection_counts_vx_charge_not_a_plate_coupled_to_it():
    print("injection: a plate wired to VX that ends away from the model moves v_X but leaves no charge")
    # C_X 1000 fF, C_P 250, C_V 80 and 10 fF of wiring from VX to AV; E1 = E2 = 0.6 V, v0 = +1 mV,
    # plates at E1 before PRE. VX starts with 1000 x 1 mV + 10 x 1 mV = 1.01 fC. In the SHP share AV
    # and BV float as a pair 0.6 V apart, so AV sits 1 mV below VX, and VX with AP holds
    # 1000 (V - 0.6) + 250 (V - 0.6) + 10 x 1 mV = 1.01 fC: V - 0.6 = 0.8 mV, and VX's own charge is
    # 1000 x 0.8 mV + 10 x 1 mV = 0.81 fC. With AV kicked to 0.5 V at the end and VX keeping 0.81 fC,
    # 1010 VX = 0.81 fC + 600 + 5 fC.
    nodes, c_ff = model(("VX", "E1", 1000.0), ("VX", "AV", 10.0), ("AP", "BP", 250.0), ("AV", "BV", 80.0))
    v = flat("shp_p", 0.6, 0.6, 1e-3)
    _, _, design_fc = inj.cycle(nodes, c_ff, v, "shp_p")
    assert design_fc == pytest.approx(0.81, abs=1e-9)
    v["av_a_shp_p_v"], v["vx_a_shp_p_v"] = 0.5, 605.81 / 1010
    assert inj.injection_fc(nodes, c_ff, v, "shp_p") == pytest.approx(0.0, abs=1e-9)

    # check that 2 uV more on VX is 1010 fF x 2 uV of charge, and a plate moved the other way too
    v["vx_a_shp_p_v"] = 605.81 / 1010 + 2e-6
    assert inj.injection_fc(nodes, c_ff, v, "shp_p") == pytest.approx(0.00202, abs=1e-9)
    v["av_a_shp_p_v"], v["vx_a_shp_p_v"] = 0.7, 607.81 / 1010
    assert inj.injection_fc(nodes, c_ff, v, "shp_p") == pytest.approx(0.0, abs=1e-9)


def test_injection_coupling_between_the_capacitors_by_hand():
    print("injection: the charge that BP-BV and AP-AV wiring bring to VX, against a hand formula")
    # The good log's netlist (C_X 400 fF, C_PTAT 400, C_vBE 100) with 10 fF from BP to BV and 10 fF
    # from AP to AV. In an SHB share BV steps by E1 = 0.6 V, the floating pair AP-BP follows it by
    # about (0.6 + dy) / 2, and AP pushes charge into the island of VX and AV. Taking the pair as one
    # node, the island moves by dy = 0.6 (C_V + c/2) / (C_X + C_V + c/2) = 0.6 x 105 / 505 V instead
    # of 0.6 x 100 / 500 V, so VX gains 400 fF x 4.75 mV = 1.90 fC. C_PTAT's own 400 fF between AP and
    # BP makes it 1.878 fC when the two plates are solved apart.
    both = net_with("Cw12 E2 SHB 1.33049e-14", "Cw12 E2 SHB 1.33049e-14\nCx1 bp bv 10f\nCx2 ap av 10f")
    # The log's v_X of +-1 mV before the cycle moves each sign by about 3 aF x 1 V, and the two
    # signs' mean is the hand figure.
    couples = inj.coupling(INJ, both)
    mean = (couples["shb_p"] + couples["shb_n"]) / 2
    assert mean == pytest.approx(1.8778, abs=1e-4) and mean == pytest.approx(1.90, rel=0.02)
    assert abs(couples["shb_p"] - couples["shb_n"]) < 0.01

    # check the SHP share: BP steps down by 60 mV, so the charge is negative and smaller
    assert -0.5 < couples["shp_p_e2"] < 0

    # check that either wire alone brings nothing: the other pair then floats on one capacitor
    for one in ("Cx1 bp bv 10f", "Cx2 ap av 10f"):
        alone = inj.coupling(INJ, net_with("Cw12 E2 SHB 1.33049e-14", "Cw12 E2 SHB 1.33049e-14\n" + one))
        assert all(abs(q) < 1e-9 for q in alone.values()), one
    assert all(q == 0 for q in inj.coupling(INJ, NET).values())


def test_injection_good_log_hand_checked():
    print("injection: the six charges of the hand-made log and netlist")
    values, _, caps = inj.charges(INJ, NET)

    # the log's v_X after is the design + q / C_X (tests/cases/sharing/injection_good.txt's comment)
    expected = {"shp_p": -0.0121, "shp_n": -0.0135, "shb_p": -0.0287, "shb_n": +0.0296,
                "shp_p_e2": +0.0102, "shp_n_e2": +0.0088}
    for case, q in expected.items():
        assert values[case] == pytest.approx(q, abs=1e-9), case
    assert caps == (400.0, 100.0)
    assert inj.worst(values) == ("shb_n", pytest.approx(0.0296, abs=1e-9))


def test_injection_line_hand_checked():
    print("injection: the line in counts, a and b from E1 0.6 V and E2 0.66 V")
    values, v, caps = inj.charges(INJ, NET)
    lines = inj.line_counts(values, v, *caps)

    # q_p = 400 fF x 0.06 V = 24 fC, q_b = 100 fF x 0.6 V = 60 fC; a = 1000 x 60 / 84^2, b = 1000 x 24 / 84^2
    a, b = 60000 / 7056, 24000 / 7056
    assert lines["p"] == (pytest.approx(a * 0.0102 - b * 0.0287, abs=1e-9), pytest.approx(a), pytest.approx(b))
    assert lines["n"][0] == pytest.approx(a * 0.0088 + b * 0.0296, abs=1e-9)


def test_injection_main_prints_the_figures_and_the_worst_case(tmp_path):
    print("injection post script: run as signoff runs it, from $SIGNOFF_DIR")
    (tmp_path / "cells.spice").write_text(NET)
    run = run_post(BENCHES / "injection.py", INJ, tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "q_shp_p_fc = -0.0121", "q_shp_n_fc = -0.0135", "q_shb_p_fc = -0.0287", "q_shb_n_fc = 0.0296",
        "q_shp_p_e2_fc = 0.0102", "q_shp_n_e2_fc = 0.0088", "q_inj_abs_fc = 0.0296", "# worst case: shb_n (+0.0296 fC)",
        "line_p_counts = -0.0108844", "# p: a = 8.503, b = 3.401 counts per fC (C_PTAT 400 fF, C_vBE 100 fF)",
        "line_n_counts = 0.17551", "# n: a = 8.503, b = 3.401 counts per fC (C_PTAT 400 fF, C_vBE 100 fF)",
        "line_abs_counts = 0.17551", "q_couple_shp_p_e2_fc = 0", "q_couple_shp_n_e2_fc = 0", "q_couple_shb_p_fc = 0",
        "q_couple_shb_n_fc = 0", "line_couple_abs_counts = 0"]


# v_X after of shb_n for a charge q: the design 0.7192 V + q / 400 fF
@pytest.mark.parametrize("value, q", [("7.192752500000e-01", 0.0301), ("7.191247500000e-01", -0.0301),
                                      ("7.192747500000e-01", 0.0299), ("7.191252500000e-01", -0.0299)])
def test_injection_on_both_sides_of_the_limit(value, q):
    print(f"injection: shb_n at {q:+} fC against 0.03 fC")
    values, _, _ = inj.charges(with_line(INJ, "vx_a_shb_n_v", value), NET)
    case, worst = inj.worst(values)
    assert case == "shb_n" and worst == pytest.approx(q, abs=1e-9)
    assert (abs(worst) > 0.03) == (abs(q) > 0.03)


def test_injection_worst_case_in_both_orders():
    print("injection: two unequal charges of opposite sign, then swapped")
    # shp_p at -0.04 fC: 0.6005 - 0.04 / 400 V; shb_n at +0.035 fC: 0.7192 + 0.035 / 400 V
    first = with_line(with_line(INJ, "vx_a_shp_p_v", "0.6004"), "vx_a_shb_n_v", "0.7192875")
    assert inj.worst(inj.charges(first, NET)[0]) == ("shp_p", pytest.approx(-0.04, abs=1e-9))
    second = with_line(with_line(INJ, "vx_a_shp_p_v", "0.6004125"), "vx_a_shb_n_v", "0.7193")
    assert inj.worst(inj.charges(second, NET)[0]) == ("shb_n", pytest.approx(0.04, abs=1e-9))

    # the last case of the bench (-0.031 fC: 0.5695 - 0.031 / 400 V), and the log read backwards
    last = with_line(INJ, "vx_a_shp_n_e2_v", "0.5694225")
    assert inj.worst(inj.charges(last, NET)[0]) == ("shp_n_e2", pytest.approx(-0.031, abs=1e-9))
    backwards = "\n".join(reversed(INJ.splitlines()))
    assert inj.worst(inj.charges(backwards, NET)[0]) == ("shb_n", pytest.approx(0.0296, abs=1e-9))


@pytest.mark.parametrize("text, message", [
    (without_line(INJ, "vx_a_shb_p_v"), "vx_a_shb_p_v printed 0 times"),
    (without_line(INJ, "e2n_pre_shp_n_e2_v"), "e2n_pre_shp_n_e2_v printed 0 times"),
    (without_line(INJ, "bv_b_shb_n_v"), "bv_b_shb_n_v printed 0 times"),
    (INJ + "e1_sh_shp_p_v = 6.0e-01\n", "e1_sh_shp_p_v printed 2 times"),
    (with_line(INJ, "vx_a_shp_n_v", "5.99x4e-01"), "vx_a_shp_n_v .* is not a number"),
    (with_line(INJ, "ap_b_shb_n_v", ""), "ap_b_shb_n_v .* is not a number"),
    (with_line(INJ, "e1_a_shb_p_v", "nan"), "e1_a_shb_p_v .* is not a finite number"),
    (INJ + "vx_a_shq_p_v = 0.6\n", "vx_a_shq_p_v is no figure of the bench"),
    (without_line(INJ, "c_unit_ff"), "c_unit_ff printed 0 times"),
    (with_line(INJ, "c_unit_ff", "0.000000000000e+00"), "c_unit_ff = 0.000000000000e\\+00 is not a positive capacitance"),
    ((CASES / "injection_aborted.txt").read_text(), "vx_a_shp_p_v = .none .* is not a number"),
    ("", "c_unit_ff printed 0 times"),
])
def test_injection_missing_or_garbled_logs_fail(text, message):
    print(f"injection: bad log, {message}")
    with pytest.raises(inj.LogError, match=message):
        inj.charges(text, NET)


@pytest.mark.parametrize("netlist, message", [
    (NET.replace("sharing_network", "sharing_netw0rk"), "no subcircuit sharing_network"),
    (net_with("Cw5 E1 VSS 1.9656e-13", "Cw5 E1 VSS 1.96x56e-13"), "CW5: value '1.96x56e-13' is not a number"),
    (net_with("Cw5 E1 VSS 1.9656e-13", "Cw5 E1 VSS"), "CW5: a capacitor is written"),
    (net_with("X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.92"),
     "X8: MIM unit of w=6.92 l=6.9 um, not the deck's unit"),
    (net_with("X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92 m=2"),
     "X8: a MIM unit needs two nodes and w, l only"),
    (net_with("X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "X8 av bv unit_cap"), "X8: unit_cap is no subcircuit"),
    (net_with("X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "D8 av bv diode"), "D8: .* is no capacitor"),
    (net_with("Cw5 E1 VSS 1.9656e-13", "Cw5 E1 sub 1.9656e-13"), "CW5: node SUB is none of the cell's nets"),
    (net_with("X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "X8 bv bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92"),
     "net AV of the model is on no capacitor"),
    (net_with("X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "Cx8 av bv 1e-13"), "no MIM unit of C_vBE"),
    ("\n".join(row for row in NET.splitlines() if "cap_mim" not in row) + "\nCx1 VX E1 1e-12\nCx2 ap bp 4e-13\nCx3 av bv 1e-13\n",
     "no MIM unit \\(sky130_fd_pr__cap_mim_m3_1\\)"),
])
def test_injection_missing_or_garbled_netlists_fail(netlist, message):
    print(f"injection: bad netlist, {message}")
    with pytest.raises(inj.LogError, match=message):
        inj.charges(INJ, netlist)


def test_injection_bad_log_exits_non_zero_naming_the_figure(tmp_path):
    print("injection: an aborted run through the post script, exit 1")
    (tmp_path / "cells.spice").write_text(NET)
    run = run_post(BENCHES / "injection.py", (CASES / "injection_aborted.txt").read_text(), tmp_path)
    assert run.returncode == 1 and "vx_a_shp_p_v" in run.stderr and "q_inj_abs_fc" not in run.stdout


def test_injection_bad_netlist_exits_non_zero_naming_the_item(tmp_path):
    print("injection: a garbled capacitor through the post script, exit 1")
    (tmp_path / "cells.spice").write_text(net_with("Cw12 E2 SHB 1.33049e-14", "Cw12 E2 SHB 1.33049e-1.4"))
    run = run_post(BENCHES / "injection.py", INJ, tmp_path)
    assert run.returncode == 1 and "CW12" in run.stderr and run.stdout == ""


def test_injection_missing_log_fails(tmp_path, capsys):
    print("injection: no log, exit 1 naming the file")
    (tmp_path / "cells.spice").write_text(NET)
    assert inj.main(["injection.py", str(tmp_path / "run.log"), str(tmp_path / "cells.spice")]) == 1
    assert str(tmp_path / "run.log") in capsys.readouterr().err


def test_injection_missing_netlist_fails(tmp_path):
    print("injection: no cells.spice in $SIGNOFF_DIR, exit 1 naming the file")
    run = run_post(BENCHES / "injection.py", INJ, tmp_path)
    assert run.returncode == 1 and str(tmp_path / "cells.spice") in run.stderr and run.stdout == ""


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
    print("injection deck on tests/cases/sharing/standin.spice: the lone unit, the known charges, the line")
    standin = (CASES / "standin.spice").read_text().replace("r_e2=1.25Meg", "r_e2=1k")
    log = run_deck("injection", standin, tmp_path)

    # check the lone unit against the kit's MIM
    found = float(re.search(r"(?m)^c_unit_ff = (\S+)$", log)[1])
    assert found == pytest.approx(UNIT_FF, rel=1e-5)

    # Check each case against the stand-in's charges on VX, qa = +0.05 fC during PRE and -qb =
    # -0.12 fC during SHB. Each is shared with the plate A joined to VX, and VX alone at the end
    # keeps its C_X share of it: SHP qa C_X / (C_X + C_PTAT) = 0.05 x 200 / 204 fC, SHB
    # (qa - qb) C_X / (C_X + C_vBE) = -0.07 x 200 / 201 fC. C_X 200 units, C_PTAT 4, C_vBE 1.
    (tmp_path / "cells.spice").write_text(standin)
    values, v, caps = inj.charges(log, standin)
    for case in ("shp_p", "shp_n", "shp_p_e2", "shp_n_e2"):
        assert values[case] == pytest.approx(0.05 * 200 / 204, abs=1e-4), case
    for case in ("shb_p", "shb_n"):
        assert values[case] == pytest.approx(-0.07 * 200 / 201, abs=1e-4), case
    assert inj.worst(values)[0] in ("shb_p", "shb_n")
    assert caps == (pytest.approx(4 * UNIT_FF, rel=1e-5), pytest.approx(UNIT_FF, rel=1e-5))

    # check the line: q_p = 4 units x 0.06 V, q_b = 1 unit x 0.60 V (E1 0.60 V, E2 0.66 V)
    q_p, q_b = 4 * UNIT_FF * 0.06, UNIT_FF * 0.60
    a, b = 1000 * q_b / (q_p + q_b) ** 2, 1000 * q_p / (q_p + q_b) ** 2
    lines = inj.line_counts(values, v, *caps)
    for sign in ("p", "n"):
        assert lines[sign][1:] == (pytest.approx(a, rel=1e-4), pytest.approx(b, rel=1e-4)), sign
        assert lines[sign][0] == pytest.approx(a * 0.05 * 200 / 204 - b * 0.07 * 200 / 201, abs=(a + b) * 1e-4), sign

    # run the post script as signoff does, from the run's folder
    run = run_post(BENCHES / "injection.py", log, tmp_path)
    assert run.returncode == 0, run.stderr
    assert "q_inj_abs_fc = " in run.stdout and "line_abs_counts = " in run.stdout


def test_settling_deck_on_the_standin(tmp_path):
    print("settling deck on tests/cases/sharing/standin.spice: E2 with a 1 us time constant")
    standin = (CASES / "standin.spice").read_text().replace("qa=0.05f qb=0.12f", "qa=0 qb=0")
    values = sett.voltages(run_deck("settling", standin, tmp_path))

    # check the steps: C_PTAT (0.60 - 0.66 V) / (C_X + C_PTAT) and C_vBE 0.60 V / (C_X + C_vBE)
    c_x = 200 * UNIT_FF
    assert sett.step(values, "shp", "long") == pytest.approx(4 * UNIT_FF * -0.06 / (c_x + 4 * UNIT_FF) * 1e6, rel=1e-4)
    assert sett.step(values, "shb", "long") == pytest.approx(UNIT_FF * 0.60 / (c_x + UNIT_FF) * 1e6, rel=1e-4)

    # E2 falls by 0.06 C_PTAT / (0.4 pF + C_PTAT) at PRE's rise and keeps exp(-3.75 us / tau) of that
    # at its fall, tau = 1.25 MOhm (0.4 pF + C_PTAT); the switches' 10 kOhm add about 2 %
    c_p = 4 * UNIT_FF * 1e-15
    tau = 1.25e6 * (0.4e-12 + c_p)
    left = c_p / (0.4e-12 + c_p) * 2.718281828 ** (-3.75e-6 / tau)
    assert sett.settle_pct(values, "shp") == pytest.approx(100 * left, rel=0.05)
    assert sett.settle_pct(values, "shb") < 1e-3
