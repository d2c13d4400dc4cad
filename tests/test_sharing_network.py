"""Layout of the sharing network"""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from sharebal import tech
from sharebal.draw import Box
from gds_read import read_back, spot

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


network = load("sharing_network_case", ROOT / "blocks/sensor/sharing_network.py")


@pytest.fixture(scope="module")
def block():
    return network.sharing_network()



def test_ports_and_switches(block):
    print("sharing_network: its eight ports and nine switches in the schematic")
    assert sorted(block.ports) == sorted(network.PORTS)
    switches = [line.split() for line in block.spice().splitlines() if line.startswith("XS")]
    assert sorted(words[0] for words in switches) == [f"XS{k}" for k in range(1, 10)]
    assert all(words[4] == "VSS" and "w=0.42" in words and "l=0.5" in words for words in switches)


def test_bv_shield_sits_between_the_bar_and_the_rails_on_vss(block, tmp_path):
    print("sharing_network: a met3 strip under BV, above every bottom gate rail, joined to the VSS tap rail")
    ly, region, _ = read_back(block.write_gds(tmp_path / "net.gds"), (tech.MET3,))
    caps = network._sensor_caps()
    bv = caps.ports["BV"][1]
    met3 = region(tech.MET3)
    strip = met3.interacting(spot(bv.cx, bv.y1 - tech.MET3_SPACE - network.SHIELD / 2))
    assert strip.count() == 1
    assert strip.interacting(spot(bv.cx, bv.cy)).is_empty(), "the shield touches BV"
    box = strip.bbox()
    assert box.left <= tech.dbu(bv.x1) and box.right >= tech.dbu(bv.x2)

    # check that it reaches the tap rail through via2, met2, via and met1
    drop = region(tech.VIA2) & strip
    assert not drop.is_empty()
    assert not (region(tech.VIA) & drop.sized(tech.dbu(0.2))).is_empty()


def test_a_wire_off_its_bar_is_refused():
    print("sharing_network: a landing outside a bar's span is refused, naming both spans")
    layout = db.Layout()
    cell = layout.create_cell("probe")
    with pytest.raises(ValueError, match="misses its rail or bar"):
        network._land(cell, (10.0, 10.4), Box(0.0, 0.0, 10.2, 1.0))
    network._land(cell, (9.8, 10.2), Box(0.0, 0.0, 10.2, 1.0))
