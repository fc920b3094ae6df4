"""array bench post script: HR3 of the drawn array through the model, and its node gm ratios.

Reads from $SIGNOFF_DIR what benches/array.sp wrote (wrdata, one row each):
  gm.txt            three rows (403.5, 1206.5, 2009.5 MHz; the last unused): frequency, then Re and Im of node gm 0..7 (from the pins)
  tca_op.txt        itca_op_ma: the tca's own supply current at the .op, mA
Prints the transconductors' guard (design law 11, meas/guards.py tca_check: the tca's supply current and the sum of
its node gm at 403.5 MHz, each within 25 % of its hand value; a tripped guard prints hr3_db = 0), then:
  hr3_db            20 log10 |c_1 / c_3| of the I output, model.hrm with ideal LO edges, c_1 from the node
                    gains at 403.5 MHz and c_3 from those at 1206.5 MHz (each harmonic with its own gains)
  gm_node<i>_ms     |gm| of node i at 403.5 MHz from its RF pin
  ratio_err1_pct, ratio_err3_pct  worst over the 16 (12-unit, 29-unit) pairs of |(g_29/g_12)(12/29) - 1|,
                    complex, at 403.5 and at 1206.5 MHz; ratio_err_pct the worse of the two
The array's own C_o and C_o/gm (mismatch off) are printed by benches/merge.py.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import guards  # noqa: E402
from model import hrm  # noqa: E402

FREQS = tuple(hrm.TONES.values())
TWELVE, TWENTYNINE = (0, 3, 4, 7), (1, 2, 5, 6)
FAILING = {"hr3_db": 0.0}


def read_rows(path, values, freqs):
    """The wrdata rows of path, one a frequency in freqs, each then `values` complex numbers."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (len(freqs), 1 + 2 * values):
        raise ValueError(f"{path}: expected {len(freqs)} rows of frequency and {values} complex values, "
                         f"got {data.shape}")
    for row, freq in zip(data, freqs):
        if abs(row[0] - freq) > 1e-6 * freq:
            raise ValueError(f"{path}: frequency {row[0]:.6g} Hz, expected {freq:.6g} Hz")
    out = data[:, 1::2] + 1j * data[:, 2::2]
    if not np.all(np.isfinite(out)):
        raise ValueError(f"{path}: values not finite")
    return out


def ratio_error_pct(gm):
    """Worst |(g_29 / g_12)(12/29) - 1| over the 16 pairs, in %."""
    return max(abs(gm[j] / gm[i] * 12 / 29 - 1) * 100 for i in TWELVE for j in TWENTYNINE)


def hr3_db(gm1, gm3):
    """HR3 of the I output with ideal edges: the wanted tone with the 403.5 MHz gains, the third with 1206.5 MHz."""
    rise, fall = hrm.ideal_edges(hrm.T_LO)
    return hrm.hr_own_tones({1: gm1, 3: gm3}, rise, fall, hrm.T_LO, 3)


def figures(folder):
    """(guards, figures) of the run in folder."""
    folder = Path(folder)
    gm1, gm3, _ = -read_rows(folder / "gm.txt", 8, FREQS)  # current into the buffer is -gm v
    checks = guards.tca_check(guards.read_op(folder / "tca_op.txt", "itca_op_ma") * 1e-3, gm1)
    out = {"itca_ma": guards.read_op(folder / "tca_op.txt", "itca_op_ma"),
           "gtot_ms": float(np.sum(np.abs(gm1))) * 1e3, "hr3_db": hr3_db(gm1, gm3)}
    for i, g in enumerate(gm1):
        out[f"gm_node{i}_ms"] = abs(g) * 1e3
    out["ratio_err1_pct"] = ratio_error_pct(gm1)
    out["ratio_err3_pct"] = ratio_error_pct(gm3)
    out["ratio_err_pct"] = max(out["ratio_err1_pct"], out["ratio_err3_pct"])
    return checks, out


def main():
    guards.report(*figures(os.environ.get("SIGNOFF_DIR", ".")), FAILING)


if __name__ == "__main__":
    main()
