"""Guards of every whole-IP deck (review finding R9): a bench that measures a dead bias or a stopped LO must
print failing figures, never a pass and never nothing.

- quiescent supply current with lo_rst held (bias, buffers and TCA on) within 25% of the hand value at the
  corner's rsil;
- output common mode in its window over the measuring window;
- lo0..lo7 rising in order, 312.9 ps +- 10% apart, over the measuring window.
"""

import math

import numpy as np

from meas import edges

F_LO = 1.598e9 / 4
# Quiescent current by hand, lo_rst held, typical rsil: TCA header 50 x 25 uA + its 25 uA reference = 1.275 mA;
# 8 buffers x (25 uA sink + 60 uA boost tail) = 0.68 mA; 4 CMFB tails x 25 uA = 0.10 mA; bias core, reference
# leg and cascode diode ~0.08 mA. Sum 2.14 mA. Every current is a copy of the constant-gm core's, which goes
# as 1/R_B^2: the hand value at a corner scales with the rsil sheet resistance of that corner (about 7 ohm/sq,
# bcs 6.02, wcs 7.98).
IQ_HAND_MA = 2.14
RSIL_OHM_SQ = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}
VCM_WINDOW = (0.45, 0.70)   # output common mode, V (CMFB reference 0.6 V, ~0.57 V measured at tt)
LO_THRESHOLD = 0.8          # switch threshold: b node (0.3 V) + Vth


def rsil_scale(res="typ"):
    """How a constant-gm current at the rsil corner res compares with typical: (R_typ / R_res)^2."""
    if res not in RSIL_OHM_SQ:
        raise ValueError(f"no rsil corner {res!r}")
    return (RSIL_OHM_SQ["typ"] / RSIL_OHM_SQ[res]) ** 2


def hand_iq_ma(res="typ"):
    """The hand value of the quiescent current at the rsil corner res."""
    return IQ_HAND_MA * rsil_scale(res)


def read_op(path):
    """The quiescent current (mA) that a deck wrote as 'iq_op_ma = value'."""
    text = open(path).read().strip()
    name, _, value = text.partition("=")
    if name.strip() != "iq_op_ma":
        raise ValueError(f"{path}: expected 'iq_op_ma = value', got {text!r}")
    return float(value)


def check(iq_op_ma, t, outs, los, start, stop, res="typ"):
    """Each guard as (name, value, ok). outs holds (p, n) pairs of output waveforms on time t; res is the
    corner's rsil section (typ, bcs, wcs)."""
    found = [("iq_op_ma", iq_op_ma, abs(iq_op_ma / hand_iq_ma(res) - 1) <= 0.25)]
    t = np.asarray(t, dtype=float)
    keep = (t >= start) & (t <= stop)
    if not keep.any():
        raise ValueError("no sample inside the measuring window")
    for n, (p, m) in enumerate(outs):
        vcm = float(np.mean((np.asarray(p)[keep] + np.asarray(m)[keep]) / 2))
        found.append((f"vcm{n}_v", vcm, VCM_WINDOW[0] <= vcm <= VCM_WINDOW[1]))
    lo = edges.phase_edges(t, los, LO_THRESHOLD, start=start)
    seq = [(time, k) for time, k in edges.rise_sequence(lo) if time <= stop]
    count = max(int((stop - start) * F_LO * 8) - 8, 1)  # rises of whole phases inside the window
    first = seq[0][1] if seq else 0
    errors = edges.order_errors(lo, count, first=first)
    spacing = float(np.max(edges.spacing_errors(lo, count, 1 / F_LO))) if len(seq) >= 2 else math.inf
    found.append(("lo_order_errors", errors, errors == 0))
    found.append(("lo_spacing_err_ps", spacing * 1e12, spacing <= 0.1 / (8 * F_LO)))
    return found


def report(found, figures, failing):
    """Print the guards and the figures; a tripped guard replaces every figure by its failing value."""
    tripped = [name for name, _, ok in found if not ok]
    for name, value, _ in found:
        print(f"{name} = {value:.6g}")
    if tripped:
        print(f"guard tripped: {', '.join(tripped)}; the figures below are failing values, not measurements")
        figures = {name: failing[name] for name in figures}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return not tripped


# Settledness (review finding B10): the differential mean over the first and over the last whole LO cycle of the
# measuring window, after the fitted tones are subtracted, may differ by no more than this much (V).
SETTLE_LIMIT_V = {"mixer": 20e-6, "offset": 0.1e-3, "ring": 0.1e-3}


def cycle_mean(t, v, start, stop):
    """Mean of v over [start, stop] by trapezoids, the end values interpolated on the time points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"{start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(vv, tt) / (stop - start))


def settledness(t, diffs, start, stop, limit, tones=()):
    """The settledness guard of each differential signal in diffs over the window [start, stop]: DC and a sine at
    each frequency of tones are fitted jointly over the window, the tones (not the DC) are subtracted, and the mean
    of what is left over the first whole LO cycle of the window is compared with its mean over the last whole LO
    cycle. Returns (name, drift in uV, ok) per signal, ok while the drift is within limit (V)."""
    from meas import tones as tone_fit  # a function-level import keeps guards importable on its own
    t = np.asarray(t, dtype=float)
    cycle = 1 / F_LO
    if stop - start < 2 * cycle * (1 - 1e-9):
        raise ValueError(f"a window of {stop - start:g} s holds fewer than two whole LO cycles")
    if not limit > 0:
        raise ValueError(f"the settledness limit must be positive, got {limit!r}")
    found = []
    for n, diff in enumerate(diffs):
        tw, vw = tone_fit.window(t, diff, start, stop)
        rest = np.asarray(diff, dtype=float)
        if len(tones):
            for f, amp in tone_fit.sine_fit(tw, vw, tones).items():
                rest = rest - np.real(amp * np.exp(2j * np.pi * f * t))
        drift = abs(cycle_mean(t, rest, stop - cycle, stop) - cycle_mean(t, rest, start, start + cycle))
        found.append((f"drift{n}_uv", drift * 1e6, drift <= limit))
    return found
