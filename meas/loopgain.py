"""Loop gain figures from a complex return ratio T(f).

T is the return ratio of a broken loop, T = -returned/injected, so that a negative-feedback
loop has a positive real T at low frequency. The phase margin is 180 deg plus the phase of T
at the unity crossing, with the phase unwrapped from the lowest frequency.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from meas.series import checked


class LoopDataError(ValueError):
    """Missing, empty or garbled loop-gain data."""


def read_wrdata(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """Read an ngspice `wrdata FILE re(T) im(T)` file: columns freq re freq im."""
    p = Path(path)
    if not p.is_file():
        raise LoopDataError(f"{p}: no such file")
    rows = []
    for n, line in enumerate(p.read_text().splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        parts = s.split()
        if len(parts) != 4:
            raise LoopDataError(f"{p}:{n}: expected 4 columns (freq re freq im), got {len(parts)}")
        try:
            vals = [float(x) for x in parts]
        except ValueError as exc:
            raise LoopDataError(f"{p}:{n}: not a number: {s!r}") from exc
        if not all(math.isfinite(v) for v in vals):
            raise LoopDataError(f"{p}:{n}: non-finite value")
        if vals[0] != vals[2]:
            raise LoopDataError(f"{p}:{n}: the two frequency columns differ")
        rows.append(vals)
    if len(rows) < 3:
        raise LoopDataError(f"{p}: fewer than 3 points")
    a = np.array(rows)
    return a[:, 0], a[:, 1] + 1j * a[:, 3]


def loop_figures(freq, t) -> dict:
    """DC gain (dB, at the lowest frequency), unity-crossing frequency and phase margin.

    Returns a dict with dcgain_db, fc_hz and pm_deg; fc_hz and pm_deg are None when |T|
    never falls through 1. Raises LoopDataError on unsorted, short or non-finite input.
    """
    f, t = checked(freq, t, least=3, y_type=complex, error=LoopDataError)
    mag = np.abs(t)
    if np.any(mag == 0):
        raise LoopDataError("|T| is zero at some frequency")
    ph = np.unwrap(np.angle(t))
    # the first point's phase is taken in (-pi, pi]: a negative-feedback loop starts near 0
    dcgain_db = 20 * math.log10(mag[0])
    out = {"dcgain_db": dcgain_db, "fc_hz": None, "pm_deg": None}
    above = mag >= 1.0
    idx = None
    for k in range(len(mag) - 1):
        if above[k] and not above[k + 1]:
            idx = k
            break
    if idx is None:
        return out
    # interpolate in log f and dB
    l0, l1 = math.log10(f[idx]), math.log10(f[idx + 1])
    d0, d1 = 20 * math.log10(mag[idx]), 20 * math.log10(mag[idx + 1])
    x = (0.0 - d0) / (d1 - d0)
    fc = 10 ** (l0 + x * (l1 - l0))
    phc = ph[idx] + x * (ph[idx + 1] - ph[idx])
    out["fc_hz"] = fc
    out["pm_deg"] = 180.0 + math.degrees(phc)
    return out


def worst_pm(pms: dict) -> tuple[str, float]:
    """The loop with the least phase margin: (name, pm_deg). Raises on an empty dict."""
    if not pms:
        raise LoopDataError("no loops")
    name = min(pms, key=lambda k: pms[k])
    return name, pms[name]
