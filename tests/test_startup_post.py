"""The startup bench's post script on synthetic run folders with known answers (tests/cases/startup/,
made by tests/cases/startup/make_cases.py: first-order settling, t_settle = delay + tau ln 100), each with the
sequencer's event (startup_seq.txt, tests/cases/seq_startup) written beside it in a temporary copy."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from tests.cases.seq_startup import write_seq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
LN100 = math.log(100.0)
LN40 = math.log(0.2 / 5e-3)   # the cases' common-mode error starts 200 mV off; the band is 5 mV


def run(folder, res="typ", temp="27", vdd="1.2", seq=None):
    """Run the post script on a copy of folder with a sequencer event written by write_seq(**seq) (None: the
    clean default; False: no startup_seq.txt). A folder that does not exist is passed as it is."""
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp) / "run"
        if folder.is_dir():
            shutil.copytree(folder, work)
            if seq is not False:
                write_seq(work / "startup_seq.txt", **(seq or {}))
        else:
            work = folder
        env = os.environ | {"SIGNOFF_DIR": str(work), "SIGNOFF_RES": res, "SIGNOFF_TEMP": temp,
                            "SIGNOFF_VDD": vdd}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], cwd=ROOT, env=env,
                              capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and name.startswith(("settle", "itca", "seq", "lo_rst")):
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


@pytest.mark.parametrize("case", ["cm_slow_first", "cm_slow_last"])
def test_the_slowest_pair_common_mode_sets_the_event(case):
    # the ramp's currents settle by 1.3816 us; one pair's b-node common mode (the first or the last of the four)
    # reaches 5 mV of vbref at 0.2 + 0.4 ln 40 = 1.6755 us, and that is the ramp's and the row's figure
    rc, fig, text = run(CASES / case)
    assert rc == 0, text
    assert fig["settle_ramp_us"] == pytest.approx(0.2 + 0.4 * LN40, abs=0.01)
    assert fig["settle_us"] == pytest.approx(0.2 + 0.4 * LN40, abs=0.01)
    assert "b-node common mode within 5 mV of vbref from 1.67" in text


def test_a_common_mode_held_off_vbref_fails():
    # one pair settles 8 mV from vbref: its events never count as settled
    rc, fig, text = run(CASES / "cm_off")
    assert rc == 0, text
    assert fig["settle_us"] == 4.0 and fig["settle_ramp_us"] == 4.0
    assert "common mode is not held within 5 mV of vbref (8.00 mV" in text


def test_quick_common_mode_known_answer():
    # the cases' default common mode reaches 5 mV of vbref 0.2 + 0.05 ln 40 = 0.3844 us into the ramp and
    # 0.05 ln 40 = 0.1844 us into each enable event, before the currents, so it sets no figure of worst_last
    rc, fig, text = run(CASES / "worst_last")
    found = {m.group(1): float(m.group(2)) for m in
             re.finditer(r"event (\w+): b-node common mode within 5 mV of vbref from (\S+) us", text)}
    assert found == pytest.approx({"ramp": 0.2 + 0.05 * LN40, "en": 0.05 * LN40, "reen": 0.05 * LN40}, abs=0.01)
    assert fig["settle_us"] == pytest.approx(0.3 * LN100, abs=0.01)


@pytest.mark.parametrize("case", ["garbled", "no_such_case"])
def test_missing_or_garbled_input_fails(case):
    rc, fig, text = run(CASES / case)
    assert rc != 0
    assert "settle_us" not in fig
    assert "startup_post:" in text


# ---- the sequencer's event (fourth): settle from the ramp's start, lo_rst after it -------------------------

def test_seq_event_known_answer():
    # itca 0.2 + 0.25 ln 100 = 1.3513 us, pairs 0.2 + 0.3 ln 100 = 1.5816 us; lo_rst at 2.6 us
    rc, fig, text = run(CASES / "worst_last")
    assert rc == 0, text
    assert fig["settle_seq_us"] == pytest.approx(0.2 + 0.3 * LN100, abs=0.01)
    assert fig["seq_en_us"] == pytest.approx(0.5, abs=1e-4)
    assert fig["seq_lo_rst_us"] == pytest.approx(2.6, abs=1e-4)
    assert fig["lo_rst_margin_us"] == pytest.approx(2.6 - 0.2 - 0.3 * LN100, abs=0.01)
    # the row's figure stays the worst of the three events
    assert fig["settle_us"] == pytest.approx(0.3 * LN100, abs=0.01)


@pytest.mark.parametrize("itca_tau,pairs_tau", [(0.3e-6, 0.05e-6), (0.05e-6, 0.3e-6)])
def test_seq_event_takes_the_slower_current(itca_tau, pairs_tau):
    rc, fig, text = run(CASES / "worst_last", seq={"itca_tau": itca_tau, "pairs_tau": pairs_tau})
    assert rc == 0, text
    assert fig["settle_seq_us"] == pytest.approx(0.2 + 0.3 * LN100, abs=0.01)
    assert fig["lo_rst_margin_us"] == pytest.approx(2.6 - 0.2 - 0.3 * LN100, abs=0.01)


@pytest.mark.parametrize("pair", [0, 3])
def test_seq_event_waits_for_the_common_mode(pair):
    # one pair's common mode reaches 5 mV of vbref at 0.2 + 0.5 ln 40 = 2.044 us, after both currents (1.58 us)
    rc, fig, text = run(CASES / "worst_last", seq={"cm_tau": 0.5e-6, "cm_pair": pair})
    assert rc == 0, text
    assert fig["settle_seq_us"] == pytest.approx(0.2 + 0.5 * LN40, abs=0.01)
    assert fig["lo_rst_margin_us"] == pytest.approx(2.6 - 0.2 - 0.5 * LN40, abs=0.01)


def test_lo_rst_before_the_bias_settles_fails():
    # settles at 1.58 us, lo_rst released at 1.2 us: a failing startup figure, the margin negative
    rc, fig, text = run(CASES / "worst_last", seq={"t_lo": (1.2e-6,)})
    assert rc == 0, text
    assert fig["lo_rst_margin_us"] == pytest.approx(1.2 - 0.2 - 0.3 * LN100, abs=0.01)
    assert fig["settle_us"] == 4.0
    assert "before the currents settle" in text


@pytest.mark.parametrize("seq,says", [
    ({"t_lo": ()}, "lo_rst falls 0 times"),
    ({"t_lo": (2.0e-6, 2.6e-6)}, "lo_rst falls 2 times"),
    ({"t_en": None}, "en rises 0 times"),
    ({"t_en": 2.8e-6}, "lo_rst falls before en rises"),
    ({"en_before": 1.2, "t_en": None}, "en is not low before the ramp"),
    ({"itca": 40e-6}, "final itca"),
    ({"leg_end": 1e-6}, "start-up leg still carries"),
    ({"itca_tau": 3e-6}, "itca never settles"),
    ({"cm_final": 6e-3, "cm_pair": 2}, "common mode is not held within 5 mV"),
])
def test_a_broken_sequencer_event_fails(seq, says):
    rc, fig, text = run(CASES / "worst_last", seq=seq)
    assert rc == 0, text
    assert fig["settle_us"] == 4.0, text
    assert says in text


def test_missing_or_garbled_sequencer_record_fails(tmp_path):
    rc, fig, text = run(CASES / "worst_last", seq=False)
    assert rc != 0 and "settle_us" not in fig and "startup_seq.txt" in text
    work = tmp_path / "run"
    shutil.copytree(CASES / "worst_last", work)
    write_seq(work / "startup_seq.txt")
    lines = (work / "startup_seq.txt").read_text().splitlines()
    (work / "startup_seq.txt").write_text("\n".join(lines[:50] + ["1e-6 2e-6 nan"] + lines[51:]) + "\n")
    rc, fig, text = run(work, seq=False)
    assert rc != 0 and "settle_us" not in fig and "startup_post:" in text
