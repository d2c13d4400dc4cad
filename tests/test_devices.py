"""Device count against the budget."""

import subprocess
import sys
from pathlib import Path

import pytest

from sharebal import build
from sharebal.checks import CheckError
from sharebal.checks.devices import BUDGET, SAYS, count, judge, main

ROOT = Path(__file__).resolve().parents[1]
PFET = "sky130_fd_pr__pfet_01v8"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def extracted(cell, n_pfet, n_pnp=0):
    """An extracted netlist of cell as Magic writes it: one line a device, parasitic C and R between."""
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} VDD VSS E1"]
    for i in range(n_pfet):
        lines.append(f"X{i} E1 VSS VDD VDD {PFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8")
        lines.append(f"C{i} E1 VSS 0.1f")
    for i in range(n_pnp):
        lines.append(f"X{n_pfet + i} VSS VSS E1 {PNP}")
    lines += ["R0 E1 VSS 2.5", ".ends " + cell]
    return "\n".join(lines) + "\n"


def write(tmp_path, cell, text, folder="a"):
    path = tmp_path / folder / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---- at and just past the budget

def test_at_budget_passes(tmp_path):
    print("ptat_core at 24 of 24")
    passed, line = judge(write(tmp_path, "ptat_core", extracted("ptat_core", 20, 4)))
    assert passed
    assert line == "devices: ptat_core: 24 of 24 (pfet_01v8 20, pnp_05v5_W3p40L3p40 4)"


def test_one_past_budget_fails(tmp_path):
    print("ptat_core at 25 of 24")
    passed, line = judge(write(tmp_path, "ptat_core", extracted("ptat_core", 21, 4)))
    assert not passed
    assert line.startswith(f"{SAYS}: ptat_core: 25 of 24")


def test_every_budget_is_the_plans():
    assert BUDGET == {"ptat_core": 24, "sharing_network": 12, "comparator": 14, "sensor_frontend": 50}


# ---- multipliers and calls, against a hand count

def test_m_and_calls_are_counted_as_devices():
    # comparator: XA (m=3) of unit (2 pfet + 1 pnp) = 9, plus 4 pfet on one line, plus 1 pnp = 14
    text = "\n".join([
        ".subckt unit a b",
        f"X1 a b a a {PFET} w=1 l=8",
        f"X2 a b a a {PFET} w=1 l=8",
        f"X3 b b a {PNP}",
        ".ends unit",
        ".subckt comparator a b",
        "XA a b unit m=3",
        f"XB a b a a {PFET} w=1 l=8 nf=1",
        "+ m=4",
        f"XC b b a {PNP}",
        "C1 a b 1f",
        ".ends comparator",
    ])
    assert count(text, "comparator") == {PFET: 10, PNP: 4}


# ---- the built cells' schematics, whose fingers are m devices

@pytest.mark.parametrize("cell", ["ptat_core", "comparator"])
def test_built_cells_are_within_budget(tmp_path, cell):
    print(f"build {cell} and count its schematic")
    build.build(str(ROOT / "blocks" / "sensor" / f"{cell}.py"), out=str(tmp_path))
    passed, line = judge(tmp_path / "spice" / f"{cell}.spice")
    print(line)
    assert passed


# ---- inputs it cannot judge

@pytest.mark.parametrize("text, why", [
    (".subckt ptat_core a b\nQ1 a b a qmodel\n.ends ptat_core\n", "unreadable line"),
    (".subckt ptat_core a b\nX1 w=1 l=8\n.ends ptat_core\n", "unreadable line"),
    (f".subckt ptat_core a b\nX1 a b a a {PFET} m=two\n.ends ptat_core\n", "unreadable multiplier"),
    (f".subckt ptat_core a b\nX1 a b a a {PFET} m=0\n.ends ptat_core\n", "unreadable multiplier"),
    ("+ w=1\n.subckt ptat_core a b\n.ends ptat_core\n", "continuation"),
    (f".subckt ptat_core a b\nX1 a b a a {PFET}\n", "not closed"),
    (f".subckt ptat_core a b\nX1 a b missing_cell\n.ends ptat_core\n", "no subcircuit missing_cell"),
    (".subckt ptat_core a b\nC1 a b 1f\n.ends ptat_core\n", "holds no device"),
    (f".subckt other a b\nX1 a b a a {PFET}\n.ends other\n", "no subcircuit ptat_core"),
])
def test_garbled_netlist_cannot_run(tmp_path, text, why):
    with pytest.raises(CheckError, match=why):
        judge(write(tmp_path, "ptat_core", text))


def test_missing_file_and_unbudgeted_cell_cannot_run(tmp_path):
    with pytest.raises(CheckError, match="no netlist"):
        judge(tmp_path / "ptat_core.spice")
    with pytest.raises(CheckError, match="no device budget for cell nokit_cell"):
        judge(write(tmp_path, "nokit_cell", extracted("nokit_cell", 1)))


# ---- the command: exit status, both orders

def test_command_fails_when_either_cell_is_over(tmp_path):
    good = write(tmp_path, "comparator", extracted("comparator", 14), "good")
    over = write(tmp_path, "ptat_core", extracted("ptat_core", 25), "over")
    for order in ([good, over], [over, good]):
        print("order:", [p.parent.name for p in order])
        assert main([str(p) for p in order]) == 1
    assert main([str(good)]) == 0


def test_command_cannot_run_without_input(tmp_path, capsys):
    assert main([]) == 2
    assert main([str(tmp_path / "comparator.spice")]) == 2
    assert "device count: cannot run: no netlist" in capsys.readouterr().out


def test_command_line(tmp_path):
    path = write(tmp_path, "ptat_core", extracted("ptat_core", 24))
    ok = subprocess.run([sys.executable, "-m", "sharebal.checks.devices", str(path)],
                        capture_output=True, text=True, cwd=ROOT)
    assert ok.returncode == 0 and ok.stdout.startswith("devices: ptat_core: 24 of 24")


# ---- MiM units: listed, not counted

def with_mim(text, cell, n_mim):
    units = "".join(f"XC{i} E1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92\n" for i in range(n_mim))
    return text.replace(f".ends {cell}", units + f".ends {cell}")


@pytest.mark.parametrize("n_pfet, passed", [(12, True), (13, False)])
def test_mim_units_are_listed_not_counted(tmp_path, n_pfet, passed):
    print(f"sharing_network: {n_pfet} pfet and 209 MiM units against 12")
    path = write(tmp_path, "sharing_network", with_mim(extracted("sharing_network", n_pfet), "sharing_network", 209))
    ok, line = judge(path)
    assert ok is passed
    assert f": {n_pfet} of 12 (pfet_01v8 {n_pfet}; not counted: cap_mim_m3_1 209)" in line
