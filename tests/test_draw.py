"""Contact and via arrays at and just past each rule edge; pins; the GDS writer."""

import klayout.db as db
import pytest

from sharebal import draw, tech
from sharebal.block import Block

G = tech.GRID


def cuts_in(w, h, kind):
    """Cut count of `kind` (licon_diff, mcon, via) in a w x h um box at the origin."""
    box = draw.Box(0, 0, w, h)
    if kind == "licon_diff":
        return len(draw.cut_positions(box, tech.LICON_SIZE, tech.LICON_SPACE,
                                      tech.DIFF_ENC_LICON, tech.DIFF_ENC_LICON_END))
    if kind == "mcon":
        return len(draw.cut_positions(box, tech.MCON_SIZE, tech.MCON_SPACE,
                                      tech.MET1_ENC_MCON, tech.MET1_ENC_MCON_END))
    if kind == "via":
        return len(draw.cut_positions(box, tech.VIA_SIZE, tech.VIA_SPACE,
                                      tech.MET1_ENC_VIA, tech.MET1_ENC_VIA_END))
    raise AssertionError(kind)


@pytest.mark.parametrize("kind,size,space,ex,ey", [
    ("licon_diff", tech.LICON_SIZE, tech.LICON_SPACE, tech.DIFF_ENC_LICON, tech.DIFF_ENC_LICON_END),
    ("mcon", tech.MCON_SIZE, tech.MCON_SPACE, tech.MET1_ENC_MCON, tech.MET1_ENC_MCON_END),
    ("via", tech.VIA_SIZE, tech.VIA_SPACE, tech.MET1_ENC_VIA, tech.MET1_ENC_VIA_END),
])
def test_one_cut_at_the_enclosure_edge_and_none_just_past(kind, size, space, ex, ey):
    w, h = round(size + 2 * ex, 6), round(size + 2 * ey, 6)
    assert cuts_in(w, h, kind) == 1
    with pytest.raises(ValueError, match="no .* cut fits"):
        cuts_in(round(w - G, 6), h, kind)
    with pytest.raises(ValueError, match="no .* cut fits"):
        cuts_in(w, round(h - G, 6), kind)


@pytest.mark.parametrize("kind,size,space,ex,ey", [
    ("licon_diff", tech.LICON_SIZE, tech.LICON_SPACE, tech.DIFF_ENC_LICON, tech.DIFF_ENC_LICON_END),
    ("mcon", tech.MCON_SIZE, tech.MCON_SPACE, tech.MET1_ENC_MCON, tech.MET1_ENC_MCON_END),
    ("via", tech.VIA_SIZE, tech.VIA_SPACE, tech.MET1_ENC_VIA, tech.MET1_ENC_VIA_END),
])
def test_second_cut_at_the_spacing_edge_and_not_just_past(kind, size, space, ex, ey):
    w = round(2 * size + space + 2 * ex, 6)
    h = round(size + 2 * ey, 6)
    assert cuts_in(w, h, kind) == 2
    assert cuts_in(round(w - G, 6), h, kind) == 1


def test_cuts_keep_spacing_and_enclosure_when_centred_off_grid():
    box = draw.Box(0, 0, 0.595, 0.295)  # one grid step more than two licons need
    pos = draw.cut_positions(box, tech.LICON_SIZE, tech.LICON_SPACE, tech.DIFF_ENC_LICON, tech.DIFF_ENC_LICON_END)
    xs = sorted({x for x, _ in pos})
    assert len(xs) == 2 and round(xs[1] - xs[0] - tech.LICON_SIZE, 6) >= tech.LICON_SPACE
    assert xs[0] >= tech.DIFF_ENC_LICON - 1e-9
    assert box.x2 - (xs[1] + tech.LICON_SIZE) >= tech.DIFF_ENC_LICON - 1e-9
    assert all(tech.on_grid(v) for p in pos for v in p)


def test_off_grid_coordinates_are_refused():
    with pytest.raises(ValueError, match="off the"):
        draw.Box(0, 0, 0.1234, 1).dbox()


def test_contacts_refuse_an_unknown_kind():
    blk = Block("t")
    with pytest.raises(ValueError, match="kind"):
        draw.contacts(blk.cell, draw.Box(0, 0, 1, 1), "metal")


def test_gds_writer_reads_back_shapes_and_port_label(tmp_path):
    blk = Block("rb")
    blk.rect(tech.DIFF, draw.Box(0, 0, 1.0, 0.5))
    blk.add_port("VSS", tech.MET1, draw.Box(0, 0, 0.5, 0.5))
    path = blk.write_gds(tmp_path / "rb.gds")
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    assert top.name == "rb"
    diff = db.Region(top.begin_shapes_rec(ly.layer(*tech.DIFF)))
    assert diff.area() == 1000 * 500
    labels = [s.text.string for s in top.shapes(ly.layer(*tech.LABEL[tech.MET1])).each() if s.is_text()]
    assert labels == ["VSS"]
    pins = db.Region(top.begin_shapes_rec(ly.layer(*tech.PIN[tech.MET1])))
    assert pins.area() == 500 * 500
