"""The drawn pnp_05v5: emitter area read back from the written GDS, ports, sizes refused."""

import pytest

from sharebal import tech
from sharebal.devices.pnp import pnp_05v5
from gds_read import read_back


@pytest.mark.parametrize("size,area_um2", [("W3p40L3p40", 11.56), ("W0p68L0p68", 0.4624)])
def test_emitter_area_in_the_written_gds(tmp_path, size, area_um2):
    path = pnp_05v5(size).write_gds(tmp_path / f"pnp_{size}.gds")
    ly, region, labels = read_back(path)
    emitter = region(tech.DIFF) & region(tech.PSDM) & region(tech.NWELL)
    assert emitter.count() == 1
    assert emitter.area() * ly.dbu ** 2 == pytest.approx(area_um2, abs=1e-6)
    # the emitter lies in the base, the PNPID marker covers the whole n-well
    assert (region(tech.NWELL) - region(tech.PNP_ID)).is_empty()
    assert set(labels) == {"E", "B", "C"}


def test_base_and_collector_rings_are_closed_loops(tmp_path):
    path = pnp_05v5().write_gds(tmp_path / "pnp.gds")
    ly, region, _ = read_back(path)
    taps = region(tech.TAP)
    assert taps.count() == 2  # the n-tap ring and the p-tap ring, each one merged polygon
    assert all(p.holes() == 1 for p in taps.each())
    assert (taps & region(tech.NSDM)).count() == 1 and (taps & region(tech.PSDM)).count() == 1


@pytest.mark.parametrize("size", ["W1p00L1p00", "w3p40l3p40", "3.4"])
def test_unknown_size_is_refused(size):
    with pytest.raises(ValueError, match="size must be one of"):
        pnp_05v5(size)
