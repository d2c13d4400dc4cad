"""The drawn MiM capacitor: plates and cuts read back from the written GDS, ports, template, sizes refused."""

import pytest

from sharebal import tech
from sharebal.devices.mim import B_STRIP, SIZE_MAX_UM, SIZE_MIN_UM, geometry, mim
from gds_read import read_back


def _dbu(x_um):
    return tech.dbu(x_um)


@pytest.mark.parametrize("w,l", [(12.0, 12.0), (2.0, 2.0), (4.0, 8.0), (2.005, 7.335)])
def test_plates_and_cuts_in_the_written_gds(tmp_path, w, l):
    ly, region, _ = read_back(mim(w, l).write_gds(tmp_path / "c.gds"))
    capm, met3, via3, met4 = region(tech.CAPM), region(tech.MET3), region(tech.VIA3), region(tech.MET4)
    # the top plate is w x l
    assert capm.count() == 1
    b = capm.bbox()
    assert (b.width(), b.height()) == (_dbu(w), _dbu(l))
    assert capm.area() == _dbu(w) * _dbu(l)
    # met3 encloses the capm by capm.3, exactly on three sides, and B's strip on the left
    assert met3.count() == 1 and (capm - met3).is_empty()
    assert met3.enclosing_check(capm, _dbu(tech.MET3_ENC_CAPM)).is_empty()
    m = met3.bbox()
    assert (b.left - m.left, m.right - b.right, b.bottom - m.bottom, m.top - b.top) == \
        (_dbu(tech.MET3_ENC_CAPM + B_STRIP),) + (_dbu(tech.MET3_ENC_CAPM),) * 3
    # via3 cuts of via3.1, via3.2 apart, inside the capm by capm.4, under met4 by m4.3
    assert via3.count() >= 4
    assert all((p.bbox().width(), p.bbox().height()) == (_dbu(tech.VIA3_SIZE),) * 2 for p in via3.each())
    assert via3.space_check(_dbu(tech.VIA3_SPACE)).is_empty()
    assert (via3 - capm.sized(-_dbu(tech.CAPM_ENC_VIA3))).is_empty()
    assert capm.enclosing_check(via3, _dbu(tech.CAPM_ENC_VIA3)).is_empty()
    assert met4.count() == 1 and (via3 - met4).is_empty()
    assert met4.enclosing_check(via3, _dbu(tech.MET4_ENC_VIA3)).is_empty()
    assert (met4 - capm).is_empty()


def test_ports_a_on_met4_and_b_on_met3(tmp_path):
    path = mim(12.0, 12.0).write_gds(tmp_path / "c.gds")
    _, region, on4 = read_back(path, label_layers=(tech.MET4,))
    _, _, on3 = read_back(path, label_layers=(tech.MET3,))
    assert set(on4) == {"A"} and set(on3) == {"B"}
    capm, met3, met4 = region(tech.CAPM), region(tech.MET3), region(tech.MET4)
    pin3, pin4 = region(tech.PIN[tech.MET3]), region(tech.PIN[tech.MET4])
    assert (pin4 ^ met4).is_empty()  # A: the whole met4 landing, over the top plate
    assert any(q.inside(on4["A"]) for q in met4.each()) and any(q.inside(on4["A"]) for q in capm.each())
    assert pin3.count() == 1 and (pin3 - met3).is_empty() and (pin3 & capm).is_empty()  # B: met3 beside the capm
    assert any(q.inside(on3["B"]) for q in pin3.each()) and not any(q.inside(on3["B"]) for q in capm.each())


def test_template_puts_the_top_plate_first():
    text = mim(12.0, 12.0).spice()
    assert ".subckt mim_w12_l12 A B" in text
    assert "X1 A B sky130_fd_pr__cap_mim_m3_1 W=12 L=12" in text
    assert ".ends mim_w12_l12" in text
    assert "X1 A B sky130_fd_pr__cap_mim_m3_1 W=2.005 L=7.335" in mim(2.005, 7.335).spice()
    assert mim(4.0, 8.0, name="cx").name == "cx"
    assert ".subckt cx A B" in mim(4.0, 8.0, name="cx").spice()


@pytest.mark.parametrize("w,l", [(SIZE_MIN_UM, SIZE_MIN_UM), (SIZE_MAX_UM, SIZE_MAX_UM),
                                 (SIZE_MIN_UM, SIZE_MAX_UM)])
def test_limits_themselves_are_drawn(w, l):
    g = geometry(w, l)
    assert (g["capm"].w, g["capm"].h) == (w, l)
    assert mim(w, l).bbox().w > w


@pytest.mark.parametrize("args,param", [
    ((1.995, 12.0), "w_um"),  # just under the kit's least 2 um
    ((12.0, 1.995), "l_um"),
    ((30.005, 12.0), "w_um"),  # just past the kit's largest 30 um
    ((12.0, 30.005), "l_um"),
    ((12.0025, 12.0), "w_um"),  # off the 5 nm grid
    ((12.0, 12.001), "l_um"),
    ((None, 12.0), "w_um"),  # missing
    (("12", 12.0), "w_um"),  # garbled
    ((12.0, True), "l_um"),
])
def test_bad_sizes_are_refused_by_name(args, param):
    with pytest.raises(ValueError, match=f"^{param}"):
        mim(*args)


def test_range_is_the_kits_own():
    assert (SIZE_MIN_UM, SIZE_MAX_UM) == (2.0, 30.0)
    assert SIZE_MIN_UM >= tech.CAPM_WIDTH  # capm.1
    assert SIZE_MAX_UM / SIZE_MIN_UM <= tech.CAPM_ASPECT_MAX  # capm.6
