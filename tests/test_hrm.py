"""Known answers of the HR model: square-wave drive, ideal 12:29 weights, the paper's noise ratio."""

import cmath
import math

import numpy as np
import pytest

from model import hrm

T = 1 / 399.5e6
SINES = tuple(math.sin(math.pi / 8 + (i % 4) * math.pi / 4) for i in range(8))  # exact weights: no quantisation


def test_square_wave_hr3_is_9p54_db():
    rise, fall = hrm.ideal_edges(T)
    assert hrm.hr_db(hrm.ideal_gains((1,) * 8), rise, fall, T, 3) == pytest.approx(20 * math.log10(3), abs=0.01)
    assert hrm.hr_db(hrm.ideal_gains((1,) * 8), rise, fall, T, 5) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_ideal_12_29_weights_limit_hr3_near_71_db():
    rise, fall = hrm.ideal_edges(T)
    hr3 = hrm.hr_db(hrm.ideal_gains(), rise, fall, T, 3)
    assert 70 < hr3 < 72
    # the 7th and 9th harmonics pass: 1/7 and 1/9 of the wanted tone
    assert hrm.hr_db(hrm.ideal_gains(), rise, fall, T, 7) == pytest.approx(20 * math.log10(7), abs=0.1)
    assert hrm.hr_db(hrm.ideal_gains(), rise, fall, T, 9) == pytest.approx(20 * math.log10(9), abs=0.1)


def test_exact_sine_weights_reject_completely():
    rise, fall = hrm.ideal_edges(T)
    g = hrm.ideal_gains(SINES)
    assert hrm.hr_db(g, rise, fall, T, 3) > 200


def scaled(small):
    return tuple(w * small if i % 4 in (0, 3) else w for i, w in enumerate(SINES))


def sampled_hr_db(levels, harmonic):
    """Independent answer: the I output's effective LO is the staircase b0 - b4 = L(k) - L(k - 4) over
    the eight phases (buffer 0 takes node k in phase k); its harmonics by brute-force sampling."""
    n = 8 * 4096
    k = np.arange(n) * 8 // n
    g = np.array(hrm.ideal_gains(levels))
    wave = g[k] - g[(k - 4) % 8]
    spectrum = np.fft.fft(wave) / n
    return 20 * math.log10(abs(spectrum[1]) / abs(spectrum[harmonic]))


def test_one_percent_ratio_error_gives_about_52_db():
    rise, fall = hrm.ideal_edges(T)
    hr3 = hrm.hr_db(hrm.ideal_gains(scaled(1.01)), rise, fall, T, 3)
    assert hr3 == pytest.approx(sampled_hr_db(scaled(1.01), 3), abs=0.05)
    assert 50 < hr3 < 53
    # a factor of 2 in the error moves it by 6 dB
    assert hrm.hr_db(hrm.ideal_gains(scaled(1.02)), rise, fall, T, 3) == pytest.approx(hr3 - 6.0, abs=0.1)
    # the 12:29 quantisation (-0.1 %) takes a little off a +1 % error
    g = hrm.ideal_gains((12 * 1.01, 29, 29, 12 * 1.01, 12 * 1.01, 29, 29, 12 * 1.01))
    assert hrm.hr_db(g, rise, fall, T, 3) == pytest.approx(51.9, abs=0.3)


def test_harmonic_converts_through_its_own_gains():
    rise, fall = hrm.ideal_edges(T)
    ideal, off = hrm.ideal_gains(scaled(1.0)), hrm.ideal_gains(scaled(1.01))   # exact sine weights, and 1 % off
    # the harmonic's own gains set the rejection; the wanted tone's only scale it
    assert hrm.hr_db(ideal, rise, fall, T, 3, harmonic_gains=off) == pytest.approx(
        hrm.hr_db(off, rise, fall, T, 3), abs=0.1)
    assert hrm.hr_db(off, rise, fall, T, 3, harmonic_gains=off) == hrm.hr_db(off, rise, fall, T, 3)
    assert hrm.hr_db(off, rise, fall, T, 3, harmonic_gains=ideal) > 65


def test_symmetric_overlap_moves_gain_not_hr():
    plain, wide = hrm.ideal_edges(T), hrm.ideal_edges(T, overlap=30e-12)
    g = hrm.ideal_gains()
    assert hrm.hr_db(g, *wide, T, 3) == pytest.approx(hrm.hr_db(g, *plain, T, 3), abs=0.5)
    assert abs(hrm.conversion(g, *wide, T, 1)) < abs(hrm.conversion(g, *plain, T, 1))


