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



def test_ports_switches_and_dummies(block):
    print("sharing_network: its thirteen ports, nine switches and two dummies in the schematic")
    assert sorted(block.ports) == sorted(network.PORTS)
    devices = {words[0]: words for words in (line.split() for line in block.spice().splitlines())
               if words and words[0][:2] in ("XS", "XD")}
    assert sorted(devices) == sorted([f"XS{k}" for k in range(1, 10)] + ["XD6", "XD8"])
    assert all(words[4] == "VSS" and "l=0.5" in words for words in devices.values())

    # check the dummies: drain and source on their plate B, gate on the inverse of its switch's phase
    for dummy, switch in (("XD6", "XS6"), ("XD8", "XS8")):
        d, g, s = devices[dummy][1:4]
        assert d == s == devices[switch][1] and g == devices[switch][2] + "N"
    widths = {name: next(w for w in words if w.startswith("w=")) for name, words in devices.items()}
    assert (widths["XS6"], widths["XS8"], widths["XS7"], widths["XD6"]) == ("w=0.84", "w=0.84", "w=0.5", "w=0.42")


def test_every_plate_b_switch_is_on_a_plate_b_phase():
    print("sharing_network: S2, S4, S6 and S8 on PRE_B, SHP_B or SHB_B, the plate-A switches on PRE, SHP or SHB")
    plate_b = {k for k, (d, _, s, *_) in network.DEVICES.items() if {d, s} & {"BP", "BV"}}
    assert plate_b == {"S2", "S4", "S6", "S8", "D6", "D8"}
    assert {network.DEVICES[k][1] for k in ("S2", "S4", "S6", "S8")} == {"PRE_B", "SHP_B", "SHB_B"}
    assert {network.DEVICES[k][1] for k in ("S1", "S3", "S5", "S7")} == {"PRE", "SHP", "SHB"}


def test_taps_of_a_row_line_up_whatever_the_width():
    print("sharing_network: S2 (w 0.42) and S6 (w 0.84) placed in either row have their taps level")
    from sharebal.block import Block
    blk = Block("probe", "")
    for upside_down in (False, True):
        narrow = network.Switch(blk, "S2", 0.0, 10.0, upside_down)
        wide = network.Switch(blk, "S6", 5.0, 10.0, upside_down)
        assert (narrow.tap().y1, narrow.tap().y2) == pytest.approx((wide.tap().y1, wide.tap().y2), abs=1e-6)
        edge = "y1" if not upside_down else "y2"
        cells = [getattr(sw.local(sw.shapes["cell"]), edge) for sw in (narrow, wide)]
        assert cells == pytest.approx([10.0, 10.0], abs=1e-6)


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
