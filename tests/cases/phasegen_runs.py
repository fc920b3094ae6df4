"""Synthetic run folders of the phasegen bench (benches/phasegen.sp's phasegen_relK.dat files) with known answers.

Each run: lo_rst falls through vdd/2 at trel (50 ps ramp); before the first lo0 rise only lo7 is high; from
t0 = trel + 1.5 ns the eight phases run in order, phase k rising through 0.8 V at t0 + k T_LO/8 + shift_k and
falling overlap later than the next phase's rise, on linear 20 ps edges (so that interpolated crossings are
exact on a 5 ps grid; 10-90 % edge 16 ps); the phasegen draws a steady 1 mA."""

import numpy as np

VDD = 1.2
T_LO = 4 / 1.598e9
EDGE = 20e-12
STOP = 11.5e-9
NAMES = ["v(lo_rst)"] + [f"v(lo{k})" for k in range(8)] + ["vpg#branch"]


def lo_wave(t, rise, width):
    """0..VDD trapezoid of period T_LO crossing 0.8 V (2/3 of VDD) upward at rise and downward at rise + width."""
    u = (t - rise + T_LO / 2) % T_LO - T_LO / 2
    return VDD * np.clip(np.minimum(u, width - u) / EDGE + 2 / 3, 0, 1)


def write_run(path, trel, shifts=None, order=range(8), overlap=16e-12, step=5e-12):
    """One release run. shifts: {phase: ps} moves that phase's edges; order: which phase takes each slot."""
    shifts = shifts or {}
    t = np.arange(0, STOP, step)
    rst = VDD * np.clip((trel + 25e-12 - t) / 50e-12, 0, 1)
    t0 = trel + 1.5e-9
    los = [None] * 8
    for slot, k in enumerate(order):
        wave = lo_wave(t, t0 + slot * T_LO / 8 + shifts.get(k, 0) * 1e-12, T_LO / 8 + overlap)
        early = t < t0 - 50e-12
        los[k] = np.where(early, VDD if k == 7 else 0.0, wave)
    np.savetxt(path, np.column_stack([t, rst, *los, np.full_like(t, -1e-3)]),
               header="time " + " ".join(NAMES), comments="", fmt="%.9e")


RELEASES = (2.6621e-9, 2.6661e-9, 3.2061e-9, 3.2101e-9)


def write_folder(folder, runs):
    """runs: one dict of write_run's keyword arguments per release."""
    for k, (trel, kwargs) in enumerate(zip(RELEASES, runs)):
        write_run(folder / f"phasegen_rel{k}.dat", trel, **kwargs)
