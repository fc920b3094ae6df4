"""Figures of the offset bench from the files its deck wrote in $SIGNOFF_DIR: the DC of each output pair
averaged over 2 LO cycles after settling, in mV (offset_i_mv, offset_45_mv, offset_q_mv, offset_135_mv), and
offset_mv, the largest magnitude of the four; each pair's input DC v(b_j) - v(b_j+4) over the same window
(vb_i_mv, vb_45_mv, vb_q_mv, vb_135_mv, from bs.txt); after the guards of every whole-IP deck (meas/guards.py),
settledness among them: each pair's mean over the first and over the second LO cycle within 0.1 mV."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import guards  # noqa: E402

PAIRS = ("i", "45", "q", "135")
CYCLES = 2   # LO cycles averaged
FAILING = {f"offset_{name}_mv": 999 for name in PAIRS} | {"offset_mv": 999} | {f"vb_{name}_mv": 999 for name in PAIRS}


def window(folder):
    """[start, stop] of the average: from the settling time that the deck wrote, CYCLES LO cycles long."""
    words = (folder / "window.txt").read_text().split()
    if len(words) != 2:
        raise ValueError(f"window.txt: expected the settling and stop times, got {words!r}")
    start, written = float(words[0]), float(words[1])
    if written < start + CYCLES / guards.F_LO:
        raise ValueError(f"window.txt: the run stops at {written:g} s, before {CYCLES} LO cycles after {start:g} s")
    return start, start + CYCLES / guards.F_LO


def means_mv(t, diffs, start, stop, prefix):
    """Mean of each pair's difference over [start, stop], in mV, by trapezoids on the time points."""
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 16 or t[keep][-1] - t[keep][0] < 0.99 * (stop - start):
        raise ValueError("the record does not cover the averaging window")
    return {f"{prefix}_{name}_mv": float(np.trapezoid(d[keep], t[keep]) / (t[keep][-1] - t[keep][0])) * 1e3
            for name, d in zip(PAIRS, diffs)}


def offsets(t, outs, start, stop):
    """Each output pair's DC over [start, stop] in mV, and offset_mv, the largest magnitude of the four."""
    found = means_mv(t, [p - n for p, n in outs], start, stop, "offset")
    found["offset_mv"] = max(abs(value) for value in found.values())
    return found


def figures(folder, res="typ"):
    """(figures, guards) of the run in folder; res is the corner's rsil section."""
    data = np.loadtxt(folder / "outs.txt", skiprows=1, ndmin=2)
    los = np.loadtxt(folder / "los.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 9 or los.shape[1] != 9:
        raise ValueError("outs.txt and los.txt need time and eight columns")
    t = data[:, 0]
    outs = [(data[:, 1 + 2 * k], data[:, 2 + 2 * k]) for k in range(4)]
    start, stop = window(folder)
    found = offsets(t, outs, start, stop)
    bs = np.loadtxt(folder / "bs.txt", skiprows=1, ndmin=2)
    if bs.shape[1] != 5:
        raise ValueError("bs.txt needs time and four columns")
    found |= means_mv(bs[:, 0], bs[:, 1:].T, start, stop, "vb")
    checks = guards.check(guards.read_op(folder / "guard_op.txt"), los[:, 0], outs, los[:, 1:].T, start, stop, res)
    checks += guards.settledness(t, [p - n for p, n in outs], start, stop, guards.SETTLE_LIMIT_V["offset"])
    return found, checks


def main():
    found, checks = figures(Path(os.environ.get("SIGNOFF_DIR", ".")), os.environ.get("SIGNOFF_RES", "typ"))
    guards.report(checks, found, FAILING)


if __name__ == "__main__":
    main()
