"""Settling time of a sampled waveform.

settle_time: the first time after which the waveform stays within a band (a fraction of its
final value) for the rest of the record. The final value is the mean of the last `tail`
fraction of the record; a record whose settled stretch is shorter than that tail has not
settled (None).
"""
from __future__ import annotations

import numpy as np

from meas.series import checked


class SettleDataError(ValueError):
    """Missing, empty or garbled waveform."""


def settle_time(t, y, band: float = 0.01, t0: float | None = None, tail: float = 0.1):
    """Return (t_settle - t0, final) or (None, final) when the waveform never settles.

    t, y: samples (t strictly rising). band: relative band around the final value.
    t0: start of the measurement (default t[0]); samples before t0 are ignored.
    tail: fraction of the record (after t0) that must be inside the band for a settled answer.
    """
    t, y = checked(t, y, least=3, error=SettleDataError)
    if not (0 < band < 1) or not (0 < tail < 1):
        raise SettleDataError("band and tail must lie in (0, 1)")
    if t0 is None:
        t0 = t[0]
    keep = t >= t0
    if keep.sum() < 3:
        raise SettleDataError("fewer than 3 samples after t0")
    t, y = t[keep], y[keep]
    span = t[-1] - t[0]
    tail_start = t[-1] - tail * span
    final = float(np.mean(y[t >= tail_start]))
    if final == 0:
        return None, final
    return band_exit(t, y, final - band * abs(final), final + band * abs(final), t0, tail_start), final


def band_exit(t, y, lo, hi, t0, tail_start):
    """The time from t0 after which y stays within [lo, hi] to the record's end (samples t, y from t0 on), the
    crossing interpolated between the last sample outside and the next; None when y ends outside the band or
    leaves it after tail_start."""
    outside = (y < lo) | (y > hi)
    if not outside.any():
        return 0.0 if t[0] <= t0 else float(t[0] - t0)
    k = int(np.nonzero(outside)[0][-1])
    if k == len(t) - 1:
        return None
    lim = hi if y[k] > hi else lo
    x = min(max((lim - y[k]) / (y[k + 1] - y[k]), 0.0), 1.0) if y[k + 1] != y[k] else 1.0
    ts = t[k] + x * (t[k + 1] - t[k])
    if ts > tail_start:
        return None
    return float(ts - t0)
