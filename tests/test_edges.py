"""Edge reader against piecewise-linear LO waveforms with known edges, off the sample grid."""

import numpy as np
import pytest

from meas import edges as E

T_LO = 4 / 1.598e9
PH = T_LO / 8
RAMP = 40e-12
VDD = 1.2


def uneven_time(stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1.3e-12, 4.7e-12, int(stop / 1.3e-12) + 10)
    t = 0.37e-12 + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def pulse(t, rise_mid, fall_mid):
    """0..VDD trapezoid with linear RAMP-long edges centred on rise_mid and fall_mid (the VDD/2 crossings)."""
    up = np.clip((t - rise_mid) / RAMP + 0.5, 0, 1)
    down = np.clip((t - fall_mid) / RAMP + 0.5, 0, 1)
    return VDD * (up - down)


def lo_set(t, t0, overlap, cycles=3, order=range(8)):
    """Eight phases: phase k on from t0 + k PH to t0 + (k+1) PH + overlap (mid-edge times), repeated."""
    out = []
    for k in order:
        v = np.zeros_like(t)
        for c in range(cycles):
            s = t0 + c * T_LO + k * PH
            v += pulse(t, s, s + PH + overlap)
        out.append(v)
    return out


def at(level, mid, edge):
    """Time a RAMP-long edge centred on mid crosses `level`."""
    frac = level / VDD - 0.5
    return mid + frac * RAMP if edge == "rise" else mid - frac * RAMP


def test_crossings_off_grid_and_edge_sense():
    t = uneven_time(2e-9)
    v = pulse(t, 0.4123456e-9, 1.3377777e-9)
    r = E.crossings(t, v, 0.8, "rise")
    f = E.crossings(t, v, 0.8, "fall")
    assert r == pytest.approx([at(0.8, 0.4123456e-9, "rise")], abs=0.1e-12)
    assert f == pytest.approx([at(0.8, 1.3377777e-9, "fall")], abs=0.1e-12)
    # rise and fall differ by the threshold's offset from mid-supply: a swap would be off by ~13 ps
    assert r[0] - 0.4123456e-9 == pytest.approx(RAMP * (0.8 / VDD - 0.5), abs=0.1e-12)


def test_transition_times_read_10_90():
    t = uneven_time(2e-9)
    v = pulse(t, 0.5e-9, 1.5e-9)
    r, f = E.transition_times(t, v, 0.1 * VDD, 0.9 * VDD)
    assert r == pytest.approx([0.8 * RAMP], abs=0.1e-12)
    assert f == pytest.approx([0.8 * RAMP], abs=0.1e-12)


def test_lo_order_spacing_overlap_and_sixteen_edges():
    t = uneven_time(9e-9)
    t0 = 0.3e-9
    lo = lo_set(t, t0, overlap=17e-12)
    ed = E.phase_edges(t, lo, 0.8)
    assert E.order_errors(ed, 17) == 0
    assert E.spacing_errors(ed, 17, T_LO).max() < 0.1e-12
    ov = E.overlaps(ed, 17, T_LO)
    # at 0.8 V the rise crosses late and the fall early: 17 ps at mid-supply reads 17 - 2 x 6.67 ps
    assert ov == pytest.approx(np.full(16, 17e-12 - 2 * RAMP * (0.8 / VDD - 0.5)), abs=0.1e-12)
    six = E.sixteen_edges(ed, 0)
    for k, (tr, tf) in enumerate(six):
        assert tr == pytest.approx(at(0.8, t0 + k * PH, "rise"), abs=0.1e-12)
        assert tf == pytest.approx(at(0.8, t0 + (k + 1) * PH + 17e-12, "fall"), abs=0.1e-12)


def test_swapped_pair_counts_order_errors():
    t = uneven_time(9e-9)
    order = [0, 1, 3, 2, 4, 5, 6, 7]  # lo2 and lo3 wired to each other's slots
    ed = E.phase_edges(t, lo_set(t, 0.3e-9, 17e-12, order=order), 0.8)
    # per cycle: ... 1, 3 (want 2), 2 (want 4), 4 (want 3) ...: three in the first 17 edges, twice
    assert E.order_errors(ed, 17) == 6


def test_missing_phase_counts_as_errors():
    t = uneven_time(9e-9)
    lo = lo_set(t, 0.3e-9, 17e-12)
    lo[5] = np.zeros_like(t)
    ed = E.phase_edges(t, lo, 0.8)
    assert E.order_errors(ed, 17) >= 2
    with pytest.raises(ValueError):
        E.overlaps(ed, 17, T_LO)  # lo5 has no fall near lo6's rise


def test_worst_spacing_found_in_either_position():
    t = uneven_time(9e-9)
    for late_phase, first in ((1, True), (6, False)):
        lo = lo_set(t, 0.3e-9, 17e-12)
        # delay one rising edge of one phase by 20 ps: early in the record, then late
        c = 0 if first else 1
        s = 0.3e-9 + c * T_LO + late_phase * PH
        lo[late_phase] = lo[late_phase] - pulse(t, s, s + PH + 17e-12) + pulse(t, s + 20e-12, s + PH + 17e-12)
        sp = E.spacing_errors(E.phase_edges(t, lo, 0.8), 17, T_LO)
        assert sp.max() == pytest.approx(20e-12, abs=0.1e-12)


def test_garbled_input_raises(tmp_path):
    with pytest.raises(ValueError):
        E.crossings([], [], 0.8, "rise")
    with pytest.raises(ValueError):
        E.crossings([0, 1e-12, 2e-12], [0, np.nan, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        E.crossings([0, 2e-12, 1e-12], [0, 1, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        E.crossings([0, 1e-12], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        E.phase_edges([0, 1e-12], [[0, 1]] * 7, 0.5)
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(lo0)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(ValueError):
        E.read_wrdata(bad, ["v(lo0)"])
    short = tmp_path / "short.dat"
    short.write_text("time v(lo0)\n0 0.1\n1e-12\n")
    with pytest.raises(ValueError):
        E.read_wrdata(short, ["v(lo0)"])
    with pytest.raises(ValueError):
        E.read_wrdata(short, ["v(lo9)"])
    with pytest.raises(FileNotFoundError):
        E.read_wrdata(tmp_path / "none.dat", ["v(lo0)"])


def test_read_wrdata_reads_columns(tmp_path):
    p = tmp_path / "ok.dat"
    p.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    t, (a, b) = E.read_wrdata(p, ["v(b)", "v(a)"])
    assert list(t) == [0, 1e-12] and list(a) == [2, 4] and list(b) == [1, 3]
