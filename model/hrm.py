"""Harmonic rejection of the 8-phase current-commutating passive mixer, from node gm and LO edge times.

The mixer is N = 8 transconductor nodes t_i feeding eight current buffers b_j through a rotary switch core:
switch S(i, j) conducts while lo_k is high, k = (i + j) mod 8.  Node i's current is g_i v_rf, where g_i is
its transconductance from the differential RF input (signed: nodes 4..7 are fed from rfn).  While two
phases overlap, a node sees two closed switches and its current divides equally between them.

The current into buffer j is then v_rf(t) times an effective LO

    L_j(t) = sum_i g_i s_ij(t),   s_ij(t) = on_(i+j mod 8)(t) / n_on(t),

and the I output (b0 - b4) sees L_I = L_0 - L_4.  A tone at h fLO + df lands at IF df with the weight

    c_h = sum_i g_i conj(S_i,h),   S_i,h = (1/T) integral s_i(t) exp(-j h w_LO t) dt,

so HR_h = 20 log10 |c_1 / c_h|.  With ideal weights g_i ~ sin(2 pi i/8 + pi/8) and ideal edges, c_h is zero
for every h but 8k +- 1 (the white-noise paper, section 1).  The coefficients are exact: s_ij(t) is piecewise
constant between the 16 edges, so each interval integrates in closed form.
"""

import cmath
import math

import numpy as np

N = 8
# The frequency plan of every bench: the 1.598 GHz clock at 4 fLO (benches/clock.inc, the one SPICE copy), and the
# mixer bench's three tones, each by the harmonic of fLO it sits near (IF 4, 8 and 12 MHz)
F_CLK = 1.598e9
F_LO = F_CLK / 4
T_LO = 1 / F_LO
TONES = {1: 403.5e6, 3: 1206.5e6, 5: 2009.5e6}
WEIGHTS = (12, 29, 29, 12, 12, 29, 29, 12)  # units per node: sin(pi/8) : sin(3 pi/8) as 12:29
SIGNS = (1, 1, 1, 1, -1, -1, -1, -1)  # nodes 4..7 take rfn


def ideal_gains(weights=WEIGHTS):
    """Signed node transconductances (relative) of an array with the given unit counts."""
    if len(weights) != N:
        raise ValueError(f"need {N} node weights, got {len(weights)}")
    return np.array([s * w for s, w in zip(SIGNS, weights)], dtype=complex)


def signed(node_gm):
    """Node gm as measured on each node (same sign on all eight) -> the signed gains seen from rfp - rfn."""
    g = np.asarray(node_gm, dtype=complex)
    if g.shape != (N,) or not np.all(np.isfinite(g)):
        raise ValueError(f"need {N} finite node transconductances, got {node_gm!r}")
    return g * np.array(SIGNS)


def ideal_edges(period, overlap=0.0, skew_b=0.0):
    """(rise, fall) of lo_0..lo_7 over one LO period: phase k spans [k T/8, (k+1) T/8], widened by
    overlap/2 at each end; skew_b delays the odd phases (divider B) by that much."""
    step = period / N
    rise = np.array([k * step - overlap / 2 + (skew_b if k % 2 else 0.0) for k in range(N)])
    fall = rise + step + overlap
    return rise, fall


def _check_edges(rise, fall, period):
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if rise.shape != (N,) or fall.shape != (N,) or not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError(f"need {N} finite rise and {N} finite fall times")
    width = (fall - rise) % period
    if not period > 0 or np.any(width <= 0) or np.any(width >= period / 2):
        raise ValueError(f"each LO phase must be high for a time between 0 and half the period; widths {width}")
    return rise, fall


def phase_states(rise, fall, period):
    """Intervals of one period on which the set of high phases is constant.

    Returns (starts, ends, on) with on[m, k] = 1 while phase k is high on interval m."""
    rise, fall = _check_edges(rise, fall, period)
    cuts = np.unique(np.concatenate([rise % period, fall % period, [0.0, period]]))
    cuts = cuts[np.concatenate([[True], np.diff(cuts) > 1e-9 * period])]  # edges equal to rounding are one edge
    cuts[-1] = period
    starts, ends = cuts[:-1], cuts[1:]
    mid = (starts + ends) / 2
    on = np.zeros((len(mid), N))
    for k in range(N):
        r, f = rise[k] % period, fall[k] % period
        on[:, k] = ((mid - r) % period) < ((f - r) % period)
    return starts, ends, on


