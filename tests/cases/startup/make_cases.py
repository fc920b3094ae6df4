"""Generator of the synthetic start-up run folders in this directory (tests/test_startup_post.py).

Each folder holds a startup.txt as the startup bench's deck writes it (wrdata: time i(itca) time i(pairs)
time i(start-up leg)), made of first-order settling curves whose 1 % settle times are known:
t_settle = delay + tau ln(100). Run from the project's root: python3 tests/cases/startup/make_cases.py
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ITCA, PAIRS = 25e-6, 1.33e-3       # final values (typical hand itca, pairs' supply)
LN100 = np.log(100.0)


def grid():
    t = np.arange(0.0, 11.0e-6 + 1e-12, 20e-9)
    fine = [np.arange(a, a + 0.12e-6, 2e-9) for a in (3.99e-6, 4.99e-6, 7.99e-6)]
    return np.unique(np.round(np.concatenate([t, *fine]), 15))


def rise(t, start, tau, final):
    return np.where(t >= start, final * (1 - np.exp(-np.clip(t - start, 0, None) / tau)), 0.0)


def wave(t, final, taus, en_off=True, pulse_off=True):
    """taus: settling time constants of the ramp, en and re-en events; a current that en does not switch
    off stays at its final value while en is low."""
    y = rise(t, 0.2e-6, taus[0], final)
    if en_off:
        off = (t >= 4.0e-6) & (t < 5.0e-6)
        y = np.where(off, final * np.exp(-np.clip(t - 4.0e-6, 0, None) / 5e-9), y)
        y = np.where((t >= 5.0e-6) & (t < 8.0e-6), rise(t, 5.0e-6, taus[1], final), y)
    if pulse_off:
        y = np.where((t >= 8.0e-6) & (t < 8.05e-6), final * np.exp(-np.clip(t - 8.0e-6, 0, None) / 5e-9), y)
        y = np.where(t >= 8.05e-6, rise(t, 8.05e-6, taus[2], final), y)
    return y


def write(name, itca_taus, pairs_taus, en_off=True, pulse_off=True):
    t = grid()
    iit = wave(t, ITCA, itca_taus, en_off, pulse_off)
    ipairs = wave(t, PAIRS, pairs_taus, en_off, pulse_off)
    isu = np.where(t < 0.5e-6, 2e-6, 0.2e-9)
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "startup.txt", np.column_stack([t, iit, t, ipairs, t, isu]), fmt="%.6e")


def main():
    # worst event last: re-en itca, 0.3 us x ln 100 = 1.3816 us
    write("worst_last", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6))
    # worst event first: ramp pairs, 0.2 us + 0.3 us x ln 100 = 1.5816 us
    write("worst_first", (0.2e-6, 0.1e-6, 0.05e-6), (0.3e-6, 0.15e-6, 0.1e-6))
    # en does nothing: the currents stay on while en is low (both enable events)
    write("en_dead", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6), en_off=False, pulse_off=False)
    # the 50 ns pulse does nothing, the 1 us low time does
    write("pulse_dead", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6), pulse_off=False)
    (HERE / "garbled").mkdir(exist_ok=True)
    (HERE / "garbled" / "startup.txt").write_text("0.0 1e-6 0.0 2e-3 0.0\nnot numbers here\n")


if __name__ == "__main__":
    main()
