"""The PMOS mirror: ports, groups, template, written GDS; centroid rule at its edge; bad parameters refused."""

import pytest

from sharebal import tech
from sharebal.primitives.mirror import mirror
from sharebal.primitives.pattern import require_centroid
from gds_read import read_back

DEFAULT = "D B B B B B A I B B B B B D"


@pytest.fixture(scope="module")
def default():
    return mirror(DEFAULT, w_um=1.0, l_um=8.0)


def test_port_set_and_subcircuit(default):
    assert set(default.ports) == {"VDD", "IN", "OUT1", "OUT2"}
    assert default.ports["VDD"][0] == tech.MET1
    assert all(default.ports[p][0] == tech.MET2 for p in ("IN", "OUT1", "OUT2"))
    text = default.spice()
    assert ".subckt mirror VDD IN OUT1 OUT2" in text
    assert "XI IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1" in text
    assert "XOA OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=1" in text
    assert "XOB OUT2 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=10" in text
    assert "XDUM VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=2" in text


def test_groups_hold_the_unit_centres(default):
    g = default.groups
    assert {k: len(v) for k, v in g.items()} == {"D": 2, "B": 10, "A": 1, "I": 1}
    xs = sorted(x for v in g.values() for x, _ in v)
    pitch = round(xs[1] - xs[0], 6)
    assert all(abs(b - a - pitch) < 1e-6 for a, b in zip(xs, xs[1:]))
    require_centroid(g, pitch, pitch)  # the drawn centres keep the rule


def test_written_gds_has_fourteen_gates_in_one_well(tmp_path, default):
    path = default.write_gds(tmp_path / "mirror.gds")
    ly, region, labels = read_back(path, (tech.MET1, tech.MET2))
    gates = region(tech.POLY) & region(tech.DIFF)
    assert gates.count() == 14
    assert all(abs(p.area() * ly.dbu ** 2 - 8.0) < 1e-6 for p in gates.each())
    assert region(tech.NWELL).count() == 1
    assert (region(tech.DIFF) - region(tech.NWELL)).is_empty()
    assert set(labels) == {"VDD", "IN", "OUT1", "OUT2"}


def test_port_names_follow_the_mapping():
    m = mirror("A I I A", w_um=1.0, l_um=2.0, ports={"I": "G", "A": "OUTX"}, name="mx")
    assert set(m.ports) == {"VDD", "G", "OUTX"}
    assert ".subckt mx VDD G OUTX" in m.spice()
    assert "XI G G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 m=2" in m.spice()


def test_fingers_written_as_devices_of_the_finger_width():
    assert "w=2 l=1 nf=1 m=4" in mirror("DBAIBD", w_um=2.0, l_um=1.0, nf=2).spice()


@pytest.mark.parametrize("pattern,offender", [
    ("DBBBBAIBBBBBBD", "A"),  # A 1.5 pitches left, listed before B and I
    ("DBBBBBBIABBBBD", "A"),  # A 1.5 pitches right, after I
    ("DIBBBBBABBBBBD", "I"),  # I far left, the last group in letter order
    ("DBBBBBABBBBBID", "I"),  # I far right
])
def test_off_centre_group_is_refused_by_name(pattern, offender):
    with pytest.raises(ValueError, match=f"common-centroid rule: group '{offender}'") as err:
        mirror(pattern)
    others = {"A", "B", "I"} - {offender}
    assert not any(f"group '{k}'" in str(err.value) for k in others)


@pytest.mark.parametrize("edge,past", [
    ("DBBBBBAIDBBBBB", "BBDBBDAIBBBBBB"),  # B half a pitch right passes, 0.6 pitch fails
    ("BBBBBBAIDBDBBB", "BBBBBBAIDBBDBB"),  # and to the left
])
def test_pattern_at_the_rule_passes_and_just_past_fails(edge, past):
    assert set(mirror(edge).ports) == {"VDD", "IN", "OUT1", "OUT2"}
    with pytest.raises(ValueError, match="group 'B'"):
        mirror(past)


@pytest.mark.parametrize("kwargs,param", [
    (dict(w_um=0.415), "w_um"),
    (dict(l_um=0.145), "l_um"),
    (dict(l_um=8.002), "l_um"),
    (dict(w_um=None), "w_um"),
    (dict(nf=0), "nf"),
    (dict(pattern="DBAB D"), "pattern"),  # no diode group
    (dict(pattern="DIID"), "pattern"),  # no output group
    (dict(pattern=["DBAIBD", "DBIABD"]), "pattern"),  # two rows
    (dict(pattern="DBA?BD"), "pattern"),  # garbled
    (dict(pattern=""), "pattern"),  # missing
    (dict(pattern=["DBAIBD", "DBAI"]), "pattern"),  # ragged
    (dict(pattern="DCAICD"), "ports"),  # C has no port name
    (dict(ports={"I": "IN", "A": "OUT", "B": "OUT"}), "ports"),
    (dict(ports={"I": "IN", "A": "VDD", "B": "OUT2"}), "ports"),
    (dict(ports={"I": "IN", "A": "1bad", "B": "OUT2"}), "ports"),
])
def test_bad_parameters_are_refused_by_name(kwargs, param):
    with pytest.raises(ValueError, match=f"^{param}"):
        mirror(**kwargs)
