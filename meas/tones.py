"""Tone readers: least-squares sine fit at known frequencies, and DFT bins over whole periods.

The mixer bench reads the RF pin tones by a joint least-squares fit at their exact frequencies (a 250 ns window
holds 100.875, 301.625 and 502.375 of their periods, so FFT bins would read them low), and the IF outputs by
their DFT bins (4, 8 and 12 MHz are whole periods of the window).
"""

import numpy as np

from meas.series import checked


def _series(time, value):
    return checked(time, value, least=8)


def window(time, value, start, stop):
    """The samples with start <= t <= stop."""
    t, v = _series(time, value)
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise ValueError(f"window {start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    keep = (t >= start) & (t <= stop)
    return t[keep], v[keep]


def sine_fit(time, value, freqs):
    """Joint least-squares fit of DC plus a sine at each frequency. Returns {f: complex amplitude}, where the
    signal is sum |A| cos(2 pi f t + angle(A)). Time points may be uneven (ngspice's own steps)."""
    t, v = _series(time, value)
    freqs = [float(f) for f in freqs]
    if not freqs or any(not np.isfinite(f) or f <= 0 for f in freqs) or len(set(freqs)) != len(freqs):
        raise ValueError(f"need distinct positive frequencies, got {freqs!r}")
    # Uneven steps: weight each sample by the time it stands for, so dense edges don't dominate.
    dt = np.gradient(t)
    columns = [np.ones_like(t)]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    a = np.stack(columns, axis=1) * np.sqrt(dt)[:, None]
    coef, *_ = np.linalg.lstsq(a, v * np.sqrt(dt), rcond=None)
    return {f: complex(coef[1 + 2 * n], -coef[2 + 2 * n]) for n, f in enumerate(freqs)}


def resample(time, value, start, stop, points):
    """Uniform samples over [start, stop) by linear interpolation."""
    t, v = _series(time, value)
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start or points < 8:
        raise ValueError(f"can't resample {start:g}..{stop:g} s from the record {t[0]:g}..{t[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def dft_bins(time, value, start, stop, freqs, points=1 << 15):
    """Complex amplitude (as in sine_fit) of each frequency, read from its DFT bin over [start, stop).
    Each frequency must be a whole number of periods of the window."""
    length = stop - start
    _, uniform = resample(time, value, start, stop, points)
    found = {}
    for f in freqs:
        cycles = f * length
        if f <= 0 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) >= points // 2:
            raise ValueError(f"{f:g} Hz is not a whole number of periods of a {length:g} s window")
        k = int(round(cycles))
        found[f] = complex(2 * np.sum(uniform * np.exp(-2j * np.pi * k * np.arange(points) / points)) / points)
    return found


def db(ratio):
    ratio = abs(ratio)
    if not np.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"no level in dB for a ratio of {ratio!r}")
    return 20 * np.log10(ratio)
