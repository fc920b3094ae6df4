"""The datasheet's plots (tools/datasheet.py): small PNGs, 600 x 400 pixels, matplotlib's Agg.

Readers of the run files the plots take (each fails on a missing or garbled file), the output spectrum, and the
three figures: conversion gain against IF, HR3 and HR5 over corners and samples, the mixer's output spectrum.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import tones  # noqa: E402

SIZE, DPI = (6, 4), 100  # 600 x 400 pixels
GAIN_IF_HEADER = "# if_hz gain_db"


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_gain_if(path):
    """The model bench's gain_if.txt: '# if_hz gain_db (model ...)', then IF in Hz and gain in dB, IF rising."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing (the model bench writes it in its tt run folder)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(GAIN_IF_HEADER):
        raise ValueError(f"{path}: the first line is not '{GAIN_IF_HEADER} ...'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        parts = line.split()
        try:
            pair = [float(part) for part in parts]
        except ValueError:
            pair = []
        if len(pair) != 2 or not all(map(math.isfinite, pair)) or pair[0] <= 0:
            raise ValueError(f"{path}, line {number}: not a positive IF and a finite gain: {line!r}")
        rows.append(pair)
    data = np.array(rows)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: needs two or more points with IF rising")
    return data[:, 0], data[:, 1]


def read_outs(path):
    """The mixer bench's outs.txt (wrdata, one time column): t, v(ip), v(in), v(qp), v(qn)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["time"]:
        raise ValueError(f"{path}: the first line is not wrdata's vector names")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 16 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected 5 finite columns (t ip in qp qn), got {data.shape}")
    return data.T


def spectrum(time, value, start, stop, points=1 << 14):
    """One-sided amplitude spectrum of value over [start, stop): (f in Hz, peak amplitude in V) at the DFT bins
    (spacing 1/(stop - start)).  The window is rectangular over the whole record: the mixer deck's window holds
    whole periods of every IF tone (1, 2, 3 of 4, 8, 12 MHz in 250 ns) and of the LO, so each tone falls on its
    own bin and leaks nothing into the others, while a tapered window's main lobe (Hann: +-2 bins) would lay the
    4 MHz tone over the 8 and 12 MHz ones, which lie one and two bins from it."""
    _, uniform = tones.resample(time, value, start, stop, points)
    amplitude = np.abs(np.fft.rfft(uniform)) / points
    amplitude[1:] *= 2  # one-sided: a sine of peak A reads A
    return np.arange(len(amplitude)) / (stop - start), amplitude


def dbv(volts):
    return 20 * np.log10(np.maximum(volts, 1e-12))


def gain_plot(png, if_hz, gain_db, corner_gains, limit_db, title):
    """Model gain against IF, with the transistors' gain at 4 MHz of each corner marked: corner_gains [(corner, dB)]."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.semilogx(if_hz / 1e6, gain_db, "-", color="C0", label="model, tt")
    for n, (corner, gain) in enumerate(corner_gains):
        ax.plot(4, gain, "o", color=f"C{n + 1}", label=f"transistors, {corner}: {gain:.2f} dB")
    if limit_db is not None:
        ax.axhline(limit_db, color="k", ls="--", lw=0.8, label=f"limit {limit_db:g} dB")
    ax.set_xlabel("IF (MHz)")
    ax.set_ylabel("conversion gain, RF pins to I (dB)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def hr_plot(png, corners, hr3, hr5, sample_sets, limits, baseline, title):
    """Left: HR3 and HR5 of the whole mixer at each corner. Right: HR3 of each mismatch sample, per bench.
    hr3, hr5: {corner: dB}; sample_sets: [(label, [(sample, dB)])]; limits: {'corner': dB, 'samples': dB}."""
    plt = _plt()
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True, gridspec_kw={"width_ratios": [1, 1.4]})
    x = np.arange(len(corners))
    left.plot(x, [hr3.get(c, np.nan) for c in corners], "o", color="C0", label="HR3")
    left.plot(x, [hr5.get(c, np.nan) for c in corners], "s", color="C1", label="HR5")
    left.axhline(limits["corner"], color="k", ls="--", lw=0.8, label=f"limit {limits['corner']:g} dB")
    left.axhline(baseline["ideal_hr3_db"], color="C0", ls=":", lw=0.8, label=f"ideal 12:29, HR3 {baseline['ideal_hr3_db']:.1f}")
    left.axhline(baseline["ideal_hr5_db"], color="C1", ls=":", lw=0.8, label=f"ideal 12:29, HR5 {baseline['ideal_hr5_db']:.1f}")
    left.axhline(baseline["square_hr3_db"], color="C3", ls="-.", lw=0.8, label=f"square wave, HR3 {baseline['square_hr3_db']:.2f}")
    left.set_xticks(x, corners, fontsize=7)
    left.set_ylabel("rejection (dB)")
    left.set_title("whole mixer, corners", fontsize=8)
    left.set_ylim(0, 85)
    left.legend(fontsize=6, loc="lower left")
    for n, (label, points) in enumerate(sample_sets):
        if points:
            right.plot([s for s, _ in points], [v for _, v in points], "o^"[n % 2], color=f"C{n + 4}", ms=4, label=label)
    right.axhline(limits["samples"], color="k", ls="--", lw=0.8, label=f"limit {limits['samples']:g} dB")
    if limits.get("stretch") is not None:
        right.axhline(limits["stretch"], color="k", ls=":", lw=0.8, label=f"stretch {limits['stretch']:g} dB")
    right.set_xlabel("mismatch sample, tt")
    right.set_title("HR3 under mismatch", fontsize=8)
    right.legend(fontsize=6, loc="lower left")
    for ax in (left, right):
        ax.grid(True, lw=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def spectrum_plot(png, freq, amplitude, marks, title, top_hz=50e6):
    """dBV (peak) of the DFT bins up to top_hz, with the marked tones {label: Hz}."""
    plt = _plt()
    keep = freq <= top_hz + 1
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    level = dbv(amplitude[keep])
    floor = max(level.min(), level.max() - 140) - 10  # bins below show at the floor
    level = np.maximum(level, floor)
    ax.vlines(freq[keep] / 1e6, floor, level, color="C0", lw=1.5)
    ax.plot(freq[keep] / 1e6, level, "o", color="C0", ms=3)
    for label, f in marks.items():
        n = int(round(f / (freq[1] - freq[0])))
        if abs(f / (freq[1] - freq[0]) - n) > 1e-6 or not keep[n]:
            raise ValueError(f"the tone at {f:g} Hz is not a DFT bin up to {top_hz:g} Hz")
        ax.annotate(f"{label}\n{level[n]:.1f} dBV", (f / 1e6, level[n]), textcoords="offset points", xytext=(6, 4), fontsize=7)
        ax.plot(f / 1e6, level[n], "o", color="C3", ms=5)
    ax.set_ylim(floor, level.max() + 15)
    ax.set_xlim(-1, top_hz / 1e6 + 1)
    ax.set_xlabel("IF (MHz)")
    ax.set_ylabel("v(ip) - v(in), dBV (peak)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
