"""Post script of the "startup" bench: settle times of the bias's delivered currents.

Reads startup.txt (wrdata: time i(itca) time i(pairs' supply) time i(start-up leg), then time and the common-mode
error of each of the four pairs' b nodes, (v(b_j) + v(b_j+4))/2 - v(vbref)) from $SIGNOFF_DIR.
Three events: the supply ramp from 0 s; en rising at 5 us after 1 us low; en re-rising at 8.05 us after
50 ns low. For each it finds the time to stay within 1 % of the final value of both the itca current and the
pairs' supply current (meas/settle.py), and the time from which the b nodes' common mode of every pair stays
within 5 mV of vbref (the boost amplifiers' common-mode loops), from the event's start; the event's settle time
is the latest of the three. Each enable event must also show that en
switched the IP off: while en is low (the last fifth of the 1 us low time) both currents fall below 1 % of
their final values, and inside the 50 ns pulse both fall below half of their final values.

Failing figures: settle_us = 4 when any event does not settle, when an enable event shows no switching
off, when a final itca is more than 25 % off the hand value (meas/guards.py core_current: the core's 28.7 uA
at typical, scaled with the corner's rsil as 1/R_B^2 and with its supply), or when the
start-up leg still carries more than 0.1 % of that core current at the end of an event window, or when a pair's
b-node common mode is not within 5 mV of vbref over the last tenth of an event window.

A fourth event, the sequencer's, reads startup_seq.txt (wrdata: time and i(itca), i(pairs' supply), i(start-up
leg), v(en), the sequencer's lo_rst, the four common-mode errors): the supply ramps from 11.5 us while the
sequencer (its RTL in d_cosim) raises en through the kit's buffer and later releases lo_rst. Its settle time
(both currents within 1 % and the common modes within 5 mV, from the ramp's start, the same measure as the
others) must come before lo_rst falls. It prints
settle_seq_us, seq_en_us and seq_lo_rst_us (en rising through vdd/2 and lo_rst falling through half its 1.2 V
logic level, both from the ramp's start) and lo_rst_margin_us (lo_rst's fall less the settle time). The row's
figure stays the worst of the three events above; settle_us = 4 when the fourth fails: no settling, a final
itca off or the leg still on (as above), en not low before the ramp, en not rising once, lo_rst not falling
exactly once, lo_rst falling before en rises or before the currents and common modes have settled.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import edges, guards  # noqa: E402
from meas.settle import band_exit, settle_time  # noqa: E402

FAIL_US = 4.0
# (name, measurement start, window end, en low interval or None) in seconds
EVENTS = [("ramp", 0.0, 4.0e-6, None),
          ("en", 5.0e-6, 8.0e-6, (4.0e-6, 5.0e-6)),
          ("reen", 8.05e-6, 11.0e-6, (8.0e-6, 8.05e-6))]
SEQ_FROM = 11.0e-6      # the sequencer drives en from here
SEQ_T0 = 11.5e-6        # its supply ramp starts (and wake rises)
LOGIC_HIGH = 1.2        # the sequencer's logic level (the deck's dac_bridge)
OFF_FRACTION = 0.01     # en low for 1 us: each current below 1 % of its final value
DIP_FRACTION = 0.5      # en low for 50 ns: each current dips below half of its final value
LONG_LOW = 0.5e-6       # a low time at least this long is held to OFF_FRACTION, a shorter one to DIP_FRACTION
CM_BAND = 5e-3          # each pair's b-node common mode within 5 mV of vbref
CM_TAIL = 0.1           # ... and inside that band over at least the last tenth of the window (as meas/settle.py)
PAIRS = 4


class StartupDataError(ValueError):
    """Missing or garbled startup.txt."""


def load(path, columns=3 + PAIRS):
    """time and `columns` vectors from a wrdata file (each vector written as a time, value pair)."""
    if not path.is_file():
        raise StartupDataError(f"missing {path}")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise StartupDataError(f"garbled {path}: {exc}") from exc
    if a.ndim != 2 or a.shape[1] != 2 * columns or a.shape[0] < 100:
        raise StartupDataError(f"{path} has shape {a.shape}, expected N x {2 * columns}")
    if not np.all(np.isfinite(a)):
        raise StartupDataError(f"{path} holds values that are not numbers")
    t = a[:, 0]
    # drop repeated time points (ngspice may write a breakpoint twice)
    keep = np.concatenate(([True], np.diff(t) > 0))
    if not np.all(np.diff(t[keep]) > 0):
        raise StartupDataError(f"{path}: time does not rise")
    return (t[keep], *(a[keep, 2 * k + 1] for k in range(columns)))


def cm_settle(t, errors, t0):
    """(time from t0 after which every pair's common-mode error stays within CM_BAND, worst final |error|).

    t: samples of the window; errors: one array per pair (V). The time is None when the worst error is outside the
    band at the window's end or when the settled stretch is shorter than CM_TAIL of the window (no settling)."""
    if len(errors) != PAIRS:
        raise StartupDataError(f"expected {PAIRS} common-mode errors, got {len(errors)}")
    worst = np.max(np.abs(np.vstack(errors)), axis=0)
    tail_start = t[-1] - CM_TAIL * (t[-1] - t[0])
    final = float(np.max(worst[t >= tail_start]))
    return band_exit(t, worst, -CM_BAND, CM_BAND, t0, tail_start), final


def evaluate_seq(t, iit, ipairs, isu, ven, vlo, *rest):
    """The sequencer's event: (lines, failures). rest: the four pairs' common-mode errors, then i_hand and vdd.
    Times in the lines are from the ramp's start, SEQ_T0."""
    *ecm, i_hand, vdd = rest
    lines, failed = [], []
    w = t >= SEQ_T0
    if w.sum() < 10 or t[-1] < SEQ_T0 + 1e-6:
        raise StartupDataError("too few samples in the sequencer's event")
    settle, finals = [], {}
    for label, y in (("itca", iit), ("pairs", ipairs)):
        ts, final = settle_time(t[w], y[w], band=0.01, t0=SEQ_T0)
        finals[label] = final
        if ts is None:
            failed.append(f"seq: {label} never settles within 1 %")
        else:
            settle.append(ts)
    ts, cm_final = cm_settle(t[w], [e[w] for e in ecm], SEQ_T0)
    if ts is None:
        failed.append(f"seq: the b nodes' common mode is not held within 5 mV of vbref ({cm_final * 1e3:.2f} mV "
                      "at the end)")
    else:
        settle.append(ts)
    if abs(finals["itca"] - i_hand) > 0.25 * i_hand:
        failed.append(f"seq: final itca {finals['itca'] * 1e6:.2f} uA is more than 25 % off {i_hand * 1e6:.2f} uA")
    su_end = abs(float(np.mean(isu[w][-5:])))
    if su_end > 1e-3 * i_hand:
        failed.append(f"seq: start-up leg still carries {su_end * 1e9:.2f} nA")
    before = (t >= SEQ_FROM + 0.1e-6) & (t < SEQ_T0)
    if before.sum() < 2 or np.max(ven[before]) > 0.1 * vdd:
        failed.append("seq: en is not low before the ramp")
    en_up = [float(x) for x in edges.crossings(t, ven, vdd / 2, "rise") if x >= SEQ_T0]
    lo_down = [float(x) for x in edges.crossings(t, vlo, LOGIC_HIGH / 2, "fall") if x >= SEQ_FROM]
    if len(en_up) != 1:
        failed.append(f"seq: en rises {len(en_up)} times after the ramp starts, expected once")
    if len(lo_down) != 1:
        failed.append(f"seq: lo_rst falls {len(lo_down)} times, expected once")
    s_us = max(settle) * 1e6 if len(settle) == 3 else float("nan")
    lines.append(f"settle_seq_us = {s_us:.4f}")
    if en_up:
        lines.append(f"seq_en_us = {(en_up[0] - SEQ_T0) * 1e6:.4f}")
    if lo_down:
        lo_us = (lo_down[0] - SEQ_T0) * 1e6
        lines.append(f"seq_lo_rst_us = {lo_us:.4f}")
        if en_up and lo_down[0] <= en_up[0]:
            failed.append("seq: lo_rst falls before en rises")
        if len(settle) == 3:
            margin = lo_us - s_us
            lines.append(f"lo_rst_margin_us = {margin:.4f}")
            if margin <= 0:
                failed.append(f"seq: lo_rst falls {-margin:.3f} us before the currents settle")
    lines.append(f"event seq: final itca {finals['itca'] * 1e6:.3f} uA, start-up leg {su_end * 1e9:.3f} nA, "
                 f"worst b-node common mode {cm_final * 1e3:.3f} mV off vbref at the record's end")
    return lines, failed


def switched_off(t, y, final, low):
    """Whether current y fell far enough while en was low: (ok, level reached as a fraction of final)."""
    lo, hi = low
    if hi - lo >= LONG_LOW:
        w = (t >= hi - 0.2 * (hi - lo)) & (t <= hi)
        limit = OFF_FRACTION
        if w.sum() < 2:
            raise StartupDataError("too few samples while en is low")
        level = float(np.max(np.abs(y[w])))
    else:
        w = (t >= lo) & (t <= hi)
        limit = DIP_FRACTION
        if w.sum() < 2:
            raise StartupDataError("too few samples inside the en pulse")
        level = float(np.min(np.abs(y[w])))
    frac = level / abs(final) if final else float("inf")
    return frac < limit, frac


def evaluate(t, iit, ipairs, isu, *rest):
    """Per event settle times (us) and the failures; the figure is the worst event, or FAIL_US. rest: the four
    pairs' common-mode errors, then i_hand."""
    *ecm, i_hand = rest
    worst, failed, lines, itca_final = 0.0, [], [], float("nan")
    for name, t0, t1, low in EVENTS:
        w = (t >= t0) & (t <= t1)
        if w.sum() < 10:
            raise StartupDataError(f"too few samples in the {name} window")
        tw = t[w]
        times, finals = [], {}
        for label, y in (("itca", iit), ("pairs", ipairs)):
            ts, final = settle_time(tw, y[w], band=0.01, t0=t0)
            finals[label] = final
            if ts is None:
                failed.append(f"{name}: {label} never settles within 1 %")
            else:
                times.append(ts)
            if low is not None:
                ok, frac = switched_off(t, y, final, low)
                lines.append(f"event {name}: {label} at {frac * 100:.3g} % of its final value while en is low")
                if not ok:
                    failed.append(f"{name}: en low left {label} at {frac * 100:.3g} % of its final value")
        ts, cm_final = cm_settle(tw, [e[w] for e in ecm], t0)
        if ts is None:
            failed.append(f"{name}: the b nodes' common mode is not held within 5 mV of vbref "
                          f"({cm_final * 1e3:.2f} mV at the window end)")
        else:
            times.append(ts)
            lines.append(f"event {name}: b-node common mode within 5 mV of vbref from {ts * 1e6:.4f} us")
        itca_final = finals["itca"]
        su_end = abs(float(np.mean(isu[w][-5:])))
        if abs(itca_final - i_hand) > 0.25 * i_hand:
            failed.append(f"{name}: final itca {itca_final * 1e6:.2f} uA is more than 25 % off "
                          f"{i_hand * 1e6:.2f} uA")
        if su_end > 1e-3 * i_hand:
            failed.append(f"{name}: start-up leg still carries {su_end * 1e9:.2f} nA")
        s_us = max(times) * 1e6 if len(times) == 3 else FAIL_US
        if any(f.startswith(f"{name}:") for f in failed):
            s_us = FAIL_US
        worst = max(worst, s_us)
        lines.append(f"settle_{name}_us = {s_us:.4f}")
        lines.append(f"event {name}: final itca {itca_final * 1e6:.3f} uA, start-up leg "
                     f"{su_end * 1e9:.3f} nA, worst b-node common mode {cm_final * 1e3:.3f} mV off vbref "
                     "at the window end")
    lines.append(f"itca_final_ua = {itca_final * 1e6:.4f}")
    lines.append(f"itca_hand_ua = {i_hand * 1e6:.4f}")
    return (FAIL_US if failed else worst), failed, lines


def main():
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    i_hand = guards.core_current(os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_VDD", "1.2"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        data = load(d / "startup.txt")
        figure, failed, lines = evaluate(*data, i_hand)
        seq_lines, seq_failed = evaluate_seq(*load(d / "startup_seq.txt", 5 + PAIRS), i_hand, vdd)
    except StartupDataError as exc:
        sys.exit(f"startup_post: {exc}")
    lines += seq_lines
    if seq_failed:
        failed += seq_failed
        figure = FAIL_US
    for line in lines:
        print(line)
    for f in failed:
        print(f"startup check failed: {f}")
    print(f"settle_us = {figure:.4f}")


if __name__ == "__main__":
    main()
