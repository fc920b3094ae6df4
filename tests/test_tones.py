"""Tone readers against signals with known answers, off the bin grid and on uneven steps."""

import numpy as np
import pytest

from meas import tones

F = (403.5e6, 1206.5e6, 2009.5e6)


def uneven_time(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 9e-12, int(stop / 5e-12) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def test_fit_reads_three_tones_off_the_bin_grid():
    t = uneven_time(260e-9)
    amps = {F[0]: 1e-3 * np.exp(0.3j), F[1]: 0.5e-3 * np.exp(-1.1j), F[2]: 0.25e-3 * np.exp(2.0j)}
    v = 0.6 + sum(abs(a) * np.cos(2 * np.pi * f * t + np.angle(a)) for f, a in amps.items())
    tw, vw = tones.window(t, v, 5e-9, 255e-9)  # 100.875 periods of the first tone: not whole
    got = tones.sine_fit(tw, vw, F)
    for f, a in amps.items():
        assert abs(got[f]) == pytest.approx(abs(a), rel=1e-3)
        assert np.angle(got[f] / a) == pytest.approx(0, abs=1e-3)
    # the FFT of the same window would read the 1.2 GHz tone well off; the fit does not
    assert abs(got[F[1]]) / abs(got[F[0]]) == pytest.approx(0.5, rel=1e-3)


def test_bins_read_if_tones_and_their_phase():
    t = uneven_time(300e-9)
    v = 0.65 + 0.2 * np.cos(2 * np.pi * 4e6 * t - 0.4) + 2e-3 * np.sin(2 * np.pi * 8e6 * t) + 1e-3 * np.cos(2 * np.pi * 12e6 * t)
    got = tones.dft_bins(t, v, 40e-9, 290e-9, (4e6, 8e6, 12e6))
    assert abs(got[4e6]) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(got[4e6]) == pytest.approx(-0.4 + 2 * np.pi * 4e6 * 40e-9 - 2 * np.pi * np.floor(4e6 * 40e-9 + 0.5), abs=2e-3)
    assert abs(got[8e6]) == pytest.approx(2e-3, rel=1e-2)
    assert abs(got[12e6]) == pytest.approx(1e-3, rel=1e-2)


def test_bins_refuse_a_frequency_that_is_not_whole_periods():
    t = uneven_time(300e-9)
    with pytest.raises(ValueError):
        tones.dft_bins(t, np.cos(2 * np.pi * 4e6 * t), 40e-9, 290e-9, (5e6,))


def test_window_outside_the_record_raises():
    t = uneven_time(100e-9)
    with pytest.raises(ValueError):
        tones.window(t, np.zeros_like(t), 50e-9, 150e-9)


@pytest.mark.parametrize("time,value", [([], []), ([0, 1, 2], [0, 1]), ([0, 1, 1, 2, 3, 4, 5, 6, 7], [0] * 9),
                                        (list(range(10)), [0.0] * 9 + [float("nan")])])
def test_garbled_series_raise(time, value):
    with pytest.raises(ValueError):
        tones.sine_fit(time, value, (1.0,))


def test_db_refuses_zero():
    assert tones.db(10) == pytest.approx(20)
    with pytest.raises(ValueError):
        tones.db(0)
