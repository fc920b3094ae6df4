"""Known answers of the model's conversion gain (model/gain.py) and of the HR formula's ideal figures (model/hrm.py)."""

import math

import numpy as np
import pytest

from model import gain, hrm

T = 4 / 1.598e9
SINES = tuple(math.sin(math.pi / 8 + (i % 4) * math.pi / 4) for i in range(8))   # exact weights
FACTOR = math.sin(math.pi / 8) / (math.pi * (math.sin(math.pi / 8) + math.sin(3 * math.pi / 8)))   # 0.093233


def test_ideal_12_29_weights_hr3_70p8_and_hr5_75p2_db():
    rise, fall = hrm.ideal_edges(T)
    assert hrm.hr_db(hrm.ideal_gains(), rise, fall, T, 3) == pytest.approx(70.8, abs=0.05)
    assert hrm.hr_db(hrm.ideal_gains(), rise, fall, T, 5) == pytest.approx(75.2, abs=0.05)


def test_square_wave_hr3_is_9p54_db_and_noise_ratios():
    rise, fall = hrm.ideal_edges(T)
    assert hrm.hr_db(hrm.ideal_gains((1,) * 8), rise, fall, T, 3) == pytest.approx(9.54, abs=0.005)
    assert hrm.noise_ratio_db(8) == pytest.approx(0.22, abs=0.005)
    assert hrm.noise_ratio_db(4) == pytest.approx(0.91, abs=0.005)


def test_gain_factor_of_exact_sine_weights_in_closed_form():
    # |c_1| / 2 / G_tot = sin(pi/8) / (pi (sin(pi/8) + sin(3pi/8))): the architecture's 0.093
    rise, fall = hrm.ideal_edges(T)
    g = np.array(SINES, dtype=complex)
    assert gain.commutation(g, rise, fall, T) / np.sum(np.abs(g)) == pytest.approx(FACTOR, rel=1e-9)
    assert gain.gain_factor(rise, fall, T) == pytest.approx(0.09324, abs=2e-5)   # 12:29 weights


def test_conversion_gain_known_answer():
    # G_tot 31 mS in 12:29 weights, R_L 5.1 kohm, |H| 0.85: G = 0.09324 x 31 mS x 5.1 kohm x 0.85 = 12.53 (21.96 dB)
    rise, fall = hrm.ideal_edges(T)
    g = np.array(hrm.WEIGHTS, dtype=complex) * 31e-3 / sum(hrm.WEIGHTS)
    expected = gain.gain_factor(rise, fall, T) * 31e-3 * 5100 * 0.85
    assert expected == pytest.approx(12.53, abs=0.01)
    assert gain.conversion_gain(g, rise, fall, T, 5100.0, 0.85) == pytest.approx(expected, rel=1e-9)
    assert gain.conversion_gain_db(g, rise, fall, T, 5100.0, 0.85) == pytest.approx(21.96, abs=0.01)
    # H as a complex value counts by its magnitude; twice the gm is twice the gain (6.02 dB)
    assert gain.conversion_gain(g, rise, fall, T, 5100.0, 0.85j) == pytest.approx(expected, rel=1e-9)
    assert gain.conversion_gain_db(2 * g, rise, fall, T, 5100.0, 0.85) == pytest.approx(21.96 + 6.02, abs=0.01)


def test_a_common_phase_of_the_node_gm_does_not_move_the_gain():
    rise, fall = hrm.ideal_edges(T, overlap=18e-12)
    g = np.array(hrm.WEIGHTS, dtype=complex) * 1e-4
    assert gain.commutation(g * np.exp(0.3j), rise, fall, T) == pytest.approx(gain.commutation(g, rise, fall, T))


def test_overlap_takes_a_little_gain():
    g = np.array(hrm.WEIGHTS, dtype=complex)
    plain = gain.commutation(g, *hrm.ideal_edges(T), T)
    wide = gain.commutation(g, *hrm.ideal_edges(T, overlap=30e-12), T)
    assert 0.995 * plain < wide < plain


def test_share_known_answer_and_node_order():
    # Y_t = j / 1 kohm, R_on 1 kohm, Z_b 0: 1 / (1 + j): 0.7071 at -45 deg
    a = gain.share([1j / 1000] * 8, [1000.0] * 8, 0)
    assert np.allclose(np.abs(a), 1 / math.sqrt(2)) and np.allclose(np.degrees(np.angle(a)), -45)
    # each node takes its own admittance and switch: a node with twice the admittance and half the R_on keeps its share
    y = np.array([1j / 1000 if w == 12 else 2j / 1000 for w in hrm.WEIGHTS])
    r = np.array([1000.0 if w == 12 else 500.0 for w in hrm.WEIGHTS])
    assert np.allclose(gain.share(y, r, 0), a)
    # unequal nodes in both orders: the larger load takes the smaller share, wherever it sits
    r2 = np.array([1000.0 if w == 12 else 2000.0 for w in hrm.WEIGHTS])
    shares = np.abs(gain.share([1j / 1000] * 8, r2, 0))
    assert np.all(shares[[1, 2, 5, 6]] < shares[[0, 3, 4, 7]])
    shares = np.abs(gain.share([1j / 1000] * 8, r2[::-1], 0))
    assert np.all(shares[[1, 2, 5, 6]] < shares[[0, 3, 4, 7]])   # the weights are a palindrome: same nodes
    # the buffer's input impedance adds to the switch
    assert gain.share([1j / 1000] * 8, [900.0] * 8, 100.0) == pytest.approx(a)


def test_gain_versus_if_follows_h():
    f = np.array([1e6, 4e6, 40e6])
    h = 1 / (1 + 1j * f / 40e6)
    out = gain.gain_vs_if(20.0, h[1], f, h)
    assert out[1] == pytest.approx(20.0)
    assert out[2] - out[0] == pytest.approx(20 * math.log10(abs(h[2]) / abs(h[0])))
    assert out[2] == pytest.approx(20.0 - 3.01 + 0.04, abs=0.01)   # -3 dB at the pole, referred to |H(4 MHz)|


@pytest.mark.parametrize("bad", [[1e-3] * 7, [1e-3] * 7 + [float("nan")], "garbage"])
def test_garbled_node_gm_fails(bad):
    rise, fall = hrm.ideal_edges(T)
    with pytest.raises(ValueError):
        gain.conversion_gain(bad, rise, fall, T, 5100.0, 0.9)


def test_garbled_block_figures_fail():
    rise, fall = hrm.ideal_edges(T)
    g = np.array(hrm.WEIGHTS, dtype=complex) * 1e-4
    for r_l, h in ((0.0, 0.9), (-5100.0, 0.9), (float("nan"), 0.9), (5100.0, 0.0), (5100.0, float("inf")), ("5k", 0.9)):
        with pytest.raises(ValueError):
            gain.conversion_gain(g, rise, fall, T, r_l, h)
    with pytest.raises(ValueError):
        gain.conversion_gain(g, rise[:7], fall, T, 5100.0, 0.9)
    with pytest.raises(ValueError):
        gain.share([1j / 1000] * 8, [1000.0] * 7, 0)
    with pytest.raises(ValueError):
        gain.share([1j / 1000] * 8, [1000.0] * 7 + [-1.0], 0)
    with pytest.raises(ValueError):
        gain.share([-1j / 1000] * 8, [1000.0] * 8, 0)   # an inductive node: a sign slip upstream
    with pytest.raises(ValueError):
        gain.gain_vs_if(20.0, 1.0, [4e6, 1e6], [1.0, 1.0])
