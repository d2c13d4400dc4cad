"""The core bench's current figures: a second simulation with known currents, and bad logs."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from sharebal import tech

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("core_currents", ROOT / "blocks/sensor/benches/core_currents.py")
cc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cc)

LOG = """
vbe1_v = 6.000000e-01
vbe2_v = 6.600000e-01
 BJT: Bipolar Junction Transistor
     device q.xdut.x8.qsky130_fd_ q.xdut.x7.qsky130_fd_ q.xdut.x1.qsky130_fd_
      model xdut.x8:sky130_fd_pr_ xdut.x7:sky130_fd_pr_ xdut.x1:sky130_fd_pr_
        vbe          2.2e-129              0.660500              0.599500
         ie         -4.5e-142                 1e-06            1.0e-07
"""


def test_units_are_sorted_by_their_emitter_voltage():
    i1, i2 = cc.currents(LOG)
    assert i1 == pytest.approx(1e-7) and i2 == pytest.approx(1e-6)


def test_swapped_emitters_swap_the_currents():
    swapped = LOG.replace("vbe1_v = 6.000000e-01", "vbe1_v = 6.600000e-01").replace(
        "vbe2_v = 6.600000e-01", "vbe2_v = 6.000000e-01")
    i1, i2 = cc.currents(swapped)
    assert i1 == pytest.approx(1e-6) and i2 == pytest.approx(1e-7)


def test_a_unit_just_past_the_tolerance_fails():
    off = LOG.replace("0.599500", f"{0.6 - cc.TOL_V - 0.0001:.6f}")
    with pytest.raises(cc.LogError, match="neither E1"):
        cc.currents(off)


@pytest.mark.parametrize("text,msg", [
    ("", "vbe1_v printed 0 times"),
    (LOG.replace("ie ", "ix "), "lacks vbe or ie"),
    (LOG.replace("1.0e-07", "garbled"), "not numeric"),
    (LOG.replace("0.660500", "0.599900"), "no pnp on E2"),
    (LOG.split(" BJT")[0], "no pnp in the log"),
])
def test_missing_or_garbled_logs_fail(text, msg):
    with pytest.raises(cc.LogError, match=msg):
        cc.currents(text)


def test_missing_log_file_fails(tmp_path):
    assert cc.main(["core_currents.py", str(tmp_path / "run.log")]) == 1


def test_second_simulation_with_known_currents(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "tests/cases/core_ideal.sp").read_text().replace("{lib}", str(tech.model_lib()))
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    i1, i2 = cc.currents(run.stdout)
    assert i1 == pytest.approx(100e-9, rel=1e-3)
    assert i2 == pytest.approx(1e-6, rel=1e-3)
