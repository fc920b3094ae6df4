"""tools/merge_spread.py on synthetic run folders with known spreads (tmp_path)."""

import math

import numpy as np
import pytest

from tools import merge_spread

F = (403.5e6, 1206.5e6, 2009.5e6)


def write_gm(path, gm):
    """A merge-bench gm.txt: three rows of frequency and Re, Im of eight nodes (gm at 403.5 MHz given, real)."""
    path.parent.mkdir(parents=True)
    rows = []
    for f in F:
        row = [f]
        for g in gm:
            row += [g, 0.1 * g]
        rows.append(row)
    np.savetxt(path, rows)


def runs(tmp_path, unit, merged):
    for k, (u, m) in enumerate(zip(unit, merged), start=1):
        folder = tmp_path / "spec" / "merge" / f"tt_sample_{k}"
        write_gm(folder / "unit" / "gm.txt", u)
        write_gm(folder / "merged" / "gm.txt", m)
    return tmp_path


def test_pooled_sigma_per_weight(tmp_path):
    rng = np.random.default_rng(7)
    n = 400
    nominal = np.array([12, 29, 29, 12, 12, 29, 29, 12]) * 0.3e-3
    sigma = np.where(np.array([12, 29, 29, 12, 12, 29, 29, 12]) == 12, 0.02, 0.01)
    unit = nominal * (1 + sigma * rng.standard_normal((n, 8)))
    merged = nominal * (1 + 0.5 * sigma * rng.standard_normal((n, 8)))
    seeds, u, m, _ = merge_spread.samples(runs(tmp_path, unit, merged))
    assert seeds == list(range(1, n + 1))
    # |gm| of Re = g, Im = 0.1 g is g sqrt(1.01): a common scale, so the relative spread is g's
    assert u[:, 1] == pytest.approx(unit[:, 1] * math.sqrt(1.01))
    s12, nu12 = merge_spread.pooled(u, merge_spread.WEIGHTS[12])
    s29, nu29 = merge_spread.pooled(u, merge_spread.WEIGHTS[29])
    assert nu12 == nu29 == 4 * (n - 1)
    assert s12 == pytest.approx(0.02, rel=0.06)
    assert s29 == pytest.approx(0.01, rel=0.06)
    sm, num = merge_spread.pooled(m, merge_spread.WEIGHTS[12])
    r, dr = merge_spread.ratio(s12, nu12, sm, num)
    assert r == pytest.approx(2.0, rel=0.1)
    assert dr == pytest.approx(r * math.sqrt(1 / nu12), rel=1e-9)


def test_refuses_a_missing_sample(tmp_path):
    gm = np.full((3, 8), 1e-3)
    folder = runs(tmp_path, gm, gm)
    (folder / "spec" / "merge" / "tt_sample_2" / "merged" / "gm.txt").unlink()
    with pytest.raises(OSError):
        merge_spread.samples(folder)
    with pytest.raises(SystemExit):
        merge_spread.record(runs(tmp_path / "b", gm, gm), expected=4)
