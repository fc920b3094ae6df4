"""The startup bench's post script on synthetic run folders with known answers (tests/cases/startup/,
made by tests/cases/startup/make_cases.py: first-order settling, t_settle = delay + tau ln 100)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
LN100 = math.log(100.0)


def run(folder, res="typ", temp="27", vdd="1.2"):
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_RES": res, "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and name.startswith(("settle", "itca")):
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


def test_known_answer_worst_event_last():
    rc, fig, text = run(CASES / "worst_last")
    assert rc == 0, text
    assert fig["settle_ramp_us"] == pytest.approx(0.2 + 0.25 * LN100, abs=0.01)
    assert fig["settle_en_us"] == pytest.approx(0.15 * LN100, abs=0.01)
    assert fig["settle_reen_us"] == pytest.approx(0.3 * LN100, abs=0.01)
    assert fig["settle_us"] == pytest.approx(0.3 * LN100, abs=0.01)


def test_known_answer_worst_event_first():
    rc, fig, text = run(CASES / "worst_first")
    assert rc == 0, text
    assert fig["settle_reen_us"] == pytest.approx(0.1 * LN100, abs=0.01)
    assert fig["settle_us"] == pytest.approx(0.2 + 0.3 * LN100, abs=0.01)


def test_an_enable_that_does_nothing_fails():
    rc, fig, text = run(CASES / "en_dead")
    assert rc == 0, text
    assert fig["settle_en_us"] == 4.0 and fig["settle_reen_us"] == 4.0
    assert fig["settle_us"] == 4.0
    assert "en low left itca" in text


def test_a_dead_re_enable_pulse_fails():
    rc, fig, text = run(CASES / "pulse_dead")
    assert fig["settle_en_us"] < 1.0
    assert fig["settle_reen_us"] == 4.0 and fig["settle_us"] == 4.0


def test_hand_value_follows_the_corner():
    # the cases deliver 25 uA: 12.9 % under the 28.7 uA hand value at typical, so the window settles; at rsil bcs
    # and 1.32 V the hand value is 28.7 (7 / 6.02)^2 1.066 = 41.4 uA, which 25 uA misses by 40 %
    rc, fig, _ = run(CASES / "worst_last", "typ", "27", "1.2")
    assert fig["itca_hand_ua"] == pytest.approx(28.7)
    assert fig["settle_us"] < 4.0
    rc, fig, text = run(CASES / "worst_last", "bcs", "-20", "1.32")
    assert fig["itca_hand_ua"] == pytest.approx(41.37, abs=0.05)
    assert fig["settle_us"] == 4.0, text


@pytest.mark.parametrize("case", ["garbled", "no_such_case"])
def test_missing_or_garbled_input_fails(case):
    rc, fig, text = run(CASES / case)
    assert rc != 0
    assert "settle_us" not in fig
    assert "startup_post:" in text
