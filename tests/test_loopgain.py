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


def test_sign_flip_is_not_a_good_loop():
    # positive feedback (T negative real at DC): phase starts at 180 deg, margin is not ~90
    f = np.logspace(3, 10, 701)
    r = loop_figures(f, -two_pole(f, 100.0, 1e5, 1e9))
    assert abs(r["pm_deg"] - 90) > 45


def test_no_crossing():
    f = np.logspace(3, 9, 301)
    r = loop_figures(f, two_pole(f, 0.5, 1e6, 1e8))
    assert r["fc_hz"] is None and r["pm_deg"] is None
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
