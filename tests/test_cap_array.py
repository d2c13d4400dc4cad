"""Capacitor array primitive"""

import importlib.util
from pathlib import Path

import pytest

from sharebal import tech
from sharebal.primitives.cap_array import DEFAULT_ROWS, WIDE_GAP, _landing, cap_array, cap_unit
from sharebal.primitives.pattern import require_centroid
from gds_read import read_back, spot

ROOT = Path(__file__).resolve().parents[1]


def load_sensor_caps():
    spec = importlib.util.spec_from_file_location("sensor_caps_case", ROOT / "blocks/sensor/sensor_caps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def default():
    return cap_array()


@pytest.fixture(scope="module")
def sensor():
    return load_sensor_caps().sensor_caps()


def unit_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_default_ports_and_schematic(default):
    print("default cap_array: ports and units")
    assert list(default.ports) == ["AX", "BX", "A1", "B1", "A2", "B2"]
    assert default.ports["AX"][0] == tech.MET4
    assert all(default.ports[p][0] == tech.MET3 for p in ("BX", "A1", "B1", "A2", "B2"))
    text = default.spice()
    assert ".subckt cap_array AX BX A1 B1 A2 B2" in text
    plates = [tuple(words[1:3]) for words in unit_lines(text)]
    assert plates.count(("AX", "BX")) == 18
    assert plates.count(("A1", "B1")) == 4
    assert plates.count(("A2", "B2")) == 1
    assert plates.count(("BX", "BX")) == 2
    assert all(words[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=6.92", "L=6.92"] for words in unit_lines(text))


def test_sensor_caps_counts_and_ports(sensor):
    print("sensor_caps: 200, 4 and 1 units, 4 dummies")
    assert list(sensor.ports) == ["VX", "E1", "AP", "BP", "AV", "BV"]
    plates = [tuple(words[1:3]) for words in unit_lines(sensor.spice())]
    assert plates.count(("VX", "E1")) == 200
    assert plates.count(("AP", "BP")) == 4
    assert plates.count(("AV", "BV")) == 1
    assert plates.count(("E1", "E1")) == 4
    assert len(plates) == 209


def test_drawn_centres_keep_the_rule(sensor):
    print("sensor_caps: C_PTAT and C_vBE centred on the array")
    g = sensor.groups
    every = [p for pts in g.values() for p in pts]
    cx = sum(x for x, _ in every) / len(every)
    cy = sum(y for _, y in every) / len(every)
    vx, vy = g["V"][0]
    assert abs(vx - cx) < 1e-6 and abs(vy - cy) < 1e-6
    px = sum(x for x, _ in g["P"]) / 4
    py = sum(y for _, y in g["P"]) / 4
    assert abs(px - cx) < 1e-6 and abs(py - cy) < 1e-6
    require_centroid(g, 7.76, 7.76)


def test_written_gds_has_one_capm_a_unit_and_labels(tmp_path, default):
    print("default cap_array: GDS read back")
    path = default.write_gds(tmp_path / "cap_array.gds")
    ly, region, labels = read_back(path, (tech.MET3, tech.MET4))
    capm = region(tech.CAPM)
    assert capm.count() == 25
    assert all(abs(p.area() * ly.dbu ** 2 - 6.92 * 6.92) < 1e-6 for p in capm.each())
    assert set(labels) == {"AX", "BX", "A1", "B1", "A2", "B2"}
    # one bottom plate for X and the dummies, one a unit for the others
    plates = region(tech.MET3).interacting(capm)
    assert plates.count() == 1 + 4 + 1


def test_wide_gap_keeps_capm_2b():
    print("the wide gap leaves capm.2b between two bottom plates")
    assert WIDE_GAP - 2 * tech.MET3_ENC_CAPM >= tech.CAPM_BOTTOM_PLATE_SPACE


@pytest.mark.parametrize("unit_um, says", [
    (6.921, "off the"),
    (1.9, "below the kit's least"),
    (30.5, "above the kit's largest"),
    ("7", "unit_um must be"),
    ((6.92,), "unit_um must be"),
])
def test_bad_unit_refused(unit_um, says):
    print(f"unit {unit_um!r} refused")
    with pytest.raises(ValueError, match=says) as err:
        cap_array(unit_um=unit_um)
    assert "unit_um" in str(err.value) or "w_um" in str(err.value)


def test_empty_group_refused():
    print("a listed group with no unit refused")
    with pytest.raises(ValueError, match="groups: group 'V' has no unit"):
        cap_array(DEFAULT_ROWS, groups="X12V")


def test_unlisted_group_refused():
    print("a pattern letter outside groups refused")
    with pytest.raises(ValueError, match="unknown character"):
        cap_array(DEFAULT_ROWS, groups="X1")


def test_off_centre_pattern_refused():
    print("a pattern that breaks the centroid rule refused")
    rows = ("XXXXXXX", "X1XXXXX", "XX1XXXX", "XXX2XXX", "XXXXXXX", "XXXXXXX", "XXXXXXX")
    with pytest.raises(ValueError, match="common-centroid rule"):
        cap_array(rows)


def test_group_on_the_border_refused():
    print("a group other than the shared one on the border refused")
    with pytest.raises(ValueError, match="border"):
        cap_array(("X1X", "X2X", "X1X"))


def test_shared_group_must_exist():
    print("an absent shared group refused")
    with pytest.raises(ValueError, match="shared: group 'Q'"):
        cap_array(shared="Q")


def test_cut_off_unit_refused():
    print("a shared unit walled in by tracks refused")
    rows = ("DXXXXXD", "XX1X1XX", "X1X2X1X", "XX1X1XX", "DXXXXXD")
    with pytest.raises(ValueError, match="cut off|taken"):
        cap_array(rows)


@pytest.mark.parametrize("rename, says", [
    ({"AQ": "VX"}, "no port 'AQ'"),
    ({"AX": "1VX"}, "not a port name"),
    ({"AX": "B1"}, "share a name"),
])
def test_bad_rename_refused(rename, says):
    print(f"rename {rename} refused")
    with pytest.raises(ValueError, match=says):
        cap_array(rename=rename)


def test_cap_unit_is_one_unit_of_the_array():
    print("cap_unit: one unit, ports A on met4 and B on met3")
    unit = cap_unit()
    assert list(unit.ports) == ["A", "B"]
    assert unit.ports["A"][0] == tech.MET4 and unit.ports["B"][0] == tech.MET3
    assert "X1 A B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92" in unit.spice()
    assert unit.ports["A"][1] == _landing(6.92, 6.92)


@pytest.mark.parametrize("unit_um", [6.921, 1.9, (6.92, 31.0)])
def test_cap_unit_refuses_bad_sizes(unit_um):
    print(f"cap_unit {unit_um!r} refused")
    with pytest.raises(ValueError, match="unit_um"):
        cap_unit(unit_um)


@pytest.mark.parametrize("case", ["default", "sensor"])
def test_no_metal_floats(case, default, sensor, tmp_path):
    print(f"{case}: every met4 piece meets a via3 and every met2 piece a via2")
    block = default if case == "default" else sensor
    path = block.write_gds(tmp_path / "array.gds")
    _, region, _ = read_back(path, (tech.MET3,))
    for metal, cut in ((tech.MET4, tech.VIA3), (tech.MET2, tech.VIA2)):
        pieces = region(metal)
        assert pieces.count() > 0
        assert pieces.not_interacting(region(cut)).is_empty()


# ---- short port bars with shields between them

def test_sensor_caps_bars_span_the_middle(sensor):
    print("sensor_caps: the plate bars of C_PTAT and C_vBE span 44 to 92 um, VX and E1 the whole array")
    for port in ("AP", "BP", "AV", "BV"):
        box = sensor.ports[port][1]
        assert (box.x1, box.x2) == (44.0, 92.0), port
    assert sensor.ports["VX"][1].x2 - sensor.ports["VX"][1].x1 > 150
    assert sensor.ports["E1"][1].x2 - sensor.ports["E1"][1].x1 > 150


def test_shields_lie_between_the_bars_and_join_the_shared_plate(sensor, tmp_path):
    print("sensor_caps: a met3 strip between AP and AV and between BP and BV, each part of E1's plate")
    _, region, _ = read_back(sensor.write_gds(tmp_path / "caps.gds"), (tech.MET3,))
    met3 = region(tech.MET3).merged()
    e1 = sensor.ports["E1"][1]
    for low, high in (("AP", "AV"), ("BV", "BP")):
        a, b = sensor.ports[low][1], sensor.ports[high][1]
        assert round(b.y1 - a.y2, 6) == pytest.approx(2 * tech.MET3_SPACE + 0.40), (low, high)
        strip = met3.interacting(spot(68.0, (a.y2 + b.y1) / 2))
        assert strip.count() == 1, f"no strip between {low} and {high}"
        assert not strip.interacting(spot(e1.x1 + 1.0, e1.cy)).is_empty(), f"the strip between {low} and {high} is off E1"
        for port in (low, high):
            bar = sensor.ports[port][1]
            assert strip.interacting(spot(bar.cx, bar.cy)).is_empty(), f"the strip touches {port}"



@pytest.mark.parametrize("span, says", [
    ((44.0,), "pair"), ("44 92", "pair"), ((44.0, True), "pair"),
    ((44.002, 92.0), "grid"),
    ((0.0, 92.0), "within"), ((44.0, 160.0), "within"), ((92.0, 44.0), "within"),
    ((64.0, 92.0), "leaves out"), ((44.0, 90.0), "leaves out"),
])
def test_bad_bar_span_refused(span, says):
    print(f"bar_span_um {span!r} refused ({says})")
    rows = load_sensor_caps().ROWS
    with pytest.raises(ValueError, match=f"bar_span_um.*{says}"):
        cap_array(rows, 6.92, shared="X", groups="XPV", bar_span_um=span)


def test_bar_span_just_holds_the_last_track():
    print("bar_span_um: a span ending BAR_REACH past the last track is drawn, one grid step less is refused")
    from sharebal.primitives import cap_array as module
    rows = load_sensor_caps().ROWS
    end = round(89.2 + module.BAR_REACH, 6)  # the track in column gap 11 spans 88.8 to 89.2 um
    block = cap_array(rows, 6.92, shared="X", groups="XPV", bar_span_um=(44.0, end))
    assert block.ports["AP"][1].x2 == end
    with pytest.raises(ValueError, match="leaves out"):
        cap_array(rows, 6.92, shared="X", groups="XPV", bar_span_um=(44.0, round(end - tech.GRID, 6)))
