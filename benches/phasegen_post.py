"""phasegen bench, post: LO order, spacing, overlap, edge and power figures from the 5 release runs.

Reads phasegen_rel0.dat .. phasegen_rel4.dat (wrdata) in $SIGNOFF_DIR, supply from $SIGNOFF_VDD: four
releases at set instants and the sequencer's (run 4). For each release (lo_rst's falling 50 % crossing):
the reset state just before it (lo7 alone above the switch threshold), then the first 9 rising edges of
lo0..lo7 at the threshold (one LO cycle and one edge): they must run lo0, lo1, ..., lo7, lo0. Figures,
worst over the 5 releases:
  order_errors    phases out of order, missing rising edges, and phases in the wrong reset state
  spacing_err_ps  worst |spacing - T_LO/8| of successive rising edges (312.9 when fewer than 2 edges)
  overlap_min_ps, overlap_max_ps   fall(lo_k) - rise(lo_(k+1)) at the threshold
  edge_max_ps     slowest 10-90 % edge of any lo line after release
  p_lo_mw         phasegen supply power over one LO cycle from the first lo0 rise (largest of the runs)
A run whose edges are missing still prints every figure, with failing values.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import edges as E  # noqa: E402
from model.hrm import T_LO  # noqa: E402
THRESHOLD = 0.8  # switch threshold: v(b) 0.3 V + Vth
N_RUNS = 5
N_RISES = 9
POWER_CYCLES = 1
NAMES = ["v(lo_rst)"] + [f"v(lo{k})" for k in range(8)] + ["vpg#branch"]


def figures(folder, vdd):
    """The figures of the runs in folder (supply vdd), worst over the releases, as a dict in print order."""
    order = 0
    spacing, ovl, edge, power = [], [], [], []
    for k in range(N_RUNS):
        t, cols = E.read_wrdata(folder / f"phasegen_rel{k}.dat", NAMES)
        rst, lo, ipg = cols[0], cols[1:9], cols[9]
        rel = E.crossings(t, rst, vdd / 2, "fall")
        if len(rel) != 1:
            raise ValueError(f"run {k}: lo_rst falls {len(rel)} times, expected once")
        trel = rel[0]
        # reset state just before the release: only lo7 on
        i = np.searchsorted(t, trel - 20e-12)
        bad_reset = sum(1 for j in range(8) if (lo[j][i] > THRESHOLD) != (j == 7))
        ed = E.phase_edges(t, lo, THRESHOLD, start=trel)
        errs = E.order_errors(ed, N_RISES) + bad_reset
        order += errs
        seq = E.rise_sequence(ed)[:N_RISES]
        sp = E.spacing_errors(ed, N_RISES, T_LO) if len(seq) >= 2 else np.array([T_LO / 8])
        spacing.append(float(np.max(sp)))
        try:
            ov = E.overlaps(ed, N_RISES - 1, T_LO)
            ovl += list(ov)
        except ValueError as exc:
            print(f"# run {k}: no overlap ({exc})")
            ovl += [-T_LO / 8, T_LO / 8]
        after = t >= trel
        for v in lo:
            r, f = E.transition_times(t[after], v[after], 0.1 * vdd, 0.9 * vdd)
            edge += list(r) + list(f)
        if seq and seq[0][0] + POWER_CYCLES * T_LO <= t[-1]:
            w = (t >= seq[0][0]) & (t <= seq[0][0] + POWER_CYCLES * T_LO)
            power.append(-np.trapezoid(ipg[w], t[w]) / (t[w][-1] - t[w][0]) * vdd)
        else:
            print(f"# run {k}: no whole LO cycle after the first lo0 rise for the power")
            power.append(float("inf"))
        print(f"# run {k}: release {trel * 1e12:.1f} ps, first lo0 at "
              f"{(seq[0][0] * 1e12 if seq else float('nan')):.1f} ps, errors {errs}, "
              f"spacing {spacing[-1] * 1e12:.1f} ps")
    if not edge:
        edge = [T_LO]
    return {"order_errors": order, "spacing_err_ps": max(spacing) * 1e12, "overlap_min_ps": min(ovl) * 1e12,
            "overlap_max_ps": max(ovl) * 1e12, "edge_max_ps": max(edge) * 1e12, "p_lo_mw": max(power) * 1e3}


def main():
    found = figures(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    for name, value in found.items():
        print(f"{name} = {value:.0f}" if name == "order_errors" else f"{name} = {value:.{3 if name == 'p_lo_mw' else 2}f}")


if __name__ == "__main__":
    main()
