"""The drawn MOSFET: gates read back from the written GDS, met1 nets and labels, template, parameters refused."""

import pytest

from sharebal import tech
from sharebal.devices.mos import L_MAX_UM, geometry, mos
from gds_read import read_back


@pytest.mark.parametrize("kind,w,l,nf", [("nfet", 1.0, 0.5, 2), ("pfet", 2.0, 1.0, 4), ("pfet", 0.5, 30.0, 1),
                                         ("nfet", 0.42, 0.15, 3)])
def test_gates_in_the_written_gds(tmp_path, kind, w, l, nf):
    path = mos(kind, w, l, nf).write_gds(tmp_path / "m.gds")
    ly, region, labels = read_back(path)
    gates = region(tech.POLY) & region(tech.DIFF)
    assert gates.count() == nf
    for gate in gates.each():
        b = gate.bbox()
        assert (b.width() * ly.dbu, b.height() * ly.dbu) == pytest.approx((l, w), abs=1e-9)
    implant = tech.PSDM if kind == "pfet" else tech.NSDM
    assert (region(tech.DIFF) - region(implant)).is_empty()
    if kind == "pfet":  # diff and n-tap inside one n-well
        assert region(tech.NWELL).count() == 1
        assert (region(tech.DIFF) - region(tech.NWELL)).is_empty()
        assert (region(tech.TAP) - region(tech.NWELL)).is_empty()
        assert (region(tech.TAP) & region(tech.NSDM)).count() == 1
    else:
        assert region(tech.NWELL).is_empty()
        assert (region(tech.TAP) & region(tech.PSDM)).count() == 1
    assert set(labels) == {"S", "D", "G", "B"}


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_met1_is_four_nets_each_with_one_label(tmp_path, nf):
    """Sources on one strap, drains on another, gates and body apart: four met1 islands, one port each."""
    ly, region, labels = read_back(mos("pfet", 1.0, 0.5, nf).write_gds(tmp_path / "m.gds"))
    islands = list(region(tech.MET1).each())
    assert len(islands) == 4
    holders = {name: [k for k, p in enumerate(islands) if p.inside(at)] for name, at in labels.items()}
    assert all(len(h) == 1 for h in holders.values()), holders
    assert len({h[0] for h in holders.values()}) == 4  # each label on its own island


@pytest.mark.parametrize("nf", [1, 2, 3])
def test_sources_and_drains_alternate(nf):
    g = geometry("nfet", 1.0, 0.5, nf)
    s, d = g["s"], g["d"]
    for i, (x1, x2) in enumerate(g["columns"]):
        strap = s if i % 2 == 0 else d  # region 0 is a source
        assert strap.x1 <= x1 and x2 <= strap.x2
    assert len(g["columns"]) == nf + 1


def test_template_writes_total_width_and_fingers():
    text = mos("pfet", 2.0, 1.0, 4).spice()
    assert ".subckt pfet_w2_l1_nf4 D G S B" in text
    assert "X1 D G S B sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=4" in text
    assert "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1" in mos("nfet", 0.42, 0.15).spice()
    assert mos("nfet", 1.0, 1.0, name="mn1").name == "mn1"


@pytest.mark.parametrize("w,l", [(0.42, 0.15), (0.42, L_MAX_UM), (0.425, 0.155)])
def test_limits_themselves_are_drawn(w, l):
    assert mos("nfet", w, l).bbox().w > l


@pytest.mark.parametrize("args,param", [
    (("nfet", 0.415, 0.5), "w_um"),  # just under difftap.2
    (("pfet", 1.0, 0.145), "l_um"),  # just under poly.1a
    (("pfet", 1.0, L_MAX_UM + 0.005), "l_um"),  # just past the longest drawn
    (("nfet", 0.4225, 0.5), "w_um"),  # off the 5 nm grid
    (("nfet", 1.0, 0.152), "l_um"),
    (("nfet", None, 0.5), "w_um"),  # missing
    (("nfet", "1", 0.5), "w_um"),  # garbled
    (("nfet", 1.0, True), "l_um"),
    (("nmos", 1.0, 0.5), "kind"),
    ((None, 1.0, 0.5), "kind"),
])
def test_bad_parameters_are_refused_by_name(args, param):
    with pytest.raises(ValueError, match=f"^{param}"):
        mos(*args)