def switch_spectra(rise, fall, period, harmonic):
    """S[i, j]: harmonic coefficient of s_ij(t), the share of node i's current that reaches buffer j."""
    starts, ends, on = phase_states(rise, fall, period)
    count = on.sum(axis=1)
    for m in np.flatnonzero(count == 0):  # a gap: the node capacitance holds the charge for the next phase
        after = next(n % len(count) for n in range(m + 1, m + len(count)) if count[n % len(count)] > 0)
        on[m], count[m] = on[after], count[after]
    w = 2 * math.pi / period
    if harmonic == 0:
        basis = (ends - starts) / period
    else:
        basis = (np.exp(-1j * harmonic * w * ends) - np.exp(-1j * harmonic * w * starts)) / (-1j * harmonic * w * period)
    spectra = np.zeros((N, N), dtype=complex)
    for i in range(N):
        for j in range(N):
            spectra[i, j] = np.sum(basis * on[:, (i + j) % N] / count)
    return spectra


def conversion(gains, rise, fall, period, harmonic, pair=(0, 4)):
    """c_h of the output pair (b_p - b_n): the IF phasor per unit RF phasor of a tone at h fLO + df."""
    g = np.asarray(gains, dtype=complex)
    if g.shape != (N,) or not np.all(np.isfinite(g)):
        raise ValueError(f"need {N} finite node gains")
    s = switch_spectra(rise, fall, period, harmonic)
    p, n = pair
    return np.sum(g * np.conj(s[:, p] - s[:, n]))


def hr_db(gains, rise, fall, period, harmonic, pair=(0, 4), harmonic_gains=None):
    """Harmonic rejection of the given harmonic, in dB, at the output pair (I: b0 - b4). The wanted tone converts
    through gains; the harmonic's tone through harmonic_gains, the node gains at its own frequency, where given
    (else through gains)."""
    wanted = abs(conversion(gains, rise, fall, period, 1, pair))
    unwanted = abs(conversion(gains if harmonic_gains is None else harmonic_gains, rise, fall, period, harmonic, pair))
    if wanted == 0:
        raise ValueError("the wanted tone does not convert at all")
    return math.inf if unwanted == 0 else 20 * math.log10(wanted / unwanted)


def iq_errors(i, q):
    """I/Q errors of the same tone's phasors at the I and Q outputs: (phase error in degrees, the departure of Q's
    angle against I from a quarter turn, |arg(q / i)| - 90, signed; gain error in dB, 20 log10 |q / i|, signed;
    image rejection in dB). With g = |q / i| and the phase error phi, the image's share of the wanted output is
    (1 - 2 g cos phi + g^2) / (1 + 2 g cos phi + g^2); a perfect pair rejects it without end (inf)."""
    i, q = complex(i), complex(q)
    if not (cmath.isfinite(i) and cmath.isfinite(q)) or i == 0 or q == 0:
        raise ValueError(f"need finite non-zero I and Q phasors, got {i!r} and {q!r}")
    ratio = q / i
    phase = abs(math.degrees(cmath.phase(ratio))) - 90.0
    g = abs(ratio)
    c = math.cos(math.radians(phase))
    image = 1 - 2 * g * c + g * g
    irr = math.inf if image <= 0 else 10 * math.log10((1 + 2 * g * c + g * g) / image)
    return phase, 20 * math.log10(g), irr


def noise_ratio(n):
    """TCA noise of an N-phase HRM against a simple mixer of equal gain: pi^2 / (N^2 sin^2(pi/N))
    (the white-noise paper, section 3)."""
    if n < 4 or n % 2:
        raise ValueError("N must be even and at least 4")
    return math.pi ** 2 / (n ** 2 * math.sin(math.pi / n) ** 2)


def noise_ratio_db(n):
    return 10 * math.log10(noise_ratio(n))


def hr_own_tones(gms, rise, fall, period, harmonic, pair=(0, 4)):
    """HR of the harmonic (dB) with each tone through the node gm at its own frequency (review finding B8):
    gms maps 1 and the harmonic to the eight node gm as measured (same sign on all eight); the wanted tone
    converts through gms[1], the harmonic's tone through gms[harmonic]."""
    if 1 not in gms or harmonic not in gms:
        raise ValueError(f"need the node gm at the wanted tone and at harmonic {harmonic}")
    return hr_db(signed(gms[1]), rise, fall, period, harmonic, pair, harmonic_gains=signed(gms[harmonic]))
