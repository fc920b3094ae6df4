"""Conversion gain of the 8-phase current-commutating passive HRM from its block parameters.

Node i (i = 0..7) is a Norton source: g_t,i v_pin,i into a short at its output t_i, with output admittance Y_t,i
(its own drains through Cout, Cout's plates, the switches' junctions, the t wire). Its load is the closed switch,
R_on,i, in series with the buffer input Z_b. The share of its current that reaches the buffer is then

    a_i = 1 / (1 + Y_t,i (R_on,i + Z_b)),         g_b,i = a_i g_t,i                                   (1)

(all at the RF tone, 403.5 MHz). The rotary switch commutates g_b,i into the buffer pair (b0, b4) with the share
s_i,j(t) of model/hrm.py; the IF phasor of the differential current i_b0 - i_b4 per RF phasor at the node's own pin
is c_1 = sum_i sign_i g_b,i conj(S_i,0 - S_i,4) at the first LO harmonic (hrm.conversion), where sign_i = -1 for
the nodes on rfn. A balanced source puts half of the differential pin voltage on each pin, so the differential
current per differential pin volt is c_1 / 2. The pair turns it into the differential output through its
transimpedance Z_T(f) = R_L H(f) (R_L per side; H(f) holds the buffers' current gain, the pole R_L C_L and the
CMFB, from the pair's .ac), so

    G(f_IF) = |c_1| / 2 x R_L x |H(f_IF)|.                                                            (2)

With ideal weights, ideal edges and H = 1, |c_1| / 2 = 0.0932 G_tot (G_tot = sum |g_i|): the gain factor of the
architecture, G = 0.093 G_tot R_L eta, with eta the product of the shares and |H|.
"""

import math

import numpy as np

from model import hrm


def _finite(name, values, shape=None):
    values = np.asarray(values, dtype=complex)
    if (shape is not None and values.shape != shape) or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be {'%d ' % shape[0] if shape else ''}finite values, got {values!r}")
    return values


def share(y_t, r_on, z_b):
    """Eq. 1: the share a_i of each node's short-circuit current that reaches its buffer. y_t: each node's output
    admittance (S, complex), r_on: each node's switch on-resistance (ohm), z_b: the buffer input impedance (ohm,
    complex; one value or one a node), all at the RF tone."""
    y_t = _finite("y_t", y_t, (hrm.N,))
    r_on = np.asarray(r_on, dtype=float)
    if r_on.shape != (hrm.N,) or not np.all(np.isfinite(r_on)) or np.any(r_on <= 0):
        raise ValueError(f"r_on must be {hrm.N} positive finite resistances, got {r_on!r}")
    z_b = np.broadcast_to(_finite("z_b", z_b), (hrm.N,))
    if np.any(y_t.real < 0) or np.any(y_t.imag <= 0):
        raise ValueError("a node's output admittance must be capacitive and passive")
    if np.any(z_b.real < 0):
        raise ValueError("the buffer input impedance must be passive")
    return 1 / (1 + y_t * (r_on + z_b))


def commutation(g_b, rise, fall, period, pair=(0, 4)):
    """|c_1| / 2: the IF differential current into the buffer pair per differential RF pin volt (S), from the node
    gm into the buffers g_b (complex, as measured from each node's own pin: same sign on all eight) and the 16
    LO edge times."""
    g = hrm.signed(g_b)
    return abs(hrm.conversion(g, rise, fall, period, 1, pair)) / 2


def gain_factor(rise, fall, period):
    """|c_1| / 2 / G_tot for ideal 12:29 weights and the given edges: 0.0932 for ideal edges."""
    g = np.array(hrm.WEIGHTS, dtype=complex)
    return commutation(g, rise, fall, period) / float(np.sum(np.abs(g)))


def conversion_gain(g_b, rise, fall, period, r_l, h_if):
    """Eq. 2: the conversion gain (V/V), differential RF pins to the differential output, at the IF where the
    pair's normalised transimpedance is h_if (|Z_T| / R_L; complex or its magnitude). r_l: R_L per side (ohm)."""
    if not (isinstance(r_l, (int, float)) and math.isfinite(r_l) and r_l > 0):
        raise ValueError(f"R_L must be a positive finite resistance, got {r_l!r}")
    h = complex(h_if)
    if not (math.isfinite(h.real) and math.isfinite(h.imag)) or h == 0:
        raise ValueError(f"H(f_IF) must be finite and non-zero, got {h_if!r}")
    return commutation(g_b, rise, fall, period) * r_l * abs(h)


def conversion_gain_db(g_b, rise, fall, period, r_l, h_if):
    return 20 * math.log10(conversion_gain(g_b, rise, fall, period, r_l, h_if))


def gain_vs_if(gain_db_at_ref, h_ref, freqs, h_of_f):
    """The model's gain (dB) at each IF in freqs: the gain at the reference IF scaled by |H(f)| / |H(f_ref)|."""
    h_of_f = np.abs(_finite("H(f)", h_of_f))
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != h_of_f.shape or np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0) or np.any(h_of_f == 0):
        raise ValueError("need rising positive IFs, each with a non-zero H")
    if not (math.isfinite(gain_db_at_ref) and abs(complex(h_ref)) > 0):
        raise ValueError("need a finite reference gain and a non-zero H at the reference IF")
    return gain_db_at_ref + 20 * np.log10(h_of_f / abs(complex(h_ref)))
