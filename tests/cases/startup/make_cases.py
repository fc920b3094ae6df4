"""Generator of the synthetic start-up run folders in this directory (tests/test_startup_post.py).

Each folder holds a startup.txt as the startup bench's deck writes it (wrdata: time i(itca) time i(pairs)
time i(start-up leg), then time and each of the four pairs' b-node common-mode error against vbref), made of
first-order settling curves whose settle times are known: t_settle = delay + tau ln(100) for the currents (1 %),
delay + tau ln(CM0 / 5 mV) for a common-mode error that starts at CM0 and decays to 0 (5 mV band).
Run from the project's root: python3 tests/cases/startup/make_cases.py
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ITCA, PAIRS = 25e-6, 1.33e-3       # final values (typical hand itca, pairs' supply)
LN100 = np.log(100.0)
CM0 = -0.2                         # V: the b nodes' common mode starts 200 mV under vbref
CM_TAUS = (0.05e-6, 0.05e-6, 0.05e-6)   # common-mode settling of the three events: quicker than the currents


def grid():
    t = np.arange(0.0, 11.0e-6 + 1e-12, 20e-9)
    fine = [np.arange(a, a + 0.12e-6, 2e-9) for a in (3.99e-6, 4.99e-6, 7.99e-6)]
    return np.unique(np.round(np.concatenate([t, *fine]), 15))


def rise(t, start, tau, final):
    return np.where(t >= start, final * (1 - np.exp(-np.clip(t - start, 0, None) / tau)), 0.0)


def cm_wave(t, taus, final=0.0):
    """A pair's common-mode error: CM0 while the IP is off (reached with 5 ns as en falls), decaying to final from
    each event's start."""
    def fall(start, tau):
        return final + (CM0 - final) * np.exp(-np.clip(t - start, 0, None) / tau)

    def leave(start):
        return final + (CM0 - final) * (1 - np.exp(-np.clip(t - start, 0, None) / 5e-9))
    y = np.where(t >= 0.2e-6, fall(0.2e-6, taus[0]), CM0)
    y = np.where((t >= 4.0e-6) & (t < 5.0e-6), leave(4.0e-6), y)
    y = np.where((t >= 5.0e-6) & (t < 8.0e-6), fall(5.0e-6, taus[1]), y)
    y = np.where((t >= 8.0e-6) & (t < 8.05e-6), leave(8.0e-6), y)
    return np.where(t >= 8.05e-6, fall(8.05e-6, taus[2]), y)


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


def write(name, itca_taus, pairs_taus, en_off=True, pulse_off=True, cm=None):
    """cm: {pair: (taus, final)} for the pairs whose common mode differs from the quick default."""
    t = grid()
    iit = wave(t, ITCA, itca_taus, en_off, pulse_off)
    ipairs = wave(t, PAIRS, pairs_taus, en_off, pulse_off)
    isu = np.where(t < 0.5e-6, 2e-6, 0.2e-9)
    ecm = [cm_wave(t, *(cm or {}).get(j, (CM_TAUS, 0.0))) for j in range(4)]
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    cols = [t, iit, t, ipairs, t, isu] + [c for e in ecm for c in (t, e)]
    np.savetxt(folder / "startup.txt", np.column_stack(cols), fmt="%.6e")


def main():
    # worst event last: re-en itca, 0.3 us x ln 100 = 1.3816 us
    write("worst_last", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6))
    # worst event first: ramp pairs, 0.2 us + 0.3 us x ln 100 = 1.5816 us
    write("worst_first", (0.2e-6, 0.1e-6, 0.05e-6), (0.3e-6, 0.15e-6, 0.1e-6))
    # en does nothing: the currents stay on while en is low (both enable events)
    write("en_dead", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6), en_off=False, pulse_off=False)
    # the 50 ns pulse does nothing, the 1 us low time does
    write("pulse_dead", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6), pulse_off=False)
    # one pair's common mode settles last in the ramp: 0.2 us + 0.4 us x ln 40 = 1.6755 us, after the currents
    # (1.3816 us); first the pair at index 0, then the one at index 3
    slow = ((0.4e-6, 0.05e-6, 0.05e-6), 0.0)
    write("cm_slow_first", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6), cm={0: slow})
    write("cm_slow_last", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6), cm={3: slow})
    # one pair's common mode settles 8 mV off vbref in the en event: never within 5 mV there
    write("cm_off", (0.2e-6, 0.1e-6, 0.3e-6), (0.25e-6, 0.15e-6, 0.1e-6), cm={1: (CM_TAUS, 8e-3)})
    (HERE / "garbled").mkdir(exist_ok=True)
    (HERE / "garbled" / "startup.txt").write_text("0.0 1e-6 0.0 2e-3 0.0\nnot numbers here\n")


if __name__ == "__main__":
    main()