@pytest.mark.parametrize("nf", [0, -1, 1.5, True, "2", None])
def test_bad_finger_count_is_refused(nf):
    with pytest.raises(ValueError, match="^nf"):
        mos("pfet", 1.0, 0.5, nf)


def _dbu(x_um):
    return tech.dbu(x_um)


@pytest.mark.parametrize("w,l,nf", [(1.0, 0.5, 1), (4.0, 0.5, 1), (2.0, 1.0, 2), (0.42, 0.35, 3)])
def test_lvt_implant_covers_the_diffusion_by_lvtn_4b(tmp_path, w, l, nf):
    """pfet_lvt: one LVTN over the diffusion, every gate enclosed by lvtn.4b, all of it in the n-well."""
    ly, region, labels = read_back(mos("pfet_lvt", w, l, nf).write_gds(tmp_path / "m.gds"))
    lvtn, diff = region(tech.LVTN), region(tech.DIFF)
    gates = region(tech.POLY) & diff
    assert lvtn.count() == 1 and gates.count() == nf
    assert (diff - lvtn).is_empty()
    assert lvtn.enclosing_check(gates, _dbu(tech.LVTN_ENC_GATE)).is_empty()  # lvtn.4b
    assert not lvtn.enclosing_check(gates, _dbu(tech.LVTN_ENC_GATE) + 1).is_empty()  # and no more across
    b, d = lvtn.bbox(), diff.bbox()
    assert (d.left - b.left, b.right - d.right, d.bottom - b.bottom, b.top - d.top) == (_dbu(tech.LVTN_ENC_GATE),) * 4
    assert min(b.width(), b.height()) >= _dbu(tech.LVTN_WIDTH)  # lvtn.1a
    # lvtn.10: the n-well's edges either coincide with the LVTN's or lie 0.38 um past them
    well = region(tech.NWELL)
    assert well.count() == 1 and (lvtn - well).is_empty()
    nb = well.bbox()
    for margin in (b.left - nb.left, nb.right - b.right, b.bottom - nb.bottom, nb.top - b.top):
        assert margin == 0 or margin >= _dbu(tech.NWELL_ENC_LVTN)
    assert (region(tech.TAP) & lvtn).is_empty() and (region(tech.TAP) & region(tech.NSDM)).count() == 1
    assert (diff - region(tech.PSDM)).is_empty()
    assert set(labels) == {"S", "D", "G", "B"}


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_other_kinds_draw_no_lvt_implant(tmp_path, kind):
    _, region, _ = read_back(mos(kind, 1.0, 0.5, 2).write_gds(tmp_path / "m.gds"))
    assert region(tech.LVTN).is_empty()
    assert geometry(kind, 1.0, 0.5, 2)["lvtn"] is None


def test_lvt_is_drawn_like_pfet_with_lvtn():
    lvt, plain = geometry("pfet_lvt", 2.0, 1.0, 2), geometry("pfet", 2.0, 1.0, 2)
    assert {k: v for k, v in lvt.items() if k != "lvtn"} == {k: v for k, v in plain.items() if k != "lvtn"}


@pytest.mark.parametrize("l", [0.345, 0.3, 0.15])
def test_lvt_gate_under_the_model_least_length_is_refused(l):
    with pytest.raises(ValueError, match=r"^l_um .* below the least 0\.35 um \(poly\.1b"):
        mos("pfet_lvt", 1.0, l)


def test_lvt_least_length_is_drawn_and_written():
    text = mos("pfet_lvt", 0.42, 0.35).spice()
    assert "X1 D G S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1" in text
    blk = mos("pfet_lvt", 2.0, 1.0, 2)
    assert blk.name == "pfet_lvt_w2_l1_nf2"
    assert "X1 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 m=2" in blk.spice()
