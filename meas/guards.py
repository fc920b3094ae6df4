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
# Quiescent current by hand, lo_rst held, at typical (rsil 7 ohm/sq at 27 C), every current a copy of the
# constant-gm core's 25 uA: TCA header 50 x 25 uA + its 25 uA reference = 1.275 mA; 8 buffers x (25 uA sink +
# 120 uA boost tail) = 1.16 mA; 4 CMFB x (6.25 uA tail + 12.5 uA bleed) = 0.075 mA; bias core 2 x 25 uA,
# vbpc leg 6.25 uA, vbref replica 2 x 25 uA = 0.106 mA; the vcmref divider (vdd / 80 kohm, 15 uA, left
# unscaled: 0.6 %). Sum 2.63 mA.
IQ_HAND_MA = 2.63
RSIL_OHM_SQ = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}   # at 27 C
RSIL_TC_PER_K = 3.1e-3      # rsil temperature coefficient, about +3100 ppm/K
MU_TEMP_EXP = 1.5           # carrier mobility goes as T^-1.5
VCM_WINDOW = (0.45, 0.70)   # output common mode, V (vdd/2 from the vcmref divider: 0.54-0.66 V over the supply)
LO_THRESHOLD = 0.8          # switch threshold: b node (0.3 V) + Vth


def _temp(temp):
    """The corner temperature in C: temp, else $SIGNOFF_TEMP, else 27 C (typical)."""
    if temp is None:
        import os
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return float(temp)


def rsil_scale(res="typ", temp=None):
    """R_B at the rsil corner res and temperature temp (C) over R_B at typical and 27 C."""
    if res not in RSIL_OHM_SQ:
        raise ValueError(f"no rsil corner {res!r}")
    return RSIL_OHM_SQ[res] / RSIL_OHM_SQ["typ"] * (1 + RSIL_TC_PER_K * (_temp(temp) - 27.0))


def core_scale(res="typ", temp=None):
    """How the constant-gm core's current at (res, temp) compares with typical at 27 C: it goes as
    1/(mu R_B^2), with mu ~ T^-1.5 and R_B from the rsil corner and its temperature coefficient."""
    kelvin = _temp(temp) + 273.15
    return (kelvin / 300.15) ** MU_TEMP_EXP / rsil_scale(res, temp) ** 2


# The constant-gm core's own current (its copy into itca), from the bias block's .op with the TCA header as the
# itca load (ngspice on netlist/bias.spice at each kit corner): 28.7 uA at tt, typical rsil, 27 C, 1.2 V (the
# square-law 25 uA leaves out M2's body effect). At typical rsil it moves under 2 % from -20 to 85 C (mobility's
# fall and R_B's rise cancel) and within +-4 % over tt, ff, ss, sf and fs; it goes as 1/R_B^2 with the rsil corner
# and rises ~6.6 % per 0.12 V of supply (the uncascoded mirror's output resistance).
CORE_TT_A = 28.7e-6
CORE_PER_VOLT = 0.55        # relative rise of the core current per volt of supply


def core_current(res="typ", vdd=1.2):
    """The core's current (A) at the rsil corner res and supply vdd: CORE_TT_A (R_B,typ / R_B,res)^2 (1 + 0.55/V
    (vdd - 1.2 V)). The bias block's .op lies within 16 % of it at the four corners and the four crossings:
    -0.1 % tt, +4.5 % ss_cold, -12.8 % ss_hot, -4.8 % ff_cold, +15.9 % ff 1.08 V 85 C wcs, -13.6 % ss 1.08 V
    -20 C bcs, +1.8 % sf and -0.4 % fs at 1.08 V -20 C."""
    return CORE_TT_A / rsil_scale(res, 27.0) ** 2 * (1 + CORE_PER_VOLT * (float(vdd) - 1.2))


def hand_iq_ma(res="typ", temp=None):
    """The hand value of the quiescent current at the rsil corner res and temperature temp (C)."""
    return IQ_HAND_MA * core_scale(res, temp)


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
