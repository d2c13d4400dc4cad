"""The drawn MOSFET: gates read back from the written GDS, met1 nets and labels, template, parameters refused."""

import hashlib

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


THICK_KINDS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


@pytest.mark.parametrize("kind", THICK_KINDS)
@pytest.mark.parametrize("w,l,nf", [(0.42, 0.5, 1), (1.0, 0.5, 4), (2.0, 1.0, 3)])
def test_thick_gates_and_ports(tmp_path, kind, w, l, nf):
    """Thick kinds: nf gates of w x l, four met1 islands each with its own port label."""
    ly, region, labels = read_back(mos(kind, w, l, nf).write_gds(tmp_path / "m.gds"))
    gates = region(tech.POLY) & region(tech.DIFF)
    assert gates.count() == nf
    for gate in gates.each():
        b = gate.bbox()
        assert (b.width() * ly.dbu, b.height() * ly.dbu) == pytest.approx((l, w), abs=1e-9)
    islands = list(region(tech.MET1).each())
    assert len(islands) == 4
    assert set(labels) == {"S", "D", "G", "B"}
    holders = {name: [k for k, p in enumerate(islands) if p.inside(at)] for name, at in labels.items()}
    assert all(len(h) == 1 for h in holders.values()), holders
    assert len({h[0] for h in holders.values()}) == 4


@pytest.mark.parametrize("kind,thin", [("nfet_g5v0d10v5", "nfet"), ("pfet_g5v0d10v5", "pfet")])
def test_thick_is_drawn_in_the_thin_frame(kind, thin):
    """Same diffusion, gates, straps and tap as the thin kind, so a caller places either alike."""
    thick, plain = geometry(kind, 1.0, 0.5, 3), geometry(thin, 1.0, 0.5, 3)
    differ = {"well", "hvi", "hvntm", "cell"}
    assert {k: v for k, v in thick.items() if k not in differ} == {k: v for k, v in plain.items() if k not in differ}
    assert mos(kind, 1.0, 0.5, 3).ports.keys() == mos(thin, 1.0, 0.5, 3).ports.keys()


def test_thick_schematic_lines():
    text = mos("nfet_g5v0d10v5", 0.42, 0.5).spice()
    assert ".subckt nfet_g5v0d10v5_w0p42_l0p5_nf1 D G S B" in text
    assert "X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1\n" in text
    text = mos("pfet_g5v0d10v5", 1.0, 0.5, 4).spice()
    assert ".subckt pfet_g5v0d10v5_w1_l0p5_nf4 D G S B" in text
    assert "X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 m=4" in text


@pytest.mark.parametrize("w,l,nf", [(0.42, 0.5, 1), (1.0, 0.5, 4), (3.0, 2.0, 2)])
def test_nfet_thick_under_hvi_with_hvntm(tmp_path, w, l, nf):
    """nfet_g5v0d10v5: one HVI round the diffusion and the p-tap, HVNTM round the diffusion, no n-well."""
    _, region, _ = read_back(mos("nfet_g5v0d10v5", w, l, nf).write_gds(tmp_path / "m.gds"))
    hvi, diff, tap, hvntm = region(tech.HVI), region(tech.DIFF), region(tech.TAP), region(tech.HVNTM)
    assert hvi.count() == 1 and hvntm.count() == 1
    assert (diff - hvi).is_empty() and (tap - hvi).is_empty() and (hvntm - hvi).is_empty()
    assert hvi.enclosing_check(diff, _dbu(tech.HVI_ENC_DIFF)).is_empty()  # hvdifftap.22
    assert hvi.enclosing_check(tap, _dbu(tech.HVI_ENC_DIFF)).is_empty()
    assert hvntm.enclosing_check(diff, _dbu(tech.HVNTM_ENC_NDIFF)).is_empty()  # hvntm.3
    assert min(hvi.bbox().width(), hvi.bbox().height()) >= _dbu(tech.HVI_WIDTH)  # hvi.1
    assert min(hvntm.bbox().width(), hvntm.bbox().height()) >= _dbu(tech.HVNTM_WIDTH)  # hvntm.1
    assert region(tech.NWELL).is_empty() and region(tech.LVTN).is_empty()
    assert (tap & region(tech.PSDM)).count() == 1 and (diff - region(tech.NSDM)).is_empty()
    g = geometry("nfet_g5v0d10v5", w, l, nf)
    assert (g["cell"].x1, g["cell"].y1, g["cell"].x2) == (g["hvi"].x1, g["hvi"].y1, g["hvi"].x2)  # neighbours see HVI


