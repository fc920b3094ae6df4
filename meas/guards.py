"""Guards of every whole-IP deck (review finding R9): a bench that measures a dead bias or a stopped LO must
print failing figures, never a pass and never nothing.

- quiescent supply current with lo_rst held (bias, buffers and TCA on) within 25% of the hand value;
- output common mode in its window over the measuring window;
- lo0..lo7 rising in order, 312.9 ps +- 10% apart, over the measuring window.
"""

import math

import numpy as np

from meas import edges

F_LO = 1.598e9 / 4
IQ_HAND_MA = 1.8            # TCA 1.25 mA + 8 buffers and 4 CMFB ~0.45 mA + bias ~0.08 mA, lo_rst held
VCM_WINDOW = (0.45, 0.70)   # output common mode, V (CMFB reference 0.6 V, ~0.57 V measured at tt)
LO_THRESHOLD = 0.8          # switch threshold: b node (0.3 V) + Vth


def read_op(path):
    """The quiescent current (mA) that a deck wrote as 'iq_op_ma = value'."""
    text = open(path).read().strip()
    name, _, value = text.partition("=")
    if name.strip() != "iq_op_ma":
        raise ValueError(f"{path}: expected 'iq_op_ma = value', got {text!r}")
    return float(value)


def check(iq_op_ma, t, outs, los, start, stop):
    """Each guard as (name, value, ok). outs holds (p, n) pairs of output waveforms on time t."""
    found = [("iq_op_ma", iq_op_ma, abs(iq_op_ma / IQ_HAND_MA - 1) <= 0.25)]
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
