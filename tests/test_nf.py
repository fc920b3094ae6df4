"""The source's own output density in a frozen phase (meas/nf.py) against known answers."""

import pytest

from meas import nf


def test_source_density_is_both_sides_of_the_balanced_source():
    # 4 k T x 100 ohm (two 50 ohm sides, independent) at 290 K through |H| = 0.02 A/V and Z_T = 5 kohm
    expected = 4 * 1.380649e-23 * 290 * 100 * 0.02 ** 2 * 5e3 ** 2
    assert nf.source_density(5e3, 0.02, 290) == pytest.approx(expected, rel=1e-12, abs=0)
    # 1.6e-14 V^2/Hz: a factor 2 (one side, or the differential resistance halved) is off by 3 dB
    assert nf.source_density(5e3, 0.02, 290) == pytest.approx(1.6e-14, rel=0.01, abs=0)
    assert nf.source_density(5e3, 0.02, 290, r_side=25) == pytest.approx(expected / 2, rel=1e-12, abs=0)
    # the temperature enters once: a run at 580 K holds twice the density
    assert nf.source_density(5e3, 0.02, 580) == pytest.approx(2 * expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("args", [(0, 0.02, 290), (5e3, float("nan"), 290), (5e3, 0.02, -1)])
def test_source_density_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        nf.source_density(*args)
