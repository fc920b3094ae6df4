"""Figures of the mixer bench from the files its deck wrote in $SIGNOFF_DIR.

Gain: the 4 MHz DFT bin of the differential I (Q) output over the pin voltage of the 403.5 MHz tone, read by
a joint least-squares fit of the three tones at their exact frequencies.  HR3 (HR5): the wanted gain over the
gain of the 1206.5 (2009.5) MHz tone to 8 (12) MHz, each referred to the buffers' own response at its IF from
the deck's .ac (the specification: each rejection is referred to the gain at its own IF).  Guards: quiescent
current, output common mode, LO order, and settledness (the I and Q differential means over the first and the
last LO cycle of the window, the fitted 4, 8 and 12 MHz tones subtracted, within 20 uV at a tone level of 4 mV and in
proportion to the deck's level: meas/guards.py tone_settle_limit); a tripped guard prints failing figures, never a
pass. The I/Q phase error is 0 by the rotary core's symmetry without mismatch: the hr_mismatch bench reads it under
mismatch.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import guards, tones  # noqa: E402
from model import hrm  # noqa: E402

F_LO = hrm.F_LO
F_RF = {"w": hrm.TONES[1], "h3": hrm.TONES[3], "h5": hrm.TONES[5]}
F_IF = {"w": 4e6, "h3": 8e6, "h5": 12e6}
START, STOP = 110e-9, 360e-9   # the deck's tstart and tstop
FAILING = {"gain_db": -99, "q_gain_db": -99, "gain_min_db": -99, "hr3_db": 0, "hr5_db": 0,
           "iq_phase_err_deg": 180, "power_mw": 999, "hbuf_8_over_4_db": -99, "hbuf_12_over_4_db": -99}


def columns(path, count, rows=8):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count or len(data) < rows:
        raise ValueError(f"{path}: expected {count} columns of data, got {data.shape}")
    return data.T


def figures(folder):
    t_pins, rfp, rfn = columns(folder / "pins.txt", 3)
    t_out, ip, inn, qp, qn = columns(folder / "outs.txt", 5)
    t_lo, *los = columns(folder / "los.txt", 9)
    t_sup, isup = columns(folder / "supply.txt", 2)
    freq, h_re, h_im = columns(folder / "hbuf.txt", 3, rows=3)
    h = dict(zip(np.round(freq / 1e6).astype(int), np.abs(h_re + 1j * h_im)))
    if sorted(h) != [4, 8, 12]:
        raise ValueError(f"hbuf.txt holds {sorted(h)} MHz, not 4, 8, 12")

    tw, vpin = tones.window(t_pins, rfp - rfn, START, STOP)
    pin = tones.sine_fit(tw, vpin, list(F_RF.values()))
    out_i = tones.dft_bins(t_out, ip - inn, START, STOP, list(F_IF.values()))
    out_q = tones.dft_bins(t_out, qp - qn, START, STOP, list(F_IF.values()))

    def gain(out, key):
        return out[F_IF[key]] / pin[F_RF[key]]

    g_i, g_q = gain(out_i, "w"), gain(out_q, "w")
    wanted = abs(g_i) / h[4]
    result = {
        "gain_db": tones.db(g_i),
        "q_gain_db": tones.db(g_q),
        "hr3_db": tones.db(wanted / (abs(gain(out_i, "h3")) / h[8])),
        "hr5_db": tones.db(wanted / (abs(gain(out_i, "h5")) / h[12])),
        "iq_phase_err_deg": abs(hrm.iq_errors(g_i, g_q)[0]),
        "hbuf_8_over_4_db": tones.db(h[8] / h[4]),
        "hbuf_12_over_4_db": tones.db(h[12] / h[4]),
    }
    result["gain_min_db"] = min(result["gain_db"], result["q_gain_db"])
    keep = (t_sup >= START) & (t_sup <= STOP)
    result["power_mw"] = float(np.mean(isup[keep])) * float(os.environ.get("SIGNOFF_VDD", "nan")) * 1e3
    if not math.isfinite(result["power_mw"]):
        raise ValueError("SIGNOFF_VDD is not set: no supply power")
    iq = guards.read_op(folder / "guard_op.txt")
    res = os.environ.get("SIGNOFF_RES", "typ")
    checks = guards.check(iq, t_lo, ((ip, inn), (qp, qn)), los, START, STOP, res)
    checks += guards.settledness(t_out, (ip - inn, qp - qn), START, STOP, guards.tone_settle_limit(),
                                 list(F_IF.values()))
    return result, checks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    result, checks = figures(folder)
    guards.report(checks, result, FAILING)


if __name__ == "__main__":
    main()
