"""The common-centroid rule at its edge, in x and y, groups in both orders; patterns refused."""

import pytest

from sharebal import tech
from sharebal.primitives.bjt_array import DEFAULT_ROWS, bjt_array
from sharebal.primitives.pattern import Pattern, centroid_offenders, require_centroid

PX, PY = 6.84, 5.0
EDGE_X = PX / 2 + tech.GRID  # half a pitch plus one grid step
EDGE_Y = PY / 2 + tech.GRID
NM = 0.001


def along_x(offset):
    """Group A one unit `offset` um right of the common centroid, B on it, a dummy balancing A."""
    return {"A": [(offset, 0.0)], "B": [(0.0, 0.0)], "D": [(-offset, 0.0)]}


def along_y(offset):
    return {"A": [(0.0, offset)], "B": [(0.0, 0.0)], "D": [(0.0, -offset)]}


def reordered(units):
    """The same units with the groups listed in the opposite order."""
    return dict(reversed(list(units.items())))


@pytest.mark.parametrize("order", [lambda u: u, reordered], ids=["offender first", "offender last"])
def test_x_at_half_pitch_plus_grid_passes_and_one_nm_past_fails(order):
    assert centroid_offenders(order(along_x(EDGE_X)), PX, PY) == []
    bad = centroid_offenders(order(along_x(EDGE_X + NM)), PX, PY)
    assert [(b.group, b.axis) for b in bad] == [("A", "x")]
    assert bad[0].distance_um == pytest.approx(EDGE_X + NM, abs=1e-9)
    assert bad[0].limit_um == pytest.approx(EDGE_X, abs=1e-9)


@pytest.mark.parametrize("order", [lambda u: u, reordered], ids=["offender first", "offender last"])
def test_y_at_half_pitch_plus_grid_passes_and_one_nm_past_fails(order):
    assert centroid_offenders(order(along_y(EDGE_Y)), PX, PY) == []
    bad = centroid_offenders(order(along_y(EDGE_Y + NM)), PX, PY)
    assert [(b.group, b.axis) for b in bad] == [("A", "y")]


def test_axes_are_judged_apart():
    # the same offset in y offends against py's limit and passes against a wide one
    units = {"A": [(0.0, EDGE_Y + NM)], "D": [(0.0, -(EDGE_Y + NM))]}
    assert [b.axis for b in centroid_offenders(units, 100.0, PY)] == ["y"]
    assert centroid_offenders(units, PY, 100.0) == []


def test_dummies_count_in_the_common_centroid_but_are_never_judged():
    units = {"A": [(0.0, 0.0)], "D": [(100.0, 0.0)] * 3}
    bad = centroid_offenders(units, 1.0, 1.0)
    assert [b.group for b in bad] == ["A"] and bad[0].distance_um == pytest.approx(75.0)


def test_require_centroid_names_group_and_distance():
    with pytest.raises(ValueError, match=r"group 'A': centroid off by 3\.4260 um in x"):
        require_centroid(along_x(EDGE_X + NM), PX, PY)
    require_centroid(along_x(EDGE_X), PX, PY)


def test_default_pattern_holds_and_a_split_one_is_refused():
    p = Pattern.from_rows(DEFAULT_ROWS)
    assert p.groups() == ["1", "2"] and p.offenders(PX, PX) == []
    # Q1 above Q2: each half a pitch off in y, inside the limit by one grid step
    assert Pattern.from_rows(["D11D", "D22D"]).offenders(PX, PX) == []
    with pytest.raises(ValueError, match="group '1'"):
        Pattern.from_rows(["1122"]).require_centroid(PX, PX)


def test_pattern_units_are_centred_per_row_and_column():
    u = Pattern.from_rows(["1D", "D2"]).units(2.0, 3.0)
    assert u == {"1": [(0.0, 3.0)], "D": [(2.0, 3.0), (0.0, 0.0)], "2": [(2.0, 0.0)]}


@pytest.mark.parametrize("rows,word", [
    (["DDD", "D1"], "ragged"),
    (["D1x"], "unknown character 'x'"),
    (["D1 "], "unknown character ' '"),
    ([], "at least one"),
    ("D12D", "list of strings"),
])
def test_bad_patterns_are_refused(rows, word):
    with pytest.raises(ValueError, match=word):
        Pattern.from_rows(rows)


def test_letter_outside_the_allowed_groups_is_refused():
    with pytest.raises(ValueError, match="unknown character 'Q'"):
        Pattern.from_rows(["D1Q"], groups="12")


def test_bjt_array_refuses_a_pattern_off_centroid_before_drawing():
    with pytest.raises(ValueError, match="common-centroid rule: group '1'"):
        bjt_array(["D11D22"])
    with pytest.raises(ValueError, match="pattern: needs one or two groups"):
        bjt_array(["DDDD"])
    with pytest.raises(ValueError, match="size"):
        bjt_array(size="W1p00L1p00")
