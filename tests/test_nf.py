"""The NF estimate's sums against known answers."""

import math

import numpy as np
import pytest

from meas import nf
from model import nf as model_nf
from model.hrm import noise_ratio


def test_tca_term_known_answer():
    # 1 + gamma / (8 x 0.093^2 x 100 ohm x G_tot) = 1 + gamma / (6.92 ohm x G_tot)
    assert nf.tca_term(1.0, 31e-3) == pytest.approx(1 + 1 / (8 * 0.093 ** 2 * 100 * 31e-3), rel=1e-9)
    assert nf.tca_term(1.0, 31e-3) == pytest.approx(1 + 1 / (6.92 * 31e-3), rel=2e-3)
    # twice the gm: the excess halves
    assert nf.tca_term(1.0, 62e-3) - 1 == pytest.approx((nf.tca_term(1.0, 31e-3) - 1) / 2)


def test_noiseless_mixer_reads_the_folding_factor_alone():
    source = np.array([1, 2, 3, 4, 1, 2, 3, 4]) * 1e-16
    assert nf.frozen_nf_db(source, source) == pytest.approx(10 * math.log10(noise_ratio(8)), abs=1e-9)
    assert nf.frozen_nf_db(source, source) == pytest.approx(0.22, abs=0.01)


def test_double_total_adds_3_db():
    source = np.full(8, 1e-16)
    assert nf.frozen_nf_db(2 * source, source) - nf.frozen_nf_db(source, source) == pytest.approx(10 * math.log10(2))


def test_extra_density_adds_on_the_dsb_reference():
    source = np.full(8, 1e-16)
    k = noise_ratio(8)
    # extra equal to the DSB reference (source / K) adds exactly 1 to F
    assert nf.frozen_nf_db(source, source, extra=1e-16 / k) == pytest.approx(10 * math.log10(k + 1), abs=1e-9)


def test_ring_density_counts_each_gain_twice():
    assert model_nf.ring_density(25e-18, [15, 0, 0, 0]) == pytest.approx(2 * 225 * 25e-18, abs=0)
    assert model_nf.ring_density(25e-18, [0, 3, 0, 4]) == pytest.approx(2 * 25 * 25e-18, abs=0)


@pytest.mark.parametrize("total,source", [([1e-16] * 7, [1e-16] * 7), ([1e-16] * 8, [2e-16] * 8),
                                          ([1e-16] * 7 + [float("nan")], [1e-16] * 8), ([0.0] * 8, [0.0] * 8)])
def test_garbled_noise_raises(total, source):
    with pytest.raises(ValueError):
        nf.frozen_nf_db(total, source)


def test_garbled_ring_raises():
    with pytest.raises(ValueError):
        model_nf.ring_density(1e-18, [1, 2, 3])
    with pytest.raises(ValueError):
        model_nf.ring_density(float("nan"), [1, 2, 3, 4])


def test_referred_to_290_kelvin_at_two_temperatures():
    # added noise equal to the source's share at 290 K: F = K (1 + 1) at 290 K
    source = np.full(8, 1e-16)
    k = noise_ratio(8)
    assert nf.frozen_nf_db(2 * source, source, kelvin=290.0) == pytest.approx(10 * math.log10(2 * k))
    # the same added noise in a run at 358.15 K, whose source share is 358.15/290 larger: F = K (1 + 358.15/290)
    hot = source * 358.15 / 290
    assert nf.frozen_nf_db(hot + source * 358.15 / 290, hot, kelvin=358.15) == pytest.approx(
        10 * math.log10(k * (1 + 358.15 / 290)))
    # at 253.15 K (-20 C): F = K (1 + 253.15/290), below the reading at the run's own temperature
    cold = source * 253.15 / 290
    assert nf.frozen_nf_db(2 * cold, cold, kelvin=253.15) == pytest.approx(10 * math.log10(k * (1 + 253.15 / 290)))


def test_factor_parts_add_up_and_name_each_extra():
    source = np.arange(1, 9) * 1e-16
    parts = nf.factor_parts(3 * source, source, extras={"ring": source.mean(), "switch": 0.0})
    k = noise_ratio(8)
    assert parts["source"] == pytest.approx(k)
    assert parts["added"] == pytest.approx(2 * k)
    assert parts["ring"] == pytest.approx(k)
    assert parts["switch"] == 0.0
    assert 10 * math.log10(sum(parts.values())) == pytest.approx(
        nf.frozen_nf_db(3 * source, source, extra=source.mean()))


def test_bad_temperature_fails():
    source = np.full(8, 1e-16)
    for bad in (0.0, -10.0, float("nan")):
        with pytest.raises(ValueError):
            nf.frozen_nf_db(source, source, kelvin=bad)


def test_source_density_is_both_sides_of_the_balanced_source():
    # 4 k T x 100 ohm (two 50 ohm sides, independent) at 290 K through |H| = 0.02 A/V and Z_T = 5 kohm
    expected = 4 * 1.380649e-23 * 290 * 100 * 0.02 ** 2 * 5e3 ** 2
    assert nf.source_density(5e3, 0.02, 290) == pytest.approx(expected, rel=1e-12, abs=0)
    # 1.6e-14 V^2/Hz: a factor 2 (one side, or the differential resistance halved) is off by 3 dB
    assert nf.source_density(5e3, 0.02, 290) == pytest.approx(1.6e-14, rel=0.01, abs=0)
    assert nf.source_density(5e3, 0.02, 290, r_side=25) == pytest.approx(expected / 2, rel=1e-12, abs=0)
    # it sets the DSB reference: a noiseless mixer still reads the folding factor alone
    source = np.full(8, nf.source_density(5e3, 0.02, 290))
    assert nf.frozen_nf_db(source, source) == pytest.approx(10 * math.log10(noise_ratio(8)), abs=1e-9)


@pytest.mark.parametrize("args", [(0, 0.02, 290), (5e3, float("nan"), 290), (5e3, 0.02, -1)])
def test_source_density_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        nf.source_density(*args)
