"""Synthetic startup_seq.txt files (the startup bench's sequencer event) with known answers.

The record runs from 11.0 to 14.4 us on a 5 ns grid, as the deck's: the supply ramps from SEQ_T0 = 11.5 us;
each current is zero until SEQ_T0 + delay, then settles as final (1 - exp(-t / tau)), so its 1 % settle time
from SEQ_T0 is delay + tau ln 100; en rises linearly from 0 to vdd over 50 ns centred on SEQ_T0 + t_en; the
sequencer's lo_rst falls from 1.2 V to 0 over 50 ns centred on each time in t_lo (times from SEQ_T0); each pair's
b-node common-mode error against vbref is CM0 until SEQ_T0 + delay, then decays to cm_final with cm_tau (within
5 mV at delay + cm_tau ln(CM0 / 5 mV) for cm_final = 0).
Columns as wrdata writes them: time i(itca) time i(pairs) time i(start-up leg) time v(en) time lo_rst, then
time and each of the four common-mode errors."""

import numpy as np

SEQ_T0 = 11.5e-6
LN100 = np.log(100.0)
ITCA, PAIRS = 25e-6, 1.33e-3   # final values, as in the three-event cases
CM0 = -0.2                     # V: the b nodes' common mode starts 200 mV under vbref


def ramp(t, centre, width, a, b):
    """a before centre - width/2, b after centre + width/2, linear between (crossing the midpoint at centre)."""
    return a + (b - a) * np.clip((t - centre) / width + 0.5, 0.0, 1.0)


def write_seq(path, itca_tau=0.25e-6, pairs_tau=0.3e-6, delay=0.2e-6, t_en=0.5e-6, t_lo=(2.6e-6,),
              itca=ITCA, pairs=PAIRS, vdd=1.2, en_before=0.0, leg_end=0.2e-9, cm_tau=0.05e-6, cm_final=0.0,
              cm_pair=0):
    """cm_tau and cm_final apply to pair cm_pair; the other three settle with 0.05 us to 0."""
    t = np.round(np.arange(11.0e-6, 14.4e-6 + 1e-12, 5e-9), 15)
    s = np.clip(t - SEQ_T0 - delay, 0, None)
    on = t >= SEQ_T0 + delay
    iit = np.where(on, itca * (1 - np.exp(-s / itca_tau)), 0.0)
    ipairs = np.where(on, pairs * (1 - np.exp(-s / pairs_tau)), 0.0)
    isu = np.where(t < SEQ_T0 + delay + 0.3e-6, 2e-6, leg_end)
    ven = ramp(t, SEQ_T0 + t_en, 50e-9, en_before, vdd) if t_en is not None else np.full_like(t, en_before)
    vlo = np.full_like(t, 1.2)
    for k, tl in enumerate(t_lo):
        # falls at tl; a second entry makes it rise again half way and fall a second time
        vlo = np.minimum(vlo, ramp(t, SEQ_T0 + tl, 50e-9, 1.2, 0.0)) if k == 0 else np.where(
            t < SEQ_T0 + (t_lo[k - 1] + tl) / 2, vlo, ramp(t, SEQ_T0 + tl, 50e-9, 1.2, 0.0))
    ecm = []
    for j in range(4):
        tau, final = (cm_tau, cm_final) if j == cm_pair else (0.05e-6, 0.0)
        ecm.append(np.where(on, final + (CM0 - final) * np.exp(-s / tau), CM0))
    cols = [t, iit, t, ipairs, t, isu, t, ven, t, vlo] + [c for e in ecm for c in (t, e)]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e")
