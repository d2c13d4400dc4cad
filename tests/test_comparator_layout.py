"""The comparator's built GDS: one label per port on metal, its 13 gates and one 17 x 17 um MiM top plate."""

from pathlib import Path

import klayout.db as db
import pytest
from gds_read import labels, read_back

from sharebal import build, tech
from sharebal.checks import read_top

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "blocks" / "sensor" / "comparator.py"
comparator = build.load(CASE)
METALS = (tech.LI, tech.MET1, tech.MET2, tech.MET3, tech.MET4)


@pytest.fixture(scope="module")
def comparator_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("comparator")
    build.build(str(CASE), out=str(out))
    path = out / "gds" / "comparator.gds"
    print(f"built {path}")
    return path


def top_cell_shapes(path, purpose):
    """{metal: merged Region} of the top cell's own shapes on each metal's purpose layer (tech.PIN, tech.LABEL)."""
    ly, top = read_top(path)
    found = {}
    for spec in METALS:
        index = ly.find_layer(*purpose[spec])
        if index is not None:
            found[spec] = db.Region(top.shapes(index)).merged()
    return found


def top_cell_labels(path):
    """(text, metal, Point) of every label on a metal's label layer in the top cell."""
    ly, top = read_top(path)
    return labels(ly, top, METALS)


def test_one_label_per_port_on_metal_and_its_pin(comparator_gds):
    _, region, _ = read_back(comparator_gds)
    pins = top_cell_shapes(comparator_gds, tech.PIN)
    found = top_cell_labels(comparator_gds)
    print(f"labels in the top cell: {', '.join(f'{name} ({spec[0]}/{spec[1]})' for name, spec, _ in found)}")
    assert sorted(name for name, _, _ in found) == sorted(comparator.PORTS)
    for name, spec, at in found:
        assert any(shape.inside(at) for shape in region(spec).each()), f"{name} is not on its metal"
        assert any(pin.inside(at) for pin in pins[spec].each()), f"{name} is not on a pin of the top cell"


def test_one_pin_per_port_each_at_an_edge_of_the_cell(comparator_gds):
    ly, top = read_top(comparator_gds)
    edge = top.bbox()
    pins = [pin.bbox() for found in top_cell_shapes(comparator_gds, tech.PIN).values() for pin in found.each()]
    print(f"{len(pins)} pin shapes in a cell of {edge.width() * ly.dbu:.3f} x {edge.height() * ly.dbu:.3f} um")
    assert len(pins) == len(comparator.PORTS)
    for pin in pins:
        assert edge.left == pin.left or edge.right == pin.right or edge.bottom == pin.bottom \
            or edge.top == pin.top, f"pin at {pin} does not reach the cell's edge {edge}"


def test_thirteen_gates_of_the_device_table(comparator_gds):
    ly, region, _ = read_back(comparator_gds)
    gates = region(tech.POLY) & region(tech.DIFF)
    sizes = sorted((round(g.bbox().width() * ly.dbu, 3), round(g.bbox().height() * ly.dbu, 3)) for g in gates.each())
    print(f"{gates.count()} gates, l x w (um): {sizes}")
    assert gates.count() == 13
    assert sizes == sorted((l, w) for kind, w, l in comparator.DEVICES.values() if kind != "mim")


def test_one_mim_top_plate_of_17_by_17_um(comparator_gds):
    _, region, _ = read_back(comparator_gds)
    capm = region(tech.CAPM)
    print(f"{capm.count()} capm shape, {capm.bbox().width()} x {capm.bbox().height()} dbu")
    assert capm.count() == 1
    _, w, l = comparator.DEVICES["COS"]
    assert (capm.bbox().width(), capm.bbox().height()) == (tech.dbu(w), tech.dbu(l)) == (tech.dbu(17.0),) * 2
    assert capm.area() == tech.dbu(17.0) ** 2
