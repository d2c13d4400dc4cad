"""The current reference (sharebal.primitives.reference): parameters refused, schematic, ports in the GDS."""

import re

import pytest
from gds_read import read_back

from sharebal import tech
from sharebal.primitives.reference import devices, reference


def test_schematic_chain_and_p2():
    text = reference().spice()
    body = text[text.index(".subckt bias "):]
    # P2 is k units of the mirror's unit, written as m devices of the unit's width (as extracted)
    assert "XP2 N PB X VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=8" in body
    # the triode chain runs VDD -> R1 -> X, every gate on VSS
    assert "XR1 R1 VSS VDD VDD" in body and "XR2 X VSS R1 VDD" in body
    # start-up: the switch pulls PB (the diode's gate) down from RI
    assert "XS PB RI VSS VSS" in body
    assert re.search(r"^Xmir VDD PB OUT1 OUT2 bias_mirror$", body, re.M)


def test_p2_fingers_add_up_to_k():
    for k in (2, 4, 5, 8, 9):
        p2 = [d for d in devices(k=k) if d.name.startswith("P2")]
        assert sum(d.nf for d in p2) == k
        assert {d.w_um for d in p2} == {1.0}


@pytest.mark.parametrize("kwargs,name", [
    (dict(k=1), "k"),
    (dict(k=2.5), "k"),
    (dict(k_out2=0), "k_out2"),
    (dict(n_r=0), "n_r"),
    (dict(m_inv=True), "m_inv"),
    (dict(l_r=20.2), "l_r"),  # the models' lmax, which no bin includes
    (dict(l_ip=20.2), "l_ip"),
])
def test_bad_parameters_refused(kwargs, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        reference(**kwargs)


def test_longest_modelled_chain_device_is_drawn():
    assert "l=20.195" in reference(l_r=20.195).spice()


def test_sensor_choice_without_dummies():
    # one triode device, one pull-up, P2 of two units, no dummy at the mirror's ends
    blk = reference(k=2, n_r=1, l_r=13.0, n_ip=1, l_ip=20.0, m_inv=1, w_inv=2.0, mirror_dummies=False)
    text = blk.spice()
    assert "XR1 X VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1" in text
    assert "XIN RI N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1" in text
    assert "XP2 N PB X VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=2" in text
    assert "XDUM" not in text
    # VSS still leaves on the lowest rail, though no device brings VSS to the right
    assert blk.ports["VSS"][1].x2 > blk.ports["VSS"][1].x1


def test_ports_labelled_in_the_written_gds(tmp_path):
    _, _, labels = read_back(reference().write_gds(tmp_path / "bias.gds"), (tech.MET1, tech.MET2))
    assert set(labels) == {"VDD", "VSS", "OUT1", "OUT2", "PB"}
