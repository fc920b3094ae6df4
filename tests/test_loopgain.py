import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.loopgain import LoopDataError, loop_figures, read_wrdata, worst_pm  # noqa: E402


def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def analytic_pm(a0, p1, p2):
    # |T(fc)| = 1 solved exactly for the two-pole loop: (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = fc^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2)), fc


def test_two_pole_known_pm():
    a0, p1, p2 = 316.0, 1.3e5, 37e6
    f = np.logspace(3, 10, 1401)
    r = loop_figures(f, two_pole(f, a0, p1, p2))
    pm, fc = analytic_pm(a0, p1, p2)
    assert r["dcgain_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert r["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert r["fc_hz"] == pytest.approx(fc, rel=0.01)


def test_sign_flipped_loop_fails():
    # review finding B7: positive feedback (T negative real at DC) starts at 180 deg; 180 + phase at the
    # crossing reads ~270 deg unless the sign is checked. It must print the failing margin 0.
    f = np.logspace(3, 10, 701)
    good = loop_figures(f, two_pole(f, 100.0, 1e5, 1e9))
    flipped = loop_figures(f, -two_pole(f, 100.0, 1e5, 1e9))
    assert good["why"] is None and good["pm_deg"] > 80
    assert flipped["pm_deg"] == 0.0 and "negative-feedback" in flipped["why"]
    assert flipped["dcgain_db"] == pytest.approx(40.0, abs=0.01)


def bumped(f, a0, p1, p2, f0, qz, qp):
    """Two-pole loop times a resonant bump at f0 (peak qp/qz): |T| falls through 1, rises and falls again."""
    s = 1j * f / f0
    return two_pole(f, a0, p1, p2) * (s * s + s / qz + 1) / (s * s + s / qp + 1)


def bumped_phase_deg(f, a0, p1, p2, f0, qz, qp):
    """Its phase as a sum of each factor's own continuous angle (no unwrapping)."""
    x = f / f0
    return -math.degrees(math.atan(f / p1) + math.atan(f / p2)) + math.degrees(
        math.atan2(x / qz, 1 - x * x) - math.atan2(x / qp, 1 - x * x))


def unity_crossings(args, lo, hi, n=20000):
    grid = np.logspace(math.log10(lo), math.log10(hi), n)
    mag = np.abs(bumped(grid, *args))
    found = []
    for k in np.nonzero(np.diff(np.sign(mag - 1)))[0]:
        a, b = grid[k], grid[k + 1]
        for _ in range(60):
            m = math.sqrt(a * b)
            if (abs(bumped(np.array([m]), *args)[0]) - 1) * (mag[k] - 1) > 0:
                a = m
            else:
                b = m
        found.append((a, 180 + bumped_phase_deg(a, *args)))
    return found


def test_least_margin_over_every_crossing():
    args = (1000.0, 1e4, 3e8, 1e8, 0.5, 10.0)
    exact = unity_crossings(args, 1e3, 1e10)
    assert len(exact) == 3 and min(c[1] for c in exact) < exact[0][1] - 20
    f = np.logspace(3, 10, 3501)
    r = loop_figures(f, bumped(f, *args))
    assert len(r["crossings"]) == 3 and r["why"] is None
    fc, pm = min(exact, key=lambda c: c[1])
    assert r["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert r["fc_hz"] == pytest.approx(fc, rel=0.01)


def test_no_crossing():
    f = np.logspace(3, 9, 301)
    r = loop_figures(f, two_pole(f, 0.5, 1e6, 1e8))
    assert r["fc_hz"] is None and r["pm_deg"] is None and "never" in r["why"]
    assert r["dcgain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_worst_both_orders():
    assert worst_pm({"a": 61.0, "b": 47.5}) == ("b", 47.5)
    assert worst_pm({"b": 47.5, "a": 61.0}) == ("b", 47.5)
    with pytest.raises(LoopDataError):
        worst_pm({})


def test_read_wrdata_roundtrip(tmp_path):
    f = np.logspace(3, 9, 61)
    t = two_pole(f, 100.0, 1e5, 1e8)
    p = tmp_path / "loop.txt"
    p.write_text("".join(f" {a:.9e} {b.real:.9e} {a:.9e} {b.imag:.9e}\n" for a, b in zip(f, t)))
    ff, tt = read_wrdata(p)
    assert np.allclose(ff, f) and np.allclose(tt, t, rtol=1e-8)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n7 8 9\n", "1 2 1 x\n2 2 2 2\n3 3 3 3\n",
                                  "1 2 1 3\n2 2 3 2\n3 3 3 3\n"])
def test_garbled_file_raises(tmp_path, text):
    p = tmp_path / "loop.txt"
    p.write_text(text)
    with pytest.raises(LoopDataError):
        read_wrdata(p)


def test_missing_file_raises(tmp_path):
    with pytest.raises(LoopDataError):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("f,t", [([1, 2], [1, 1]), ([1, 3, 2], [2, 1, 0.5]),
                                 ([1, 2, 3], [2, float("nan"), 1])])
def test_garbled_arrays_raise(f, t):
    with pytest.raises(LoopDataError):
        loop_figures(np.array(f, float), np.array(t, complex))


# ---- benches/loops.py: the broken copies a loop deck asks for ------------------------------------------------

from tests.bench_module import load as load_bench  # noqa: E402

loops = load_bench("loops")

PAIR = """.subckt pair inp inn outp outn vdd vss
X1 inp outp gp vdd vss half
X2 inn outn gn vdd vss half
XA inp inn gp gn vdd vss amp
.ends pair
"""


def test_two_breaks_on_one_subcircuit_make_one_copy_with_both_lines_moved():
    text = loops.broken_copy([["pair", "X1", "3", "gx1"], ["pair", "X2", "3", "gx2"]], [PAIR])
    lines = text.strip().splitlines()
    # the ports: the pair's own, then each break's driver and load side in the lines' order
    assert lines[0] == ".subckt pair_brk inp inn outp outn vdd vss gp gx1 gn gx2"
    assert "X1 inp outp gx1 vdd vss half" in lines and "X2 inn outn gx2 vdd vss half" in lines
    assert "XA inp inn gp gn vdd vss amp" in lines
    assert lines[-1] == ".ends pair_brk"


def test_one_break_keeps_its_two_ports():
    text = loops.broken_copy([["pair", "X2", "3", "gx2"]], [PAIR])
    assert text.splitlines()[0] == ".subckt pair_brk inp inn outp outn vdd vss gn gx2"


@pytest.mark.parametrize("directives", [
    [["pair", "X9", "3", "gx"]],                       # no such instance
    [["pair", "X1", "9", "gx"]],                       # no such pin
    [["nopair", "X1", "3", "gx"]],                     # no such subcircuit
    [["pair", "X1", "3"]],                             # garbled line
    [["pair", "X1", "3", "gx1"], ["amp", "X2", "3", "gx2"]],   # two subcircuits in one copy
])
def test_a_break_that_cannot_be_made_fails(directives):
    with pytest.raises(SystemExit):
        loops.broken_copy(directives, [PAIR])
