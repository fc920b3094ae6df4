"""The switch noise terms of the white-noise paper (section 3, eq. 9 and 14) against known answers."""

import math

import pytest

from model import switchnoise as sw

FOUR_KT_300 = 4 * 1.380649e-23 * 300


def test_direct_known_answer():
    # 4kT (16/3)(8/pi) x 1 mA/V^2 x (0.5 V)^2 / (10 V/ns x 2.5 ns), typed in from a hand evaluation
    assert sw.direct(300, 1.0, 8, 1e-3, 0.5, 1e10, 2.5e-9) == pytest.approx(2.2501080e-24, rel=1e-6)


def test_direct_scales_as_the_paper_says():
    base = sw.direct(300, 1.0, 8, 1e-3, 0.5, 1e10, 2.5e-9)
    assert sw.direct(300, 1.0, 8, 1e-3, 1.0, 1e10, 2.5e-9) == pytest.approx(4 * base)   # V_eff squared
    assert sw.direct(300, 1.0, 8, 1e-3, 0.5, 2e10, 2.5e-9) == pytest.approx(base / 2)   # sharper edges
    assert sw.direct(300, 1.0, 16, 1e-3, 0.5, 1e10, 2.5e-9) == pytest.approx(2 * base)  # N


def test_indirect_limits():
    g_max = 5e-3
    # f_LO >> f0: tends to 4kT gamma g_max 4/pi
    assert sw.indirect(300, 1.0, 8, g_max, 1e6, 400e6) == pytest.approx(FOUR_KT_300 * g_max * 4 / math.pi, rel=2e-3)
    # f_LO << f0: tends to 4kT gamma g_max (2N/pi^2) f_LO/f0
    far = sw.indirect(300, 1.0, 8, g_max, 400e9, 400e6)
    assert far == pytest.approx(FOUR_KT_300 * g_max * 16 / math.pi ** 2 * 1e-3, rel=1e-9)


def test_indirect_known_answer_between_the_limits():
    # f0 = f_LO: (2N/pi^2)(1 - exp(-2 pi/8)) = 1.6211 x 0.54406 = 0.88200
    value = sw.indirect(300, 1.0, 8, 1e-3, 400e6, 400e6)
    assert value == pytest.approx(FOUR_KT_300 * 1e-3 * 0.88200, rel=1e-4)


def test_corner_frequency():
    assert sw.corner_frequency(2 * math.pi * 1e-3, 1e-12) == pytest.approx(1e9)


@pytest.mark.parametrize("bad", [0, -1, float("nan"), float("inf"), "1"])
def test_bad_inputs_fail(bad):
    with pytest.raises(ValueError):
        sw.direct(300, 1.0, 8, bad, 0.5, 1e10, 2.5e-9)
    with pytest.raises(ValueError):
        sw.indirect(300, 1.0, 8, 1e-3, bad, 400e6)
