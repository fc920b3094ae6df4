"""Edge times of sampled waveforms and the LO phase figures built on them.

Crossings are found by linear interpolation between the two samples that straddle the threshold, so
they fall between ngspice's own (uneven) time points. The LO figures follow the phase generator's
definition: lo_k is high in phase k, phases follow 0, 1, ..., 7, successive rising edges are T_LO/8
apart, and the on-overlap of phase k and phase k+1 is fall(lo_k) - rise(lo_(k+1)), both read at the
switch threshold (~0.8 V), not at half supply.
"""

import numpy as np

from meas.series import checked

N_PHASES = 8


def _series(time, value):
    return checked(time, value, least=2)


def crossings(time, value, threshold, edge):
    """Times where value crosses threshold, edge 'rise' (from below to at-or-above) or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not np.isfinite(threshold):
        raise ValueError("threshold must be finite")
    t, v = _series(time, value)
    d = v - threshold
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] >= 0) & (d[1:] < 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def transition_times(time, value, low, high):
    """10-90 style transition times: for each rising crossing of `low`, the time to the next rising
    crossing of `high`; for each falling crossing of `high`, the time to the next falling crossing of
    `low`. Returns (rise_times, fall_times) as arrays (an edge that does not complete is left out)."""
    if not high > low:
        raise ValueError("need high > low")
    t, v = _series(time, value)
    out = []
    for start, stop, edge in ((low, high, "rise"), (high, low, "fall")):
        t0 = crossings(t, v, start, edge)
        t1 = crossings(t, v, stop, edge)
        tt = []
        for a in t0:
            later = t1[t1 >= a]
            if len(later):
                tt.append(later[0] - a)
        out.append(np.array(tt))
    return out[0], out[1]


def phase_edges(time, phases, threshold, start=None):
    """Rising and falling crossings of each of the 8 LO phases, after `start` if given.
    Returns a list of 8 (rises, falls) pairs of arrays."""
    if len(phases) != N_PHASES:
        raise ValueError(f"need {N_PHASES} phases, got {len(phases)}")
    out = []
    for v in phases:
        r = crossings(time, v, threshold, "rise")
        f = crossings(time, v, threshold, "fall")
        if start is not None:
            r, f = r[r >= start], f[f >= start]
        out.append((r, f))
    return out


def rise_sequence(edges):
    """All rising edges of the 8 phases as a time-sorted list of (time, phase)."""
    seq = [(float(tr), k) for k, (rises, _) in enumerate(edges) for tr in rises]
    return sorted(seq)


def order_errors(edges, n_rises, first=0):
    """Count of phases out of order among the first n_rises rising edges: the sequence must start
    with phase `first` and step by one phase (mod 8). Each expected edge that is missing (a phase that
    never rises, or a record that ends early) counts as one error too."""
    if n_rises < 1:
        raise ValueError("n_rises must be at least 1")
    seq = rise_sequence(edges)[:n_rises]
    errors = n_rises - len(seq)
    expect = first
    for _, k in seq:
        if k != expect:
            errors += 1
        expect = (k + 1) % N_PHASES
    return errors


def spacing_errors(edges, n_rises, period):
    """|spacing - period/8| of successive rising edges among the first n_rises. Raises if fewer than 2."""
    seq = rise_sequence(edges)[:n_rises]
    if len(seq) < 2:
        raise ValueError("need at least two rising edges for a spacing")
    times = np.array([tr for tr, _ in seq])
    return np.abs(np.diff(times) - period / N_PHASES)


def overlaps(edges, n_rises, period):
    """On-overlap at each of the first n_rises rising edges but the first: fall(lo_(k-1)) - rise(lo_k),
    where the fall is the one of phase k-1 nearest the rise of phase k (within a phase). A missing fall
    raises."""
    seq = rise_sequence(edges)[:n_rises]
    out = []
    for tr, k in seq[1:]:
        falls = edges[(k - 1) % N_PHASES][1]
        near = falls[np.abs(falls - tr) < period / N_PHASES] if len(falls) else falls
        if not len(near):
            raise ValueError(f"phase {(k - 1) % N_PHASES} has no fall near the rise of phase {k} at {tr:g} s")
        tf = near[np.argmin(np.abs(near - tr))]
        out.append(tf - tr)
    return np.array(out)


def sixteen_edges(edges, start):
    """The 16 edge times of one LO cycle: (rise_k, fall_k) of each phase k, the cycle that begins at
    the first rise of lo0 at or after `start`, each fall the first after its own rise. Raises if an edge
    is missing."""
    r0 = edges[0][0]
    r0 = r0[r0 >= start]
    if not len(r0):
        raise ValueError("lo0 never rises after the start")
    t0 = r0[0]
    out = []
    for k, (rises, falls) in enumerate(edges):
        rk = rises[rises >= t0]
        if not len(rk):
            raise ValueError(f"lo{k} never rises in the cycle")
        fk = falls[falls > rk[0]]
        if not len(fk):
            raise ValueError(f"lo{k} never falls in the cycle")
        out.append((float(rk[0]), float(fk[0])))
    return out


def read_wrdata(path, names):
    """Columns `names` of an ngspice wrdata file written with wr_singlescale and wr_vecnames (first
    column time). Returns (time, [columns]). Raises on a missing file, a missing name or a garbled row."""
    with open(path) as fh:
        header = fh.readline().split()
        rows = [line.split() for line in fh if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header with time first")
    missing = [n for n in names if n not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing}")
    if any(len(r) != len(header) for r in rows):
        raise ValueError(f"{path}: a row has the wrong number of fields")
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or len(data) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    t, _ = _series(data[:, 0], data[:, 0])
    return t, [data[:, header.index(n)] for n in names]
