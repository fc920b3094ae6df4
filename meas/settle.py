"""Settling time of a sampled waveform.

settle_time: the first time after which the waveform stays within a band (a fraction of its
final value) for the rest of the record. The final value is the mean of the last `tail`
fraction of the record; a record whose settled stretch is shorter than that tail has not
settled (None).
"""
from __future__ import annotations

import math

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
    outside = np.abs(y - final) > band * abs(final)
    if not outside.any():
        return 0.0 if t[0] <= t0 else float(t[0] - t0), final
    last_out = int(np.nonzero(outside)[0][-1])
    if last_out == len(t) - 1:
        return None, final
    # interpolate the band crossing between the last sample outside and the next one
    k = last_out
    lim = final + math.copysign(band * abs(final), y[k] - final)
    if y[k + 1] != y[k]:
        x = (lim - y[k]) / (y[k + 1] - y[k])
        x = min(max(x, 0.0), 1.0)
    else:
        x = 1.0
    ts = t[k] + x * (t[k + 1] - t[k])
    if ts > tail_start:
        return None, final
    return float(ts - t0), final
