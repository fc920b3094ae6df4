"""Post script of the "startup" bench: settle times of the bias's delivered currents.

Reads startup.txt (wrdata: time i(itca) time i(pairs' supply) time i(start-up leg)) from
$SIGNOFF_DIR. For each of the three events (supply ramp from 0 s, en rising at 5 us, en
re-rising at 8.05 us after 50 ns low) it finds the time to stay within 1 % of the final value of
both the itca current and the pairs' supply current (meas/settle.py). Failing figures:
settle_us = 4 when any event does not settle, when a final itca is more than 25 % off the hand
value (25 uA at typical rsil, scaled as 1/R_B^2 at the corner), or when the start-up leg still
carries more than 0.1 % of that core current at the end of an event window.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import guards  # noqa: E402
from meas.settle import settle_time  # noqa: E402

# itca hand value (and the core branch current): 25 uA at typical rsil; the constant-gm core's current goes as
# 1/R_B^2, so the hand value at a corner follows the rsil sheet resistance of that corner (meas/guards.py)
I_HAND = 25e-6 * guards.rsil_scale(os.environ.get("SIGNOFF_RES", "typ"))
FAIL_US = 4.0
# (name, measurement start, window end) in seconds
EVENTS = [("ramp", 0.0, 4.0e-6), ("en", 5.0e-6, 8.0e-6), ("reen", 8.05e-6, 11.0e-6)]


def load(path):
    if not path.is_file():
        sys.exit(f"startup_post: missing {path}")
    try:
        a = np.loadtxt(path)
    except ValueError as exc:
        sys.exit(f"startup_post: garbled {path}: {exc}")
    if a.ndim != 2 or a.shape[1] != 6 or a.shape[0] < 100:
        sys.exit(f"startup_post: {path} has shape {a.shape}, expected N x 6")
    t = a[:, 0]
    # drop repeated time points (ngspice may write a breakpoint twice)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], a[keep, 1], a[keep, 3], a[keep, 5]


def main():
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, iit, ipairs, isu = load(d / "startup.txt")
    worst = 0.0
    failed = []
    for name, t0, t1 in EVENTS:
        w = (t >= t0) & (t <= t1)
        if w.sum() < 10:
            sys.exit(f"startup_post: too few samples in the {name} window")
        tw = t[w]
        times = []
        for label, y in (("itca", iit[w]), ("pairs", ipairs[w])):
            ts, final = settle_time(tw, y, band=0.01, t0=t0)
            if ts is None:
                failed.append(f"{name}: {label} never settles within 1 %")
            else:
                times.append(ts)
            if label == "itca":
                itca_final = final
        su_end = abs(float(np.mean(isu[w][-5:])))
        if abs(itca_final - I_HAND) > 0.25 * I_HAND:
            failed.append(f"{name}: final itca {itca_final * 1e6:.2f} uA is more than 25 % off "
                          f"{I_HAND * 1e6:.1f} uA")
        if su_end > 1e-3 * I_HAND:
            failed.append(f"{name}: start-up leg still carries {su_end * 1e9:.2f} nA")
        s_us = max(times) * 1e6 if len(times) == 2 else FAIL_US
        worst = max(worst, s_us)
        print(f"settle_{name}_us = {s_us:.4f}")
        print(f"event {name}: final itca {itca_final * 1e6:.3f} uA, start-up leg "
              f"{su_end * 1e9:.3f} nA at the window end")
    print(f"itca_final_ua = {itca_final * 1e6:.4f}")
    for f in failed:
        print(f"startup check failed: {f}")
    print(f"settle_us = {FAIL_US if failed else worst:.4f}")


if __name__ == "__main__":
    main()
