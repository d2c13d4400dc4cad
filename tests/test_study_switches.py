"""Injection study's deck edits"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("switches_study", ROOT / "blocks/sensor/benches/studies/switches.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

RUN = """* run
Xdut VX E1 E2N 0 RST PRE SHP SHB PRE_B SHP_B SHB_B SHP_BN SHB_BN sharing_network
VPRE PRE 0 PULSE(0 {vdd} {t0} {tedge} {tfall_a} {3*tick-tedge} {tcyc})
VPRE_B PRE_B 0 PULSE(0 {vdd} {t0} {tedge} {tfall_b} {3*tick-tedge} {tcyc})
VSHP SHP 0 PULSE(0 {vdd*sel_p} {t0+4*tick} {tedge} {tfall_a} {2*tick-tedge} {tcyc})
VSHB SHB 0 PULSE(0 {vdd*(1-sel_p)} {t0+4*tick} {tedge} {tfall_a} {2*tick-tedge} {tcyc})
.control
.endc
"""
CELLS = """.subckt sensor_caps VX E1 AP BP AV BV
.ends sensor_caps
.subckt sharing_network VX E1 E2 VSS RST PRE SHP SHB
XS1 AP PRE E1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
.ends sharing_network
"""


def test_a_phase_and_its_exact_inverse():
    print("switches study: SHP_B falling 15 ns from SHP's tick, and SHP_BN its exact inverse")
    b = study.source("SHP_B", "SHP", 0.0, 15.0, False)
    n = study.source("SHP_BN", "SHP", 0.0, 15.0, True)
    assert b == "VSHP_B SHP_B 0 PULSE(0 {vdd*sel_p} {t0+4*tick} {tedge} 15n {2*tick-tedge+0n} {tcyc})"
    assert n == "VSHP_BN SHP_BN 0 PULSE({vdd} {vdd-vdd*sel_p} {t0+4*tick} {tedge} 15n {2*tick-tedge+0n} {tcyc})"

    # check a delay: the fall moves by it, the rise stays on its tick
    late = study.source("PRE_B", "PRE", 20.0, 5.0, False)
    assert late == "VPRE_B PRE_B 0 PULSE(0 {vdd} {t0} {tedge} 5n {3*tick-tedge+20n} {tcyc})"
    with pytest.raises(SystemExit, match="no base phase"):
        study.source("X", "LAT", 0.0, 5.0, False)


def test_the_drawn_variant_resets_the_bench_edges_and_ports():
    print("switches study: the drawn variant puts PRE, SHP and SHB back on 5 ns falls and the first ports")
    devices, phases, _ = study.VARIANTS["drawn"]
    text, extra = study.edit_run(RUN, phases)
    assert extra == []
    assert "Xdut VX E1 E2N 0 RST PRE SHP SHB sharing_network\n" in text
    assert "VPRE PRE 0 PULSE(0 {vdd} {t0} {tedge} 5n {3*tick-tedge+0n} {tcyc})" in text
    cells = study.edit_cells(CELLS, devices, extra)
    assert ".subckt sharing_network VX E1 E2 VSS RST PRE SHP SHB\n" in cells
    assert cells.count("sky130_fd_pr__nfet_g5v0d10v5") == 9


def test_the_chosen_variant_is_the_drawn_cell():
    print("switches study: the chosen variant has the cell's devices, widths and gates")
    import sys
    sys.path.insert(0, str(ROOT))
    cell = importlib.util.spec_from_file_location("sharing_network_case", ROOT / "blocks/sensor/sharing_network.py")
    network = importlib.util.module_from_spec(cell)
    cell.loader.exec_module(network)
    devices, phases, _ = study.VARIANTS["chosen"]
    assert set(devices) == set(network.DEVICES)
    for name, (d, g, s, w) in devices.items():
        nd, ng, ns, nw, _, _ = network.DEVICES[name]
        assert ({d, s}, g, w) == ({nd, ns}, ng, nw), name
    assert {phases[p][1:3] for p in ("PRE", "SHP", "SHB")} == {(0.0, 2.0)}
    assert {phases[p][1:3] for p in ("PRE_B", "SHP_B", "SHB_B", "SHP_BN", "SHB_BN")} == {(20.0, 5.0)}


def test_a_deck_without_its_dut_or_network_fails():
    print("switches study: a run deck with no Xdut line, or cells with no sharing_network, stop the study")
    devices, phases, _ = study.VARIANTS["chosen"]
    with pytest.raises(SystemExit, match="no one Xdut line"):
        study.edit_run(RUN.replace("Xdut", "Xdvt"), phases)
    with pytest.raises(SystemExit, match="no one sharing_network"):
        study.edit_cells(CELLS.replace("sharing_network", "sharing_netw0rk"), devices, [])
