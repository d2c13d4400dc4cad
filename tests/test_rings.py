"""The ring check (design review R-6) on small layouts drawn in tests/cases/rings_cases.py and on ptat_core.

Each failing case asserts its own reason; the command line's exit status is
checked on one passing, one failing and one unreadable file.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from sharebal import build, tech
from sharebal.checks import CheckError
from sharebal.checks.rings import judge
from sharebal.primitives.bjt_array import bjt_array

ROOT = Path(__file__).resolve().parents[1]
cases = build.load(ROOT / "tests" / "cases" / "rings_cases.py")


def run(tmp_path, block):
    """judge() on block written as GDS in tmp_path: (passed, lines)."""
    return judge(block.write_gds(tmp_path / f"{block.name}.gds"))


def only_reason(lines, reason):
    """Every line says 'no guard ring' and carries reason."""
    assert lines
    for line in lines:
        assert line.startswith("no guard ring: ") and reason in line, line


@pytest.fixture(scope="module")
def ptat_core_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("ptat_core")
    build.build(str(ROOT / "blocks" / "sensor" / "ptat_core.py"), out=str(out))
    return out / "gds" / "ptat_core.gds"


# ---- passing layouts ------------------------------------------------------------------------

def test_ptat_core_passes_and_names_its_ring(ptat_core_gds):
    passed, lines = judge(ptat_core_gds)
    assert passed
    assert lines == ["guard ring: ptat_core: the closed p-tap loop on VSS at (-1.020, -1.020)-(14.700, 14.700) um "
                     "holds all 4 pnps (PNPID 82/44, dummies included)"]


def test_bjt_array_alone_passes(tmp_path):
    passed, lines = run(tmp_path, bjt_array())
    assert passed and "holds all 16 pnps" in lines[0]


def test_closed_ring_drawn_like_the_gap_case_passes(tmp_path):
    passed, lines = run(tmp_path, cases.ring_gap(0.0))
    assert passed and "holds all 4 pnps" in lines[0]


def test_hole_exactly_at_the_marker_passes(tmp_path):
    passed, lines = run(tmp_path, cases.ring_at_marker(0.0))
    assert passed and "holds all 1 pnps" in lines[0]


# ---- failing layouts, each for its own reason -------------------------------------------------

def test_device_rings_only_fail(tmp_path):
    passed, lines = run(tmp_path, cases.device_rings_only())
    assert not passed and len(lines) == 4
    only_reason(lines, "no p-tap loop around it outside the device cells")
    assert all(line.startswith("no guard ring: device_rings_only: pnp at (") for line in lines)


@pytest.mark.parametrize("layers", [("tap", "psdm", "li", "met1"), ("tap",), ("psdm",), ("li",), ("met1",)])
def test_gap_of_one_grid_step_fails(tmp_path, layers):
    passed, lines = run(tmp_path, cases.ring_gap(tech.GRID, layers))
    assert not passed and len(lines) == 4
    only_reason(lines, "around it is open")


def test_ring_on_another_net_fails(tmp_path):
    passed, lines = run(tmp_path, cases.ring_on_other_net("SUB"))
    assert not passed and len(lines) == 4
    only_reason(lines, "is on net SUB, not VSS")


def test_ring_on_no_labelled_net_fails(tmp_path):
    passed, lines = run(tmp_path, cases.ring_unlabelled())
    assert not passed
    only_reason(lines, "is on no labelled net, not VSS")


def test_ring_without_cuts_fails(tmp_path):
    passed, lines = run(tmp_path, cases.ring_uncontacted())
    assert not passed
    only_reason(lines, "has no licon and mcon joining its tap to its met1")


def test_dummy_left_outside_fails_for_that_pnp_only(tmp_path):
    blk = cases.dummy_outside()
    passed, lines = run(tmp_path, blk)
    assert not passed and len(lines) == 1
    only_reason(lines, "it lies outside the closed p-tap loop on VSS at (-1.020, -1.020)-(28.380, 28.380) um")
    # ring's outer edge 28.38, then 2 x RING_GAP (0.52) to the extra unit, half a pitch (3.42) to its centre
    assert "pnp at (32.840, 3.420) um" in lines[0]


def test_marker_one_grid_step_into_the_ring_fails(tmp_path):
    passed, lines = run(tmp_path, cases.ring_at_marker(tech.GRID))
    assert not passed and len(lines) == 1
    only_reason(lines, "crosses the p-tap loop")


def test_pnps_split_over_two_loops_fail(tmp_path):
    passed, lines = run(tmp_path, cases.split_loops())
    assert not passed and len(lines) == 2
    only_reason(lines, "no one loop holds every pnp")
    assert all("holds only 1 of the 2 pnps" in line for line in lines)


# ---- inputs it cannot judge fail ------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no GDS file"):
        judge(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read .* as GDS"):
        judge(cases.write_garbled(tmp_path / "garbled.gds"))


def test_truncated_gds_fails(tmp_path, ptat_core_gds):
    with pytest.raises(CheckError, match="cannot read .* as GDS"):
        judge(cases.write_truncated(ptat_core_gds, tmp_path / "truncated.gds"))


def test_cell_referenced_but_not_defined_fails(tmp_path, ptat_core_gds):
    path = cases.write_without_cell(ptat_core_gds, tmp_path / "undefined.gds", "pnp_05v5_W3p40L3p40")
    with pytest.raises(CheckError, match="references cells it does not define: pnp_05v5_W3p40L3p40"):
        judge(path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(CheckError, match="2 top cells"):
        judge(cases.write_two_tops(tmp_path / "two_tops.gds"))


def test_no_pnp_marker_fails(tmp_path):
    with pytest.raises(CheckError, match="no pnp in cell no_pnp"):
        run(tmp_path, cases.no_pnp())


def test_text_on_the_marker_layer_fails(tmp_path):
    with pytest.raises(CheckError, match="a text on PNPID"):
        judge(cases.write_text_on_marker(tmp_path / "text_marker.gds"))


# ---- the command line -----------------------------------------------------------------------

def command(path):
    return subprocess.run([sys.executable, "-m", "sharebal.checks.rings", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_exit_status_and_output(tmp_path, ptat_core_gds):
    ok = command(ptat_core_gds)
    assert ok.returncode == 0 and ok.stdout.startswith("guard ring: ptat_core:")
    assert "no guard ring" not in ok.stdout + ok.stderr
    bad = command(cases.device_rings_only().write_gds(tmp_path / "device_rings_only.gds"))
    assert bad.returncode == 1 and bad.stdout.count("no guard ring: device_rings_only: pnp at") == 4
    gone = command(tmp_path / "absent.gds")
    assert gone.returncode == 2 and "ring check: cannot run: no GDS file" in gone.stderr
    assert "no guard ring" not in gone.stdout + gone.stderr
