"""Loop gain figures from a complex return ratio T(f).

T is the return ratio of a broken loop, T = -returned/injected, so that a negative-feedback
loop has a positive real T at low frequency, and one that hasn't fails. The phase margin is 180 deg plus
the phase of T at a unity crossing, the phase unwrapped from its value at the lowest frequency; the least
over every crossing counts.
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
    """DC gain (dB, at the lowest frequency), and the phase margin: the least over every unity crossing.

    The phase is unwrapped from its value at the lowest frequency, taken in (-180, 180] deg. A negative-feedback
    loop has Re T > 0 there (review finding B7: a loop with its sign swapped starts at 180 deg and would read a
    margin near 270 deg). Returns a dict with dcgain_db, fc_hz (the crossing of the least margin), pm_deg,
    crossings (every (fc_hz, pm_deg)) and why: None for a loop whose margin stands, else the reason, with
    pm_deg = 0 (a failing figure) for a loop that is positive at DC, and fc_hz = pm_deg = None when |T| never
    falls through 1. Raises LoopDataError on unsorted, short or non-finite input.
    """
    f, t = checked(freq, t, least=3, y_type=complex, error=LoopDataError)
    mag = np.abs(t)
    if np.any(mag == 0):
        raise LoopDataError("|T| is zero at some frequency")
    ph = np.unwrap(np.angle(t))
    dcgain_db = 20 * math.log10(mag[0])
    out = {"dcgain_db": dcgain_db, "fc_hz": None, "pm_deg": None, "crossings": [], "why": None}
    db = 20 * np.log10(mag)
    for k in range(len(mag) - 1):
        if (db[k] >= 0) == (db[k + 1] >= 0):
            continue
        # interpolate in log f and dB
        x = (0.0 - db[k]) / (db[k + 1] - db[k])
        fc = 10 ** (math.log10(f[k]) + x * (math.log10(f[k + 1]) - math.log10(f[k])))
        out["crossings"].append((fc, 180.0 + math.degrees(ph[k] + x * (ph[k + 1] - ph[k]))))
    if t[0].real <= 0:
        out["why"] = f"Re T = {t[0].real:.3g} at {f[0]:.3g} Hz: not a negative-feedback loop"
        out["pm_deg"] = 0.0
        return out
    if not out["crossings"]:
        out["why"] = "|T| never falls through 1"
        return out
    out["fc_hz"], out["pm_deg"] = min(out["crossings"], key=lambda c: c[1])
    return out


def worst_pm(pms: dict) -> tuple[str, float]:
    """The loop with the least phase margin: (name, pm_deg). Raises on an empty dict."""
    if not pms:
        raise LoopDataError("no loops")
    name = min(pms, key=lambda k: pms[k])
    return name, pms[name]
