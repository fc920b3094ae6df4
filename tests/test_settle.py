import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.settle import SettleDataError, settle_time  # noqa: E402


def test_exponential_known_answer():
    # y = 1 - exp(-t/tau): within 1 % after tau ln(100); off-grid time step
    tau = 0.137e-6
    t = np.linspace(0, 3e-6, 30011)
    y = 25e-6 * (1 - np.exp(-t / tau))
    ts, final = settle_time(t, y, band=0.01)
    assert ts == pytest.approx(tau * math.log(100), rel=2e-3)
    assert final == pytest.approx(25e-6, rel=1e-6)


def test_exponential_from_t0_and_falling():
    # a falling step that starts at t0 = 1 us: time counted from t0
    tau = 0.21e-6
    t = np.linspace(0, 4e-6, 40007)
    y = np.where(t < 1e-6, 2.0, 1.0 + np.exp(-(t - 1e-6) / tau))
    ts, final = settle_time(t, y, band=0.01, t0=1e-6)
    assert ts == pytest.approx(tau * math.log(100), rel=3e-3)
    assert final == pytest.approx(1.0, rel=1e-5)


def test_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    y = 1 + 0.1 * np.sin(2 * np.pi * 7e6 * t)
    ts, _ = settle_time(t, y)
    assert ts is None


def test_dead_signal_is_not_settled():
    t = np.linspace(0, 1e-6, 101)
    ts, final = settle_time(t, np.zeros_like(t))
    assert ts is None and final == 0


@pytest.mark.parametrize("t,y", [
    ([], []),
    ([0, 1], [1, 1]),
    ([0, 1, 2], [1, float("nan"), 1]),
    ([0, 2, 1], [1, 1, 1]),
    ([0, 1, 2], [1, 1]),
])
def test_garbled_input_raises(t, y):
    with pytest.raises(SettleDataError):
        settle_time(t, y)