@pytest.mark.parametrize("w,l,nf", [(0.42, 0.5, 1), (1.0, 0.5, 4), (3.0, 2.0, 2)])
def test_pfet_thick_in_its_hv_well_under_hvi(tmp_path, w, l, nf):
    """pfet_g5v0d10v5: the n-well holds diff and n-tap by hvdifftap.17 and .19, and HVI is that n-well."""
    _, region, _ = read_back(mos("pfet_g5v0d10v5", w, l, nf).write_gds(tmp_path / "m.gds"))
    hvi, well, diff, tap = region(tech.HVI), region(tech.NWELL), region(tech.DIFF), region(tech.TAP)
    assert hvi.count() == 1 and well.count() == 1
    assert (hvi ^ well).is_empty()  # hvnwell.9
    assert well.enclosing_check(diff, _dbu(tech.HV_NWELL_ENC_PDIFF)).is_empty()  # hvdifftap.17
    assert well.enclosing_check(tap, _dbu(tech.HV_NWELL_ENC_NTAP)).is_empty()  # hvdifftap.19
    assert not well.enclosing_check(diff, _dbu(tech.HV_NWELL_ENC_PDIFF) + 1).is_empty()
    assert (tap & region(tech.NSDM)).count() == 1 and (diff - region(tech.PSDM)).is_empty()
    assert region(tech.HVNTM).is_empty() and region(tech.LVTN).is_empty()


@pytest.mark.parametrize("kind", ["nfet", "pfet", "pfet_lvt"])
def test_thin_kinds_draw_no_thick_layers(tmp_path, kind):
    _, region, _ = read_back(mos(kind, 1.0, 0.5, 2).write_gds(tmp_path / "m.gds"))
    assert region(tech.HVI).is_empty() and region(tech.HVNTM).is_empty()
    g = geometry(kind, 1.0, 0.5, 2)
    assert g["hvi"] is None and g["hvntm"] is None


@pytest.mark.parametrize("kind", THICK_KINDS)
@pytest.mark.parametrize("l", [0.495, 0.35, 0.15])
def test_thick_gate_under_the_model_least_length_is_refused(kind, l):
    with pytest.raises(ValueError, match=r"^l_um .* below the least 0\.5 um \(hvpoly\.13"):
        mos(kind, 1.0, l)


@pytest.mark.parametrize("args,param", [
    (("nfet_g5v0d10v6", 1.0, 0.5), "kind"),
    (("nfet_05v0", 1.0, 0.5), "kind"),
    (("pfet_g5v0d10v5_lvt", 1.0, 0.5), "kind"),
    (("nfet_g5v0d10v5", 0.415, 0.5), "w_um"),
    (("pfet_g5v0d10v5", 1.0, L_MAX_UM + 0.005), "l_um"),
    (("pfet_g5v0d10v5", 1.0, 0.5025), "l_um"),
])
def test_thick_bad_parameters_are_refused_by_name(args, param):
    with pytest.raises(ValueError, match=f"^{param}"):
        mos(*args)


# Shape digests of thin devices as drawn before the thick kinds were added (every layer in
# order, every shape and label in order), so that their drawings stay exactly as they were.
THIN_DIGESTS = {
    ("nfet", 0.42, 0.15, 1): "3291f943a0e2e510",
    ("nfet", 1.0, 0.5, 4): "c115be1a27e52d4d",
    ("pfet", 0.42, 0.15, 2): "34471655177bfafc",
    ("pfet", 2.0, 1.0, 3): "496771b1951a83de",
    ("pfet_lvt", 0.42, 0.35, 1): "9d19922b378033a9",
    ("pfet_lvt", 1.0, 0.5, 4): "f6a33c08474b27f1",
    ("nfet", 0.5, 30.0, 1): "bb499e50ffc61818",
}


def _shapes_digest(blk):
    ly, lines = blk.layout, []
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        lines.append(f"{info.layer}/{info.datatype}")
        lines += [str(shape) for shape in blk.cell.shapes(index).each()]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


@pytest.mark.parametrize("case", sorted(THIN_DIGESTS))
def test_thin_kinds_are_drawn_as_before(case):
    assert _shapes_digest(mos(*case)) == THIN_DIGESTS[case]