def test_skew_of_divider_b_degrades_hr3_and_more_with_more_skew():
    g = hrm.ideal_gains(SINES)
    small = hrm.hr_db(g, *hrm.ideal_edges(T, overlap=20e-12, skew_b=2e-12), T, 3)
    large = hrm.hr_db(g, *hrm.ideal_edges(T, overlap=20e-12, skew_b=4e-12), T, 3)
    assert 40 < large < small
    assert small - large == pytest.approx(6.0, abs=1.0)  # rejection falls as 1/skew


def iq_phase(g, rise, fall):
    i = hrm.conversion(g, rise, fall, T, 1, (0, 4))
    q = hrm.conversion(g, rise, fall, T, 1, (2, 6))
    return hrm.iq_errors(i, q)[0]


def test_i_and_q_are_in_quadrature_and_skew_shows_as_phase_error():
    g = hrm.ideal_gains()
    assert abs(iq_phase(g, *hrm.ideal_edges(T, overlap=20e-12))) < 1e-6
    rise, fall = hrm.ideal_edges(T, overlap=20e-12)
    rise[2] += 10e-12
    fall[2] += 10e-12
    assert abs(iq_phase(g, rise, fall)) > 0.1


@pytest.mark.parametrize("turn", [1j, -1j])   # Q a quarter turn ahead of I, or behind it
def test_iq_errors_known_answers_both_signs(turn):
    i = 0.3 - 0.7j
    # a pure phase error of 0.5 deg either way: the sign follows, the gain error is 0, IRR = 20 log10(2 / phi)
    for err in (0.5, -0.5):
        away = cmath.exp(1j * math.copysign(math.radians(abs(err)), err * turn.imag))
        phase, gain_db, irr = hrm.iq_errors(i, i * turn * away)
        assert phase == pytest.approx(err, abs=1e-9)
        assert gain_db == pytest.approx(0, abs=1e-12)
        assert irr == pytest.approx(10 * math.log10((2 + 2 * math.cos(math.radians(0.5)))
                                                    / (2 - 2 * math.cos(math.radians(0.5)))), abs=1e-9)
        assert irr == pytest.approx(20 * math.log10(2 / math.radians(0.5)), abs=0.01)   # 47.2 dB
    # a pure gain error of 1 % either way: IRR = 20 log10((2 + e) / e) for |Q| = (1 + e) |I|
    for g in (1.01, 1 / 1.01):
        phase, gain_db, irr = hrm.iq_errors(i, i * turn * g)
        assert phase == pytest.approx(0, abs=1e-9)
        assert gain_db == pytest.approx(20 * math.log10(g), abs=1e-12)
        assert abs(gain_db) == pytest.approx(0.0864, abs=1e-4)
        assert irr == pytest.approx(20 * math.log10((1 + g) / abs(1 - g)), abs=1e-9)
    assert hrm.iq_errors(i, i * turn)[2] == math.inf


def test_iq_errors_refuse_a_dead_output():
    with pytest.raises(ValueError):
        hrm.iq_errors(0, 1j)
    with pytest.raises(ValueError):
        hrm.iq_errors(1, complex("nan"))


def test_signs_of_measured_node_gm():
    assert list(hrm.signed([1] * 8).real) == [1, 1, 1, 1, -1, -1, -1, -1]


def test_noise_ratio_of_the_paper():
    assert hrm.noise_ratio_db(8) == pytest.approx(0.22, abs=0.005)
    assert hrm.noise_ratio_db(4) == pytest.approx(0.91, abs=0.005)


@pytest.mark.parametrize("bad", [[1] * 7, [1] * 7 + [float("nan")], "garbage"])
def test_garbled_gains_raise(bad):
    with pytest.raises(ValueError):
        hrm.signed(bad)


def test_garbled_edges_raise():
    rise, fall = hrm.ideal_edges(T)
    with pytest.raises(ValueError):
        hrm.hr_db(hrm.ideal_gains(), rise[:7], fall, T, 3)
    with pytest.raises(ValueError):
        hrm.hr_db(hrm.ideal_gains(), rise, rise, T, 3)  # phases never high
    bad = fall.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        hrm.hr_db(hrm.ideal_gains(), rise, bad, T, 3)
